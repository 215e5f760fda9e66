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
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402
import subdeck  # noqa: E402

def main() -> int:
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = (ROOT / "benches" / "rsnm_vgnd.sp").read_text()
    text = subdeck.run("rsnm", folder, "rsnm_vgnd", first, levels=("rrs_replica.sp",))
    vg = subdeck.figure("rsnm", text, "vg_read_v")
    vg_mv = subdeck.figure("rsnm", text, "vg_read_mv")
    ir = subdeck.figure("rsnm", text, "i_read_ua")
    # the sweep's end is the corner's supply
    second, found = re.subn(r"^(dc vin 0 )VDD_VOLTS ", rf"\g<1>{vdd!r} ",
                            (ROOT / "benches" / "rsnm_butterfly.sp").read_text(), flags=re.M)
    if found != 1:
        raise SystemExit("rsnm: benches/rsnm_butterfly.sp holds no sweep 'dc vin 0 VDD_VOLTS ...'")
    subdeck.run("rsnm", folder, "rsnm_butterfly", f".param vg_read={vg!r}\n" + second,
                includes=("snm_halfcells.sp",))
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
