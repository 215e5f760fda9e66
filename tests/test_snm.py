"""Tests of benches/snm.py (largest-square SNM) and of the SNM benches' half-cells.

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


@pytest.mark.parametrize("bench", ["hsnm_butterfly.sp", "rsnm.sp"])
def test_half_cells_are_the_bitcell_devices(bench):
    path = ROOT / "benches" / bench
    left = subckt_devices(path, "snm_half_l")
    right = subckt_devices(path, "snm_half_r")
    assert len(left) == 3 and len(right) == 3
    # every bitcell device exactly once across the two halves, character for character
    assert sorted(left + right) == sorted(BITCELL)
    # the left half drives Q (pg1, pd1, pu1), the right half QB
    assert sorted(d.split()[0] for d in left) == ["xpd1", "xpg1", "xpu1"]
    assert sorted(d.split()[0] for d in right) == ["xpd2", "xpg2", "xpu2"]


@pytest.mark.parametrize("bench", ["hsnm_butterfly.sp", "rsnm.sp"])
def test_bench_port_order_matches_the_bitcell_nodes(bench):
    text = (ROOT / "benches" / bench).read_text().lower()
    assert ".subckt snm_half_l bl wl q qb vgnd vdd vss" in text
    assert ".subckt snm_half_r blb wl q qb vgnd vdd vss" in text
    # both halves placed, with their sources on the held VGND copy
    assert re.search(r"^xhl \S+ \S+ q1 vin vhs \S+ vss snm_half_l$", text, re.M)
    assert re.search(r"^xhr \S+ \S+ vin qb2 vhs \S+ vss snm_half_r$", text, re.M)
