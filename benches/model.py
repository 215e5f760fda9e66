#!/usr/bin/env python3
"""model: the error model's bitline split against the macro's, at one corner (command bench).

The block runs give the model (model/rrs_model.py) its parameters at the corner; a short macro
deck gives the split it is judged against, measured as rw measures it. Any failed run, missing or
repeated figure exits non-zero and prints no split_error_pct.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rrs_model as rm  # noqa: E402

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open|no such vector|^\s*meas\b.*failed!|"
                   r"out of interval", re.I | re.M)
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

# the macro's wire estimates and the gate loads of the fourteen columns that the path run leaves out
PATH_LOADS = """
cwendn endn 0 15f
cwwlen wlen 0 15f
cwgb0 gb0 0 10f
cwvg0 vg0 0 10f
cwgbr gbr 0 10f
cwvgr vgr 0 10f
* sixteen sense amplifiers' tails and isolation gates and 15 fF of wire
clsae sae 0 150f
* sixteen output latches and wire
cllat lat 0 95f
* sixteen columns' precharge and equaliser gates and wire
clpchb pchb 0 170f
* thirty-two write stack gates and wire
clwen wen 0 95f
* the seven control-side flops and wire; the sixteen data flops and wire
clgclk gclk 0 60f
cldclk dclk 0 125f
cwact act 0 10f
cwclmp clmp 0 10f
* rows 1-3 of group 0 stay low; their wordline load is lumped
clwl1 wl1 0 40f
clwl2 wl2 0 40f
clwl3 wl3 0 40f
"""


class BenchError(SystemExit):
    pass


# the control's inputs that a block run holds idle: write enables, RET, TEST and the test port
CTRL_IDLE = """rweq weq 0 1k
rwe we 0 1k
rret ret 0 1k
rtest test 0 1k
rtce tce 0 1k
rtwe twe 0 1k
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rtd0 td0 0 1k
rtd1 td1 0 1k
rtmargin tmargin 0 1k
"""


def fail(msg):
    raise BenchError(f"model: {msg}")


def run(folder, name, body, header=None, netlist=None):
    """Write deck NAME with the sign-off header and netlist, run ngspice, return its output."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = ERROR.search(text)
    if done.returncode != 0 or bad:
        fail(f"{name} failed ({bad.group(0) if bad else 'exit ' + str(done.returncode)}); see {folder / (name + '.log')}")
    return text


def figure(text, name, where="run"):
    """The one value printed as 'name = number'; anything else is a failure."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"{where}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{where}: {name} is {found[0]!r}, not a number")
    if not math.isfinite(value):
        fail(f"{where}: {name} is not finite")
    return value


def table(path, columns):
    """Columns of a wrdata file (x y pairs of each vector); a short or ragged file fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"{path.name}: {e}")
    if data.shape[1] != 2 * columns or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        fail(f"{path.name}: {data.shape} values, expected {2 * columns} columns of finite numbers")
    return data


def bitcell_devices(netlist_text):
    """Names of the BL-side pass gate and its storage node's pull-down in rrs_bitcell.

    The cell may be drawn (Magic names its devices X0...), so they are found by connection: the
    pass gate has its gate on WL and one end on BL; the pull-down shares the other end and has
    one end on VGND.
    """
    body = re.search(r"^\.subckt\s+rrs_bitcell\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        fail("no rrs_bitcell in the netlist")
    devs = []
    for line in body.group(0).splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and len(f) >= 6 and "nfet_01v8" in f[5]:
            devs.append((f[0].lower(), [n.lower() for n in f[1:5]]))
    pg = [(n, t) for n, t in devs if t[1] == "wl" and "bl" in (t[0], t[2])]
    if len(pg) != 1:
        fail(f"rrs_bitcell: {len(pg)} pass gates on BL")
    name, t = pg[0]
    store = t[2] if t[0] == "bl" else t[0]
    pd = [(n, u) for n, u in devs if store in (u[0], u[2]) and "vgnd" in (u[0], u[2])]
    if len(pd) != 1:
        fail(f"rrs_bitcell: {len(pd)} pull-downs on {store}")
    return name, store, pd[0][0], pd[0][1][1]


def device_size(netlist_text, cell, name):
    """Kind (nfet or pfet), W and L in um of one device of a schematic cell in the netlist."""
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        fail(f"no {cell} in the netlist")
    for line in body.group(0).splitlines():
        f = line.split()
        if f and f[0].lower() == name:
            kind = "nfet" if "nfet_01v8" in line else "pfet" if "pfet_01v8" in line else None
            w = re.search(r"\bw=([0-9.]+)", line)
            l = re.search(r"\bl=([0-9.]+)", line)
            if kind and w and l:
                return kind, float(w.group(1)), float(l.group(1))
    fail(f"{cell}: no device {name} with its kind, w and l")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def path_deck(vdd, store, other):
    """Block run 1: one read through the control, the group gates and drivers, the replica.

    Row 0's sixteen drawn cells sit on WL0 with their bitlines held at VDD by sources; the run
    gives the RBL drop at ENDN's fall (V_trip_drop) and the charge that column 0's cell draws
    after ENDN falls, up to SAE.
    """
    cells = []
    for c in range(16):
        cells.append(f"xc{c} bl{c} blb{c} wl0 vgnd vdd 0 rrs_bitcell")
        if c:
            cells.append(f"vbl{c} bl{c} 0 {vdd}\nvblb{c} blb{c} 0 {vdd}")
    # column 0 reads a 0 on BL; the other cells alternate, as a checkerboard row does
    sets = [f"v(xc0.{store})=0 v(xc0.{other})={vdd}"]
    for c in range(1, 16):
        lo, hi = (store, other) if c % 2 == 0 else (other, store)
        sets.append(f"v(xc{c}.{lo})=0 v(xc{c}.{hi})={vdd}")
    clk = pwl([(0, 0), (40, 0), (40.1, vdd), (47.5, vdd), (47.6, 0)])
    return f"""
.include "{ROOT / 'cells/rrs_replica.sp'}"
vdd vdd 0 {vdd}
vclk sclk 0 {clk}
rclk sclk clk 1k
vceq sceq 0 {vdd}
rceq sceq ceq 1k
{CTRL_IDLE}xctrl clk ret test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin ceq weq rbln rwl vgnd we
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen endn wen sae lat act clmp rdy vdd 0 rrs_ctrl
crdy rdy 0 20f
* row 0 selected: group 0's predecode high, row 0's predecode low, as the predecoder settles them
vpb0 pb0 0 {vdd}
vpb1 pb1 0 0
vpb2 pb2 0 0
vpb3 pb3 0 0
vnpa0 npa0 0 0
vnpa1 npa1 0 {vdd}
vnpa2 npa2 0 {vdd}
vnpa3 npa3 0 {vdd}
xwg0 pb0 wlen endn gb0 vg0 vdd 0 rrs_wlgrp
xwg1 pb1 wlen endn gb1 vg1 vdd 0 rrs_wlgrp
xwg2 pb2 wlen endn gb2 vg2 vdd 0 rrs_wlgrp
xwg3 pb3 wlen endn gb3 vg3 vdd 0 rrs_wlgrp
xwgr vdd wlen endn gbr vgr vdd 0 rrs_wlgrp
xwl0 npa0 vg0 gb0 clmp wl0 vdd 0 rrs_wldrv
xwl1 npa1 vg0 gb0 clmp wl1 vdd 0 rrs_wldrv
xwl2 npa2 vg0 gb0 clmp wl2 vdd 0 rrs_wldrv
xwl3 npa3 vg0 gb0 clmp wl3 vdd 0 rrs_wldrv
xwlr 0 vgr gbr clmp rwl vdd 0 rrs_wldrv
* replica column, margin mode off, and the footer
vms ms 0 0
vmsb msb 0 {vdd}
xrep rbln rblf rwl pchb ms msb vgnd vdd 0 rrs_replica
xfoot vgnd act vdd 0 rrs_footer
cwvgnd vgnd 0 20f
* row 0: sixteen cells, bitlines held at VDD (column 0's by its own sources, to take its charge)
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
{chr(10).join(cells)}
* the cells' states held through the operating point (a nodeset was lost at ss, where the
* operating point falls back from gmin stepping)
.ic {' '.join(sets)}
{PATH_LOADS}
.control
set num_threads=1
option method=gear reltol=1e-3
save v(vdd) v(wl0) v(endn) v(sae) v(rbln) i(vbl0) i(vblb0)
tran 50p 55n 0 50p
let vh = {vdd}/2
meas tran t_wl_rise when v(wl0)=vh rise=1 from=40n to=55n
meas tran t_endn when v(endn)=vh fall=1 from=40n to=55n
meas tran t_wl_fall when v(wl0)=vh fall=1 from=40n to=55n
meas tran t_sae when v(sae)=vh rise=1 from=40n to=55n
meas tran v_rbl_trip find v(rbln) at=$&t_endn
let ibl = -i(vbl0) + i(vblb0)
meas tran q_tracked integ ibl from=40n to=$&t_endn
meas tran q_untracked integ ibl from=$&t_endn to=$&t_sae
meas tran i_bl_trip find ibl at=$&t_endn
let a = t_wl_rise*1e9
let b = t_endn*1e9
let c = t_wl_fall*1e9
let d = t_sae*1e9
echo "t_wl_rise_ns = $&a"
echo "t_endn_ns = $&b"
echo "t_wl_fall_ns = $&c"
echo "t_sae_ns = $&d"
echo "v_rbl_trip = $&v_rbl_trip"
echo "q_tracked = $&q_tracked"
echo "q_untracked = $&q_untracked"
echo "i_bl_trip = $&i_bl_trip"
.endc
"""


def shifted(ref, dvt, lines):
    """Control lines run with one device's threshold moved by dvt, then put back. The old value
    is kept in a `set` variable, which outlives the plots that the runs make (design note 73)."""
    return [f"let base = {ref}", "set basev = $&base", f"let shifted = base + {dvt}",
            f"alter {ref} = $&shifted", *lines, f"alter {ref} = $basev"]


def row_deck(vdd, store, other, pg, pd, dvt):
    """Block run 2: a row of cells and the replica's cells reading behind the footer.

    A slow transient (the cells' states held by .ic through its operating point): RBL ramps
    from VDD to 0 in 400 ns, which gives I_rcell_total(V_RBL) and the cell's current beside it;
    then BL0 ramps down 0.5 V in 100 ns, the cell's current over its own bitline's fall. Short
    transients with a 10 mV threshold shift on the cell's pass gate and on its pull-down give
    their sensitivities.
    """
    cells, sets = [], [f"v(xc0.{store})=0 v(xc0.{other})={vdd}"]
    for c in range(16):
        cells.append(f"xc{c} bl{c} blb{c} wl vgnd vdd 0 rrs_bitcell")
        if c:
            cells.append(f"vbl{c} bl{c} 0 {vdd}\nvblb{c} blb{c} 0 {vdd}")
            lo, hi = (store, other) if c % 2 == 0 else (other, store)
            sets.append(f"v(xc{c}.{lo})=0 v(xc{c}.{hi})={vdd}")
    shifts = "\ndestroy all\n".join(
        "\n".join(shifted(f"@m.xc0.{dev}.msky130_fd_pr__nfet_01v8[delvto]", dvt, [
            "tran 0.1n 5n 0 0.1n",
            f"meas tran i{tag} find i(vbl0) at=4.9n",
            f"let i{tag}v = -i{tag}",
            f'echo "i_cell_{tag}_shift = $&i{tag}v"']))
        for dev, tag in ((pg, "pg"), (pd, "pd")))
    rbl = pwl([(0, vdd), (5, vdd), (405, 0), (410, vdd)])
    bl = pwl([(0, vdd), (410, vdd), (510, vdd - 0.5)])
    return f"""
vdd vdd 0 {vdd}
vact act 0 {vdd}
vwl wl 0 {vdd}
vrwl rwl 0 {vdd}
vrbl rbl 0 {rbl}
xfoot vgnd act vdd 0 rrs_footer
xrc rbl rwl vgnd vdd 0 rrs_rcol
vbl0 bl0 0 {bl}
vblb0 blb0 0 {vdd}
{chr(10).join(cells)}
.ic {' '.join(sets)}
.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 5n 0 0.1n
meas tran i0 find i(vbl0) at=4.9n
meas tran ib0 find i(vblb0) at=4.9n
meas tran vq find v(xc0.{store}) at=4.9n
meas tran vgread find v(vgnd) at=4.9n
let ic0 = -i0
let icb = -ib0
echo "i_cell = $&ic0"
echo "i_cell_other_side = $&icb"
echo "v_store = $&vq"
echo "row_vgnd_v = $&vgread"
destroy all
{shifts}
destroy all
tran 0.5n 510n 0 0.5n
let irep = -i(vrbl)
let icell = -i(vbl0)
let vr = v(rbl)
let vb = v(bl0)
wrdata row_tran.txt vr irep icell vb
.endc
"""


def bitline_deck(vdd):
    """Block run 3a: AC capacitance of BL0 at 10 MHz, mid-read (row 0 reading a 0 on BL0)."""
    bls = [f"vbl{c} bl{c} 0 {vdd}\nvblb{c} blb{c} 0 {vdd}" for c in range(1, 16)]
    wls = [f"vwl{r} wl{r} 0 0" for r in range(1, 16)]
    ports = " ".join(f"bl{c}" for c in range(16)) + " " + " ".join(f"blb{c}" for c in range(16))
    ports += " " + " ".join(f"wl{r}" for r in range(16))
    return f"""
vdd vdd 0 {vdd}
vact act 0 {vdd}
xfoot vgnd act vdd 0 rrs_footer
xarr {ports} vgnd vdd 0 rrs_array
* column 0 mid-read: BL0 at VDD less about half a split, row 0 on, its cell reading a 0 on BL0
vbl0 bl0 0 dc {vdd - 0.14:.4f} ac 1
vblb0 blb0 0 {vdd}
vwl0 wl0 0 {vdd}
{chr(10).join(bls)}
{chr(10).join(wls)}
.nodeset v(xarr.xr0c0_q)=0 v(xarr.xr0c0_qb)={vdd}
* the column's own load: precharge off, write stacks off, sense amplifier tracking (SAE low)
vpchb pchb 0 {vdd}
vwen wen 0 0
vd d0 0 0
vdb db0 0 0
vsae sae 0 0
xpw0 bl0 blb0 pchb wen d0 db0 vdd 0 rrs_precharge_wd
xsa0 bl0 blb0 sae do0 vdd 0 rrs_sa
.control
set num_threads=1
option reltol=1e-4
op
let vq = v(xarr.xr0c0_q)
echo "bl_cell_store = $&vq"
ac lin 1 10meg 10meg
let cbl = abs(imag(i(vbl0)))/(2*pi*1e7)
echo "c_bl = $&cbl"
.endc
"""


def replica_deck(vdd, rbl_points):
    """Block run 3b: AC capacitance of RBL at 10 MHz at points over its swing, replica on."""
    pts = " ".join(f"{v:.4f}" for v in rbl_points)
    return f"""
.include "{ROOT / 'cells/rrs_replica.sp'}"
vdd vdd 0 {vdd}
vact act 0 {vdd}
xfoot vgnd act vdd 0 rrs_footer
cwvgnd vgnd 0 20f
* replica on (RWL at VDD), precharge off, margin mode off; RBL held by the AC source
vpchb pchb 0 {vdd}
vrwl rwl 0 {vdd}
vms ms 0 0
vmsb msb 0 {vdd}
vrbl rbln 0 dc {vdd} ac 1
xrep rbln rblf rwl pchb ms msb vgnd vdd 0 rrs_replica
* the control, for its gates on RBL (detector, STOP trip, RBL-restored inverter); idle inputs
vceq ceq 0 {vdd}
rclk clk 0 1k
{CTRL_IDLE}xctrl clk ret test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin ceq weq rbln rwl vgnd we
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm cpchb wlen endn cwen csae clat cact clmp rdy vdd 0 rrs_ctrl
.control
set num_threads=1
option reltol=1e-4
let k = 0
foreach vr {pts}
  alter vrbl dc = $vr
  ac lin 1 10meg 10meg
  let crbl = abs(imag(i(vrbl)))/(2*pi*1e7)
  echo "c_rbl_$&k = $&crbl"
  let k = k + 1
  destroy all
end
.endc
"""


SA_DEVICES = ["xn1", "xp1", "xis1"]  # one of each pair; its twin has the same sensitivity


def sa_deck(vdd, dvt):
    """Block run 4: the SA's balance split by bisection, nominal and with each device shifted."""
    cm = vdd - 0.14
    loops = []
    for dev in [None] + SA_DEVICES:
        model = "pfet" if dev and dev[1] in "pi" else "nfet"
        ref = f"@m.xsa.{dev}.msky130_fd_pr__{model}_01v8[delvto]" if dev else None
        tag = dev or "nominal"
        lines = [
            "let lo = -0.1", "let hi = 0.1", "let n = 0",
            "while n < 16",
            "  let mid = (lo + hi)/2",
            f"  let vb = {cm} + mid/2",
            f"  let vbb = {cm} - mid/2",
            "  alter vbl dc = $&vb",
            "  alter vblb dc = $&vbb",
            "  tran 5p 3.5n 0 20p",
            "  meas tran dq find v(dout) at=3.4n",
            f"  if dq > {vdd / 2}",
            "    let hi = mid",
            "  else",
            "    let lo = mid",
            "  end",
            "  destroy all",
            "  let n = n + 1",
            "end",
            "let bal = (lo + hi)/2",
            f"echo \"balance_{tag} = $&bal\"",
        ]
        loops.append("\n".join(shifted(ref, dvt, lines) if ref else lines))
    sae = pwl([(0, 0), (2.0, 0), (2.2, vdd)])
    return f"""
vdd vdd 0 {vdd}
* the column's inputs through 1 kOhm onto its own load (precharge off, write stacks off)
vbl sbl 0 dc {cm}
vblb sblb 0 dc {cm}
rbl sbl bl 1k
rblb sblb blb 1k
vpchb pchb 0 {vdd}
vwen wen 0 0
vd d 0 0
vdb db 0 0
xpw bl blb pchb wen d db vdd 0 rrs_precharge_wd
* SAE with a 200 ps edge through 1 kOhm, loaded like one of sixteen on the SAE line
vsae ssae 0 {sae}
rsae ssae sae 1k
xsa bl blb sae dout vdd 0 rrs_sa
xdo dout 0 q vdd 0 rrs_dout
.control
set num_threads=1
option method=gear reltol=1e-4
{chr(10).join(loops)}
.endc
"""


def sa_offset(folder, vdd, netlist_text, kit, dvt):
    """The sense amplifier's input offset sigma from its simulated sensitivities (block run 4)."""
    text = run(folder, "model_sa", sa_deck(vdd, dvt))
    nominal = figure(text, "balance_nominal", "sa")
    sens, sig = [], []
    for dev in SA_DEVICES:
        s = (figure(text, f"balance_{dev}", "sa") - nominal) / dvt
        kind, w, l = device_size(netlist_text, "rrs_sa", dev)
        sens += [s, s]
        sig += [rm.sigma_vt(kit, kind, w, l)] * 2
        print(f"sa_sensitivity_{dev} = {s:.4f}")
    return rm.sa_offset_sigma(sens, sig)


def noise_deck(vdd):
    """Block run 5: .noise of the SA at its tracking operating point, the moment before SAE.

    SAE low, the latch nodes follow the bitlines: the output noise on SL - SLB over 1 MHz to
    100 GHz, over the low-frequency gain from BL, is the noise that SAE samples. The latch's
    own noise while it regenerates is not in it.
    """
    cm = vdd - 0.14
    return f"""
vdd vdd 0 {vdd}
vbl sbl 0 dc {cm} ac 1
vblb sblb 0 dc {cm}
rbl sbl bl 1k
rblb sblb blb 1k
vpchb pchb 0 {vdd}
vwen wen 0 0
vd d 0 0
vdb db 0 0
xpw bl blb pchb wen d db vdd 0 rrs_precharge_wd
vsae sae 0 0
xsa bl blb sae dout vdd 0 rrs_sa
.control
set num_threads=1
ac lin 1 1meg 1meg
let gain = abs(v(xsa.sl) - v(xsa.slb))
set gainv = $&gain
noise v(xsa.sl, xsa.slb) vbl dec 20 1meg 100g
setplot noise2
let von = onoise_total
let vin = onoise_total/$gainv
echo "sa_noise_out_vrms = $&von"
echo "sa_noise_gain = $gainv"
echo "sa_noise_in_vrms = $&vin"
.endc
"""


MACRO_T0 = 40.0  # first CLK rise, ns (the sequencer may finish an access of its own after the ramp)
MACRO_CYCLE = 15.0
MACRO_ACCESSES = [("w", 5, 0x5555), ("w", 10, 0xAAAA), ("r", 5, 0x5555), ("r", 10, 0xAAAA)]


def macro_deck(vdd):
    """Run 6: the macro, two writes and two reads that toggle every bit, margin mode off.

    Word 5 takes 0x5555 and word 10 0xAAAA; the reads of 5 and 10 give each column's split,
    v(xm.bl<c>) - v(xm.blb<c>) at SAE's rise, and the wrong bits.
    """
    n = len(MACRO_ACCESSES)
    t_end = MACRO_T0 + n * MACRO_CYCLE

    def pin(values):
        pts, last = [(0, 0.0)], 0.0
        for k, v in enumerate(values):
            t = MACRO_T0 + k * MACRO_CYCLE - 7.5
            if v != last:
                pts += [(t, last), (t + 0.1, v)]
                last = v
        return pwl(pts)

    lines = [".include \"{}\"".format(ROOT / "cells/rrs_array.sp"),
             ".include \"{}\"".format(ROOT / "cells/rrs_replica.sp"),
             ".include \"{}\"".format(ROOT / "cells/rrs_macro.sp"),
             "* supply: 0 to vdd in 5 ns, so the operating point is the one with every node at 0",
             f"vdd vdd 0 pwl(0 0 5n {vdd})"]
    drive = {"ce": [vdd] * n, "we": [vdd if a[0] == "w" else 0 for a in MACRO_ACCESSES]}
    for b in range(4):
        drive[f"a{b}"] = [vdd * ((a[1] >> b) & 1) for a in MACRO_ACCESSES]
    for b in range(16):
        # data held from the last write through the reads
        vals, cur = [], 0.0
        for a in MACRO_ACCESSES:
            if a[0] == "w":
                cur = vdd * ((a[2] >> b) & 1)
            vals.append(cur)
        drive[f"d{b}"] = vals
    for p, vals in drive.items():
        lines += [f"v{p} s{p} 0 {pin(vals)}", f"r{p} s{p} {p} 1k"]
    clk = [(0, 0)]
    for k in range(n):
        t = MACRO_T0 + k * MACRO_CYCLE
        clk += [(t, 0), (t + 0.1, vdd), (t + 7.5, vdd), (t + 7.6, 0)]
    lines += [f"vclk sclk 0 {pwl(clk)}", "rclk sclk clk 1k"]
    for p in ["ret", "margin", "test", "tce", "twe", "ta0", "ta1", "ta2", "ta3", "td0", "td1", "tmargin"]:
        lines.append(f"r{p} {p} 0 1k")
    q = " ".join(f"q{b}" for b in range(16))
    d = " ".join(f"d{b}" for b in range(16))
    lines.append(f"xm clk ce we a0 a1 a2 a3 {d} {q} rdy ret margin test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin vdd 0 rrs_macro")
    lines += [f"cq{b} q{b} 0 20f" for b in range(16)] + ["crdy rdy 0 20f"]
    save = " ".join(["v(vdd)", "v(xm.sae)"] + [f"v(q{b})" for b in range(16)]
                    + [f"v(xm.bl{c}) v(xm.blb{c})" for c in range(16)])
    # the macro benches' settings, device bypass with them (design notes)
    ctl = [".control", "set num_threads=1", "option klu", "option pivrel=0.1", "option method=gear reltol=1e-3", "option bypass=1", f"save {save}",
           f"tran 50p {t_end:.1f}n 0 500p", "rusage traniter tranpoints",
           "let np = length(time)", "echo \"macro_tran_points = $&np\"",
           f"let vh = {vdd}/2", "let err = 0"]
    ctl += [f"let d{c} = v(xm.bl{c}) - v(xm.blb{c})" for c in range(16)]
    for k, (kind, _, word) in enumerate(MACRO_ACCESSES):
        if kind != "r":
            continue
        t0 = MACRO_T0 + k * MACRO_CYCLE
        te = t0 + MACRO_CYCLE - 0.3
        ctl.append(f"meas tran ts{k} when v(xm.sae)=vh rise=1 from={t0:.3f}n to={te:.3f}n")
        ctl.append(f"echo \"t_sae_{k} = $&ts{k}\"")
        for c in range(16):
            ctl.append(f"meas tran s{k}_{c} find d{c} at=$&ts{k}")
            ctl.append(f"echo \"split_{k}_{c} = $&s{k}_{c}\"")
            bit = (word >> c) & 1
            ctl.append(f"meas tran q{k}_{c} find v(q{c}) at={te:.3f}n")
            ctl.append(f"let err = err + abs((q{k}_{c} gt vh) - {bit})")
    ctl += ["echo \"macro_errors = $&err\"", ".endc"]
    return "\n".join(lines + ctl)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pg, store, pd, other = bitcell_devices(netlist_text)
    kit = rm.kit_mismatch(KIT_MODELS)

    # 1. the read path: trip voltage and the charge after the trip
    text = run(folder, "model_path", path_deck(vdd, store, other))
    t_wl = figure(text, "t_wl_rise_ns", "path")
    t_endn = figure(text, "t_endn_ns", "path")
    t_wlf = figure(text, "t_wl_fall_ns", "path")
    t_sae = figure(text, "t_sae_ns", "path")
    if not t_wl < t_endn < t_wlf < t_sae:
        fail(f"path: events out of order (WL {t_wl}, ENDN {t_endn}, WL off {t_wlf}, SAE {t_sae})")
    v_trip_drop = vdd - figure(text, "v_rbl_trip", "path")
    q_after = figure(text, "q_untracked", "path")
    q_before = figure(text, "q_tracked", "path")
    i_path = figure(text, "i_bl_trip", "path")
    if not (q_before > 0 and q_after > 0 and i_path > 0):
        fail(f"path: column 0's cell does not read a 0 on BL (charge {q_before:.3g} C, current {i_path:.3g} A)")
    # time from the trip to the wordline off, as full-current time: the charge that the read
    # cell draws from its bitline after ENDN falls (with the falling pass gate's channel charge)
    # over the current it drew at the trip
    t_end = q_after / i_path

    # 2. cell and replica currents
    dvt = 0.01
    text = run(folder, "model_row", row_deck(vdd, store, other, pg, pd, dvt))
    i_cell_top = figure(text, "i_cell", "row")
    if figure(text, "i_cell_other_side", "row") > 0.05 * i_cell_top or figure(text, "v_store", "row") > vdd / 2:
        fail("row: column 0's cell does not read a 0 on BL")
    if i_path < 0.5 * i_cell_top:
        fail(f"path: the read cell draws {i_path:.3g} A at the trip against {i_cell_top:.3g} A in the row run")
    s_pg = (figure(text, "i_cell_pg_shift", "row") - i_cell_top) / dvt / i_cell_top
    s_pd = (figure(text, "i_cell_pd_shift", "row") - i_cell_top) / dvt / i_cell_top
    tr = table(folder / "row_tran.txt", 4)
    t = tr[:, 0]
    ramp = (t >= 4.999e-9) & (t <= 405.001e-9)
    v_rbl, i_rep, i_cell_rbl = tr[ramp, 1], tr[ramp, 3], tr[ramp, 5]
    fall = t >= 409.999e-9
    v_bl, i_cell_bl = tr[fall, 7], tr[fall, 5]
    if v_rbl.size < 50 or v_bl.size < 20:
        fail("row: too few points on the ramps")

    # 3. capacitances: BL0 mid-read, RBL over its swing
    text = run(folder, "model_bitline", bitline_deck(vdd))
    if figure(text, "bl_cell_store", "bitline") > vdd / 2:
        fail("bitline: row 0's cell in column 0 does not read a 0 on BL0")
    c_bl = figure(text, "c_bl", "bitline")
    lo, hi = vdd - v_trip_drop, vdd
    rbl_pts = list(np.linspace(lo, hi, 5))
    text = run(folder, "model_replica", replica_deck(vdd, rbl_pts))
    c_rbl_v = [figure(text, f"c_rbl_{k}", "replica") for k in range(len(rbl_pts))]
    c_rbl_curve = np.interp(v_rbl, rbl_pts, c_rbl_v)
    c_rbl = rm.charge_average(rbl_pts, c_rbl_v, lo, hi)
    t_track = rm.fall_time(v_rbl, c_rbl_curve, i_rep, lo, hi)
    i_rcell_total = rm.time_average_current(v_rbl, c_rbl_curve, i_rep, lo, hi)
    # the read cell's current over the same time: weighted as RBL spends its time, then scaled
    # for its own bitline's fall (taken at half the split, iterated from the top of the line)
    i_cell_track = rm.fall_time(v_rbl, c_rbl_curve * i_cell_rbl, i_rep, lo, hi) / t_track
    split_model, scale = 0.0, 1.0
    for _ in range(4):
        i_cell = i_cell_track * scale
        tracked = rm.tracked_split(v_trip_drop, c_rbl, c_bl, i_cell, i_rcell_total)
        untracked = rm.untracked_split(t_end, i_cell, c_bl)
        split_model = rm.split(tracked, untracked)
        scale = float(np.interp(vdd - split_model / 2, v_bl[::-1], i_cell_bl[::-1])) / i_cell_top

    # 4. and 5. the sense amplifier's offset and noise
    sigma_os = sa_offset(folder, vdd, netlist_text, kit, dvt)
    text = run(folder, "model_noise", noise_deck(vdd))
    sigma_noise = figure(text, "sa_noise_in_vrms", "noise")

    # the cell current's spread and the failure estimate
    sig_pg = rm.sigma_vt(kit, "nfet", 0.42, 2)
    sig_pd = rm.sigma_vt(kit, "nfet", 0.64, 0.15)
    sigma_cell_rel = rm.combined_sigma([s_pg, s_pd], [sig_pg, sig_pd])

    # 6. the macro
    text = run(folder, "model_macro", macro_deck(vdd))
    errors = figure(text, "macro_errors", "macro")
    splits = []
    for k, (kind, _, _) in enumerate(MACRO_ACCESSES):
        if kind == "r":
            splits += [(k, c, figure(text, f"split_{k}_{c}", "macro")) for c in range(16)]
    split_macro, j = rm.smallest_split([s for _, _, s in splits])
    err_pct = rm.split_error_pct(split_model, split_macro)

    s_cell, s_rep = rm.split_sigma(tracked, untracked, sigma_cell_rel, 16)
    # each cell side (a stored 0 and a stored 1) read by its column's sense amplifier
    margin = rm.read_margin_sigma(split_model, s_cell, s_rep, sigma_os, sigma_noise)
    p_pair = rm.pair_fail_probability(split_model, s_cell, s_rep, sigma_os, sigma_noise)
    n_pairs = 2 * 256
    p_gauss = rm.macro_fail_probability(p_pair, n_pairs)
    p_macro = rm.stated_fail_probability(margin, n_pairs)

    print(f"t_wl_rise_to_trip_ns = {t_endn - t_wl:.4f}")
    print(f"t_trip_to_wl_off_ns = {t_wlf - t_endn:.4f}")
    print(f"t_end_equivalent_ps = {1e12 * t_end:.2f}")
    print(f"v_trip_drop_mv = {1e3 * v_trip_drop:.2f}")
    print(f"i_cell_ua = {1e6 * i_cell:.4f}")
    print(f"i_rcell_total_ua = {1e6 * i_rcell_total:.4f}")
    print(f"c_bl_ff = {1e15 * c_bl:.3f}")
    print(f"c_rbl_ff = {1e15 * c_rbl:.3f}")
    print(f"bitline_slope_mv_per_ps = {1e-9 * rm.bitline_slope(i_cell, c_bl):.4f}")
    print(f"split_tracked_mv = {1e3 * tracked:.2f}")
    print(f"split_untracked_mv = {1e3 * untracked:.2f}")
    print(f"split_tracked_charge_mv = {1e3 * q_before / c_bl:.2f}")
    print(f"cell_current_sigma_pct = {100 * sigma_cell_rel:.3f}")
    print(f"split_sigma_cell_mv = {1e3 * s_cell:.3f}")
    print(f"split_sigma_replica_mv = {1e3 * s_rep:.3f}")
    print(f"sa_noise_mv = {1e3 * sigma_noise:.4f}")
    print(f"macro_errors = {errors:g}")
    print(f"split_macro_read = {splits[j][0]}")
    print(f"split_macro_column = {splits[j][1]}")
    print(f"split_model_mv = {1e3 * split_model:.2f}")
    print(f"split_macro_mv = {1e3 * split_macro:.2f}")
    print(f"split_error_pct = {err_pct:.3f}")
    print(f"sa_offset_sigma_mv = {1e3 * sigma_os:.3f}")
    print(f"read_margin_sigma = {margin:.2f}")
    print(f"p_fail_macro_gaussian = {p_gauss:.4g}")
    print(f"p_fail_macro = {p_macro:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
