#!/usr/bin/env python3
"""hsnm: hold static noise margin of one cell with the footer engaged (command bench).

Two ngspice runs for one corner and one mismatch sample, each with the sign-off header (models,
this sample's seed) and netlist (the blocks listed in the bench's cell: the drawn array and
replica column as extracted, rrs_rpch and the footer, as the macro simulates them):
 1. benches/hsnm_vgnd.sp: the 256-cell array and the replica column (the generated level
    cells/rrs_replica.sp) in retention behind rrs_footer; VGND settled by a transient after ACT
    falls. Prints vg_ret_mv, its drift over the last fifth of the hold, i_array_na.
 2. benches/hsnm_butterfly.sp: the cell's two half-cells (the bitcell's own devices) with their
    sources held at that VGND; one DC sweep writes both transfer curves to hsnm_vtc.txt.
Then benches/snm.py's largest-square routine gives hsnm_mv. The butterfly runs apart from the
array because a sweep that solves the whole array at each point took five minutes a sample.
Any failed run, missing figure or malformed curve exits non-zero and prints no hsnm_mv.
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
        raise SystemExit(f"hsnm: {name} failed ({bad.group(0) if bad else 'exit ' + str(done.returncode)}); see {folder / (name + '.log')}")
    return text


def figure(text: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"hsnm: {name} printed {len(found)} times")
    value = float(found[0])
    if value != value:
        raise SystemExit(f"hsnm: {name} is not a number")
    return value


def main() -> int:
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = (ROOT / "benches" / "hsnm_vgnd.sp").read_text()
    text = run(folder, "hsnm_vgnd", first, levels=("rrs_replica.sp",))
    vg = figure(text, "vg_ret_v")
    vg_mv = figure(text, "vg_ret_mv")
    drift = figure(text, "vg_drift_last_fifth_mv")
    ia = figure(text, "i_array_na")
    second = (ROOT / "benches" / "hsnm_butterfly.sp").read_text().replace("VDD_VOLTS", repr(vdd))
    run(folder, "hsnm_butterfly", f".param vg_ret={vg!r}\n" + second)
    vin, f, g = snm.read_vtc(folder / "hsnm_vtc.txt")
    print(f"vg_ret_mv = {vg_mv:.2f}")
    print(f"vg_drift_last_fifth_mv = {drift:.3f}")
    print(f"i_array_na = {ia:.5g}")
    print(f"hsnm_mv = {1000 * snm.snm(vin, f, g):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
