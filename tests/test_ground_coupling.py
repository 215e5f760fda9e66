"""Tests of tools/ground_coupling.py."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("gc", ROOT / "tools" / "ground_coupling.py")
gc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gc)

NET = """* x
.subckt arr BL BLB WL VGND VDD VSS
X0 q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
C0 BL BLB 1e-17
C1 BL VSS 3e-15
C2 q VDD 2e-16
C3 WL BL 5e-17
c4 q VGND 1e-16
.ends
"""


def caps(text):
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Cc":
            out.setdefault(t[1], []).append((t[2], float(t[3])))
            out.setdefault(t[2], []).append((t[1], float(t[3])))
    return out


def total(text, net):
    return sum(v for _, v in caps(text).get(net, []))


def test_known_answer():
    text, seen, moved = gc.ground(NET)
    assert (seen, moved) == (5, 2)
    c = caps(text)
    assert ("VSS", 1e-17) in c["BLB"] and ("VSS", 5e-17) in c["WL"]
    assert not any(n in ("BLB", "WL") for n, _ in c["BL"])       # no coupling left on BL
    assert ("VDD", 2e-16) in c["q"] and ("VGND", 1e-16) in c["q"]  # supplies kept


def test_every_net_keeps_its_total():
    text, _, _ = gc.ground(NET)
    for net in ("BL", "BLB", "WL", "q"):
        assert abs(total(text, net) - total(NET, net)) < 1e-21, net


def test_supply_list_is_used():
    text, _, moved = gc.ground(NET, supplies=("VDD", "VGND", "WL"))
    assert moved == 1
    assert ("WL", 5e-17) in caps(text)["BL"]


def test_missing_and_empty_inputs_fail(tmp_path):
    assert gc.main([str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]) == 2
    p = tmp_path / "e.spice"
    p.write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    assert gc.main([str(p), str(tmp_path / "o.spice")]) == 2
    assert gc.main([str(p)]) == 2


def test_round_trip(tmp_path):
    p = tmp_path / "a.spice"
    p.write_text(NET)
    o = tmp_path / "b.spice"
    assert gc.main([str(p), str(o)]) == 0
    assert total(o.read_text(), "BL") == total(NET, "BL")
