#!/usr/bin/env python3
"""Static noise margin of an SRAM cell from its butterfly (Seevinck's largest square).

Usage: python3 benches/snm.py hsnm|rsnm [FILE]

Reads the two half-cell transfer curves that benches/hsnm_butterfly.sp or
benches/rsnm_butterfly.sp wrote with wrdata (default FILE: $SIGNOFF_DIR/<kind>_vtc.txt) and
prints "<kind>_mv = X". The command benches benches/hsnm.py and benches/rsnm.py call snm() on
the same file themselves.

The file holds a header "v-sweep v(q1) v(qb2)" and one row a sweep point: the shared input
VIN, Q1 = f(VIN) (left half-cell, input QB, output Q) and QB2 = g(VIN) (right half-cell, input
Q, output QB). In the plane x = Q, y = QB the butterfly is
    curve A: (f(v), v)   and   curve B: (v, g(v)).
A square inside an eye has its diagonal on a line x - y = c, with one corner on each curve;
the side is the x distance between the two crossings, xB(c) - xA(c). The eye on one side of
the metastable point has B outside (side > 0), the other has A outside (side < 0), so
    eye_1 = max_c (xB - xA),   eye_2 = max_c (xA - xB),   SNM = min(eye_1, eye_2).
A monostable cell has one eye closed and gives about 0. Anything that is not two well-formed
curves (missing file, wrong header, too few points, non-finite values, curves that do not fall)
raises, so the script exits non-zero and prints no figure.
"""
import os
import sys

import numpy as np

HEADER = ["v-sweep", "v(q1)", "v(qb2)"]
MIN_POINTS = 50
N_DIAG = 4001


class SnmDataError(ValueError):
    """The transfer-curve file is missing, garbled or not a butterfly."""


def read_vtc(path):
    """Return (vin, f, g) from a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SnmDataError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise SnmDataError(f"{path}: empty")
    if [h.lower() for h in lines[0]] != HEADER:
        raise SnmDataError(f"{path}: header {lines[0]} is not {HEADER}")
    try:
        data = np.array([[float(t) for t in row] for row in lines[1:]])
    except ValueError as exc:
        raise SnmDataError(f"{path}: unreadable number ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != 3:
        raise SnmDataError(f"{path}: expected 3 columns")
    return check_curves(data[:, 0], data[:, 1], data[:, 2], path)


def check_curves(vin, f, g, name="curves"):
    vin, f, g = (np.asarray(a, dtype=float) for a in (vin, f, g))
    if len(vin) < MIN_POINTS:
        raise SnmDataError(f"{name}: {len(vin)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise SnmDataError(f"{name}: non-finite values")
    if np.any(np.diff(vin) <= 0):
        raise SnmDataError(f"{name}: the sweep is not increasing")
    span = vin[-1] - vin[0]
    if span <= 0.5:
        raise SnmDataError(f"{name}: sweep span {span:.3f} V is too small")
    for lab, y in (("v(q1)", f), ("v(qb2)", g)):
        if y[0] - y[-1] < 0.3 * span:
            raise SnmDataError(f"{name}: {lab} does not fall across the sweep (not an inverter)")
        if np.min(y) < vin[0] - 0.2 * span or np.max(y) > vin[-1] + 0.2 * span:
            raise SnmDataError(f"{name}: {lab} leaves the supply range")
    return vin, f, g


def eyes(vin, f, g):
    """Return the two eyes' largest squares (eye_1, eye_2) in volts."""
    # inverters fall; remove sub-microvolt solver noise so the crossings are unique
    f = np.minimum.accumulate(f)
    g = np.minimum.accumulate(g)
    # curve B: x = v, y = g(v), so x - y = v - g(v) rises with v
    hb = vin - g
    # curve A: x = f(v), y = v, so x - y = f(v) - v falls with v; reverse to make it rise
    ha = (f - vin)[::-1]
    xa_of_v = f[::-1]
    lo = max(ha[0], hb[0])
    hi = min(ha[-1], hb[-1])
    if hi <= lo:
        raise SnmDataError("the two curves share no diagonal: not a butterfly")
    c = np.linspace(lo, hi, N_DIAG)
    xb = np.interp(c, hb, vin)
    xa = np.interp(c, ha, xa_of_v)
    side = xb - xa
    return max(float(np.max(side)), 0.0), max(float(np.max(-side)), 0.0)


def snm(vin, f, g):
    """Static noise margin in volts: the smaller eye's largest square."""
    vin, f, g = check_curves(vin, f, g)
    return min(eyes(vin, f, g))


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("hsnm", "rsnm"):
        print("usage: snm.py hsnm|rsnm [FILE]", file=sys.stderr)
        return 2
    kind = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("snm.py: SIGNOFF_DIR is not set and no FILE given", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, f"{kind}_vtc.txt")
    try:
        vin, f, g = read_vtc(path)
        value = min(eyes(vin, f, g))
    except SnmDataError as exc:
        print(f"snm.py: error: {exc}", file=sys.stderr)
        return 1
    print(f"{kind}_mv = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
