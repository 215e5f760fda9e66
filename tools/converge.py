#!/usr/bin/env python3
"""Compare a short macro deck at the benches' settings with its reference (reltol 1e-4, half
the step bounds): equal errors, the split within 5 mV at both ends, the access within 1 %.

    python3 tools/converge.py RUN_LOG REFERENCE_RUN_LOG [...pairs]

Each log is the run.log of `signoff sim` (spec/<bench>/<corner>/run.log). Prints one line per
pair and a closing verdict; exits 1 if any pair differs beyond its tolerance, 2 if a log is
missing or lacks a figure.
"""
import math
import pathlib
import re
import sys

SPLIT_MV = 5.0
ACCESS_REL = 0.01
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class Missing(Exception):
    pass


def figures(path):
    p = pathlib.Path(path)
    if not p.is_file():
        raise Missing(f"{path}: no such log")
    found = {}
    for name, value in FIGURE.findall(p.read_text(errors="replace")):
        try:
            v = float(value)
        except ValueError as e:
            raise Missing(f"{path}: {name} is not a number ({value})") from e
        if not math.isfinite(v):
            raise Missing(f"{path}: {name} is not finite")
        found.setdefault(name, []).append(v)
    if re.search(r"failed!\s*$|^Error:", p.read_text(errors="replace"), re.M):
        raise Missing(f"{path}: a measure failed or ngspice reported an error")
    for name, count in (("errors", 1), ("t_access_ns", 1), ("split_mv", 2)):
        if len(found.get(name, [])) != count:
            raise Missing(f"{path}: {name} printed {len(found.get(name, []))} times, not {count}")
    return {"errors": found["errors"][0], "access": found["t_access_ns"][0],
            "split_min": min(found["split_mv"]), "split_max": max(found["split_mv"]),
            "points": found.get("tran_points", [float("nan")])[0]}


def compare(run, ref):
    """Differences of run against ref; an empty list means converged."""
    bad = []
    if run["errors"] != ref["errors"]:
        bad.append(f"errors {run['errors']:g} against {ref['errors']:g}")
    for k in ("split_min", "split_max"):
        if abs(run[k] - ref[k]) > SPLIT_MV:
            bad.append(f"{k} {run[k]:.1f} mV against {ref[k]:.1f} mV")
    if ref["access"] <= 0 or abs(run["access"] - ref["access"]) > ACCESS_REL * ref["access"]:
        bad.append(f"access {run['access']:.4f} ns against {ref['access']:.4f} ns")
    return bad


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    worst = 0
    for run_log, ref_log in zip(argv[::2], argv[1::2]):
        try:
            run, ref = figures(run_log), figures(ref_log)
        except Missing as e:
            print(f"converge: {e}")
            return 2
        bad = compare(run, ref)
        print(f"{run_log}: errors {run['errors']:g}/{ref['errors']:g}, "
              f"split {run['split_min']:.1f}-{run['split_max']:.1f} mV against "
              f"{ref['split_min']:.1f}-{ref['split_max']:.1f} mV, access {run['access']:.4f} ns "
              f"against {ref['access']:.4f} ns, time points {run['points']:g} against {ref['points']:g}: "
              + ("converged" if not bad else "NOT converged: " + "; ".join(bad)))
        worst = max(worst, 1 if bad else 0)
    print("converge: " + ("PASS" if worst == 0 else "FAIL"))
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
