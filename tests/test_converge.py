"""Tests of tools/converge.py: the comparison of a short macro deck with its reference."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("converge", ROOT / "tools" / "converge.py")
cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cv)


def log(tmp_path, name, errors=0, access=4.0, smin=200.0, smax=260.0, extra=""):
    p = tmp_path / name
    p.write_text(f"tran_points = 900\nerrors = {errors}\nt_access_ns = {access}\n"
                 f"split_mv = {smin}\nsplit_mv = {smax}\n{extra}")
    return str(p)


def test_equal_runs_pass(tmp_path):
    a = log(tmp_path, "a")
    b = log(tmp_path, "b", access=4.03, smin=204.9, smax=255.1)
    assert cv.main([a, b]) == 0


@pytest.mark.parametrize("kw", [dict(errors=1), dict(access=8.0), dict(access=4.05),
                                dict(smin=205.2), dict(smax=520.0), dict(smin=100.0)])
def test_each_difference_fails(tmp_path, kw):
    """A wrong bit, a factor of 2 in the access or the split, and just past each tolerance."""
    assert cv.main([log(tmp_path, "a", **kw), log(tmp_path, "b")]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_both_orders_of_the_split_lines(tmp_path, order):
    """The split's two lines taken as min and max whichever comes first."""
    a = log(tmp_path, "a", smin=260.0, smax=200.0) if order else log(tmp_path, "a")
    assert cv.main([a, log(tmp_path, "b")]) == 0


def test_sign_of_the_difference_does_not_matter(tmp_path):
    a = log(tmp_path, "a", access=3.97, smin=196.0)
    assert cv.main([a, log(tmp_path, "b")]) == 0
    a = log(tmp_path, "c", access=3.97, smin=194.0)
    assert cv.main([a, log(tmp_path, "b")]) == 1


def test_one_bad_pair_of_several_fails(tmp_path):
    ok = [log(tmp_path, "a"), log(tmp_path, "b")]
    bad = [log(tmp_path, "c", errors=3), log(tmp_path, "d")]
    assert cv.main(ok + bad) == 1
    assert cv.main(bad + ok) == 1


@pytest.mark.parametrize("text", ["", "errors = 0\nt_access_ns = 4\nsplit_mv = 200\n",
                                  "errors = x\nt_access_ns = 4\nsplit_mv = 1\nsplit_mv = 2\n",
                                  "errors = 0\nt_access_ns = nan\nsplit_mv = 1\nsplit_mv = 2\n"])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    p = tmp_path / "g"
    p.write_text(text)
    assert cv.main([str(p), log(tmp_path, "b")]) == 2


def test_failed_measure_fails(tmp_path):
    a = log(tmp_path, "a", extra=" meas tran ta when v(q3)=0.9 cross=LAST failed!\n")
    assert cv.main([a, log(tmp_path, "b")]) == 2


def test_missing_log_and_odd_arguments_fail(tmp_path):
    assert cv.main([str(tmp_path / "none"), log(tmp_path, "b")]) == 2
    assert cv.main([log(tmp_path, "b")]) == 2
