"""The macro decks' solver settings: device bypass where the figures are accesses, and never
where leakage sets a figure (design note 99).

Bypass keeps a device's last evaluation while its current moves less than reltol plus abstol
(1 pA a device), which is the size of the standby current at the slow corners; retention,
startup (its VGND before the wake), power, the SNM benches' VGND runs and the converge
reference evaluate every device at every iteration.

Run from the project root: python3 -m pytest tests/test_solver_settings.py
"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BYPASS = re.compile(r"^option bypass=1\s*$", re.M)
# every macro transient deck keeps KLU and the converged integration settings
SETTINGS = ("option klu", "option pivrel=0.1")

WITH_BYPASS = ["rw.sp", "walk.sp", "margin.sp", "converge.sp", "race.sp", "cycle.sp",
               "read_wave.sp", "bist.sp"]
WITHOUT_BYPASS = ["retention.sp", "retention_inv.sp", "startup.sp", "power.sp",
                  "converge_ref.sp", "hsnm_vgnd.sp", "rsnm_vgnd.sp"]


@pytest.mark.parametrize("deck", WITH_BYPASS)
def test_access_decks_bypass(deck):
    text = (BENCHES / deck).read_text()
    assert len(BYPASS.findall(text)) == 1, deck
    for line in SETTINGS:
        assert re.search(rf"^{re.escape(line)}\s*$", text, re.M), (deck, line)
    # the bypass line sits in .control, before the transient
    control = text[text.index(".control"):]
    assert BYPASS.search(control)
    assert BYPASS.search(control).start() < control.index("tran ")


@pytest.mark.parametrize("deck", WITHOUT_BYPASS)
def test_leakage_decks_evaluate_every_device(deck):
    text = (BENCHES / deck).read_text()
    assert "bypass" not in text.lower(), deck


def test_model_macro_deck_bypasses():
    # the model's reference split comes from its own macro deck, written by benches/model.py
    text = (BENCHES / "model.py").read_text()
    ctl = re.search(r'ctl = \[".control".*?\]', text, re.S)
    assert ctl and '"option bypass=1"' in ctl.group(0)


def test_every_macro_deck_is_listed():
    # a new macro transient deck (one that places rrs_macro) must choose a side
    listed = set(WITH_BYPASS) | set(WITHOUT_BYPASS)
    macro = [d.name for d in BENCHES.glob("*.sp")
             if re.search(r"^(?!\.subckt)[x+].*\brrs_macro\s*$", d.read_text(), re.M | re.I)]
    assert len(macro) >= 12
    for name in macro:
        assert name in listed, name
