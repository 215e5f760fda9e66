"""Pin lists: the macro's pins as the benches drive them, every deck's instance of the macro and
of the control against the subcircuit, and the self-test port's entry through the control's
test gating (a self-test input that reaches a gate or a flop ungated draws crowbar current when
its domain is off and it floats).

Run from the project root: python3 -m pytest tests/test_pins.py
"""
import re

import pytest

from generator import ROOT, gb

SELF_TEST = ["TCE", "TWE", "TA0", "TA1", "TA2", "TA3", "TD0", "TD1", "TMARGIN"]


def cards(path):
    """The deck's cards with continuation lines joined, comments dropped."""
    out = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def subckt_pins(path, name):
    for c in cards(path):
        t = c.split()
        if t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise AssertionError(f"{name} not in {path}")


def instances(path, name):
    """(instance, nodes) of every X card of subcircuit `name` (the card's last token)."""
    out = []
    for c in cards(path):
        t = c.split()
        if t[0][0] in "xX" and t[-1] == name:
            out.append((t[0], t[1:-1]))
    return out


MACRO = ROOT / "cells" / "rrs_macro.sp"
CTRL = ROOT / "cells" / "rrs_ctrl.sp"
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "dev").glob("*.sp"))


def test_macro_pins_are_the_benches_pins():
    assert subckt_pins(MACRO, "rrs_macro") == gb.PIN_ORDER
    assert gb.PIN_ORDER.index("TMARGIN") == gb.PIN_ORDER.index("TD1") + 1


@pytest.mark.parametrize("deck", [d for d in DECKS if instances(d, "rrs_macro")], ids=lambda d: d.name)
def test_every_macro_instance_has_every_pin(deck):
    want = [p.lower() for p in gb.PIN_ORDER]
    for name, nodes in instances(deck, "rrs_macro"):
        assert nodes == want, f"{deck.name} {name}"


def test_control_instance_in_the_macro():
    pins = subckt_pins(CTRL, "rrs_ctrl")
    (name, nodes), = instances(MACRO, "rrs_ctrl")
    assert len(nodes) == len(pins)
    assert dict(zip(pins, nodes))["TMARGIN"] == "TMARGIN"


def test_self_test_inputs_enter_only_through_the_control():
    """Inside the macro, every self-test pin's net is on the control's instance alone."""
    for c in cards(MACRO):
        t = c.split()
        if t[0].lower().startswith(".") or t[-1] == "rrs_ctrl":
            continue
        for p in SELF_TEST:
            assert p not in t[1:], f"{p} on {t[0]}"


def test_control_gates_every_self_test_input_with_test():
    """Each self-test input of the control is an input of exactly one two-input NAND whose other
    input is TEST (on the lower NMOS, which TEST low cuts), and of nothing else."""
    body = [c.split() for c in cards(CTRL)]
    for p in SELF_TEST:
        users = [[w for w in t if "=" not in w] for t in body if t[0][0] in "xX" and p in t[1:]]
        assert len(users) == 1, p
        t = users[0]
        assert t[-1] == "c_nand2" and t[1:3] == [p, "TEST"], " ".join(t)


def test_margin_flop_takes_the_gated_test_input():
    """The MARGIN flop: D from the always-on pin, its test input from TMARGIN's gate, with TEST
    and TESTB like the other control flops."""
    flops = {name: nodes for name, nodes in instances(MACRO, "rrs_dff")}
    ctrl_pins = subckt_pins(CTRL, "rrs_ctrl")
    (_, ctrl_nodes), = instances(MACRO, "rrs_ctrl")
    tnm = ctrl_nodes[ctrl_pins.index("TNM")]
    d, tn, test, testb = flops["xfm"][:4]
    assert (d, tn, test, testb) == ("MARGIN", tnm, "TEST", "TESTB")
    assert flops["xfce"][2:4] == ["TEST", "TESTB"]
    gate = [c.split() for c in cards(CTRL) if re.match(r"x\S+ TMARGIN TEST TNM ", c)]
    assert len(gate) == 1


def test_model_decks_instantiate_the_macro_and_control_with_every_pin(tmp_path):
    """benches/model.py writes its decks as text: its macro deck drives every pin, its control
    instances carry every pin of the control."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    macro = tmp_path / "macro.sp"
    macro.write_text(mb.macro_deck(1.8))
    (name, nodes), = instances(macro, "rrs_macro")
    assert nodes == [p.lower() for p in gb.PIN_ORDER[:-1]] + ["0"]
    n_ctrl = len(subckt_pins(CTRL, "rrs_ctrl"))
    for k, text in enumerate([mb.path_deck(1.8, "q", "qb"), mb.replica_deck(1.8, [0.9])]):
        deck = tmp_path / f"ctrl{k}.sp"
        deck.write_text(text)
        found = instances(deck, "rrs_ctrl")
        assert found and all(len(nodes) == n_ctrl for _, nodes in found)
