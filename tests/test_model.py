# ==============================================================================
# test_model.py  model equations and its test-mode records
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from model import column, reduce, testmode

PARAMS = Path(__file__).resolve().parent.parent / "model" / "params_tt.json"


@pytest.fixture(scope="module")
def typical():
    return testmode.load(PARAMS)


# ------------------------------------------------------------------------------
# Equations against known answers
# ------------------------------------------------------------------------------
def test_white_noise_of_an_rc_is_kt_over_c(typical):
    """A resistor's 4kTR through its own RC corner gives kT/C a sample, so
    the CDS difference of two far-apart samples holds 2 kT/C."""
    r, c = 10e3, 1e-12
    p = testmode.load(PARAMS)
    p.white_v2_hz = 4*column.kt(p)*r
    p.flicker_v2 = 0
    p.corner_hz = 1/(2*math.pi*r*c)
    assert column.thermal(p)**2 == pytest.approx(2*column.kt(p)/c, rel=1e-6)


def test_flicker_integral_against_a_closed_form(typical):
    """Without the band limit the CDS-weighted 1/f integral is
    2 K (gamma + ln(2 pi f T)) to first order at the upper limit, so the
    ratio of two corners a decade apart is fixed."""
    p = testmode.load(PARAMS)
    p.flicker_v2 = 1e-12
    p.corner_hz = 1e8
    wide = column.flicker(p)**2
    p.corner_hz = 1e7
    narrow = column.flicker(p)**2
    assert wide - narrow == pytest.approx(2e-12*math.log(10), rel=0.02)


def test_cds_output_is_linear_without_higher_terms(typical):
    p = testmode.load(PARAMS)
    p.sf_second = p.sf_third = p.core_second = 0
    swing = np.array([0.1, 0.4, 0.8])
    out = column.cds_output(p, swing)
    assert np.allclose(out - p.offset_v, column.gain(p)*swing)


# ------------------------------------------------------------------------------
# Model record through the product reduction
# ------------------------------------------------------------------------------
def test_reduction_agrees_with_model_read_noise_within_10_percent(typical):
    """The reduction of the model's own test-mode record at tt (eight levels,
    1000 reads each, seed 1) gives the model's read noise within 10 %."""
    levels = {}
    for level, swing, _, cds in testmode.record(typical, reads=1000, seed=1):
        levels.setdefault(level, (swing, []))[1].append(cds)
    result = reduce.reduce(levels)
    model = column.read_noise(typical)
    assert result["read_noise_v"] == pytest.approx(model, rel=0.10), \
        "reduction %.1f uV, model %.1f uV" % (1e6*result["read_noise_v"], 1e6*model)
    swing = np.array([0.1*(k + 1) for k in range(8)])
    line = np.polyfit(swing, column.cds_output(typical, swing), 1)[0]
    assert result["gain"] == pytest.approx(line, rel=2e-3)


def test_tester_wait_removes_the_settling_error(typical):
    """Without the wait the first read of each level sees the 10 us source
    tens of mV from its level; with it the residue stays inside the band."""
    _, errors, levels = testmode.schedule(reads=2, wait=True)
    assert np.max(np.abs(errors)) < 1e-3
    _, errors, _ = testmode.schedule(reads=2, wait=False)
    assert np.max(np.abs(errors)) > 30e-3
