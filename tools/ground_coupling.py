#!/usr/bin/env python3
"""Ground the coupling capacitance of an extracted netlist: each capacitor between two signal
nets becomes two capacitors of the same value, one from each net to ground (VSS).

    python3 tools/ground_coupling.py IN.spice OUT.spice [SUPPLY ...]

Capacitors to VSS or to a supply net named on the command line (default VDD VGND) are kept as
they are. Every net keeps its total capacitance; what is lost is the coupling between two
moving nets. The macro's configuration simulates the drawn array this way because its 960
couplings between neighbouring cells' nodes and 2,000 more between the cells and the lines
fill the solver's matrix: on the converge deck at tt the coupled array cost 11.5 minutes and the
grounded one 6.4 (design notes). Exits non-zero on a missing or unreadable netlist, or one with
no capacitor at all.
"""
import pathlib
import sys


def ground(text: str, supplies=("VDD", "VGND")) -> tuple:
    keep = {"VSS", "0", "GND"} | {s.upper() for s in supplies}
    out, moved, seen = [], 0, 0
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Cc" and len(t) >= 4 and not line.startswith("*"):
            seen += 1
            a, b, value = t[1], t[2], t[3]
            if a.upper() not in keep and b.upper() not in keep:
                moved += 1
                out.append(f"{t[0]}a {a} VSS {value}")
                out.append(f"{t[0]}b {b} VSS {value}")
                continue
        out.append(line)
    return "\n".join(out) + "\n", seen, moved


def main(argv) -> int:
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    src = pathlib.Path(argv[0])
    if not src.is_file():
        print(f"ground_coupling: {src}: no such netlist", file=sys.stderr)
        return 2
    text, seen, moved = ground(src.read_text(), argv[2:] or ("VDD", "VGND"))
    if seen == 0 or ".subckt" not in text.lower():
        print(f"ground_coupling: {src}: no subcircuit or no capacitor", file=sys.stderr)
        return 2
    pathlib.Path(argv[1]).write_text(text)
    print(f"ground_coupling: {seen} capacitors, {moved} couplings grounded, in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
