"""Tests of the cycle bench's checks (tools/gen_benches.py, bench_cycle).

The generated deck's .control block is run by ngspice on a stand-in macro whose probed nodes
(GCLK, Q, the wordlines, word W's cells) are ideal PWL sources driven by a model of the macro:
an edge is taken when it comes at least RDY_NS after the last taken one, a taken read puts its
word on Q, a taken write puts its word into the addressed cells (words W and V are probed). Tests break one thing in that
model and check the figures. No PDK models are used.

Run from the project root: python3 -m pytest tests/test_cycle_checks.py
"""
import re
import subprocess

import pytest

from generator import ROOT, gb


N = gb.N
VDD = 1.8
RDY_NS = 6.3      # the model's RDY: an edge this long after the last taken one is taken
EDGE = 0.1


class Pwl:
    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def to(self, t, v):
        """Move to v over EDGE ns from t (held before)."""
        if v == self.pts[-1][1]:
            return
        assert t > self.pts[-1][0], (t, self.pts[-1])
        self.pts += [(t, self.pts[-1][1]), (t + EDGE, v)]

    def spice(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in self.pts) + ")"


class Model:
    """The stand-in macro over the bench's schedule; edges are indexed in time order."""

    def __init__(self):
        self.edges = gb.cycle_schedule()[0]
        self.force = {}       # edge index -> True (taken) / False (refused)
        self.q_word = {}      # edge index -> word put on Q (taken or not)
        self.stuck = set()    # (edge index, bit): W's cell keeps its value in that write
        self.runt = set()     # edge index: GCLK rises to 0.9 V only, and the edge is refused
        self.extra_wl = {}    # edge index -> a second wordline high with the first

    def netlist(self):
        gclk = Pwl(0.0)
        q = [Pwl(0.0) for _ in range(N)]
        wl = [Pwl(0.0) for _ in range(N)]
        cell = {a: [Pwl(0.0) for _ in range(N)] for a in (gb.CYCLE_W, gb.CYCLE_V)}   # word, column
        last = -1e9
        for i, (t, hi, levels, (kind, addr, word)) in enumerate(self.edges):
            taken = self.force.get(i, t - last >= RDY_NS)
            if i in self.runt:
                taken = False
                gclk.to(t + 0.05, 0.9)
                gclk.to(t + 0.3, 0.0)
            if taken:
                last = t
                gclk.to(t + 0.05, VDD)
                gclk.to(t + hi, 0.0)
                for a in [addr] + ([self.extra_wl[i]] if i in self.extra_wl else []):
                    wl[a].to(t + 1.0, VDD)
                    wl[a].to(t + 2.5, 0.0)
                if kind == "w" and addr in cell:
                    for c in range(N):
                        if (i, c) not in self.stuck:
                            cell[addr][c].to(t + 2.0, ((word >> c) & 1) * VDD)
            if kind == "r" and (taken or i in self.q_word):
                w = self.q_word.get(i, word)
                if w is None:   # W's read-back: what the cells hold
                    w = sum(1 << c for c in range(N) if cell[gb.CYCLE_W][c].pts[-1][1] > VDD / 2)
                for b in range(N):
                    q[b].to(t + 3.0, ((w >> b) & 1) * VDD)
        pins = " ".join(p.lower() for p in gb.PIN_ORDER)
        out = ["* stand-in macro: the probed nodes as ideal sources", f".subckt rrs_macro {pins}",
               f"vgclk gclk vss {gclk.spice()}"]
        out += [f"vq{b} q{b} vss {q[b].spice()}" for b in range(N)]
        out += [f"vwl{r} wl{r} vss {wl[r].spice()}" for r in range(N)]
        out += ["rrdy rdy vss 1k", "xarr vss stub_arr", ".ends", ".subckt stub_arr vss"]
        out += [f"vc{a}_{c} xr{a}c{c}_q vss {cell[a][c].spice()}" for a in cell for c in range(N)]
        out.append(".ends")
        return out

    def index(self, kind, T=None, read_back=None):
        """The edge index of a write then read pair's write or read (by its T), or of a 15 ns
        read-back (0: X, 1: Y, 2: W)."""
        pairs = gb.cycle_schedule()[3]
        if read_back is not None:
            return len(self.edges) - 3 + read_back
        p = [x for x in pairs if x[0] == T][0]
        t = p[1] if kind == "w" else p[2]
        return [i for i, e in enumerate(self.edges) if e[0] == t][0]


def run(model, tmp_path):
    deck = [l for l in gb.bench_cycle().splitlines() if not l.startswith(".include")]
    at = deck.index(".control")
    deck = deck[:1] + [".param vdd=1.8"] + deck[1:at] + model.netlist() + deck[at:]
    p = tmp_path / "cycle.sp"
    p.write_text("\n".join(deck) + "\n")
    res = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)\s*$", res.stdout, re.M)}
    return res.returncode, figs, res.stdout + res.stderr


def test_healthy_macro(tmp_path):
    """Pairs at 6 and 5 ns refused, every other edge taken, every word right, for each of the
    four pair kinds."""
    rc, figs, out = run(Model(), tmp_path)
    assert rc == 0, out
    assert figs["errors"] == 0, out
    for kind, _, _ in gb.CYCLE_KINDS:
        assert figs[f"t_cycle_min_{kind}"] == 6.5
    assert figs["t_cycle_any"] == 6.5
    assert figs["wordlines_high_at_once"] == 1
    assert figs["gclk_runts"] == 0
    assert out.count("second taken 0") == 2 * len(gb.CYCLE_KINDS)


def test_taken_read_with_written_bits(tmp_path):
    """The 8 ns pair's read returns three bits of the word just written: 3 wrong bits, and
    the write then read pairs' cycle stops at 9 ns."""
    m = Model()
    i = m.index("r", 8.0)
    word = m.edges[i][3][2]
    m.q_word[i] = word ^ 0x0007
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 3, out
    assert figs["t_cycle_min_write_read"] == 9.0
    assert figs["t_cycle_any"] == 9.0


def test_refused_read_that_moves_q(tmp_path):
    """The 6 ns pair's read is refused but Q takes its word anyway: Q is wrong at that pair
    and at the 5 ns pair's refused read (16 bits each); the next pair's reads put Q right again."""
    m = Model()
    i = m.index("r", 6.0)
    m.q_word[i] = m.edges[i][3][2]
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 32, out
    assert figs["t_cycle_min_write_read"] == 6.5


def test_refused_15ns_edge(tmp_path):
    """W's read-back refused: 16 for the edge, and Q still holds Y's word where W's (the
    last taken write, D) is expected: 16 more."""
    m = Model()
    m.force[m.index("r", read_back=2)] = False
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 32, out


def test_write_that_leaves_a_cell(tmp_path):
    """The 10 ns pair's write leaves W's bit 3 as it was: one wrong bit there (the next write
    puts that value back), and the write then read pairs' cycle stops at 12 ns."""
    m = Model()
    m.stuck.add((m.index("w", 10.0), 3))
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 1, out
    assert figs["t_cycle_min_write_read"] == 12.0


def test_refused_write_is_followed(tmp_path):
    """The 7 ns pair's write is refused: 16 for the edge (it comes 15 ns after the last); W
    keeps its word and the checks of W follow it (no other wrong bit); the write then read
    pairs' cycle stops at 8 ns."""
    m = Model()
    m.force[m.index("w", 7.0)] = False
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 16, out
    assert figs["t_cycle_min_write_read"] == 8.0


def test_two_wordlines(tmp_path):
    m = Model()
    m.extra_wl[m.index("r", 7.0)] = 9
    rc, figs, out = run(m, tmp_path)
    assert figs["wordlines_high_at_once"] == 2, out


def test_gclk_runt(tmp_path):
    """A GCLK runt on the 6 ns pair's read (refused, Q unchanged): counted, no wrong bit."""
    m = Model()
    m.runt.add(m.index("r", 6.0))
    rc, figs, out = run(m, tmp_path)
    assert figs["gclk_runts"] == 1, out
    assert figs["errors"] == 0


def test_read_read_with_a_slow_read(tmp_path):
    """The read then read pair at 8 ns: its second read returns the first's word (a slow read
    chain): 16 wrong bits, and that kind's cycle stops at 9 ns while the others stay at 6.5."""
    m = Model()
    p = [x for x in gb.cycle_schedule()[3] if x[0] == 8.0 and gb.CYCLE_KINDS[x[3]][0] == "read_read"][0]
    i = [j for j, e in enumerate(m.edges) if e[0] == p[2]][0]
    m.q_word[i] = p[4][2]
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 16, out
    assert figs["t_cycle_min_read_read"] == 9.0
    assert figs["t_cycle_min_write_read"] == 6.5
    assert figs["t_cycle_any"] == 9.0


def test_write_write_second_write_lost(tmp_path):
    """The write then write pair at 10 ns: V's bit 0 keeps its value in the second write: one
    wrong bit, and that kind's cycle stops at 12 ns."""
    m = Model()
    p = [x for x in gb.cycle_schedule()[3] if x[0] == 10.0 and gb.CYCLE_KINDS[x[3]][0] == "write_write"][0]
    i = [j for j, e in enumerate(m.edges) if e[0] == p[2]][0]
    m.stuck.add((i, 0))
    rc, figs, out = run(m, tmp_path)
    assert figs["errors"] == 1, out
    assert figs["t_cycle_min_write_write"] == 12.0
