"""Tests of benches/snm.py (largest-square SNM), of the SNM benches' half-cells, and of
benches/rsnm.py end to end on stand-in blocks.

Run from the project root: python3 -m pytest tests/test_snm.py
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

VDD = 1.8
VIN = np.linspace(0.0, VDD, 1801)  # 1 mV steps, like the benches' 2 mV sweep but finer


def step(v, vm):
    """Ideal inverter switching at vm (vm kept off the grid points)."""
    return np.where(v < vm, VDD, 0.0)


def logistic(v, vm, gain, lo=0.0):
    """Smooth inverter from VDD down to lo, slope -gain*(VDD-lo)/4 at vm."""
    return lo + (VDD - lo) / (1.0 + np.exp(gain * (v - vm)))


def step_answer(a, b):
    """Butterfly of step inverters: f steps at QB = a, g steps at Q = b.

    Eye 1 (Q low, QB high) is the box x in (0, b), y in (a, VDD); eye 2 is x in (b, VDD),
    y in (0, a). Each eye's largest square is its box's shorter side.
    """
    return min(b, VDD - a), min(VDD - b, a)


def write_vtc(path, vin, f, g, header="v-sweep v(q1) v(qb2)"):
    with open(path, "w") as fh:
        fh.write(f" {header}\n")
        for row in zip(vin, f, g):
            fh.write(" " + " ".join(f"{x:.10e}" for x in row) + "\n")


# --- the largest-square routine on curves with a known answer -----------------------------------

@pytest.mark.parametrize("a,b", [(0.9005, 0.9005), (0.5005, 0.6005), (0.7005, 1.1005)])
def test_step_inverters_known_square(a, b):
    e1, e2 = snm.eyes(VIN, step(VIN, a), step(VIN, b))
    x1, x2 = step_answer(a, b)
    assert e1 == pytest.approx(x1, abs=2e-3)
    assert e2 == pytest.approx(x2, abs=2e-3)
    assert snm.snm(VIN, step(VIN, a), step(VIN, b)) == pytest.approx(min(x1, x2), abs=2e-3)


def test_tight_case_catches_factor_two_and_root_two():
    # symmetric steps at VDD/2: each eye is a 0.9 V square. A diagonal taken for the side
    # gives 1.27 V, half a side 0.45 V, a square inside the rotated frame 0.64 V.
    v = snm.snm(VIN, step(VIN, 0.9005), step(VIN, 0.9005))
    assert abs(v - 0.9) < 3e-3


def test_smaller_eye_taken_in_both_orders():
    # eye 1 smaller
    a, b = 1.3005, 1.2005          # eye 1 = min(1.2, 0.5) = 0.5, eye 2 = min(0.6, 1.3) = 0.6
    e1, e2 = snm.eyes(VIN, step(VIN, a), step(VIN, b))
    assert e1 < e2
    assert snm.snm(VIN, step(VIN, a), step(VIN, b)) == pytest.approx(0.5, abs=2e-3)
    # eye 2 smaller
    a, b = 0.5005, 0.6005          # eye 1 = min(0.6, 1.3) = 0.6, eye 2 = min(1.2, 0.5) = 0.5
    e1, e2 = snm.eyes(VIN, step(VIN, a), step(VIN, b))
    assert e2 < e1
    assert snm.snm(VIN, step(VIN, a), step(VIN, b)) == pytest.approx(0.5, abs=2e-3)


def test_swapped_curves_give_the_same_margin():
    # exchanging the half-cells relabels Q and QB: the same two eyes, in the other order
    f, g = logistic(VIN, 0.8, 25.0, 0.1), logistic(VIN, 1.0, 12.0)
    e1, e2 = snm.eyes(VIN, f, g)
    s1, s2 = snm.eyes(VIN, g, f)
    assert s1 == pytest.approx(e2, abs=1e-3)
    assert s2 == pytest.approx(e1, abs=1e-3)


def brute_eyes(f, g, n=1200):
    """Largest squares by direct search, from the inverse functions only.

    Eye 1 is where x >= f(y) and y <= g(x): a square with lower-left corner (f(y0), y0) fits if
    y0 + s <= g(f(y0) + s). Eye 2 is where x <= f(y) and y >= g(x): with lower-left corner
    (x0, g(x0)) it fits if x0 + s <= f(g(x0) + s).
    """
    t = np.linspace(0.0, VDD, n)
    s = np.linspace(0.0, VDD, n)[None, :]
    y0 = t[:, None]
    ok1 = (y0 + s) <= g(f(y0) + s)
    x0 = t[:, None]
    ok2 = (x0 + s) <= f(g(x0) + s)
    # a square fits for every smaller side too (both curves fall), so take the largest fitting side
    e1 = float(np.max(np.where(ok1, s, 0.0)))
    e2 = float(np.max(np.where(ok2, s, 0.0)))
    return e1, e2


@pytest.mark.parametrize("fp,gp", [
    ((0.85, 20.0, 0.0), (0.95, 20.0, 0.0)),
    ((0.7, 30.0, 0.25), (1.0, 10.0, 0.25)),   # raised low level (VGND), unequal gains
    ((0.9, 8.0, 0.05), (0.6, 40.0, 0.0)),
])
def test_smooth_inverters_against_direct_search(fp, gp):
    f = lambda v: logistic(v, *fp)  # noqa: E731
    g = lambda v: logistic(v, *gp)  # noqa: E731
    b1, b2 = brute_eyes(f, g)
    e1, e2 = snm.eyes(VIN, f(VIN), g(VIN))
    assert e1 == pytest.approx(b1, abs=4e-3)
    assert e2 == pytest.approx(b2, abs=4e-3)
    assert min(b1, b2) > 0.1  # the case is a real butterfly


def test_monostable_cell_gives_about_zero():
    # one inverter switching far off: one eye closed
    f, g = logistic(VIN, 0.15, 6.0), logistic(VIN, 1.6, 6.0)
    assert snm.snm(VIN, f, g) < 0.02


# --- the data file --------------------------------------------------------------------------------

def run_script(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_script_prints_figure_from_run_folder(tmp_path):
    write_vtc(tmp_path / "hsnm_vtc.txt", VIN, step(VIN, 0.5005), step(VIN, 0.6005))
    r = run_script("hsnm", env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    m = re.fullmatch(r"hsnm_mv = ([0-9.]+)\n", r.stdout)
    assert m and float(m.group(1)) == pytest.approx(500.0, abs=2.0)
    write_vtc(tmp_path / "rsnm_vtc.txt", VIN, step(VIN, 0.9005), step(VIN, 0.9005))
    r = run_script("rsnm", env_dir=tmp_path)
    assert r.returncode == 0 and r.stdout.startswith("rsnm_mv = ")


def test_missing_file_fails(tmp_path):
    r = run_script("hsnm", env_dir=tmp_path)
    assert r.returncode != 0
    assert "_mv" not in r.stdout
    with pytest.raises(snm.SnmDataError):
        snm.read_vtc(str(tmp_path / "none.txt"))


def test_no_run_folder_fails():
    r = run_script("hsnm")
    assert r.returncode != 0 and r.stdout == ""


def test_bad_kind_fails(tmp_path):
    write_vtc(tmp_path / "hsnm_vtc.txt", VIN, step(VIN, 0.5005), step(VIN, 0.6005))
    r = run_script("snm", env_dir=tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def garbled_files():
    f, g = step(VIN, 0.5005), step(VIN, 0.6005)
    good = [" v-sweep v(q1) v(qb2)"] + [f" {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(VIN, f, g)]
    yield "empty", ""
    yield "header only", good[0] + "\n"
    yield "wrong header", " v-sweep v(qb2) v(q1)\n" + "\n".join(good[1:]) + "\n"
    yield "no header", "\n".join(good[1:]) + "\n"
    yield "text in data", "\n".join(good[:100] + [" 1.0e-01 nan? 2.0"] + good[100:]) + "\n"
    yield "nan", "\n".join(good[:100] + [" 1.0e-01 nan 2.0"] + good[100:]) + "\n"
    yield "two columns", "\n".join([good[0]] + [" ".join(ln.split()[:2]) for ln in good[1:]]) + "\n"
    yield "too short", "\n".join(good[:20]) + "\n"
    yield "truncated sweep", "\n".join(good[:300]) + "\n"
    yield "flat curve", "\n".join([good[0]] + [f" {a:.6e} 0.9 {c:.6e}" for a, c in zip(VIN, g)]) + "\n"
    yield "rising curve", "\n".join([good[0]] + [f" {a:.6e} {a:.6e} {c:.6e}" for a, c in zip(VIN, g)]) + "\n"
    yield "sweep not increasing", "\n".join([good[0]] + good[1:][::-1]) + "\n"


@pytest.mark.parametrize("name,text", list(garbled_files()))
def test_garbled_file_fails(tmp_path, name, text):
    (tmp_path / "rsnm_vtc.txt").write_text(text)
    with pytest.raises(snm.SnmDataError):
        snm.read_vtc(str(tmp_path / "rsnm_vtc.txt"))
    r = run_script("rsnm", env_dir=tmp_path)
    assert r.returncode != 0, name
    assert r.stdout == "", name


def test_file_round_trip(tmp_path):
    f, g = logistic(VIN, 0.7, 30.0, 0.25), logistic(VIN, 1.0, 10.0, 0.25)
    write_vtc(tmp_path / "x.txt", VIN, f, g)
    vin, f2, g2 = snm.read_vtc(str(tmp_path / "x.txt"))
    assert min(snm.eyes(vin, f2, g2)) == pytest.approx(min(snm.eyes(VIN, f, g)), abs=1e-6)


# --- the benches' half-cells are the bitcell's devices ---------------------------------------

DEVICE = re.compile(r"^x\S+\s.*sky130_fd_pr__[np]fet_01v8\b", re.IGNORECASE)


def subckt_devices(path, name):
    """Device lines (whitespace normalised, lower case) of .subckt NAME in PATH."""
    lines, inside, found = [], False, False
    for raw in pathlib.Path(path).read_text().splitlines():
        ln = raw.strip()
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == name
            found = found or inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside and DEVICE.match(ln):
            lines.append(" ".join(low.split()))
    assert found, f"{path}: no .subckt {name}"
    return lines


BITCELL = subckt_devices(ROOT / "cells" / "rrs_bitcell.sp", "rrs_bitcell")


def test_bitcell_has_six_devices():
    assert len(BITCELL) == 6


HALF_CELLS = ROOT / "benches" / "snm_halfcells.sp"


def test_half_cells_are_the_bitcell_devices():
    path = HALF_CELLS
    left = subckt_devices(path, "snm_half_l")
    right = subckt_devices(path, "snm_half_r")
    assert len(left) == 3 and len(right) == 3
    # every bitcell device exactly once across the two halves, character for character
    assert sorted(left + right) == sorted(BITCELL)
    # the left half drives Q (pg1, pd1, pu1), the right half QB
    assert sorted(d.split()[0] for d in left) == ["xpd1", "xpg1", "xpu1"]
    assert sorted(d.split()[0] for d in right) == ["xpd2", "xpg2", "xpu2"]


def test_half_cell_port_order_matches_the_bitcell_nodes():
    text = HALF_CELLS.read_text().lower()
    assert ".subckt snm_half_l bl wl q qb vgnd vdd vss" in text
    assert ".subckt snm_half_r blb wl q qb vgnd vdd vss" in text


@pytest.mark.parametrize("bench", ["hsnm", "rsnm"])
def test_butterflies_take_the_shared_half_cells(bench):
    # each butterfly defines no half-cell of its own, and its script includes the shared file
    text = (ROOT / "benches" / f"{bench}_butterfly.sp").read_text().lower()
    assert ".subckt" not in text
    script = (ROOT / "benches" / f"{bench}.py").read_text()
    assert f'subdeck.run("{bench}", folder, "{bench}_butterfly"' in script
    assert 'includes=("snm_halfcells.sp",)' in script


@pytest.mark.parametrize("bench", ["hsnm_butterfly.sp", "rsnm_butterfly.sp"])
def test_bench_places_both_halves(bench):
    text = (ROOT / "benches" / bench).read_text().lower()
    # both halves placed, with their sources on the held VGND copy
    assert re.search(r"^xhl \S+ \S+ q1 vin vhs \S+ vss snm_half_l$", text, re.M)
    assert re.search(r"^xhr \S+ \S+ vin qb2 vhs \S+ vss snm_half_r$", text, re.M)


def test_read_butterfly_is_the_read_state():
    text = (ROOT / "benches" / "rsnm_butterfly.sp").read_text().lower()
    # the halves' own supply is VDD, and it is also their wordline and bitlines
    assert re.search(r"^vdh vdh 0 \{vdd\}$", text, re.M)
    assert re.search(r"^xhl vdh vdh q1 vin vhs vdh vss snm_half_l$", text, re.M)
    assert re.search(r"^xhr vdh vdh vin qb2 vhs vdh vss snm_half_r$", text, re.M)
    # sources at the level the first run found, swept over the whole supply in 2 mV steps
    assert re.search(r"^vhs vhs 0 \{vg_read\}$", text, re.M)
    assert re.search(r"^dc vin 0 vdd_volts 0\.002$", text, re.M)
    assert "wrdata rsnm_vtc.txt v(q1) v(qb2)" in text


# --- benches/rsnm.py end to end, on stand-ins ----------------------------------------------------
# ngspice runs the bench's own two decks on stand-in blocks: cells whose read current and stored
# state are resistors, and level-1 MOSFETs under the kit's device names (no PDK models), so the
# VGND has a known answer and the butterfly is a real one.

STAND_IN_HEADER = """\
.param vdd=1.8
.model tn nmos level=1 vto=0.5 kp=200u lambda=0.05
.model tp pmos level=1 vto=-0.5 kp=60u lambda=0.05
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b tn w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b tp w={w*1e-6} l={l*1e-6}
.ends
"""

# each cell draws VDD/36k into VGND, the replica column VDD/4.5k, and the footer is 40 Ohm
STAND_IN_CELLS = """\
.subckt rrs_bitcell BL BLB WL VGND VDD VSS
rrd VDD VGND 36k
rq q VGND 1k
rqb qb VDD 1k
.ends rrs_bitcell
.subckt rrs_rcol RBLN RWL VGND VDD VSS
rrd VDD VGND 4.5k
.ends rrs_rcol
.subckt rrs_rpch RBLN RBLF RWL PCHB MS MSB VDD VSS
rj RBLN RBLF 10
.ends rrs_rpch
.subckt rrs_footer VGND ACT VDD VSS
rsw VGND VSS 40
.ends rrs_footer
"""

# a cell that lost its data: Q and QB both at VDD
LOST_CELL = """\
.subckt rrs_bitcell_lost BL BLB WL VGND VDD VSS
rrd VDD VGND 36k
rq q VDD 1k
rqb qb VDD 1k
.ends rrs_bitcell_lost
"""


def run_rsnm(tmp_path, header=STAND_IN_HEADER, cells=STAND_IN_CELLS, benches=None):
    """Run benches/rsnm.py as signoff would, on stand-ins; benches: a folder with altered decks."""
    (tmp_path / "run").mkdir()
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    script = ROOT / "benches" / "rsnm.py"
    if benches is not None:
        # the same script beside altered decks, with the project's snm.py and cells
        (benches / "rsnm.py").write_text(script.read_text())
        (benches / "snm.py").write_text((ROOT / "benches" / "snm.py").read_text())
        (benches / "subdeck.py").write_text((ROOT / "benches" / "subdeck.py").read_text())
        (benches / "snm_halfcells.sp").write_text(HALF_CELLS.read_text())
        (benches.parent / "cells").symlink_to(ROOT / "cells")
        script = benches / "rsnm.py"
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def printed(stdout):
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+) = (\S+)$", stdout, re.M))


def test_rsnm_prints_the_three_figures(tmp_path):
    r = run_rsnm(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = printed(r.stdout)
    assert sorted(got) == ["i_read_ua", "rsnm_mv", "vg_read_mv"]
    assert len(r.stdout.splitlines()) == 3
    g = 16 / 36e3 + 1 / 4.5e3
    vg = 1.8 * g / (g + 1 / 40)
    assert got["vg_read_mv"] == pytest.approx(1000 * vg, rel=1e-4)
    assert got["i_read_ua"] == pytest.approx(1e6 * vg / 40, rel=1e-4)
    # the butterfly ran at that VGND, and its margin is the largest square of the curves written
    deck = (tmp_path / "run" / "rsnm_butterfly.sp").read_text()
    level = float(re.search(r"^\.param vg_read=(\S+)$", deck, re.M).group(1))
    assert 1000 * level == pytest.approx(got["vg_read_mv"], rel=1e-4)
    assert re.search(r"^dc vin 0 1\.8 0\.002$", deck, re.M)
    vin, f, g2 = snm.read_vtc(str(tmp_path / "run" / "rsnm_vtc.txt"))
    assert len(vin) == 901
    assert got["rsnm_mv"] == pytest.approx(1000 * snm.snm(vin, f, g2), abs=0.01)
    assert got["rsnm_mv"] > 100


def test_rsnm_butterfly_sees_the_read_vgnd(tmp_path):
    # a higher VGND (a weaker footer) raises the low level of both curves and shrinks the margin
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    base = run_rsnm(tmp_path / "a")
    weak = run_rsnm(tmp_path / "b", cells=STAND_IN_CELLS.replace("rsw VGND VSS 40", "rsw VGND VSS 400"))
    assert base.returncode == 0 and weak.returncode == 0, base.stderr + weak.stderr
    a, b = printed(base.stdout), printed(weak.stdout)
    assert b["vg_read_mv"] > 5 * a["vg_read_mv"]
    assert b["rsnm_mv"] < a["rsnm_mv"] - 10


@pytest.mark.parametrize("cell", [0, 7, 15])
def test_rsnm_lost_data_fails(tmp_path, cell):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (ROOT / "benches" / "rsnm_vgnd.sp").read_text()
    line = f"xc{cell} bl bl wl vgnd vdd vss rrs_bitcell\n"
    assert line in deck
    (benches / "rsnm_vgnd.sp").write_text(deck.replace(line, line[:-1] + "_lost\n"))
    (benches / "rsnm_butterfly.sp").write_text((ROOT / "benches" / "rsnm_butterfly.sp").read_text())
    r = run_rsnm(tmp_path, cells=STAND_IN_CELLS + LOST_CELL, benches=benches)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "lost its data" in (tmp_path / "run" / "rsnm_vgnd.log").read_text()


def test_rsnm_failed_run_fails(tmp_path):
    # no footer in the netlist: ngspice cannot build the first deck
    cells = STAND_IN_CELLS.split(".subckt rrs_footer")[0]
    r = run_rsnm(tmp_path, cells=cells)
    assert r.returncode != 0 and r.stdout == ""


def test_rsnm_missing_figure_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (ROOT / "benches" / "rsnm_vgnd.sp").read_text()
    assert 'echo "i_read_ua = $&ir"\n' in deck
    (benches / "rsnm_vgnd.sp").write_text(deck.replace('echo "i_read_ua = $&ir"\n', ""))
    (benches / "rsnm_butterfly.sp").write_text((ROOT / "benches" / "rsnm_butterfly.sp").read_text())
    r = run_rsnm(tmp_path, benches=benches)
    assert r.returncode != 0 and r.stdout == ""


def test_rsnm_malformed_curve_fails(tmp_path):
    # inverters that never switch (NMOS open, PMOS a resistor): both curves stay at VDD
    header = re.sub(r"^m1 d g s b tn .*$", "r1 d s 1e9", STAND_IN_HEADER, flags=re.M)
    header = re.sub(r"^m1 d g s b tp .*$", "r1 d s 1k", header, flags=re.M)
    assert header.count("r1 d s") == 2
    r = run_rsnm(tmp_path, header=header)
    assert r.returncode != 0 and r.stdout == ""
    assert "does not fall" in r.stderr
