import numpy as np
import pytest

import test_wake
from nyadel import agreement, model, wake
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


def write_run(folder, index, columns, names=wake.COLUMNS):
    run = folder / f"wake_{index}"
    run.mkdir()
    keep = slice(None, None, 4)
    data = np.column_stack([columns[name][keep] for name in names])
    np.savetxt(run / "wake.txt", data, header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def records():
    """Runs at the three inputs, each plain and with its rising D edges 3 ps late and early by turns."""
    return {(share, jitter): test_wake.build(share=share,
                                             data_shift=test_wake.alternating(rise=jitter))
            for share in agreement.SHARES for jitter in (0.0, 3e-12)}


@pytest.mark.parametrize("jittered", [0, 2])
def test_worst_dac_edge_spread_of_the_three_runs(tmp_path, records, jittered):
    for index, share in enumerate(agreement.SHARES):
        write_run(tmp_path, index, records[share, 3e-12 if index == jittered else 0.0])
    transistors, spread = agreement.measure_transistors(tmp_path)
    assert spread == pytest.approx(3.0, rel=0.03)
    assert sorted(transistors) == sorted(agreement.SHARES)
    for share, (mean, peaks) in transistors.items():
        assert mean == pytest.approx(share, abs=0.01)
        assert np.all(peaks > 0)


def test_missing_run_fails(tmp_path, records):
    for index, share in enumerate(agreement.SHARES[:2]):
        write_run(tmp_path, index, records[share, 0.0])
    with pytest.raises(MeasurementError):
        agreement.measure_transistors(tmp_path)


def test_run_with_d_stuck_fails(tmp_path, records):
    for index, share in enumerate(agreement.SHARES):
        columns = dict(records[share, 0.0])
        if index == 1:
            columns["d"] = np.zeros_like(columns["time"])
        write_run(tmp_path, index, columns)
    with pytest.raises(MeasurementError, match="DAC edges"):
        agreement.measure_transistors(tmp_path)


def test_run_without_d_fails(tmp_path, records):
    for index, share in enumerate(agreement.SHARES):
        names = [name for name in wake.COLUMNS if index != 0 or name != "d"]
        write_run(tmp_path, index, records[share, 0.0], names)
    with pytest.raises(MeasurementError, match="lacks d"):
        agreement.measure_transistors(tmp_path)


def test_garbled_run_fails(tmp_path, records):
    for index, share in enumerate(agreement.SHARES):
        write_run(tmp_path, index, records[share, 0.0])
    table = tmp_path / "wake_2" / "wake.txt"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        agreement.measure_transistors(tmp_path)
