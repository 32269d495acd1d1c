import numpy as np
import pytest

from nyadel import opamp
from nyadel.waveform import MeasurementError

LEVELS = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 120, 150, 200, 300, 400]) * 1e-3
CLIP_SHARE = np.sqrt(0.9)


def tanh_curve(gain=700.0, high=1.5, low=1.3, offset=0.0, sign=-1, points=81):
    """Output, input and incremental gain of out = sign level tanh(gain (in - offset) / level).

    The level is `high` for positive outputs and `low` for negative ones, so the gain is 20 dB
    below its peak at +CLIP_SHARE high and -CLIP_SHARE low.
    """
    output = np.linspace(-0.999 * low, 0.999 * high, points)
    level = np.where(output > 0, high, low)
    vin = offset + sign * level / gain * np.arctanh(output / level)
    incremental = sign * gain * (1 - (output / level) ** 2)
    return output, vin, incremental


def gain_columns(first=None, second=None, high_offset=0.0, low_offset=0.0):
    first = first or {}
    second = second or {}
    columns = {}
    for state, offset in (("high", high_offset), ("low", low_offset)):
        output, vin, gain = tanh_curve(offset=offset, **first)
        columns.update({f"opamp1_output_{state}": output, f"opamp1_input_{state}": vin,
                        f"opamp1_gain_{state}": gain})
    output, vin, gain = tanh_curve(**second)
    columns.update({"opamp2_output": output, "opamp2_input": vin, "opamp2_gain": gain})
    columns["target"] = output - vin
    return columns


def ratio_edge():
    """x where tanh(x) / x falls to 0.9."""
    low, high = 0.1, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.tanh(middle) / middle > 0.9 else (low, middle)
    return low


def stage_columns(positive_scale=0.14, negative_scale=0.18, gm=550e-6):
    """First-stage current gm V tanh(v / V), with its own V on each side and one gm."""
    vin = np.concatenate([-LEVELS[::-1], LEVELS])
    scale = np.where(vin > 0, positive_scale, negative_scale)
    current = gm * scale * np.tanh(vin / scale)
    capacitance = np.full_like(vin, 1e-12)
    return {"input": vin, "slope": -current / capacitance, "current": current,
            "capacitance": capacitance}


def test_known_gain_and_clipping():
    output, vin, gain = tanh_curve(gain=700, high=1.5, low=1.3)
    figures = opamp.transfer(output, vin, gain)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(700), abs=0.01)
    # the lowest gain inside +-0.6 V is at -0.6 V, nearer the lower clip
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(700 * (1 - (0.6 / 1.3) ** 2)), abs=0.05)
    assert figures["clip_high_v"] == pytest.approx(CLIP_SHARE * 1.5, abs=0.01)
    assert figures["clip_low_v"] == pytest.approx(-CLIP_SHARE * 1.3, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_double_gain_reads_six_db_more():
    single = opamp.transfer(*tanh_curve(gain=700))
    double = opamp.transfer(*tanh_curve(gain=1400))
    assert double["gain_db"] - single["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert double["clip_high_v"] == pytest.approx(single["clip_high_v"], abs=0.01)


def test_clip_sides_follow_the_curve():
    figures = opamp.transfer(*tanh_curve(high=1.3, low=1.5))
    assert figures["clip_high_v"] == pytest.approx(CLIP_SHARE * 1.3, abs=0.01)
    assert figures["clip_low_v"] == pytest.approx(-CLIP_SHARE * 1.5, abs=0.01)


def test_offset_keeps_its_sign():
    figures = opamp.transfer(*tanh_curve(offset=0.4e-3))
    assert figures["offset_mv"] == pytest.approx(0.4, abs=1e-3)
    figures = opamp.transfer(*tanh_curve(offset=-0.4e-3))
    assert figures["offset_mv"] == pytest.approx(-0.4, abs=1e-3)


def test_opamp1_averages_the_two_dac_states():
    figures = opamp.measure(gain_columns(high_offset=0.8e-3, low_offset=-0.2e-3), stage_columns())
    assert figures["opamp1_offset_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["opamp2_offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_each_opamp_reads_its_own_columns():
    figures = opamp.measure(gain_columns(first={"gain": 700}, second={"gain": 280}), stage_columns())
    assert figures["opamp1_gain_db"] == pytest.approx(20 * np.log10(700), abs=0.01)
    assert figures["opamp2_gain_db"] == pytest.approx(20 * np.log10(280), abs=0.01)


def test_non_inverting_opamp_fails():
    with pytest.raises(MeasurementError, match="invert"):
        opamp.transfer(*tanh_curve(sign=1))


def test_gain_that_disagrees_with_the_transfer_fails():
    output, vin, gain = tanh_curve()
    with pytest.raises(MeasurementError, match="slope"):
        opamp.transfer(output, vin, 2 * gain)


def test_repeated_point_fails():
    output, vin, gain = tanh_curve()
    output[40] = output[39]
    with pytest.raises(MeasurementError, match="rise"):
        opamp.transfer(output, vin, gain)


def test_sweep_short_of_the_swing_or_the_clip_fails():
    output, vin, gain = tanh_curve()
    inside = np.abs(output) < 0.5
    with pytest.raises(MeasurementError, match="cover"):
        opamp.transfer(output[inside], vin[inside], gain[inside])
    inside = np.abs(output) < 1.0
    with pytest.raises(MeasurementError, match="never falls"):
        opamp.transfer(output[inside], vin[inside], gain[inside])


def test_known_compression_point():
    figures = opamp.first_stage(stage_columns(positive_scale=0.14, negative_scale=0.18))
    assert figures["opamp1_input_range_mv"] == pytest.approx(ratio_edge() * 140, rel=0.02)
    assert figures["opamp1_first_stage_gm_us"] == pytest.approx(550, rel=1e-3)
    assert figures["opamp1_first_stage_ua"] == pytest.approx(550 * 0.18 * np.tanh(0.4 / 0.18), rel=1e-6)


def test_compression_picks_the_worse_side_in_either_order():
    first = opamp.first_stage(stage_columns(positive_scale=0.14, negative_scale=0.18))
    second = opamp.first_stage(stage_columns(positive_scale=0.18, negative_scale=0.14))
    assert first["opamp1_input_range_mv"] == pytest.approx(second["opamp1_input_range_mv"], rel=1e-6)
    assert first["opamp1_input_range_mv"] == pytest.approx(ratio_edge() * 140, rel=0.02)


def test_double_transconductance_keeps_the_range():
    single = opamp.first_stage(stage_columns(gm=550e-6))
    double = opamp.first_stage(stage_columns(gm=1100e-6))
    assert double["opamp1_first_stage_gm_us"] == pytest.approx(2 * single["opamp1_first_stage_gm_us"])
    assert double["opamp1_input_range_mv"] == pytest.approx(single["opamp1_input_range_mv"])


def test_stage_with_the_wrong_sign_or_no_compression_fails():
    columns = stage_columns()
    columns["current"] = -columns["current"]
    with pytest.raises(MeasurementError, match="sign"):
        opamp.first_stage(columns)
    columns = stage_columns()
    columns["current"] = 550e-6 * columns["input"]
    with pytest.raises(MeasurementError, match="never compress"):
        opamp.first_stage(columns)


def write_table(path, columns, names):
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / opamp.GAIN_TABLE, gain_columns(), opamp.GAIN_COLUMNS)
    write_table(tmp_path / opamp.STAGE_TABLE, stage_columns(), opamp.STAGE_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert opamp.main() == 0
    printed = capsys.readouterr().out
    for name in ("opamp1_gain_db", "opamp2_clip_low_v", "opamp1_offset_mv", "opamp1_input_range_mv",
                 "opamp1_first_stage_ua"):
        assert f"{name} = " in printed


def test_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / opamp.GAIN_TABLE, gain_columns(), opamp.GAIN_COLUMNS)
    assert opamp.main() == 1
    assert "opamp1_stage.txt is missing" in capsys.readouterr().err

    garbled = stage_columns()
    write_table(tmp_path / opamp.STAGE_TABLE, garbled, opamp.STAGE_COLUMNS)
    text = (tmp_path / opamp.STAGE_TABLE).read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / opamp.STAGE_TABLE).write_text("\n".join(text) + "\n")
    assert opamp.main() == 1
    assert "not a table of numbers" in capsys.readouterr().err

    write_table(tmp_path / opamp.STAGE_TABLE, stage_columns(), ("input", "slope", "current"))
    assert opamp.main() == 1
    assert "capacitance" in capsys.readouterr().err
