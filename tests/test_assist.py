import numpy as np
import pytest

from nyadel import assist
from nyadel.waveform import MeasurementError, read_table

DAC_EDGE = 300e-9
INPUT_EDGE = 400e-9
HALF_CLOCK = 12.5e-9
STEP = 25e-6
TAU = 0.4e-9


def pulse(time, edge, width, high, low=0.0):
    return np.where((time >= edge) & (time < edge + width), high, low)


def kick(time, edge, charge):
    """An exponential current of the given charge, starting at the edge."""
    after = np.clip(time - edge, 0, None)
    return np.where(time >= edge, charge / TAU * np.exp(-after / TAU), 0.0)


def columns(share=0.95, residual=0.1, dac_charge=-30e-15, swap_edges=False):
    time = np.arange(0, 450e-9, 20e-12)
    # D falls at the DAC edge for half a clock, the input steps up at the input edge
    d = 1.8 - pulse(time, DAC_EDGE, HALF_CLOCK, 1.8)
    difference = 0.5 + pulse(time, INPUT_EDGE, HALF_CLOCK, 1.0)
    if swap_edges:
        d = 1.8 - d
    input_current = 12e-6 + pulse(time, INPUT_EDGE, HALF_CLOCK, STEP)
    # what the op-amp still supplies: all of the input step, and (1 - share) of the DAC step
    net = (pulse(time, INPUT_EDGE, HALF_CLOCK, STEP)
           + pulse(time, DAC_EDGE, HALF_CLOCK, (1 - share) * STEP))
    opamp = 3e-6 + kick(time, INPUT_EDGE, dac_charge) + kick(time, DAC_EDGE, residual * dac_charge)
    vg = 1e3 * kick(time, INPUT_EDGE, 40e-15) * TAU + 1e3 * kick(time, DAC_EDGE, 20e-15) * TAU
    return {"time": time, "opamp": opamp, "net": net, "vg": vg, "d": d, "input": difference,
            "input_current": input_current, "bias": np.full_like(time, 9.9e-6)}


def test_known_share_and_residual():
    figures = assist.measure(columns(share=0.95, residual=0.1))
    assert figures["assist_ratio"] == pytest.approx(0.95, abs=0.005)
    assert figures["dac_step_ua"] == pytest.approx(25, rel=0.01)
    assert figures["unassisted_fc"] == pytest.approx(30, rel=0.02)
    assert figures["residual_ratio"] == pytest.approx(0.1, abs=0.005)
    assert figures["bias_ua"] == pytest.approx(9.9, rel=1e-3)


def test_half_share_reads_half():
    figures = assist.measure(columns(share=0.5))
    assert figures["assist_ratio"] == pytest.approx(0.5, abs=0.005)


def test_swapped_assistant_reads_minus_one():
    # a crossed assistant doubles the op-amp's step instead of taking it over
    figures = assist.measure(columns(share=-1.0))
    assert figures["assist_ratio"] == pytest.approx(-1.0, abs=0.005)


def test_residual_larger_than_unassisted():
    figures = assist.measure(columns(residual=1.5))
    assert figures["residual_ratio"] == pytest.approx(1.5, abs=0.02)


def test_inverted_dac_edge_fails():
    # D rising twice and falling once is not the bench's event
    with pytest.raises(MeasurementError):
        assist.measure(columns(swap_edges=True))


def test_missing_reference_step_fails():
    data = columns()
    data["input_current"] = np.full_like(data["time"], 12e-6)
    data["net"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        assist.measure(data)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "assist.txt", assist.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time opamp net\n0 1 x\n1 2 3\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, assist.COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("time opamp net\n0 1 2\n1 2 3\n")
    with pytest.raises(MeasurementError):
        read_table(short, assist.COLUMNS)
