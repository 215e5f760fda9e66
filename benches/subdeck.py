"""Run one ngspice deck of a command bench (hsnm, rsnm) and read the figures it prints.

A deck is the bench's body after the sign-off header (models, this sample's seed) and netlist
(the blocks listed in the bench's cell), plus any generated levels from cells/ and shared
subcircuits from benches/. Any ngspice error, non-zero exit, figure printed other than once, or
figure that is not a finite number ends the bench with a non-zero exit and a message naming the
bench.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open", re.I | re.M)


def run(bench: str, folder: pathlib.Path, name: str, body: str, levels=(), includes=()) -> str:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    lines = [f"* {name}", f".include \"{header}\"", f".include \"{netlist}\""]
    lines += [f".include \"{ROOT / 'cells' / level}\"" for level in levels]
    lines += [f".include \"{ROOT / 'benches' / inc}\"" for inc in includes]
    deck.write_text("\n".join(lines) + f"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = ERROR.search(text)
    if done.returncode != 0 or bad:
        raise SystemExit(f"{bench}: {name} failed ({bad.group(0) if bad else 'exit ' + str(done.returncode)}); see {folder / (name + '.log')}")
    return text


def figure(bench: str, text: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"{bench}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"{bench}: {name} = {found[0]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SystemExit(f"{bench}: {name} is not a number")
    return value
