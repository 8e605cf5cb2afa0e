import numpy as np
import pytest

from amesize.model import ekv, fit

PARAMS = dict(fit.START, is_a=1e-6)
UT = 0.0258


def separate(vgs, vds, vsb):
    return ekv.drain_current(PARAMS, vgs, vds, vsb, UT), ekv.derivative(PARAMS, vgs, vds, vsb, UT, dg=ekv.STEP_V)


# the current and gm in one array give the very numbers of the separate calls
@pytest.mark.parametrize("vgs, vds, vsb", [
    (np.linspace(0, 1.8, 181), np.linspace(0.05, 1.8, 181), np.linspace(0, 0.8, 181)),
    (np.linspace(0, 1.8, 181), 0.6, 0.0),
    (np.linspace(0, 1.8, 12).reshape(3, 4), np.linspace(0.05, 1.8, 4), 0.3),
    (0.7, 0.6, 0.0),
])
def test_current_and_gm_equal_the_separate_calls(vgs, vds, vsb):
    current, gm = ekv.current_and_gm(PARAMS, vgs, vds, vsb, UT)
    expected_current, expected_gm = separate(vgs, vds, vsb)
    assert current.shape == np.shape(expected_current) and gm.shape == np.shape(expected_gm)
    assert np.array_equal(current, expected_current) and np.array_equal(gm, expected_gm)


# gm against the slope of the current over a wider step, so that a swapped sign or a halved step shows
def test_gm_against_a_wider_difference():
    vgs = np.linspace(0.3, 1.5, 13)
    _, gm = ekv.current_and_gm(PARAMS, vgs, 0.9, 0.0, UT)
    wide = (ekv.drain_current(PARAMS, vgs + 1e-3, 0.9, 0.0, UT) - ekv.drain_current(PARAMS, vgs - 1e-3, 0.9, 0.0, UT)) / 2e-3
    assert np.all(gm > 0)
    np.testing.assert_allclose(gm, wide, rtol=1e-4)
