#!/usr/bin/env python3
"""Icarus runs of the self-test: its self-checking bench and its reset test."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "rrs_bist.sv")

# bench file first: its timescale carries to the design
RUNS = [
    ("tb", os.path.join(ROOT, "tb", "rrs_bist_tb.sv"), "failures"),
    ("reset", os.path.join(ROOT, "tb", "rrs_bist_reset_tb.sv"), "unknown_outputs"),
]


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bist_rtl")
    os.makedirs(work, exist_ok=True)
    figures = {}
    ok = True
    for name, bench, figure in RUNS:
        vvp = os.path.join(work, name + ".vvp")
        log = os.path.join(work, name + ".log")
        try:
            comp = subprocess.run(["iverilog", "-g2012", "-o", vvp, bench, RTL],
                                  capture_output=True, text=True)
        except OSError as e:
            print(f"bist_rtl: iverilog can't run: {e}", file=sys.stderr)
            return 1
        if comp.returncode != 0:
            print(f"bist_rtl: {name} does not compile:\n{comp.stderr}", file=sys.stderr)
            return 1
        try:
            run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
        except OSError as e:
            print(f"bist_rtl: vvp can't run: {e}", file=sys.stderr)
            return 1
        with open(log, "w") as f:
            f.write(run.stdout + run.stderr)
        for line in run.stdout.splitlines():
            if line.startswith("case ") or line.startswith("FAIL ") or line.startswith("reset "):
                print(line)
        # a figure missing or printed twice fails the run, as does a non-zero exit
        found = re.findall(rf"^{figure} = (\d+)$", run.stdout, re.M)
        if run.returncode != 0 or len(found) != 1:
            print(f"bist_rtl: {name} run ended with code {run.returncode} and "
                  f"{len(found)} lines of {figure} ({log})", file=sys.stderr)
            ok = False
            continue
        figures[figure] = int(found[0])
    if not ok:
        return 1
    for _, _, figure in RUNS:
        print(f"{figure} = {figures[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
