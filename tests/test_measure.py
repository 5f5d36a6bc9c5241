# ==============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ==============================================================================
import math
import pathlib

import pytest

import printed

CASES = pathlib.Path(__file__).parent / "cases"


def run_deck(name):
    figures, result = printed.run(["ngspice", "-b", name], cwd=CASES)
    return figures, result.stdout + result.stderr


def test_slope_of_a_line():
    figures, _ = run_deck("measure_lsq.sp")
    assert figures["line_slope"] == pytest.approx(1.6, rel=1e-6)
    assert figures["line_slope_reversed"] == pytest.approx(1.6, rel=1e-6)


def test_inl_finds_the_worst_point_at_either_end():
    # 8 mV off on a 1.28 V full scale, less what the fit absorbs
    figures, _ = run_deck("measure_lsq.sp")
    assert 0.3 < figures["inl_first"] < 0.5
    assert 0.3 < figures["inl_last"] < 0.5
    assert figures["inl_first"] == pytest.approx(figures["inl_last"], rel=0.05)


def test_tian_loop_gain_of_a_bilateral_loop():
    figures, _ = run_deck("measure_tian.sp")
    assert figures["loop_dc"] == pytest.approx(5.0, rel=0.01)
    # single pole at 1/(2 pi 5 kohm 1 pF), crossing where |T| = 1
    pole = 1 / (2 * math.pi * 5e3 * 1e-12)
    assert figures["unity_hz"] == pytest.approx(pole * math.sqrt(24), rel=0.03)


def test_cds_weight_and_sampled_ktc():
    figures, _ = run_deck("measure_cds.sp")
    assert figures["weight_125k"] == pytest.approx(2.0, rel=1e-6)
    assert figures["weight_250k"] == pytest.approx(4.0, rel=1e-6)
    assert abs(figures["weight_500k"]) < 1e-9
    assert figures["cds_ktc_ratio"] == pytest.approx(1.0, rel=0.02)


def test_a_swing_with_no_span_fails():
    figures, log = run_deck("measure_empty.sp")
    assert "flat_slope" not in figures
    assert "Error" in log
