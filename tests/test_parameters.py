import math

import numpy as np
import pytest

from nyadel import blocks, loop, parameters
from nyadel.waveform import MeasurementError
from tests.test_opamp import gain_columns

K0, K1, K2 = loop.coefficients()
DESIGN_INT2, DESIGN_DAC2 = K2 * loop.TAU2 / K1, K0 / K1

FIGURES = {
    "isi": {"int1_tau_cycles": 1.5, "int2_tau_cycles": 6.0, "int1_lag": 0.24, "loop_delay_cycles": 0.54,
            "isi_per_transition": 1.2e-3, "int1_cubic": 5e-3, "int1_offset": 1e-4,
            "int1_input_gain": 0.991},
    "linearity": {"input_gain_vs_dac": 1.002},
    # int2's weight 1% above the design's ratio and DAC2's 3% below
    "sum": {"sum_int1_weight": 0.36, "sum_int2_weight": 0.36 * 1.01 * DESIGN_INT2,
            "sum_dac2_weight": 0.36 * 0.97 * DESIGN_DAC2},
    "comparator": {"offset_mv": 2.0},
    "noise": {"input_noise_uv": 20.0},
    "loop1": {"unity_mhz": 40.0},
    "opamp": {"opamp1_clip_low_v": -1.3 * math.sqrt(0.9), "opamp1_clip_high_v": 1.5 * math.sqrt(0.9),
              "opamp2_clip_low_v": -1.3 * math.sqrt(0.9), "opamp2_clip_high_v": 1.5 * math.sqrt(0.9),
              "opamp1_first_stage_ua": 50.0, "opamp1_first_stage_gm_us": 400.0},
}


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    write(tmp_path / "opamp" / "opamp_gain.txt", gain_columns())
    share = np.linspace(-1, 1, 21)
    write(tmp_path / "linearity" / "linearity.txt",
          {"input": 0.5 * share, "high": 25e-6 * (share + 0.01 * share ** 3), "low": 25e-6 * share - 50e-6,
           "scale": np.full(21, 0.5)})
    tables = tmp_path / "tables"
    tables.mkdir()
    inputs = np.array([1e-6, 1e-5, 1e-4, 1e-3, 1e-2])
    delays = 2e-9 - 0.1e-9 * np.log(inputs / 1e-3)
    np.savetxt(tables / "comparator_delay_ss.csv", np.column_stack([inputs, delays]), delimiter=",",
               header="input_v,delay_s", comments="")
    monkeypatch.setattr(parameters, "TABLES", tables)
    return tmp_path


def test_parameters_from_block_figures(folder):
    values = parameters.build(folder, FIGURES, "ss", 0.5)
    assert values.tau1 == 1.5 and values.tau2 == pytest.approx(6.0 / loop.TAU2)
    assert values.lag == 0.24 and values.delay == 0.54
    assert values.per_transition == 1.2e-3 and values.cubic == 5e-3
    assert values.int2_weight == pytest.approx(1.01) and values.dac2_weight == pytest.approx(0.97)
    # the charge fit's gain, not linearity's static one
    assert values.input_gain == 0.991
    assert values.input_cubic == pytest.approx(0.01, rel=1e-6)
    # 20 uV over 200 kHz is 44.7 nV/rtHz, so 0.2 mV rms over 20 MHz, 4e-4 of full scale
    assert values.noise == pytest.approx(20e-6 / math.sqrt(200e3) * math.sqrt(20e6) / 0.5)
    # 50 uA over 400 uS is 0.125 V, at 2 pi 40 MHz for 25 ns over 0.5 V
    assert values.slew1 == pytest.approx(2 * math.pi * 40e6 * 0.125 * 25e-9 / 0.5)
    assert values.comparator_offset == pytest.approx(2e-3 / parameters.decision_scale(0.5, 0.36))
    # the delay reaches 12.2 ns at exp(-(12.2 - 2) / 0.1) mV
    assert values.late_input * parameters.decision_scale(0.5, 0.36) == pytest.approx(1e-3 * math.exp(-102), rel=1e-6)
    assert values.clip1 == pytest.approx((-1.3 * math.sqrt(0.9), 1.5 * math.sqrt(0.9)))


def test_the_op_amp_error_carries_the_output_sign(folder):
    values = parameters.build(folder, FIGURES, "ss", 0.5)
    output, error = (np.array(part) for part in values.vx1)
    assert np.all(np.sign(error[output > 0.1]) == 1) and np.all(np.sign(error[output < -0.1]) == -1)
    # the tanh curve's gain at zero output is 700
    assert np.interp(0.1, output, error) == pytest.approx(0.1 / 700, rel=0.05)


def test_a_missing_figure_fails(folder):
    figures = {name: dict(values) for name, values in FIGURES.items()}
    del figures["isi"]["int1_lag"]
    with pytest.raises(blocks.BlockError):
        parameters.build(folder, figures, "ss", 0.5)
    with pytest.raises(blocks.BlockError):
        parameters.build(folder, {name: values for name, values in FIGURES.items() if name != "noise"}, "ss", 0.5)


def test_a_garbled_or_missing_table_fails(folder):
    (folder / "linearity" / "linearity.txt").write_text("input high low scale\n1 2 x 4\n")
    with pytest.raises(MeasurementError):
        parameters.build(folder, FIGURES, "ss", 0.5)
    with pytest.raises(MeasurementError):
        parameters.late_input("nokit", parameters.TABLES)


def test_summing_weights_against_the_design():
    # the design's own cell: 40, 31.8 and 86 kOhm per side (DAC2 with its switch)
    conductances = (1 / 40e3, 1 / 31.8e3, 1 / 86e3)
    int1, int2, dac2 = (g / sum(conductances) for g in conductances)
    assert parameters.summing_weights(int1, int2, dac2) == pytest.approx((1, 1), abs=2e-3)
    # DAC2 drawn 1.6 times too strong, int2 half as strong
    assert parameters.summing_weights(int1, int2 / 2, dac2 * 1.6) == pytest.approx((0.5, 1.6), abs=2e-3)
    # int2 doubled and DAC2 halved read the other way round
    assert parameters.summing_weights(int1, int2 * 2, dac2 / 2) == pytest.approx((2, 0.5), abs=2e-3)
    # int1's weight doubled halves both
    assert parameters.summing_weights(2 * int1, int2, dac2) == pytest.approx((0.5, 0.5), abs=2e-3)
    with pytest.raises(MeasurementError):
        parameters.summing_weights(0.0, int2, dac2)
    with pytest.raises(MeasurementError):
        parameters.summing_weights(int1, -int2, dac2)


def test_the_decision_scale_follows_int1s_weight():
    assert parameters.decision_scale(0.5, 0.36) == pytest.approx(0.5 * 0.36 / K1)
    assert parameters.decision_scale(0.5, 0.72) == pytest.approx(2 * parameters.decision_scale(0.5, 0.36))


def test_a_missing_summing_figure_fails(folder):
    figures = {name: dict(values) for name, values in FIGURES.items()}
    del figures["sum"]["sum_dac2_weight"]
    with pytest.raises(blocks.BlockError):
        parameters.build(folder, figures, "ss", 0.5)
