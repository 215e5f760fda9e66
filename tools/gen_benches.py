#!/usr/bin/env python3
"""Write the macro benches: benches/rw.sp, retention.sp, startup.sp, margin.sp, converge.sp,
and the decks of make targets (walk.sp, race.sp, read_wave.sp, cycle.sp).

Each is a plain ngspice deck: the macro (.include of the levels), every pin driven from a PWL
source through 1 kOhm with 100 ps edges, Q loaded with 20 fF, and a .control block that runs one
transient and checks the accesses in control-language loops over vectors of their times and
words. The input sequences are long to write by hand, so the decks are generated; edit this
file, not the decks. Run from the project root: python3 tools/gen_benches.py
"""
import pathlib

N = 16
EDGE = 0.1          # ns, pin edges
R_SRC = "1k"        # source impedance of every pin
C_Q = "20f"         # Q load (the next stage)

# Simulator settings that resolve the sense amplifier's latch (design notes 23 and 25): gear at
# reltol 1e-3, chgtol at its default, the step at most TMAX; benches with long idle stretches
# bound the step only inside accesses, by a bench-only guard source (GUARD_NS between corners).
METHOD = "gear"
RELTOL = "1e-3"
TMAX = "500p"
GUARD_NS = 1.0
ACTIVE_NS = 11.0    # the part of a cycle after its CLK edge that the guard covers
# The first CLK edge: after the supply's ramp the sequencer may sit half set, finish an access of
# its own when CE first rises, and raise RDY about 12 ns later (slow_n_fast_p); a user waits for
# RDY, so the benches' first edge comes well after it.
START_NS = 40.0
# the node whose fall marks the replica detector's trip (the split's tracked part ends there):
# ENDN, one gate after the detector, which ends the wordline
TRIP = "xm.endn"

PIN_ORDER = (["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N)]
             + [f"Q{i}" for i in range(N)]
             + ["RDY", "RET", "MARGIN", "TEST", "TCE", "TWE"] + [f"TA{i}" for i in range(4)]
             + ["TD0", "TD1", "TMARGIN", "VDD", "VSS"])
INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(N)] + ["RET", "MARGIN"]
BITS = " ".join(str(i) for i in range(N))


def checkerboard(addr: int, inverse: bool) -> int:
    """Row-alternating checkerboard: even words 0x5555, odd words 0xAAAA (adjacent cells differ
    along the row and down the column)."""
    w = 0x5555 if addr % 2 == 0 else 0xAAAA
    return w ^ 0xFFFF if inverse else w


def walking(addr: int, inverse: bool) -> int:
    """Walking one: word A holds 1 << A, so every word differs from every other (aliased rows)
    and each D input is the only 1 once (shorted data inputs)."""
    w = 1 << addr
    return w ^ 0xFFFF if inverse else w


class Seq:
    """A list of cycles. Each cycle: dict of input levels (0/1) held from half a cycle before
    its CLK rise, and whether CLK rises."""

    def __init__(self, period_ns: float, t0_ns: float):
        self.T = period_ns
        self.t0 = t0_ns
        self.cycles = []   # (levels dict, clk bool, op)
        self.lengths = []  # ns, each cycle's length (T unless given)

    def add(self, op, clk=True, length=None, **levels):
        self.cycles.append((levels, clk, op))
        self.lengths.append(self.T if length is None else length)

    def clk_time(self, k: int) -> float:
        """Start of cycle k: its CLK rise, if it has one."""
        return self.t0 + sum(self.lengths[:k])

    def end(self) -> float:
        return self.clk_time(len(self.cycles)) + self.T / 2


def pwl(points):
    """points: list of (t_ns, level 0/1), first at t=0. Returns a PWL in units of vdd."""
    out = []
    last = None
    t_end = None
    for t, lv in points:
        if last is None:
            out.append(f"0 {{{lv}*vdd}}")
        elif lv != last:
            # an edge that starts where the previous one ended (a runt) turns at that point
            start = "" if t_end is not None and abs(t - t_end) < 1e-6 else f"{t:.3f}n {{{last}*vdd}} "
            out.append(f"{start}{t + EDGE:.3f}n {{{lv}*vdd}}")
            t_end = t + EDGE
        last = lv
    return "pwl(" + " ".join(out) + ")"


def stimulus(seq: Seq, defaults: dict, clk_extra=None, extra=None):
    """PWL sources for every input pin. Inputs change half a cycle before their CLK rise;
    extra = {pin: [(t_ns, level)]} adds edges of its own (race benches)."""
    lines = []
    state = dict(defaults)
    pts = {p: [(0.0, defaults.get(p, 0))] for p in INPUTS}
    for k, (levels, clk, op) in enumerate(seq.cycles):
        tch = seq.clk_time(k) - seq.T / 2
        for p, v in levels.items():
            if state.get(p) != v:
                pts[p].append((tch, v))
                state[p] = v
    for p, evs in (extra or {}).items():
        pts[p] = sorted(pts[p] + list(evs))
    for p in INPUTS:
        lines.append(f"v{p.lower()} s{p.lower()} 0 {pwl(pts[p])}")
        lines.append(f"r{p.lower()} s{p.lower()} {p.lower()} {R_SRC}")
    # clock: rises at each cycle that has clk, high for half a cycle
    cp = [(0.0, 0)]
    for k, (levels, clk, op) in enumerate(seq.cycles):
        if clk:
            t = seq.clk_time(k)
            cp.append((t, 1))
            cp.append((t + seq.T / 2, 0))
    for t, lv in (clk_extra or []):
        cp.append((t, lv))
    cp.sort()
    lines.append(f"vclk sclk 0 {pwl(cp)}")
    lines.append(f"rclk sclk clk {R_SRC}")
    return lines


def guard(seq: Seq, clk_extra=None, spacing=GUARD_NS):
    """A bench-only source connected to nothing else, with a corner every `spacing` ns over the
    active part of every access: ngspice steps on a source's corners, so the step is bounded
    there and free to grow over idle time and holds."""
    starts = [seq.clk_time(k) for k, (lv, clk, op) in enumerate(seq.cycles) if clk]
    starts += [t for t, lv in (clk_extra or []) if lv == 1]
    spans = []
    for t in sorted(starts):
        a, b = t - 0.5, t + ACTIVE_NS
        if spans and a <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], b)
        else:
            spans.append([a, b])
    pts = ["0 0"]
    level = 0
    for a, b in spans:
        n = int(round((b - a) / spacing))
        for i in range(n + 1):
            level ^= 1
            pts.append(f"{a + i * spacing:.3f}n {level}")
    return [f"vguard guard 0 pwl({' '.join(pts)})"]


def dut_lines(test_port_lines=None):
    pins = " ".join(p.lower() for p in PIN_ORDER)
    out = [f"xm {pins} rrs_macro"]
    for i in range(N):
        out.append(f"cq{i} q{i} 0 {C_Q}")
    out.append("crdy rdy 0 20f")
    if test_port_lines is None:
        # the self-test port held low by its (powered) driver through 1 kOhm; TEST low
        for p in ["test", "tce", "twe", "ta0", "ta1", "ta2", "ta3", "td0", "td1", "tmargin"]:
            out.append(f"r{p} {p} 0 {R_SRC}")
    else:
        out += test_port_lines
    return out


# Every macro deck but startup (which replaces these lines with its own slow ramp) ramps the
# supply from 0 in 5 ns: its operating point is then the trivial one with every node at 0, not one
# among the array's and the latches' metastable states, which the solver failed to find on some
# netlists (design notes). RDY is high well before START_NS.
SUPPLY_RAMP = """* supply: 0 to vdd in 5 ns (the operating point at 0 V)
vdd vdd 0 pwl(0 0 5n {vdd})"""
HEADER = """* {title}
* Generated by tools/gen_benches.py; edit the generator. Plain ngspice deck: the sign-off tool
* supplies models, temperature, the vdd parameter and the leaf cells; the levels are included.
.include ../cells/rrs_array.sp
.include ../cells/rrs_replica.sp
.include ../cells/rrs_macro.sp
""" + SUPPLY_RAMP.replace("{", "{{").replace("}", "}}") + """
vss vss 0 0
"""


def vec(name, values):
    """A control-language vector of numbers (compose ... values)."""
    return f"compose {name} values " + " ".join(f"{v:.12g}" for v in values)


def reads_of(seq: Seq, kinds=("r",)):
    """(clk s, sample s, word, toggles) for each read: Q is sampled 0.3 ns before the cycle's
    end; a read toggles when the read before it returned the word's inverse, so that every Q
    bit must move and its crossing can be measured."""
    out = []
    prev = None
    for k, (levels, clk, op) in enumerate(seq.cycles):
        if not op or op[0] not in kinds:
            continue
        tk = seq.clk_time(k)
        te = tk + seq.lengths[k] - 0.3
        out.append((tk * 1e-9, te * 1e-9, op[2], int(prev is not None and prev == op[2] ^ 0xFFFF)))
        prev = op[2]
    return out


def read_checks(seq: Seq, with_split=True, with_access=True, trip=TRIP):
    """Control lines: each read's Q sampled at the cycle's end against its word (errors); on
    reads that toggle every bit, the access from CLK's 50 % point to the last crossing of the
    slowest bit; the bitline split at SAE's rise in every column, and its share built after the
    detector's trip. Only crossings that must exist are measured; a split measure that finds
    nothing keeps the failing value set before it."""
    reads = reads_of(seq)
    # the sample times go in as text: ngspice substitutes a vector's value with seven
    # significant digits, 100 ns at the end of a 300 ms retention deck
    times = " ".join(f"{r[1] * 1e9:.4f}n" for r in reads)
    c = [vec("rd_t", [r[0] for r in reads]), vec("rd_w", [r[2] for r in reads]),
         vec("rd_a", [r[3] for r in reads])]
    c += [f"foreach b {BITS}", "  let okp$b = 0", "end"]
    c += [
        "let k = 0",
        f"foreach te {times}",
        "  let t0 = rd_t[k]",
        "  let tc = t0 + 0.05e-9",
        "  let w = rd_w[k]",
        f"  foreach b {BITS}",
        "    let bit = floor(w/2^$b) - 2*floor(w/2^($b+1))",
        "    meas tran qv find v(q$b) at=$te",
        "    let ok = (qv gt vh) eq bit",
        "    let err = err + 1 - ok",
    ]
    if with_access:
        # a bit read right after a right read of the inverse word must have crossed, so its
        # measure can't fail; a wrong bit, or one whose previous read was wrong, has no access
        # and sets it to 1 s, which fails the row
        c += [
            "    if rd_a[k] > 0",
            "      if (ok > 0) & (okp$b > 0)",
            "        meas tran ta when v(q$b)=$&vh cross=LAST from=$&tc to=$te",
            "        let tacc = max(tacc, ta - tc)",
            "      else",
            "        let tacc = 1",
            "      end",
            "    end",
            "    let okp$b = ok",
        ]
    c.append("  end")
    if with_split:
        c += [
            "  let ts = 0",
            "  let tr = 0",
            "  meas tran ts when v(xm.sae)=$&vh rise=1 from=$&t0 to=$te",
            f"  meas tran tr when v({trip})=$&vh fall=1 from=$&t0 to=$te",
            f"  foreach c {BITS}",
            "    meas tran s find d$c at=$&ts",
            "    meas tran r find d$c at=$&tr",
            "    let smin = min(smin, abs(s))",
            "    let smax = max(smax, abs(s))",
            "    let umax = max(umax, abs(s) - abs(r))",
            "    let upct = max(upct, 100*(abs(s) - abs(r) + 1e-6)/(abs(s) + 1e-6))",
            "  end",
        ]
    c += ["  let k = k + 1", "end"]
    return c


BYPASS_LINES = [
    "* device bypass: a device whose voltages and current moved less than the Newton tolerances",
    "* since its last evaluation keeps it (about a fifth of the run; make converge holds it, design notes)",
    "option bypass=1",
]


def control_common(tstop_ns, save, tmax=TMAX, reltol=RELTOL, method=METHOD, bypass=True):
    """The transient and the figures' starting values. The step is left to the truncation-error
    control, at most tmax, and bounded inside accesses by the guard source. Device bypass is off
    where leakage is measured (its current test is abstol, 1 pA a device) and in the reference."""
    return [
        ".control",
        "set num_threads=1",
        "option klu",
        "* KLU pivots at 0.1 of the column's largest entry (design notes)",
        "option pivrel=0.1",
        f"option method={method} reltol={reltol}",
    ] + (BYPASS_LINES if bypass else []) + [
        "save " + " ".join(save),
        f"tran 50p {tstop_ns:.1f}n 0 {tmax}",
        "rusage traniter tranpoints",
        "let np = length(time)",
        'echo "tran_points = $&np"',
        "let vh = vecmax(v(vdd))/2",
        "let err = 0",
        "let tacc = 0",
        "let smin = 10",
        "let smax = 0",
        "let umax = 0",
        "let upct = 0",
    ]


def bl_diffs():
    """d<c>: the split of column c, BL - BLB."""
    return [f"foreach c {BITS}", "  let d$c = v(xm.bl$c) - v(xm.blb$c)", "end"]


def save_reads(with_split=True, trip=TRIP):
    s = ["v(clk)", "v(rdy)", "v(vdd)"] + [f"v(q{i})" for i in range(N)]
    if with_split:
        s += ["v(xm.sae)", f"v({trip})"] + [f"v(xm.bl{c})" for c in range(N)] + [f"v(xm.blb{c})" for c in range(N)]
    return s


def read_prints():
    return [
        'echo "errors = $&err"',
        "let tacc_ns = tacc*1e9",
        'echo "t_access_ns = $&tacc_ns"',
        "let smin_mv = smin*1000",
        "let smax_mv = smax*1000",
        'echo "split_mv = $&smin_mv"',
        'echo "split_mv = $&smax_mv"',
        "let umax_mv = umax*1000",
        'echo "split_untracked_mv = $&umax_mv"',
        'echo "split_untracked_pct = $&upct"',
    ]


def rbl_checks(seq: Seq):
    """The replica bitline's lowest and highest level from each normal read's CLK edge to its
    end: the replica pass gates' charge drives it past the rails as RWL moves."""
    reads = reads_of(seq)
    times = " ".join(f"{r[1] * 1e9:.4f}n" for r in reads)
    return [
        vec("rb_t", [r[0] for r in reads]),
        "let rblmin = 10",
        "let rblmax = -10",
        "let kr = 0",
        f"foreach te {times}",
        "  let t0 = rb_t[kr]",
        "  meas tran rlo min v(xm.rbln) from=$&t0 to=$te",
        "  meas tran rhi max v(xm.rbln) from=$&t0 to=$te",
        "  let rblmin = min(rblmin, rlo)",
        "  let rblmax = max(rblmax, rhi)",
        "  let kr = kr + 1",
        "end",
        "let rbl_min_mv = rblmin*1000",
        "let rbl_over_mv = (rblmax - vecmax(v(vdd)))*1000",
        'echo "rbl_min_mv = $&rbl_min_mv"',
        'echo "rbl_over_vdd_mv = $&rbl_over_mv"',
    ]


def access(seq: Seq, kind, addr, word=None, margin=0):
    lv = {"CE": 1, "WE": 1 if kind == "w" else 0, "MARGIN": margin}
    lv.update({f"A{i}": (addr >> i) & 1 for i in range(4)})
    if kind == "w":
        lv.update({f"D{i}": (word >> i) & 1 for i in range(N)})
    seq.add((kind, addr, word), **lv)


def write_read_pass(seq: Seq, pattern, inverse: bool, margin=0):
    for a in range(N):
        access(seq, "w", a, pattern(a, inverse), margin)
    for a in range(N):
        access(seq, "r", a, pattern(a, inverse), margin)


def margin_checks(seq: Seq, n_normal: int):
    """Margin-mode reads: wrong bits, and the split at SAE in every column over the normal
    split of the same word and column (the last normal read of that word before them). An SAE
    that never rises in a margin read leaves its split at 10 V, so the ratio fails its row."""
    pairs = []
    for k, (lv, clk, op) in enumerate(seq.cycles):
        if not op or op[0] != "m":
            continue
        kn = [j for j, (l2, c2, o2) in enumerate(seq.cycles[:n_normal])
              if o2 and o2[0] == "r" and o2[1] == op[1] and o2[2] == op[2]][-1]
        pairs.append((k, kn, op[2]))

    def t(k):
        return seq.clk_time(k) * 1e-9

    def e(k):
        return (seq.clk_time(k) + seq.lengths[k] - 0.3) * 1e-9

    return [
        vec("mg_t", [t(k) for k, kn, w in pairs]), vec("mg_e", [e(k) for k, kn, w in pairs]),
        vec("mg_w", [w for k, kn, w in pairs]),
        vec("mg_nt", [t(kn) for k, kn, w in pairs]), vec("mg_ne", [e(kn) for k, kn, w in pairs]),
        "let merr = 0",
        "let mrat = 0",
        "let k = 0",
        "while k < length(mg_t)",
        "  let t0 = mg_t[k]",
        "  let te = mg_e[k]",
        "  let tn0 = mg_nt[k]",
        "  let tne = mg_ne[k]",
        "  let w = mg_w[k]",
        f"  foreach b {BITS}",
        "    let bit = floor(w/2^$b) - 2*floor(w/2^($b+1))",
        "    meas tran qv find v(q$b) at=$&te",
        "    let merr = merr + abs((qv gt vh) - bit)",
        "  end",
        "  let ts = -1",
        "  let tn = -1",
        "  meas tran ts when v(xm.sae)=$&vh rise=1 from=$&t0 to=$&te",
        "  meas tran tn when v(xm.sae)=$&vh rise=1 from=$&tn0 to=$&tne",
        f"  foreach c {BITS}",
        "    let s = 10",
        "    let n = 1e-6",
        "    meas tran s find d$c at=$&ts",
        "    meas tran n find d$c at=$&tn",
        "    let mrat = max(mrat, 100*abs(s)/abs(n))",
        "  end",
        "  let k = k + 1",
        "end",
        'echo "margin_errors = $&merr"',
        'echo "margin_split_pct = $&mrat"',
    ]


def write_width_checks(seq: Seq, ks, cols=(0, N - 1)):
    """Writes that flip every cell (cycles ks, in address order): the flipped node's crossing
    in columns `cols` against the wordline's fall (review R2). A cell that never flips keeps
    its crossing at 1 s, so the width fails its row."""
    addrs = " ".join(str(seq.cycles[k][2][1]) for k in ks)
    return [
        vec("wr_t", [seq.clk_time(k) * 1e-9 for k in ks]),
        vec("wr_e", [(seq.clk_time(k) + seq.lengths[k] - 0.3) * 1e-9 for k in ks]),
        "let wmarg = 10",
        "let j = 0",
        f"foreach a {addrs}",
        "  let t0 = wr_t[j]",
        "  let te = wr_e[j]",
        "  let tw = 0",
        "  meas tran tw when v(xm.wl{$a})=$&vh fall=1 from=$&t0 to=$&te",
        "  foreach c " + " ".join(str(c) for c in cols),
        "    let tx = 1",
        "    meas tran tx when v(xm.xarr.xr{$a}c{$c}_q)=v(xm.xarr.xr{$a}c{$c}_qb) cross=1 from=$&t0 to=$&te",
        "    let wmarg = min(wmarg, tw - tx)",
        "  end",
        "  let j = j + 1",
        "end",
        "let wmarg_ns = wmarg*1e9",
        'echo "write_flip_before_wl_fall_ns = $&wmarg_ns"',
    ]


def rw_seq():
    """rw: checkerboard and its inverse to all 16 words, each read back; then two reads in
    margin mode of words that hold the inverse checkerboard."""
    seq = Seq(period_ns=15.0, t0_ns=START_NS)
    write_read_pass(seq, checkerboard, False)
    write_read_pass(seq, checkerboard, True)
    for a in (0, 1):
        access(seq, "m", a, checkerboard(a, True), margin=1)
    seq.add(None, clk=False, CE=0, MARGIN=0)
    return seq


def bench_rw():
    seq = rw_seq()
    n_normal = 4 * N
    lines = [HEADER.format(title="rw: whole macro, checkerboard and its inverse written to every word and read back")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += dut_lines()
    save = save_reads() + ["v(xm.rwl)", "v(xm.rbln)"] + [f"v(xm.wl{r})" for r in range(N)]
    # the array is simulated from its extraction, whose flat netlist names a cell's node
    # xr<row>c<col>_q (the schematic's xr<row>c<col>.q)
    save += [f"v(xm.xarr.xr{r}c{c}_{n})" for r in range(N) for c in (0, N - 1) for n in ("q", "qb")]
    c = control_common(seq.end(), save)
    c += bl_diffs()
    c += read_checks(seq)
    c += read_prints()
    c += rbl_checks(seq)
    c += margin_checks(seq, n_normal)
    c += write_width_checks(seq, range(2 * N, 3 * N))
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def bench_walk():
    """walk: walking one (word A holds 1 << A) and its inverse to all 16 words, each read back.
    The checkerboard of rw gives two words one pattern, so it can't see two addresses on one row,
    nor two data inputs shorted that always carry equal bits; here every word and every bit
    position differ."""
    seq = Seq(period_ns=15.0, t0_ns=START_NS)
    write_read_pass(seq, walking, False)
    write_read_pass(seq, walking, True)
    seq.add(None, clk=False, CE=0)
    lines = [HEADER.format(title="walk: whole macro, walking one and its inverse written to every word and read back")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += dut_lines()
    c = control_common(seq.end(), save_reads(with_split=False))
    c += read_checks(seq, with_split=False, with_access=False)
    c += ['echo "errors = $&err"', ".endc", ".end"]
    return "\n".join(lines + c) + "\n"


FLOATING_TEST_PORT = [
    "* self-test port from its switched domain, powered down (review R3): an unpowered driver's",
    "* output floats; each input is held at mid-supply through 1 MOhm, the worst level for a CMOS",
    "* input. TEST itself is left undriven: only the macro's weak pull-down holds it.",
    "vmid vmid 0 {vdd/2}",
] + [f"r{p} {p} vmid 1meg" for p in ["tce", "twe", "ta0", "ta1", "ta2", "ta3", "td0", "td1", "tmargin"]]

# Retention holds long enough for VGND to settle at the slowest corner (cold: the array leaks
# little, so the footer's level is reached late; the footer-and-array deck put slow_n_fast_p
# within 2 mV of its level after about 100 ms: 298 mV at 100 ms, 299.8 at 150).
HOLD_MS = 150.0
# The idle hold before it (footer on, VGND held near VSS by the footer) has no slow node: it only
# gives the idle leakage for leak_ratio, averaged over its last fifth like the retention hold. At
# 150 ms, as long as the retention hold, it cost about 1,500 of a retention run's 13,000 time
# points; 10 ms gives the same figures (design notes).
IDLE_MS = 10.0
# the holds' largest step. With 2 ms steps the solver once landed every cell on its metastable
# point in a single step at fast_n_slow_p (both nodes at 0.93 V, VGND 538 mV) and the damping of
# so long a step kept them there; the cells' regeneration is never resolved at such steps
# (design note 83). Half this step gives the same figures.
HOLD_TMAX = "100u"
BRANCHES = ["arr", "rep", "col", "wl", "ctl"]


def retention_seq(hold_ms=HOLD_MS, inverse=False, idle_ms=IDLE_MS):
    seq = Seq(period_ns=15.0, t0_ns=START_NS)
    for a in range(N):
        access(seq, "w", a, checkerboard(a, inverse))
    k_idle = len(seq.cycles)
    seq.add(None, clk=False, length=idle_ms * 1e6, CE=0)
    k_ret = len(seq.cycles)
    seq.add(None, clk=False, length=hold_ms * 1e6, RET=1)
    seq.add(None, clk=False, length=60.0, RET=0)
    for a in range(N):
        access(seq, "r", a, checkerboard(a, inverse))
    seq.add(None, clk=False, CE=0)
    return seq, k_idle, k_ret


def bench_retention(hold_ms=HOLD_MS, inverse=False):
    """retention: checkerboard written, an idle hold with the footer on, then RET=1 with no clock
    edge until VGND has settled, then read back. The figures are averaged over the last fifth of
    each hold; each window ends before RET's next edge, so it holds no wake transient. The
    inverse pass (every cell holding the other value through retention, inverse=True) is the
    deck retention_inv.sp of make retention-inverse, out of CI for time."""
    seq, k_idle, k_ret = retention_seq(hold_ms, inverse)
    # RET changes half a cycle before the start of the cycle that sets it
    t_ret0 = seq.clk_time(k_ret) - seq.T / 2
    t_ret1 = seq.clk_time(k_ret + 1) - seq.T / 2 - 1.0
    t_idle0 = seq.clk_time(k_idle) + 100.0
    t_idle1 = seq.clk_time(k_idle + 1) - seq.T / 2 - 1.0
    fifth_r = 0.2 * (t_ret1 - t_ret0)
    fifth_i = 0.2 * (t_idle1 - t_idle0)
    title = "retention: pattern written, footer engaged with no clock edge until VGND settles, standby current, read back"
    if inverse:
        title = title.replace("pattern written", "inverse checkerboard written")
    lines = [HEADER.format(title=title)]
    lines.append("* leakage is measured: the simulator's junction conductance floor is set far below it (review R10)")
    lines.append(".option gmin=1e-15")
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += dut_lines(test_port_lines=FLOATING_TEST_PORT)
    lines += guard(seq)
    save = save_reads(with_split=False) + ["i(vdd)", "v(xm.vgnd)", "v(ret)"] + [f"i(v.xm.vp{b})" for b in BRANCHES]
    c = control_common(seq.end(), save, tmax=HOLD_TMAX, bypass=False)
    c += read_checks(seq, with_split=False, with_access=False)
    c += [
        f"* retention {t_ret0:.0f}-{t_ret1:.0f} ns, averaged over its last fifth; idle hold (footer on) likewise",
        f"meas tran ist avg i(vdd) from={t_ret1 - fifth_r:.3f}n to={t_ret1:.3f}n",
        f"meas tran vg find v(xm.vgnd) at={t_ret1:.3f}n",
        f"meas tran vgm find v(xm.vgnd) at={t_ret1 - fifth_r:.3f}n",
        "* settling: the first time VGND comes within 2 mV of its end value (none if it ends that low)",
        "let vgs = vg - 2e-3",
        f"let tset = {t_ret1:.3f}e-9",
        "if vgs > 1e-3",
        f"  meas tran tset when v(xm.vgnd)=$&vgs cross=1 from={t_ret0:.3f}n to={t_ret1:.3f}n",
        "end",
        f"meas tran iar avg i(v.xm.vparr) from={t_ret1 - fifth_r:.3f}n to={t_ret1:.3f}n",
        f"meas tran irr avg i(v.xm.vprep) from={t_ret1 - fifth_r:.3f}n to={t_ret1:.3f}n",
        f"meas tran iai avg i(v.xm.vparr) from={t_idle1 - fifth_i:.3f}n to={t_idle1:.3f}n",
        f"meas tran iri avg i(v.xm.vprep) from={t_idle1 - fifth_i:.3f}n to={t_idle1:.3f}n",
        f"foreach b {' '.join(BRANCHES)}",
        f"  meas tran ib avg i(v.xm.vp$b) from={t_ret1 - fifth_r:.3f}n to={t_ret1:.3f}n",
        "  let x = ib*1e9",
        '  echo "i_{$b}_na = $&x"',
        "end",
        "let istb_na = -ist*1e9",
        "let vg_mv = vg*1000",
        "let vgd_mv = (vg - vgm)*1000",
        f"let tset_ms = (tset - {t_ret0:.3f}e-9)*1e3",
        "let ratio = (iai + iri)/(iar + irr)",
        'echo "errors = $&err"',
        'echo "i_standby_na = $&istb_na"',
        'echo "vg_ret_mv = $&vg_mv"',
        'echo "vg_drift_last_fifth_mv = $&vgd_mv"',
        'echo "vg_settle_ms = $&tset_ms"',
        'echo "leak_ratio = $&ratio"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + c) + "\n"


STARTUP_WORDS = (0, 5, 10, 15)   # one word on each predecode line PA0-3 and PB0-3


def bench_startup():
    """startup: VDD ramps from 0 in 2 us with no reset, RET follows it high and falls at 3 us;
    then four words, one on each predecode line, are written and read. The cells and the
    sequencer's latches come up as the ramp leaves them; the footer biases itself from leakage
    while RET is high. Every address's own function is rw's."""
    seq = Seq(period_ns=15.0, t0_ns=3100.0)
    for a in STARTUP_WORDS:
        access(seq, "w", a, walking(a, a % 2 == 1))
    for a in STARTUP_WORDS:
        access(seq, "r", a, walking(a, a % 2 == 1))
    seq.add(None, clk=False, CE=0)
    head = HEADER.format(title="startup: supply ramp with no reset, footer engaged then released, four words written and read")
    head = head.replace(SUPPLY_RAMP, "* supply ramp 0 to vdd in 2 us\nvdd vdd 0 pwl(0 0 2u {vdd})")
    lines = [head]
    st = stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    # RET follows the supply up and falls at 3 us
    st = [l for l in st if not l.startswith("vret ")]
    st.append("vret sret 0 pwl(0 0 2u {vdd} 3u {vdd} 3.0001u 0)")
    lines += st
    lines += dut_lines()
    lines += guard(seq)
    save = save_reads(with_split=False) + ["v(xm.vgnd)", "v(ret)"]
    # no device bypass: VGND before the wake is set by leakage (it moved 3.4 mV at tt with it)
    c = control_common(seq.end(), save, tmax="50n", bypass=False)
    c += read_checks(seq, with_split=False, with_access=False)
    c += [
        "meas tran vgr find v(xm.vgnd) at=2.99u",
        "let vgr_mv = vgr*1000",
        'echo "vg_before_wake_mv = $&vgr_mv"',
        'echo "errors = $&err"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + c) + "\n"


def bench_margin():
    """margin: MARGIN held high for 20 us, then cleared 2 ns before the CLK of a read (review R6).
    MARGIN is sampled at CLK and both replica segments are precharged every cycle, so the read
    after is a normal one: right data, normal split. A read with MARGIN set 2 ns after its CLK is
    a normal read too."""
    seq = Seq(period_ns=15.0, t0_ns=START_NS)
    for a in range(4):
        access(seq, "w", a, checkerboard(a, False))
    access(seq, "r", 0, checkerboard(0, False))
    # a margin-mode read samples MARGIN=1, then 20 us with no clock
    seq.add(("m", 1, checkerboard(1, False)), CE=1, WE=0, A0=1, MARGIN=1)
    seq.add(None, clk=False, length=20000.0, CE=0)
    k_after = len(seq.cycles)
    seq.add(("r", 2, checkerboard(2, False)), CE=1, WE=0, A0=0, A1=1)
    k_late = len(seq.cycles)
    seq.add(("r", 3, checkerboard(3, False)), CE=1, WE=0, A0=1, A1=1)
    seq.add(None, clk=False, CE=0)
    t_after = seq.clk_time(k_after)
    t_late = seq.clk_time(k_late)
    # MARGIN falls 2 ns before the read's CLK; then rises 2 ns after the next read's CLK
    extra = {"MARGIN": [(t_after - 2.0, 0), (t_late + 2.0, 1), (t_late + 10.0, 0)]}
    # the Seq change of MARGIN back to 0 is replaced by the edge 2 ns before the CLK
    seq.cycles[k_after - 1][0].pop("MARGIN", None)
    lines = [HEADER.format(title="margin: MARGIN held 20 us, then cleared just before a read (review R6)")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0}, extra=extra)
    lines += dut_lines()
    lines += guard(seq)
    save = save_reads() + ["v(xm.rbln)", "v(xm.rblf)"]
    c = control_common(seq.end(), save, tmax="50n")
    c += bl_diffs()
    c += read_checks(seq, with_split=True, with_access=False)
    c += [
        f"meas tran rblf_before find v(xm.rblf) at={t_after - 3.0:.3f}n",
        "let rblf_mv = rblf_before*1000",
        'echo "rblf_before_read_mv = $&rblf_mv"',
        'echo "errors = $&err"',
        "let smin_mv = smin*1000",
        'echo "split_min_mv = $&smin_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + c) + "\n"


def converge_seq():
    """converge: two writes and four reads that toggle every bit (0x5555 and 0xAAAA), so that
    errors, the split and the access are all measured in a few accesses."""
    seq = Seq(period_ns=15.0, t0_ns=START_NS)
    access(seq, "w", 0, 0x5555)
    access(seq, "w", 15, 0xAAAA)
    for a in (15, 0, 15, 0):
        access(seq, "r", a, 0x5555 if a == 0 else 0xAAAA)
    seq.add(None, clk=False, CE=0)
    return seq


def bench_converge(reference=False):
    """converge: rw's settings, or (reference) reltol 1e-4 and half the maximum step."""
    seq = converge_seq()
    what = "reference: reltol 1e-4, half the step" if reference else "the macro benches' settings"
    lines = [HEADER.format(title=f"converge: a short macro deck at {what}")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += dut_lines()
    if reference:
        c = control_common(seq.end(), save_reads(), tmax="250p", reltol="1e-4", bypass=False)
    else:
        c = control_common(seq.end(), save_reads())
    c += bl_diffs()
    c += read_checks(seq)
    c += read_prints()
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def bench_read_wave():
    """read_wave: the converge deck's accesses, with the read path's nodes written to
    read_waves.txt for the datasheet's read waveform (tools/plots.py)."""
    seq = converge_seq()
    lines = [HEADER.format(title="read_wave: the converge deck's accesses, read path written out")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0})
    lines += dut_lines()
    nodes = ["v(clk)", "v(xm.wl0)", "v(xm.wl15)", "v(xm.rwl)", "v(xm.rbln)", "v(xm.endn)",
             "v(xm.sae)", "v(xm.lat)", "v(xm.bl0)", "v(xm.blb0)", "v(xm.bl1)", "v(xm.blb1)",
             "v(q0)", "v(q1)", "v(rdy)"]
    c = control_common(seq.end(), save_reads() + [n for n in nodes if n not in save_reads()])
    c += bl_diffs()
    c += read_checks(seq)
    c += read_prints()
    c += ["set wr_singlescale", "set wr_vecnames", "wrdata read_waves.txt " + " ".join(nodes)]
    c += [".endc", ".end"]
    return "\n".join(lines + c) + "\n"


def bench_race():
    """race: mode changes and clock edges that race an access (reviews R4 and R5), at tt.
    - RET rising from 1 ns before to 1 ns after the CLK edge of a read;
    - a read clocked 0.5 to 3 ns after RET falls (RDY must hold it off until VGND is low);
    - a second CLK edge 1, 2 and 4 ns into a write, with the address and data already changed
      to another word, and a 100 ps runt into a write and into a read.
    A read that races either completes (Q is the new word) or is refused (Q keeps the previous
    word, its inverse); a mix of the two is counted as wrong bits. Every word is read back at the
    end; no two wordlines may be high at once."""
    T = 15.0
    seq = Seq(period_ns=T, t0_ns=START_NS)
    mem = {}
    ret_ev = [(0.0, 0)]
    clk_ev = []
    checks = []   # (k, addr, word): a read that may be refused
    for a in range(N):
        w = checkerboard(a, False)
        mem[a] = w
        lv = {"CE": 1, "WE": 1}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        lv.update({f"D{i}": (w >> i) & 1 for i in range(N)})
        seq.add(("w", a, w), **lv)
    # a read of word 1 so that Q holds 0xAAAA before the first race
    seq.add(("r", 1, mem[1]), CE=1, WE=0, A0=1, A1=0, A2=0, A3=0)
    last = 1
    word = 2
    # R4: RET edge around the CLK of a read
    for d in (-1.0, -0.5, 0.0, 0.5, 1.0):
        a = word if last % 2 == 1 else word + 1
        a %= N
        k = len(seq.cycles)
        lv = {"CE": 1, "WE": 0}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        seq.add(("x", a, mem[a]), **lv)
        tk = seq.clk_time(k)
        ret_ev += [(tk + d, 1), (tk + T + 40.0, 0)]
        checks.append((k, a))
        seq.add(None, clk=False, length=40.0, CE=0)
        seq.add(None, clk=False, length=40.0)
        last = a
        word += 2
    # R4: a read clocked soon after RET falls
    for d in (0.5, 1.0, 2.0, 3.0):
        k0 = len(seq.cycles)
        seq.add(None, clk=False, length=40.0, CE=0)
        t_fall = seq.clk_time(k0) + 40.0
        ret_ev += [(seq.clk_time(k0) + 1.0, 1), (t_fall, 0)]
        a = (last + 1) % N
        k = len(seq.cycles)
        lv = {"CE": 1, "WE": 0}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        seq.add(("x", a, mem[a]), clk=False, length=T, **lv)
        clk_ev += [(t_fall + d, 1), (t_fall + d + T / 2, 0)]
        checks.append((k, a, t_fall + d))
        seq.add(None, clk=False, length=30.0, CE=0)
        last = a
    # R5: a second CLK edge 1, 2, 4 ns into a write; A and D already moved to another word
    for d, (a, b) in zip((1.0, 2.0, 4.0), ((4, 9), (6, 11), (8, 13))):
        w = mem[a] ^ 0xFFFF
        k = len(seq.cycles)
        lv = {"CE": 1, "WE": 1}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        lv.update({f"D{i}": (w >> i) & 1 for i in range(N)})
        seq.add(("w", a, w), clk=False, **lv)
        mem[a] = w
        tk = seq.clk_time(k)
        wb = mem[b] ^ 0xFFFF
        moved = {f"A{i}": (b >> i) & 1 for i in range(4)}
        moved.update({f"D{i}": (wb >> i) & 1 for i in range(N)})
        clk_ev += [(tk, 1), (tk + d / 2, 0), (tk + d, 1), (tk + T / 2, 0)]
        for pin, lvl in moved.items():
            seq.cycles[k][0].setdefault("_moves", []).append((pin, lvl, tk + d / 2 - 0.2))
        seq.add(None, clk=False, length=T, CE=0)
    # R5: a 100 ps runt 2 ns into a write and into a read
    for kind, a in (("w", 10), ("r", 3)):
        k = len(seq.cycles)
        lv = {"CE": 1, "WE": 1 if kind == "w" else 0}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        if kind == "w":
            w = mem[a] ^ 0xFFFF
            mem[a] = w
            lv.update({f"D{i}": (w >> i) & 1 for i in range(N)})
            seq.add(("w", a, w), clk=False, **lv)
        else:
            seq.add(("r", a, mem[a]), clk=False, **lv)
        tk = seq.clk_time(k)
        clk_ev += [(tk, 1), (tk + 1.0, 0), (tk + 2.0, 1), (tk + 2.1, 0)]
    # every word read back
    for a in range(N):
        lv = {"CE": 1, "WE": 0}
        lv.update({f"A{i}": (a >> i) & 1 for i in range(4)})
        seq.add(("r", a, mem[a]), **lv)
    seq.add(None, clk=False, CE=0)
    # moved inputs (second-edge cases) as extra events
    extra = {"RET": ret_ev}
    for k, (levels, clk, op) in enumerate(seq.cycles):
        for pin, lvl, t in levels.pop("_moves", []):
            extra.setdefault(pin, []).append((t, lvl))
            # and back to the write's own level at the next cycle's change time
            extra[pin].append((seq.clk_time(k) + seq.T / 2 + 0.5, levels.get(pin, lvl)))
    # CLK: normal cycles plus the extra edges
    lines = [HEADER.format(title="race: RET and CLK edges racing accesses (reviews R4, R5), every word read back")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0}, clk_extra=clk_ev, extra=extra)
    lines += dut_lines()
    save = save_reads(with_split=False) + [f"v(xm.wl{r})" for r in range(N)]
    c = control_common(seq.end(), save)
    c += read_checks(seq, with_split=False, with_access=False)
    # race reads: new word or previous word, never a mix
    for item in checks:
        k, a = item[0], item[1]
        tk = item[2] if len(item) > 2 else seq.clk_time(k)
        te = tk + T - 0.3
        exp = checkerboard(a, False)   # race reads come before any word is rewritten
        c.append(f"* race read {k}: word {a}, {exp:#06x} if it ran, its inverse if refused")
        c.append("let m = 0")
        for i in range(N):
            c.append(f"meas tran x{k}_{i} find v(q{i}) at={te:.3f}n")
            c.append(f"let m = m + abs((x{k}_{i} gt vh) - {(exp >> i) & 1})")
        c.append("let err = err + min(m, 16 - m)")
    c.append("let nwl = 0")
    c.append("let nwl = " + " + ".join(f"(v(xm.wl{r}) gt vh)" for r in range(N)))
    c.append("let wl_most = vecmax(nwl)")
    c += ['echo "errors = $&err"', 'echo "wordlines_high_at_once = $&wl_most"', ".endc", ".end"]
    return "\n".join(lines + c) + "\n", checks


CYCLE_T = (15.0, 12.0, 10.0, 9.0, 8.0, 7.0, 6.5, 6.0, 5.0)   # ns, the pairs' cycles, shrinking
CYCLE_D = 0x5555
# X holds D and Y its inverse for the whole bench; W and V are written with their inverse at
# every write. One word on each of four predecode line pairs (PA0/PB0, PA1/PB1, PA2/PB2, PA3/PB3).
CYCLE_X, CYCLE_Y, CYCLE_W, CYCLE_V = 0, 15, 5, 10
# the four pairs of operations, in the bench's order: (name, first, second); "r" reads the word
# holding the inverse of what Q shows, "w" writes W, "v" writes V
CYCLE_KINDS = (("write_read", "w", "r"), ("read_read", "r", "r"), ("read_write", "r", "w"),
               ("write_write", "w", "v"))


def cycle_schedule():
    """The cycle bench's CLK edges: (t ns, CLK high ns, input levels, (kind, addr, word)); the
    edges that must be taken (t, high), the 15 ns reads of X and Y (t, word), the pairs
    (T, first edge, second edge, kind index, first op, second op) with each op (kind, addr,
    word), the read-back of W and the end (ns)."""
    D, ND = CYCLE_D, CYCLE_D ^ 0xFFFF
    X, Y, W, V = CYCLE_X, CYCLE_Y, CYCLE_W, CYCLE_V
    T0 = 15.0
    edges = []

    def lv(kind, addr, word=None):
        d = {"CE": 1, "WE": 1 if kind == "w" else 0}
        d.update({f"A{i}": (addr >> i) & 1 for i in range(4)})
        if word is not None:
            d.update({f"D{i}": (word >> i) & 1 for i in range(N)})
        return d

    t = START_NS
    must = []       # edges that come 15 ns after the last: must be taken
    reads = []      # (edge ns, word) of 15 ns reads with a fixed word
    for a, w in ((X, D), (Y, ND), (W, ND), (V, ND)):
        edges.append((t, T0 / 2, lv("w", a, w), ("w", a, w)))
        must.append((t, T0 / 2))
        t += T0
    edges.append((t, T0 / 2, lv("r", X), ("r", X, D)))
    must.append((t, T0 / 2))
    reads.append((t, D))
    # what a run in which every edge is taken leaves: Q's word and W's and V's
    state = {"q": D, W: ND, V: ND}

    def op(kind):
        if kind == "r":
            word = state["q"] ^ 0xFFFF
            state["q"] = word
            return ("r", X if word == D else Y, word)
        addr = W if kind == "w" else V
        state[addr] ^= 0xFFFF
        return ("w", addr, state[addr])

    pairs = []      # (T, first edge, second edge, kind index, first op, second op)
    for s, (_, k1, k2) in enumerate(CYCLE_KINDS):
        for T in CYCLE_T:
            t += T0
            o1 = op(k1)
            o2 = op(k2)
            edges.append((t, T / 2, lv(*o1), o1))
            must.append((t, T / 2))
            edges.append((t + T, T / 2, lv(*o2), o2))
            pairs.append((T, t, t + T, s, o1, o2))
            t += T
    for a, w in ((X, D), (Y, ND)):
        t += T0
        edges.append((t, T0 / 2, lv("r", a), ("r", a, w)))
        must.append((t, T0 / 2))
        reads.append((t, w))
    t += T0
    edges.append((t, T0 / 2, lv("r", W), ("r", W, None)))
    must.append((t, T0 / 2))
    t_wback = t
    t_end = t + T0
    return edges, must, reads, pairs, t_wback, t_end


def bench_cycle():
    """cycle: every pair of operations at a shrinking cycle (reviews R5 and D7).
    A write leaves one bitline of every column near 0 V, a read both near VDD less the split;
    the next access meets what precharge has not restored, and the clock gate refuses an edge
    that comes while RDY is low. X holds D, Y ~D; W and V take their inverse at every write. For
    each pair kind (write then read, read then read, read then write, write then write) and each
    cycle T (shrinking), the two CLK edges are T apart and CLK is high for T/2 after each; inputs
    change at CLK's falling edge. A read reads the word holding the inverse of what Q shows, so
    every Q bit must move; the write then read pair reads the inverse of the word just written.
    Pairs are 15 ns apart, and so are the writes and the read of X before them and the
    read-back of X, Y and W after them.
    Whether an edge was taken is read from GCLK, the clock gate's output, during CLK's high time.
    A taken read must return its word, a refused one must leave Q as it was; a mix is counted as
    wrong bits, and so are W's and V's cells (read at the pair's end) against the last taken
    writes. An edge 15 ns after the last one that is refused counts as 16 wrong bits. For each
    pair kind, t_cycle_min_<kind> is the shortest T (ns) down to which every pair of that kind
    ran both accesses and read right (1000: none did); t_cycle_any is the largest of the four."""
    D, ND = CYCLE_D, CYCLE_D ^ 0xFFFF
    W, V = CYCLE_W, CYCLE_V
    T0 = 15.0
    edges, must, reads, pairs, t_wback, t_end = cycle_schedule()

    # inputs change at the previous edge's CLK fall (the first half a cycle before its edge)
    state = {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0}
    extra = {p: [] for p in INPUTS}
    clk_ev = []
    t_fall = START_NS - T0 / 2
    for te, hi, levels, op in edges:
        for p, v in levels.items():
            if state.get(p, 0) != v:
                extra[p].append((t_fall, v))
                state[p] = v
        clk_ev += [(te, 1), (te + hi, 0)]
        t_fall = te + hi
    extra["CE"].append((t_fall, 0))
    seq = Seq(period_ns=T0, t0_ns=START_NS)

    lines = [HEADER.format(title="cycle: every pair of operations at a shrinking cycle (reviews R5, D7), every word read back")]
    lines += stimulus(seq, {"CE": 0, "WE": 0, "RET": 0, "MARGIN": 0}, clk_extra=clk_ev, extra=extra)
    lines += dut_lines()
    save = ["v(clk)", "v(rdy)", "v(vdd)", "v(xm.gclk)"] + [f"v(q{i})" for i in range(N)]
    save += [f"v(xm.wl{r})" for r in range(N)]
    # W's and V's cells: the extraction's flat netlist names a cell's node xr<row>c<col>_q
    save += [f"v(xm.xarr.xr{a}c{c}_q)" for a in (W, V) for c in range(N)]
    c = control_common(t_end, save)
    sample = T0 - 0.3   # Q and the cells are read 0.3 ns before the next edge

    def bits_wrong(var, word_expr, node):
        """lines adding to `var` the bits of `node` (with $b) that differ from word_expr; a
        measure that fails leaves -1, counted wrong"""
        return [
            f"  let {var} = 0",
            f"  foreach b {BITS}",
            f"    let bit = floor(({word_expr})/2^$b) - 2*floor(({word_expr})/2^($b+1))",
            "    let bv = -1",
            f"    meas tran bv find {node} at=$&ts",
            f"    let {var} = {var} + 1 - ((bv gt vh) eq bit) + (bv lt -0.5)",
            "  end",
        ]

    taken = [
        "    let g = -1",
        "    meas tran g max v(xm.gclk) from=$&t0 to=$&t1",
        "    let runts = runts + (g gt 0.4*vh)*(g lt 1.6*vh)",
    ]

    def flags(o):
        """(reads, writes W, writes V, word) of one op"""
        kind, addr, word = o
        return int(kind == "r"), int(kind == "w" and addr == W), int(kind == "w" and addr == V), word

    f1 = [flags(p[4]) for p in pairs]
    f2 = [flags(p[5]) for p in pairs]
    c += [
        "let runts = 0",
        "* edges 15 ns after the last: each refused one counts 16 wrong bits",
        vec("mu_t", [m[0] * 1e-9 for m in must]),
        vec("mu_h", [m[1] * 1e-9 for m in must]),
        "let k = 0",
        "while k < length(mu_t)",
        "  let t0 = mu_t[k]",
        "  let t1 = mu_t[k] + mu_h[k]",
    ] + [l[2:] for l in taken] + [
        "  let err = err + 16*(1 - (g gt vh))",
        "  let k = k + 1",
        "end",
        "* 15 ns reads of X and Y",
        vec("rd_t", [r[0] * 1e-9 for r in reads]),
        vec("rd_w", [r[1] for r in reads]),
        "let k = 0",
        "while k < length(rd_t)",
        f"  let ts = rd_t[k] + {sample:.3f}e-9",
        "  let w = rd_w[k]",
    ] + bits_wrong("m", "w", "v(q$b)") + [
        "  let err = err + m",
        "  let k = k + 1",
        "end",
        "* the pairs, kind by kind: each edge taken or refused by GCLK; what a taken edge does (rd:",
        "* puts its word on Q, ww: writes W, wv: writes V); Q and W's and V's cells against it",
        vec("pr_T", [p[0] for p in pairs]),
        vec("pr_t1", [p[1] * 1e-9 for p in pairs]),
        vec("pr_t2", [p[2] * 1e-9 for p in pairs]),
    ]
    for j, f in ((1, f1), (2, f2)):
        c += [vec(f"pr_rd{j}", [x[0] for x in f]), vec(f"pr_ww{j}", [x[1] for x in f]),
              vec(f"pr_wv{j}", [x[2] for x in f]), vec(f"pr_w{j}", [x[3] for x in f])]
    step = [
        "    let t1 = t0 + hi",
    ] + taken + [
        "    let acc{j} = g gt vh",
        "    let qexp = qexp + pr_rd{j}[k]*acc{j}*(pr_w{j}[k] - qexp)",
        "    let wexp = wexp + pr_ww{j}[k]*acc{j}*(pr_w{j}[k] - wexp)",
        "    let vexp = vexp + pr_wv{j}[k]*acc{j}*(pr_w{j}[k] - vexp)",
    ]
    checks = bits_wrong("m", "qexp", "v(q$b)") + bits_wrong("mw", "wexp", f"v(xm.xarr.xr{W}c{{$b}}_q)") \
        + bits_wrong("mv", "vexp", f"v(xm.xarr.xr{V}c{{$b}}_q)")
    c += [
        f"let qexp = {D}",
        f"let wexp = {ND}",
        f"let vexp = {ND}",
        "let tany = 0",
        "let s = 0",
        f"while s < {len(CYCLE_KINDS)}",
        "  let run = 1",
        "  let tmin = 1000",
        "  let j = 0",
        f"  while j < {len(CYCLE_T)}",
        f"    let k = s*{len(CYCLE_T)} + j",
        "    let hi = pr_T[k]*0.5e-9",
        "    let t0 = pr_t1[k]",
    ] + [l.format(j=1) for l in step] + [
        "    let t0 = pr_t2[k]",
        "    let rdyv = -1",
        "    meas tran rdyv find v(rdy) at=$&t0",
    ] + [l.format(j=2) for l in step] + [
        f"    let ts = t0 + {sample:.3f}e-9",
    ] + ["  " + l for l in checks] + [
        "    let err = err + m + mw + mv",
        "    let run = run*acc1*acc2*(m eq 0)*(mw eq 0)*(mv eq 0)",
        "    let tmin = run*pr_T[k] + (1 - run)*tmin",
        "    let tn = pr_T[k]",
        '    echo "pair $&s, cycle $&tn ns: first taken $&acc1, second taken $&acc2, RDY $&rdyv V at the second edge, wrong bits on Q $&m, in W $&mw, in V $&mv"',
        "    let j = j + 1",
        "  end",
    ]
    for s_i, (name, _, _) in enumerate(CYCLE_KINDS):
        c.append(f'  if s eq {s_i}\n    echo "t_cycle_min_{name} = $&tmin"\n  end')
    c += [
        "  let tany = max(tany, tmin)",
        "  let s = s + 1",
        "end",
        "* W read back against the last taken write",
        f"let ts = {(t_wback + sample) * 1e-9:.12g}",
    ] + [l[2:] for l in bits_wrong("m", "wexp", "v(q$b)")] + [
        "let err = err + m",
        "let nwl = 0",
        "let nwl = " + " + ".join(f"(v(xm.wl{r}) gt vh)" for r in range(N)),
        "let wl_most = vecmax(nwl)",
        'echo "errors = $&err"',
        'echo "wordlines_high_at_once = $&wl_most"',
        'echo "t_cycle_any = $&tany"',
        'echo "gclk_runts = $&runts"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + c) + "\n"


def main():
    out = {
        "rw": bench_rw(),
        "retention": bench_retention(),
        "startup": bench_startup(),
        "margin": bench_margin(),
        "converge": bench_converge(),
        "converge_ref": bench_converge(reference=True),
        "walk": bench_walk(),
        "race": bench_race()[0],
        "read_wave": bench_read_wave(),
        "cycle": bench_cycle(),
        "retention_inv": bench_retention(inverse=True),
    }
    for name, text in out.items():
        pathlib.Path(f"benches/{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
