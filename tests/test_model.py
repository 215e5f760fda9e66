"""Tests of the error model (model/rrs_model.py) and of the model bench's readers (benches/model.py).

Run from the project root: python3 -m pytest tests/test_model.py
"""
import importlib.util
import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rrs_model as rm  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# known answers

def test_tracked_split_known_answer():
    # 1.2 V drop, C_RBL 150 fF over C_BL 75 fF, one cell's 20 uA over the replica's 320 uA
    assert rm.tracked_split(1.2, 150e-15, 75e-15, 20e-6, 320e-6) == pytest.approx(0.15)


def test_tracked_split_catches_factor_two_and_swapped_ratio():
    good = rm.tracked_split(1.2, 150e-15, 75e-15, 20e-6, 320e-6)
    assert rm.tracked_split(1.2, 75e-15, 150e-15, 20e-6, 320e-6) == pytest.approx(good / 4)
    assert rm.tracked_split(2.4, 150e-15, 75e-15, 20e-6, 320e-6) == pytest.approx(2 * good)
    assert abs(rm.tracked_split(1.2, 150e-15, 75e-15, 20e-6, 320e-6) - 0.3) > 0.1


def test_untracked_split_known_answer():
    # 0.25 ns at 24 uA on 80 fF: 0.3 mV/ps for 250 ps
    assert rm.untracked_split(0.25e-9, 24e-6, 80e-15) == pytest.approx(0.075)
    assert rm.bitline_slope(24e-6, 80e-15) == pytest.approx(3e8)


@pytest.mark.parametrize("args", [(1.2, -150e-15, 75e-15, 20e-6, 320e-6), (1.2, 150e-15, 75e-15, 20e-6, 0.0),
                                  (-1.2, 150e-15, 75e-15, 20e-6, 320e-6), (float("nan"), 1, 1, 1, 1)])
def test_tracked_split_refuses_bad_parameters(args):
    with pytest.raises(rm.ModelError):
        rm.tracked_split(*args)


def test_untracked_split_refuses_negative_time():
    with pytest.raises(rm.ModelError):
        rm.untracked_split(-1e-12, 24e-6, 80e-15)


def test_fall_time_constant_and_linear_current():
    v = np.linspace(0.0, 1.8, 181)
    c = np.full_like(v, 100e-15)
    # constant 100 uA: 100 fF over 1.2 V takes 1.2 ns
    assert rm.fall_time(v, c, np.full_like(v, 100e-6), 0.6, 1.8) == pytest.approx(1.2e-9, rel=1e-9)
    # I = g V: t = C/g ln(V_hi / V_lo), about 0.11 ns for g 1 mS, 100 fF, 1.8 to 0.6 V
    i = 1e-3 * np.maximum(v, 1e-3)
    assert rm.fall_time(v, c, i, 0.6, 1.8) == pytest.approx(100e-15 / 1e-3 * math.log(3), rel=1e-3)
    # the time-average current is the charge over that time, not the mean over voltage
    avg = rm.time_average_current(v, c, i, 0.6, 1.8)
    assert avg == pytest.approx(1.2 / math.log(3) * 1e-3, rel=1e-3)
    assert avg != pytest.approx(1.2e-3, rel=0.05)


def test_fall_time_sign_swapped_current_fails():
    v = np.linspace(0.0, 1.8, 19)
    with pytest.raises(rm.ModelError):
        rm.fall_time(v, np.full_like(v, 1e-13), np.full_like(v, -1e-4), 0.6, 1.8)


def test_charge_average_order_of_points_does_not_matter():
    v = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
    c = np.array([170.0, 160.0, 150.0, 145.0, 140.0])
    assert rm.charge_average(v, c, 0.6, 1.8) == pytest.approx(rm.charge_average(v[::-1], c[::-1], 0.6, 1.8))
    assert rm.charge_average(v, c, 0.6, 1.8) == pytest.approx((165 + 155 + 147.5 + 142.5) / 4)


def test_swing_outside_curve_fails():
    with pytest.raises(rm.ModelError):
        rm.charge_average([1.0, 1.8], [1.0, 1.0], 0.5, 1.8)


def test_split_error_pct_known_answer_and_sign():
    assert rm.split_error_pct(300e-3, 250e-3) == pytest.approx(20.0)
    assert rm.split_error_pct(200e-3, 250e-3) == pytest.approx(20.0)
    assert rm.split_error_pct(500e-3, 250e-3) == pytest.approx(100.0)
    with pytest.raises(rm.ModelError):
        rm.split_error_pct(0.3, 0.0)
    with pytest.raises(rm.ModelError):
        rm.split_error_pct(float("nan"), 0.25)


def test_smallest_split_unequal_values_in_both_orders():
    values = [0.270, -0.251, 0.262]
    assert rm.smallest_split(values) == (pytest.approx(0.251), 1)
    assert rm.smallest_split(values[::-1]) == (pytest.approx(0.251), 1)
    assert rm.smallest_split([0.3, 0.2]) == (pytest.approx(0.2), 1)
    assert rm.smallest_split([0.2, 0.3]) == (pytest.approx(0.2), 0)


def test_worst_error_unequal_values_in_both_orders():
    assert rm.worst_error_pct(0.3, [0.25, 0.29]) == (pytest.approx(20.0), 0)
    assert rm.worst_error_pct(0.3, [0.29, 0.25]) == (pytest.approx(20.0), 1)


def test_gaussian_tail_known_answers():
    assert rm.gaussian_tail(0.0) == pytest.approx(0.5)
    assert rm.gaussian_tail(3.0) == pytest.approx(1.3498980316e-3, rel=1e-6)
    assert rm.gaussian_tail(6.0) == pytest.approx(9.8658765e-10, rel=1e-6)


def test_pair_and_macro_fail_probability():
    # 180 mV split, sigmas 30, 0, 10 and 5 mV: 180 / sqrt(1025) = 5.62 sigma
    p = rm.pair_fail_probability(0.18, 0.030, 0.0, 0.010, 0.005)
    assert p == pytest.approx(rm.gaussian_tail(0.18 / math.sqrt(0.03 ** 2 + 0.01 ** 2 + 0.005 ** 2)))
    assert rm.macro_fail_probability(p, 512) == pytest.approx(512 * p, rel=1e-5)
    assert rm.macro_fail_probability(0.5, 2) == pytest.approx(0.75)
    # a factor of 2 in one sigma moves the answer by orders of magnitude
    assert rm.pair_fail_probability(0.18, 0.060, 0.0, 0.010, 0.005) > 1e3 * p


def test_split_sigma_parts():
    cell, rep = rm.split_sigma(0.2, 0.06, 0.1, 16)
    assert cell == pytest.approx(0.026)
    assert rep == pytest.approx(0.005)


def test_offset_sigma_known_answer():
    # one-for-one pair at 6.2 mV a device: 8.77 mV
    assert rm.sa_offset_sigma([1.0, 1.0], [6.2e-3, 6.2e-3]) == pytest.approx(6.2e-3 * math.sqrt(2))
    assert rm.sa_offset_sigma([-1.0, 0.0], [6.2e-3, 9.9e-3]) == pytest.approx(6.2e-3)
    with pytest.raises(rm.ModelError):
        rm.sa_offset_sigma([1.0], [])


def test_kit_mismatch_read_from_the_kit():
    kit = rm.kit_mismatch(KIT)
    # the kit's nfet_01v8: 3.356 mV um with its small-device factor; pfet_01v8: 5.856 mV um
    assert rm.sigma_vt(kit, "nfet", 2, 0.3) == pytest.approx(6.2e-3, rel=0.01)
    assert rm.sigma_vt(kit, "pfet", 1, 0.35) == pytest.approx(5.856e-3 / math.sqrt(0.35), rel=1e-6)


def test_kit_mismatch_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        rm.kit_mismatch(tmp_path)


def test_kit_mismatch_garbled_expression_fails(tmp_path):
    (tmp_path / "models_global.spice").write_text(
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    (tmp_path / "models_fet.spice").write_text(
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ delvto = {swx_vth*__import__('os')}\n.ends\n"
        ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1\n+ delvto = {0}\n.ends\n")
    with pytest.raises(rm.ModelError):
        rm.kit_mismatch(tmp_path)


# the bench's readers

def test_figure_reads_one_value():
    mb = bench()
    assert mb.figure("a = 1\nsplit = 0.25\n", "split") == 0.25


@pytest.mark.parametrize("text", ["", "split = 0.2\nsplit = 0.3\n", "split = nan\n", "split = failed\n"])
def test_figure_missing_repeated_or_garbled_fails(text):
    mb = bench()
    with pytest.raises(SystemExit):
        mb.figure(text, "split")


def test_table_reads_wrdata_and_refuses_garbled(tmp_path):
    mb = bench()
    good = CASES / "model_wrdata.txt"
    data = mb.table(good, 2)
    assert data.shape == (4, 4)
    assert data[0, 1] == pytest.approx(3.808e-4, rel=1e-3)
    with pytest.raises(SystemExit):
        mb.table(CASES / "model_wrdata_garbled.txt", 2)
    with pytest.raises(SystemExit):
        mb.table(good, 3)
    with pytest.raises(SystemExit):
        mb.table(tmp_path / "missing.txt", 2)


def test_bitcell_devices_found_by_connection():
    mb = bench()
    text = (CASES / "model_bitcell.sp").read_text()
    assert mb.bitcell_devices(text) == ("x3", "q", "x0", "qb")


def test_bitcell_devices_missing_cell_fails():
    mb = bench()
    with pytest.raises(SystemExit):
        mb.bitcell_devices(".subckt other a b\n.ends\n")


def test_failed_simulation_exits_non_zero(tmp_path):
    mb = bench()
    header = tmp_path / "h.sp"
    header.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        mb.run(tmp_path, "broken", "v1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\n.endc\n",
               header=str(header), netlist=str(header))


def test_stated_fail_probability_floor():
    # a margin under 7 sigma is stated as the estimate; beyond it, at the 7-sigma floor
    m = rm.read_margin_sigma(0.18, 0.030, 0.0, 0.010, 0.005)
    p = rm.pair_fail_probability(0.18, 0.030, 0.0, 0.010, 0.005)
    assert m < rm.TRUSTED_SIGMA
    assert rm.stated_fail_probability(m, 512) == pytest.approx(rm.macro_fail_probability(p, 512))
    floor = rm.stated_fail_probability(rm.TRUSTED_SIGMA, 512)
    assert floor == pytest.approx(512 * rm.gaussian_tail(7.0), rel=1e-6)
    assert rm.stated_fail_probability(28.0, 512) == floor
    assert rm.stated_fail_probability(28.0, 512) > rm.macro_fail_probability(rm.gaussian_tail(28.0), 512)
