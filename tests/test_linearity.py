import numpy as np
import pytest

from nyadel import linearity
from nyadel.waveform import MeasurementError, read_table

FULLSCALE = 0.5
R_DAC = 20e3


def sweep(gain=1.0, cubic=0.0, points=101, span=0.5):
    vin = np.linspace(-span, span, points)
    # D = 1 draws a full scale's current from XP's side; each side sees half the input
    dac = -FULLSCALE / 2 / R_DAC
    path = gain * (vin / 2 + cubic * vin ** 3) / R_DAC
    return {"input": vin, "high": path + dac, "low": path - dac, "scale": np.full(points, FULLSCALE)}


def test_matched_paths():
    figures = linearity.measure(sweep())
    assert figures["input_gain_vs_dac"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dac_ua_per_v"] == pytest.approx(1e6 / R_DAC, rel=1e-6)
    assert figures["hd3_m6dbfs_dbc"] < -200


def test_input_path_two_percent_low():
    figures = linearity.measure(sweep(gain=0.98))
    assert figures["input_gain_vs_dac"] == pytest.approx(0.98, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-2.0, abs=1e-4)


def test_known_third_harmonic():
    # i = v/2 + c v^3 a side: at amplitude A the third harmonic is c A^3 / 4 over about A / 2
    cubic = 0.01
    amplitude = FULLSCALE * 10 ** (-6 / 20)
    expected = 20 * np.log10(cubic * amplitude ** 2 / 2 / (1 + 1.5 * cubic * amplitude ** 2))
    figures = linearity.measure(sweep(cubic=cubic))
    assert figures["hd3_m6dbfs_dbc"] == pytest.approx(expected, abs=0.05)


def test_swapped_dac_states_read_negative():
    data = sweep()
    data["high"], data["low"] = data["low"], data["high"]
    assert linearity.measure(data)["input_gain_vs_dac"] == pytest.approx(-1.0, abs=1e-6)


def test_short_sweep_and_missing_step_fail():
    with pytest.raises(MeasurementError):
        linearity.measure(sweep(span=0.1))
    data = sweep()
    data["low"] = data["high"]
    with pytest.raises(MeasurementError):
        linearity.measure(data)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "linearity.txt", linearity.COLUMNS)
    garbled = tmp_path / "linearity.txt"
    garbled.write_text("input high low scale\n0 1 2\n1 2 3 4\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, linearity.COLUMNS)
