#!/usr/bin/env python3
"""rsnm: read static noise margin of one cell, wordline and both bitlines at VDD (command bench).

Two ngspice runs for one corner and one mismatch sample, each with the sign-off header (models,
this sample's seed) and netlist (the blocks listed in the bench's cell: the drawn cell and
replica column as extracted, rrs_rpch and the footer, as the macro simulates them):
 1. benches/rsnm_vgnd.sp: one row of 16 cells reading and the replica column (the generated
    level cells/rrs_replica.sp) reading, on VGND behind rrs_footer; VGND settled by a transient.
    Prints vg_read_mv, i_read_ua and vg_read_v, or fails if a cell lost its data.
 2. benches/rsnm_butterfly.sp: the cell's two half-cells (the bitcell's own devices) with WL,
    BL and BLB at VDD and their sources held at that VGND; one DC sweep writes both transfer
    curves to rsnm_vtc.txt.
Then benches/snm.py's largest-square routine gives rsnm_mv. The butterfly runs apart from the
row because a sweep that solves the row, the replica column and the footer at each of its
points cost most of a sample.
Any failed run, missing figure or malformed curve exits non-zero and prints no figure.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open", re.I | re.M)


def run(folder: pathlib.Path, name: str, body: str, levels=()) -> str:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    lines = [f"* {name}", f".include \"{header}\"", f".include \"{netlist}\""]
    lines += [f".include \"{ROOT / 'cells' / level}\"" for level in levels]
    deck.write_text("\n".join(lines) + f"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = ERROR.search(text)
    if done.returncode != 0 or bad:
        raise SystemExit(f"rsnm: {name} failed ({bad.group(0) if bad else 'exit ' + str(done.returncode)}); see {folder / (name + '.log')}")
    return text


def figure(text: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"rsnm: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"rsnm: {name} = {found[0]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SystemExit(f"rsnm: {name} is not a number")
    return value


def main() -> int:
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = (ROOT / "benches" / "rsnm_vgnd.sp").read_text()
    text = run(folder, "rsnm_vgnd", first, levels=("rrs_replica.sp",))
    vg = figure(text, "vg_read_v")
    vg_mv = figure(text, "vg_read_mv")
    ir = figure(text, "i_read_ua")
    # the sweep's end is the corner's supply
    second, found = re.subn(r"^(dc vin 0 )VDD_VOLTS ", rf"\g<1>{vdd!r} ",
                            (ROOT / "benches" / "rsnm_butterfly.sp").read_text(), flags=re.M)
    if found != 1:
        raise SystemExit("rsnm: benches/rsnm_butterfly.sp holds no sweep 'dc vin 0 VDD_VOLTS ...'")
    run(folder, "rsnm_butterfly", f".param vg_read={vg!r}\n" + second)
    try:
        vin, f, g = snm.read_vtc(folder / "rsnm_vtc.txt")
        margin = snm.snm(vin, f, g)
    except snm.SnmDataError as exc:
        raise SystemExit(f"rsnm: {exc}") from None
    # as ngspice printed them (six significant digits), and the margin as benches/snm.py prints it
    print(f"vg_read_mv = {vg_mv:.6g}")
    print(f"i_read_ua = {ir:.6g}")
    print(f"rsnm_mv = {1000 * margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
