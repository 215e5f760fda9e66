#!/usr/bin/env python3
"""sa_offset: the sense amplifier's input offset sigma at one corner (command bench).

The column's sense amplifier on its own precharge and write load, balanced by bisection with
each device's threshold shifted in turn (the error model's block run 4); the sensitivities times
the kit's Pelgrom sigmas give the offset. A short block run, so that a fault on the sense
amplifier reruns this at every corner rather than the model's macro deck.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model as mb  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    kit = mb.rm.kit_mismatch(mb.KIT_MODELS)
    sigma_os = mb.sa_offset(folder, vdd, netlist_text, kit, 0.01)
    print(f"sa_offset_sigma_mv = {1e3 * sigma_os:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
