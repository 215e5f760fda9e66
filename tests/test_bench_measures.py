"""Tests of the benches' measurements (tools/gen_benches.py): errors, access time, bitline split
at SAE and its untracked part, the margin-mode split and the write width.

The generator's own .control lines are run by ngspice on a stand-in macro: a `rrs_macro` with
the real pin list whose probed nodes (Q, SAE, BL/BLB, WL, ENDN, the saved cells' Q/QB)
are ideal PWL sources, so every figure has an answer known by construction. PWL is linear
between its corners and ngspice steps on them, so measured crossings and values are exact to
rounding. No PDK models are used.

Run from the project root: python3 -m pytest tests/test_bench_measures.py
"""
import math
import re
import subprocess

import pytest

from generator import ROOT, gb


N = gb.N
VDD = 1.8
EDGE = 0.1        # ns, every stand-in edge; a node's 50% point is the middle of its edge
CLK50 = 0.05      # ns after the cycle start: the CLK source's 50% point, the access reference

# Bitline split of a read, against the cycle start (ns): zero until T_BL0, d_kill at T_R,
# d_sae at T_S, still growing to 1.5*d_sae at T_G, held, precharged from T_P.
T_BL0, T_R, T_S, T_G, T_P = 0.5, 2.5, 3.0, 5.0, 8.0


def d_at(r, s, t):
    """Split of the stand-in bitlines t ns into a read cycle (the waveform above)."""
    pts = [(T_BL0, 0.0), (T_R, r), (T_S, s), (T_G, 1.5 * s), (T_P, 1.5 * s)]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise ValueError(t)


class Pwl:
    """A PWL source's corners, absolute ns; levels held between the changes added."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    @property
    def v(self):
        return self.pts[-1][1]

    def edge(self, t50, v, width=EDGE):
        """Move to v with its 50% point at t50 ns."""
        t0 = t50 - width / 2
        assert t0 > self.pts[-1][0], (t0, self.pts[-1])
        self.pts += [(t0, self.v), (t0 + width, v)]

    def ramp(self, pts):
        """Corners (t_ns, v) taken as given."""
        for t, v in pts:
            assert t > self.pts[-1][0]
            self.pts.append((t, v))

    def spice(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in self.pts) + ")"


class Stub:
    """Stand-in macro over a gen_benches.Seq. Defaults are a healthy macro; tests override
    per cycle k (and bit or column). Times are ns after the cycle's start seq.clk_time(k)."""

    CELL_COLS = (0, N - 1)   # the cells bench_rw saves

    def __init__(self, seq):
        self.seq = seq
        self.q_word = {}    # k -> word driven on Q (default: the expected word)
        self.q_delay = {}   # (k, bit) -> access time, ns after CLK's 50%; None: Q never moves
        self.sae = {}       # k -> SAE's 50% rise (default T_S); None: no rise
        self.sae_high = {}  # k -> True: SAE high before the cycle starts, falls at 4.0 ns
        self.kill = {}      # k -> ENDN's 50% fall (default T_R); None: no fall
        self.split = {}     # (k, col) -> (d at T_R, d at T_S), volts, signed
        self.flip = {}      # (k, col) -> a write's Q/QB crossing (default 3.0); None: no flip
        self.wl_fall = {}   # k -> wordline's 50% fall (default 5.0)
        self.q_glitch = {}  # (k, bit) -> (t_away, t_back): Q leaves its new level and returns

    def default_split(self, k, col):
        op = self.seq.cycles[k][2]
        sign = 1 if (op[2] >> col) & 1 else -1
        mag = 0.1 if op[0] == "m" else 0.2           # margin mode: half the split
        return sign * 0.8 * mag, sign * mag          # 20% built after ENDN

    def netlist(self):
        seq = self.seq
        q = [Pwl(0.0) for _ in range(N)]
        bl = [Pwl(VDD) for _ in range(N)]
        blb = [Pwl(VDD) for _ in range(N)]
        wl = [Pwl(0.0) for _ in range(N)]
        sae, endn = Pwl(0.0), Pwl(VDD)
        cells = {(r, c): [Pwl(0.0), Pwl(VDD)] for r in range(N) for c in self.CELL_COLS}
        for k, (levels, clk, op) in enumerate(seq.cycles):
            if not op:
                continue
            tk = seq.clk_time(k)
            kind, addr, word = op
            wl[addr].edge(tk + 0.5, VDD)
            wl[addr].edge(tk + self.wl_fall.get(k, 5.0), 0.0)
            if kind == "w":
                for c in self.CELL_COLS:
                    qn, qbn = cells[(addr, c)]
                    b = (word >> c) & 1
                    tf = self.flip.get((k, c), 3.0)
                    if tf is not None and (qn.v > VDD / 2) != bool(b):
                        qn.edge(tk + tf, b * VDD, width=0.2)
                        qbn.edge(tk + tf, (1 - b) * VDD, width=0.2)
                continue
            # a read, normal ('r') or in margin mode ('m')
            w = self.q_word.get(k, word)
            for i in range(N):
                b = (w >> i) & 1
                dl = self.q_delay.get((k, i), 2.0)
                if dl is not None and (q[i].v > VDD / 2) != bool(b):
                    q[i].edge(tk + CLK50 + dl, b * VDD)
                if (k, i) in self.q_glitch:
                    t_away, t_back = self.q_glitch[(k, i)]
                    q[i].edge(tk + CLK50 + t_away, (1 - b) * VDD)
                    q[i].edge(tk + CLK50 + t_back, b * VDD)
            if self.sae_high.get(k):
                sae.edge(tk - 0.5, VDD)    # high before the cycle starts ...
                sae.edge(tk + 4.0, 0.0)    # ... and only falls in the window
            elif self.sae.get(k, T_S) is not None:
                sae.edge(tk + self.sae.get(k, T_S), VDD)
                sae.edge(tk + 7.0, 0.0)
            if self.kill.get(k, T_R) is not None:
                endn.edge(tk + self.kill.get(k, T_R), 0.0)
                endn.edge(tk + 7.5, VDD)
            for c in range(N):
                r, s = self.split.get((k, c), self.default_split(k, c))
                pts = [(T_BL0, 0.0), (T_R, r), (T_S, s), (T_G, 1.5 * s), (T_P, 1.5 * s),
                       (T_P + 0.5, 0.0)]
                # the falling line of the pair carries the split: d = BL - BLB
                falls = bl[c] if s < 0 else blb[c]
                falls.ramp([(tk + t, VDD - abs(v)) for t, v in pts])
        out = ["* stand-in macro: the probed nodes as ideal sources",
               ".subckt rrs_macro " + " ".join(p.lower() for p in gb.PIN_ORDER)]
        for i in range(N):
            out.append(f"vq{i} q{i} vss {q[i].spice()}")
        for c in range(N):
            out.append(f"vbl{c} bl{c} vss {bl[c].spice()}")
            out.append(f"vblb{c} blb{c} vss {blb[c].spice()}")
        for r in range(N):
            out.append(f"vwl{r} wl{r} vss {wl[r].spice()}")
        out += [f"vsae sae vss {sae.spice()}", "rrwl rwl vss 1k", "rrdy rdy vss 1k",
                f"vendn endn vss {endn.spice()}", "xarr vss stub_arr", ".ends",
                ".subckt stub_arr vss"]
        # the extracted array's flat node names: xr<row>c<col>_q
        for (r, c), (qn, qbn) in cells.items():
            out += [f"vq{r}_{c} xr{r}c{c}_q vss {qn.spice()}",
                    f"vqb{r}_{c} xr{r}c{c}_qb vss {qbn.spice()}"]
        out.append(".ends")
        return out


def header(title):
    """The generator's deck header with its .include lines replaced by the vdd parameter."""
    h = [l for l in gb.HEADER.format(title=title).splitlines() if not l.startswith(".include")]
    return h[:3] + [".param vdd=1.8"] + h[3:]


def run(deck_lines, tmp_path, name="deck"):
    p = tmp_path / f"{name}.sp"
    p.write_text("\n".join(deck_lines) + "\n")
    res = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    out = res.stdout + res.stderr
    figs = {}
    for m in re.finditer(r"^(\w+) = (\S*)\s*$", res.stdout, re.M):
        try:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
        except ValueError:
            figs.setdefault(m.group(1), []).append(float("nan"))
    return res.returncode, figs, out


def fig(figs, name):
    assert name in figs, f"{name} not printed: {sorted(figs)}"
    assert len(figs[name]) == 1, figs[name]
    return figs[name][0]


def refused(rc, figs, name, window):
    """A figure that failed: the run failed, or the figure is absent, not a number, or beyond
    anything the bench could pass (window)."""
    if rc != 0 or name not in figs:
        return True
    return all(not math.isfinite(v) or abs(v) >= window for v in figs[name])


# ---- read_checks on a short sequence: two writes, two reads ------------------------------

WORDS = ((0, 0x5555), (1, 0xAAAA))   # every Q bit toggles at each read after the first


def short_seq():
    """Two writes, then three reads (words 0, 1, 0): the first read follows no read, so only
    the second and third toggle every bit and carry an access time."""
    seq = gb.Seq(period_ns=15.0, t0_ns=10.0)
    for a, w in WORDS:
        gb.access(seq, "w", a, w)
    for a, w in WORDS + WORDS[:1]:
        gb.access(seq, "r", a, w)
    seq.add(None, clk=False, CE=0)
    return seq


R0, R1, R2 = 2, 3, 4   # the read cycles of short_seq; R1 and R2 toggle every bit


def run_reads(stub, tmp_path):
    seq = stub.seq
    lines = header("stand-in: two writes, three reads")
    lines += gb.stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += gb.dut_lines()
    lines += stub.netlist()
    lines += gb.control_common(seq.end(), gb.save_reads())
    lines += gb.bl_diffs()
    lines += gb.read_checks(seq)
    lines += gb.read_prints() + [".endc", ".end"]
    return run(lines, tmp_path)


def test_healthy_reads_known_figures(tmp_path):
    rc, figs, out = run_reads(Stub(short_seq()), tmp_path)
    assert rc == 0, out
    assert fig(figs, "errors") == 0
    assert fig(figs, "t_access_ns") == pytest.approx(2.0, abs=1e-3)
    assert figs["split_mv"] == pytest.approx([200.0, 200.0], abs=0.01)
    assert fig(figs, "split_untracked_mv") == pytest.approx(40.0, abs=0.01)
    assert fig(figs, "split_untracked_pct") == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("bad,expect", [
    ({R1: 0xAAAA ^ 0x0100}, 1),                    # one bit wrong, read 1
    ({R2: 0x5555 ^ 0x8000}, 1),                    # one bit wrong, read 2 (bit 15)
    ({R1: 0xAAAA ^ 0x0001, R2: 0x5555 ^ 0x4000}, 2),
    ({R1: 0xAAAA ^ 0x0003}, 2),                    # a 0 read as 1 and a 1 read as 0
    ({R1: 0x5555, R2: 0xAAAA}, 32),                # every bit inverted
    ({R0: 0x5555 ^ 0x0010}, 1),                    # the first read, which has no access
])
def test_errors_count_wrong_bits(tmp_path, bad, expect):
    stub = Stub(short_seq())
    stub.q_word.update(bad)
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    assert fig(figs, "errors") == expect


def test_errors_sample_at_cycle_end(tmp_path):
    """A bit that settles 14.5 ns after CLK is right at the sample (14.7 ns); one settling
    after the sample is wrong and counted."""
    stub = Stub(short_seq())
    stub.q_delay[(R1, 4)] = 14.5
    stub.q_delay[(R2, 9)] = 14.8
    rc, figs, out = run_reads(stub, tmp_path)
    assert fig(figs, "errors") == 1


@pytest.mark.parametrize("late", [(R1, 3.1, R2, 2.6), (R2, 3.1, R1, 2.6)])
def test_access_is_slowest_bit_of_every_read(tmp_path, late):
    """Two reads with a late bit each (different bits, different lateness), both orders."""
    ka, ta, kb, tb = late
    stub = Stub(short_seq())
    stub.q_delay[(ka, 6)] = ta          # bits 6 and 12 move in both reads
    stub.q_delay[(kb, 12)] = tb
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    assert fig(figs, "t_access_ns") == pytest.approx(ta, abs=1e-3)
    assert fig(figs, "errors") == 0


def test_access_takes_last_crossing(tmp_path):
    """A bit that settles at 2 ns, glitches away at 4.0 ns and is back at 4.6 ns: its access
    time is its last crossing."""
    stub = Stub(short_seq())
    stub.q_glitch[(R2, 5)] = (4.0, 4.6)
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    assert fig(figs, "t_access_ns") == pytest.approx(4.6, abs=1e-3)
    assert fig(figs, "errors") == 0


@pytest.mark.parametrize("swap", [False, True])
def test_split_min_max_abs(tmp_path, swap):
    """Known BL-BLB at SAE, both polarities: the smallest is a negative split, the largest a
    positive one, in different reads; both orders of the reads."""
    ka, kb = (R1, R2) if not swap else (R2, R1)
    stub = Stub(short_seq())
    stub.split[(ka, 5)] = (-0.10, -0.130)      # smallest |split|, BLB side high
    stub.split[(kb, 9)] = (0.25, 0.310)        # largest, BL side high
    stub.split[(kb, 2)] = (-0.28, -0.300)      # large negative: |.| matters, not the sign
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    assert figs["split_mv"] == pytest.approx([130.0, 310.0], abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_split_untracked(tmp_path, swap, sign):
    """Untracked part = |split at SAE| - |split at ENDN fall|: the largest in mV and the
    largest share are different columns of different reads, of opposite polarities, each
    polarity in turn."""
    ka, kb = (R1, R2) if not swap else (R2, R1)
    stub = Stub(short_seq())
    stub.split[(ka, 3)] = (sign * 0.20, sign * 0.300)      # 100 mV untracked, 33.3%
    stub.split[(kb, 7)] = (-sign * 0.05, -sign * 0.100)    # 50 mV, 50%
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    assert figs["split_mv"] == pytest.approx([100.0, 300.0], abs=0.01)
    assert fig(figs, "split_untracked_mv") == pytest.approx(100.0, abs=0.01)
    assert fig(figs, "split_untracked_pct") == pytest.approx(50.0, abs=0.01)


def test_split_follows_late_sae(tmp_path):
    """SAE 1 ns late in one read: the split is sampled at the late edge, on the still growing
    bitlines, and the untracked part grows with it."""
    stub = Stub(short_seq())
    stub.sae[R2] = T_S + 1.0
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    late = d_at(0.16, 0.2, T_S + 1.0)                  # 0.25 V
    assert figs["split_mv"] == pytest.approx([200.0, 1000 * late], abs=0.01)
    assert fig(figs, "split_untracked_mv") == pytest.approx(1000 * (late - 0.16), abs=0.01)
    assert fig(figs, "split_untracked_pct") == pytest.approx(100 * (late - 0.16) / late, abs=0.01)


def test_split_uses_endn_fall_not_rise(tmp_path):
    """ENDN falling early (1.5 ns) in one read: the tracked part is the split then, not at
    its rise (7.5 ns, where the split is larger than at SAE)."""
    stub = Stub(short_seq())
    stub.kill[R1] = 1.5
    rc, figs, out = run_reads(stub, tmp_path)
    assert rc == 0, out
    r = d_at(0.16, 0.2, 1.5)                           # 0.08 V
    assert fig(figs, "split_untracked_mv") == pytest.approx(1000 * (0.2 - r), abs=0.01)
    assert fig(figs, "split_untracked_pct") == pytest.approx(100 * (0.2 - r) / 0.2, abs=0.01)


def test_split_uses_sae_rise_not_fall(tmp_path):
    """SAE high before the cycle and falling at 4 ns (the edge swapped) in every read: there
    is no rise to sample at in any read; the split at the fall (250 mV) must not come out as the figure,
    nor any split the row could pass."""
    stub = Stub(short_seq())
    for k in (R0, R1, R2):
        stub.sae_high[k] = True
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" in out
    assert not any(50 <= v <= 1000 for v in figs.get("split_mv", []))


# ---- missing edges: a failed meas must not pass ----------------------------------------

def test_access_refuses_q_that_never_crosses(tmp_path):
    """Q6 should rise in read 2 and never does: one wrong bit, and the access fails its row
    (1 s) without a failed measure, so the wrong bits stay counted."""
    stub = Stub(short_seq())
    stub.q_delay[(R2, 6)] = None
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" not in out
    assert fig(figs, "errors") == 1
    assert refused(rc, figs, "t_access_ns", 14.65)


def test_access_after_a_wrong_read_is_refused(tmp_path):
    """Read 1 returns bit 9 wrong and read 2 returns it right without a crossing (Q held the
    level read 2 expects): read 2 has no access for that bit, so the figure fails its row
    though every crossing that happened was fast."""
    stub = Stub(short_seq())
    stub.q_word[R1] = 0xAAAA ^ 0x0200
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" not in out
    assert fig(figs, "errors") == 1
    assert refused(rc, figs, "t_access_ns", 14.65)


def test_access_not_zero_when_nothing_moves(tmp_path):
    stub = Stub(short_seq())
    for k in (R1, R2):
        for i in range(N):
            stub.q_delay[(k, i)] = None
    rc, figs, out = run_reads(stub, tmp_path)
    assert fig(figs, "errors") == 16    # Q held at 0: the 8 ones of each word are wrong
    assert refused(rc, figs, "t_access_ns", 14.65)


def test_split_refuses_missing_sae(tmp_path):
    stub = Stub(short_seq())
    stub.sae[R1] = None
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" in out
    # the split row (80 to 400 mV on every printed value) must not pass: the read with no SAE
    # edge is sampled at t=0, where the lines are equal
    assert rc != 0 or any(not (80 <= v <= 400) for v in figs.get("split_mv", [0]))


def test_split_both_sae_missing_prints_no_passing_split(tmp_path):
    """No SAE rise in any read: smin/smax keep their start values (10 V, 0), which fail the
    split row's limits, never read as a split."""
    stub = Stub(short_seq())
    for k in (R0, R1, R2):
        stub.sae[k] = None
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" in out
    assert not any(50 <= v <= 1000 for v in figs.get("split_mv", []))


def test_untracked_refuses_missing_endn(tmp_path):
    stub = Stub(short_seq())
    stub.kill[R1] = None
    stub.kill[R2] = None
    rc, figs, out = run_reads(stub, tmp_path)
    assert " failed!" in out
    assert refused(rc, figs, "split_untracked_pct", 100)


# ---- bench_rw's own deck: margin split and write width ---------------------------------

def rw_seq():
    """bench_rw's sequence, rebuilt; test_rw_seq_matches checks it against the deck."""
    seq = gb.Seq(period_ns=15.0, t0_ns=gb.START_NS)
    gb.write_read_pass(seq, gb.checkerboard, False)
    gb.write_read_pass(seq, gb.checkerboard, True)
    for a in (0, 1):
        lv = {"CE": 1, "WE": 0, "MARGIN": 1}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        seq.add(("m", a, gb.checkerboard(a, True)), **lv)
    seq.add(None, clk=False, CE=0, MARGIN=0)
    return seq


def rw_deck(stub):
    text = gb.bench_rw()
    lines = text.splitlines()
    at = lines.index(".control")
    head = [l if not l.startswith(".include") else "* (level netlist: the stand-in below)"
            for l in lines[:at]]
    head.insert(3, ".param vdd=1.8")
    return head + stub.netlist() + lines[at:]


K_M = (4 * N, 4 * N + 1)        # the margin reads
K_INV_W = range(2 * N, 3 * N)   # the inverse pass's writes, where write width is measured


def test_rw_seq_matches():
    seq = rw_seq()
    text = gb.bench_rw()
    assert "\n".join(gb.read_checks(seq)) in text
    assert "\n".join(gb.stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})) in text
    assert f"tran 50p {seq.end():.1f}n 0 500p" in text


def test_rw_healthy_known_figures(tmp_path):
    stub = Stub(rw_seq())
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "errors") == 0
    assert fig(figs, "t_access_ns") == pytest.approx(2.0, abs=1e-3)
    assert figs["split_mv"] == pytest.approx([200.0, 200.0], abs=0.01)
    assert fig(figs, "split_untracked_pct") == pytest.approx(20.0, abs=0.01)
    assert fig(figs, "margin_errors") == 0
    assert fig(figs, "margin_split_pct") == pytest.approx(50.0, abs=0.01)
    assert fig(figs, "write_flip_before_wl_fall_ns") == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("km", K_M)
def test_rw_margin_figures(tmp_path, km):
    """A margin read with one bit wrong and one column at 80% of the normal split (the other
    margin read at 50%), each margin read in turn; the worst (largest) share is picked."""
    seq = rw_seq()
    stub = Stub(seq)
    exp = seq.cycles[km][2][2]
    stub.q_word[km] = exp ^ 0x0010
    s = 0.16 if (exp >> 11) & 1 else -0.16
    stub.split[(km, 11)] = (0.8 * s, s)
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "errors") == 0
    assert fig(figs, "margin_errors") == 1
    assert fig(figs, "margin_split_pct") == pytest.approx(80.0, abs=0.01)


def test_rw_margin_against_same_word_normal_read(tmp_path):
    """The margin ratio divides by the normal read of the same word and pattern: a weak
    normal read of word 1 in the inverse pass (100 mV in column 6) shows in the ratio
    (margin 100 mV / 100 mV = 100%); the same column weak in the first pass doesn't."""
    seq = rw_seq()
    stub = Stub(seq)
    k_inv = [k for k, c in enumerate(seq.cycles[:4 * N]) if c[2] and c[2][0] == "r"
             and c[2][1] == 1][-1]
    k_first = [k for k, c in enumerate(seq.cycles[:4 * N]) if c[2] and c[2][0] == "r"
               and c[2][1] == 1][0]
    exp = seq.cycles[k_inv][2][2]
    s = 0.1 if (exp >> 6) & 1 else -0.1
    stub.split[(k_inv, 6)] = (0.8 * s, s)
    stub.split[(k_first, 6)] = (0.04, 0.05)            # 50 mV in the first pass
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "margin_split_pct") == pytest.approx(100.0, abs=0.01)
    assert figs["split_mv"] == pytest.approx([50.0, 200.0], abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_rw_write_width_is_least(tmp_path, order):
    """Inverse-pass writes: one cell flips 0.7 ns before its wordline falls, another 1.4 ns
    before; the least is picked, in either order of the writes and columns."""
    stub = Stub(rw_seq())
    k1, k2 = K_INV_W[3], K_INV_W[12]
    c1, c2 = (0, N - 1) if order == 0 else (N - 1, 0)
    if order:
        k1, k2 = k2, k1
    stub.flip[(k1, c1)] = 4.3                          # WL falls at 5.0: 0.7 ns
    stub.flip[(k2, c2)] = 3.6                          # 1.4 ns
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "write_flip_before_wl_fall_ns") == pytest.approx(0.7, abs=1e-3)


def test_rw_write_width_negative_when_flip_after_wl_fall(tmp_path):
    """A cell that flips 0.4 ns after its wordline's fall: the sign is kept (-0.4 ns)."""
    stub = Stub(rw_seq())
    stub.flip[(K_INV_W[5], 0)] = 5.4
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "write_flip_before_wl_fall_ns") == pytest.approx(-0.4, abs=1e-3)


def test_rw_write_width_follows_wl_fall(tmp_path):
    """An early wordline fall (4.0 ns) shortens the width of both its cells to 1.0 ns."""
    stub = Stub(rw_seq())
    stub.wl_fall[K_INV_W[9]] = 4.0
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert rc == 0, out
    assert fig(figs, "write_flip_before_wl_fall_ns") == pytest.approx(1.0, abs=1e-3)


def test_rw_write_width_refuses_cell_that_never_flips(tmp_path):
    stub = Stub(rw_seq())
    stub.flip[(K_INV_W[7], N - 1)] = None
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert " failed!" in out
    assert refused(rc, figs, "write_flip_before_wl_fall_ns", 14.7)


def test_rw_margin_refuses_missing_sae(tmp_path):
    stub = Stub(rw_seq())
    for k in K_M:
        stub.sae[k] = None
    rc, figs, out = run(rw_deck(stub), tmp_path, "rw")
    assert " failed!" in out
    assert refused(rc, figs, "margin_split_pct", 1000)
