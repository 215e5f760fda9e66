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
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402
import subdeck  # noqa: E402

def main() -> int:
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = (ROOT / "benches" / "hsnm_vgnd.sp").read_text()
    text = subdeck.run("hsnm", folder, "hsnm_vgnd", first, levels=("rrs_replica.sp",))
    vg = subdeck.figure("hsnm", text, "vg_ret_v")
    vg_mv = subdeck.figure("hsnm", text, "vg_ret_mv")
    drift = subdeck.figure("hsnm", text, "vg_drift_last_fifth_mv")
    ia = subdeck.figure("hsnm", text, "i_array_na")
    second = (ROOT / "benches" / "hsnm_butterfly.sp").read_text().replace("VDD_VOLTS", repr(vdd))
    subdeck.run("hsnm", folder, "hsnm_butterfly", f".param vg_ret={vg!r}\n" + second,
                includes=("snm_halfcells.sp",))
    vin, f, g = snm.read_vtc(folder / "hsnm_vtc.txt")
    print(f"vg_ret_mv = {vg_mv:.2f}")
    print(f"vg_drift_last_fifth_mv = {drift:.3f}")
    print(f"i_array_na = {ia:.5g}")
    print(f"hsnm_mv = {1000 * snm.snm(vin, f, g):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
