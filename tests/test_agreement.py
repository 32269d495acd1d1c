import numpy as np
import pytest

from nyadel import agreement, model
from nyadel.waveform import MeasurementError


def ranges(low, high):
    return np.array(low, float), np.array(high, float)


def test_worst_mean_difference_over_the_inputs():
    transistors = {-0.4: (-0.398, np.array([0.5, 0.3])), 0.0: (0.001, np.array([0.5, 0.15])),
                   0.25: (0.2475, np.array([0.5, 0.2]))}
    models = {-0.4: (-0.400, *ranges([0.45, 0.28], [0.55, 0.32])), 0.0: (0.0, *ranges([0.45, 0.13], [0.55, 0.17])),
              0.25: (0.25, *ranges([0.45, 0.18], [0.55, 0.22]))}
    figures = agreement.compare(transistors, models)
    assert figures["agreement_pct"] == pytest.approx(0.25)
    assert figures["swing_mismatch_pct"] == 0


def test_a_swing_outside_the_model_range_by_more_than_the_limit_gives_no_agreement():
    # int2 at 0.3 against a model range up to 0.24 is 25% above it; int1 at 0.4 against a range
    # from 0.45 is 11% below
    transistors = {0.0: (0.0, np.array([0.4, 0.3]))}
    models = {0.0: (0.0, *ranges([0.45, 0.2], [0.55, 0.24]))}
    figures = agreement.compare(transistors, models)
    assert figures["swing_mismatch_pct"] == pytest.approx(25.0)
    assert "agreement_pct" not in figures

    # the same two misses the other way round
    transistors = {0.0: (0.0, np.array([0.3, 0.15]))}
    models = {0.0: (0.0, *ranges([0.45, 0.2], [0.55, 0.24]))}
    figures = agreement.compare(transistors, models)
    assert figures["swing_mismatch_pct"] == pytest.approx(100 / 3)
    assert "agreement_pct" not in figures


def test_a_swing_just_inside_the_limit_still_agrees():
    transistors = {0.25: (0.251, np.array([0.5, 0.26]))}
    models = {0.25: (0.25, *ranges([0.45, 0.2], [0.55, 0.22]))}
    figures = agreement.compare(transistors, models)
    assert figures["swing_mismatch_pct"] == pytest.approx(100 * (0.26 / 0.22 - 1))
    assert figures["agreement_pct"] == pytest.approx(0.1)


def test_a_dead_integrator_fails():
    transistors = {0.0: (0.0, np.array([0.5, 0.0]))}
    models = {0.0: (0.0, *ranges([0.45, 0.2], [0.55, 0.24]))}
    with pytest.raises(MeasurementError):
        agreement.compare(transistors, models)


def test_model_means_and_swing_ranges_of_the_ideal_loop():
    for share in (-0.4, 0.0, 0.25):
        mean, low, high = agreement.model_figures(share, model.IDEAL)
        assert mean == pytest.approx(share, abs=0.003)
        assert np.all(low <= high) and np.all(low > 0)
    # a loop with int1 twice as slow swings half as far
    _, low, high = agreement.model_figures(0.25, model.IDEAL)
    _, slow_low, slow_high = agreement.model_figures(0.25, model.IDEAL.replace(tau1=2.0))
    assert slow_high[0] < 0.75 * high[0]
