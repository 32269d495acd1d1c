import numpy as np
import pytest

from nyadel import wake
from nyadel.waveform import MeasurementError

PERIOD = 25e-9
VDD = 1.8
STEP = 25e-12
EDGE = 200e-12
ENABLE_AT = 0.1e-6
READY_AT = 1.55e-6


def ramp_wave(time, edges, levels):
    """A wave that moves to levels[k] over EDGE starting at edges[k]."""
    points_t = [0.0]
    points_v = [levels[0]]
    for at, previous, level in zip(edges, levels[:-1], levels[1:]):
        points_t += [at, at + EDGE]
        points_v += [previous, level]
    points_t.append(time[-1] + 1)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock(time):
    starts = np.arange(0, time[-1], PERIOD / 2)
    levels = np.tile([VDD, 0.0], len(starts) // 2 + 1)[:len(starts) + 1]
    levels = np.concatenate([[0.0], levels])[:len(starts) + 1]
    return ramp_wave(time, starts, levels)


def build(bits_after_ready, int1=(0.3, 0.3), int2=(0.2, 0.2),
          int2_offset=0.0, rise_delays=(300e-12,), fall_delays=(350e-12,), power=1e-3):
    stop = READY_AT + 270 * PERIOD
    time = np.arange(0, stop, STEP)
    columns = {"time": time, "clk": clock(time), "vdd": np.full_like(time, VDD)}
    columns["en"] = ramp_wave(time, [ENABLE_AT], [0.0, VDD])
    columns["ready"] = ramp_wave(time, [READY_AT], [0.0, VDD])

    first_rise = np.ceil(READY_AT / PERIOD) * PERIOD
    bits = np.resize(bits_after_ready, 270)
    # valid only around each rising edge, low near the falling edges
    starts = [first_rise + k * PERIOD - 5e-9 for k in range(270)]
    highs = [VDD if bit > 0 else 0.0 for bit in bits]
    dout = np.zeros_like(time)
    for at, level in zip(starts, highs):
        inside = (time >= at) & (time < at + 10e-9)
        dout[inside] = level
    columns["dout"] = dout
    columns["d"] = data_edges(time, first_rise, rise_delays, fall_delays)

    envelope1 = np.where(time < first_rise + 40 * PERIOD, int1[0], int1[1])
    envelope2 = np.where(time < first_rise + 40 * PERIOD, int2[0], int2[1])
    wobble = np.sin(2 * np.pi * time / (8 * PERIOD))
    columns["int1p"] = 0.9 + envelope1 / 2 * wobble
    columns["int1n"] = 0.9 - envelope1 / 2 * wobble
    columns["int2p"] = 0.9 + int2_offset + envelope2 / 2 * wobble
    columns["int2n"] = 0.9 + int2_offset - envelope2 / 2 * wobble
    columns["power"] = power + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    columns["input"] = np.full_like(time, 0.125)
    columns["fullscale"] = np.full_like(time, 0.5)
    return columns


def data_edges(time, first_rise, rise_delays, fall_delays):
    # D toggles every clock, each edge a set delay after a falling edge
    falls = first_rise - PERIOD / 2 + PERIOD * np.arange(-60, 268)
    falls = falls[falls > 0]
    edges, levels = [], [0.0]
    for k, fall in enumerate(falls):
        rising = k % 2 == 0
        delays = rise_delays if rising else fall_delays
        edges.append(fall + delays[(k // 2) % len(delays)] - EDGE / 2)
        levels.append(VDD if rising else 0.0)
    return ramp_wave(time, edges, levels)


QUARTER = [1, 1, 1, 1, 1, -1, -1, -1]


def test_sinc2_weight_sum():
    assert wake.sinc2_weights(256).sum() == 16512


def test_quarter_scale_stream_has_no_error():
    figures = wake.measure(build(QUARTER))
    assert figures["bitstream_mean"] == pytest.approx(0.25, abs=0.005)
    assert figures["mean_error_pct"] < 0.5


def test_half_scale_stream_is_a_quarter_off():
    figures = wake.measure(build([1, 1, 1, -1]))
    assert figures["mean_error_pct"] == pytest.approx(25, abs=0.5)


def test_negative_stream_error_is_positive():
    figures = wake.measure(build([-1, -1, -1, 1, 1, -1, -1, -1]))
    assert figures["mean_error_pct"] == pytest.approx(75, abs=0.5)


def test_bits_are_taken_at_rising_edges():
    # DOUT is low around every falling edge, so falling-edge sampling would read -1
    figures = wake.measure(build([1]))
    assert figures["bitstream_mean"] == pytest.approx(1.0)


def test_ready_time():
    assert wake.measure(build(QUARTER))["ready_us"] == pytest.approx(1.45, abs=0.001)


@pytest.mark.parametrize("int1,int2", [((0.6, 0.3), (0.2, 0.2)), ((0.3, 0.3), (0.4, 0.2))])
def test_swing_ratio_takes_the_worse_integrator(int1, int2):
    figures = wake.measure(build(QUARTER, int1=int1, int2=int2))
    assert figures["swing_ratio"] == pytest.approx(2.0, rel=0.01)


def test_settled_integrators_give_one():
    assert wake.measure(build(QUARTER))["swing_ratio"] == pytest.approx(1.0, abs=0.01)


def test_output_out_of_range_gives_no_swing_ratio():
    figures = wake.measure(build(QUARTER, int2_offset=0.45))
    assert "swing_ratio" not in figures
    assert figures["int2_high_v"] > 1.4


def test_power():
    assert wake.measure(build(QUARTER, power=1.2e-3))["active_mw"] == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("rise,fall", [((300e-12, 302e-12), (350e-12,)),
                                       ((300e-12,), (350e-12, 354e-12))])
def test_edge_spread_is_the_worse_direction(rise, fall):
    spread = wake.measure(build(QUARTER, rise_delays=rise, fall_delays=fall))["dac_edge_spread_ps"]
    expected = max(np.std(rise), np.std(fall)) * 1e12
    assert spread == pytest.approx(expected, abs=0.2)


def test_fixed_delays_give_no_spread():
    assert wake.measure(build(QUARTER))["dac_edge_spread_ps"] < 0.2


def test_swing_against_the_ideal_loop():
    # ideal peaks at +0.25 FS: 0.5625 V for int1 and 0.194 V for int2
    figures = wake.measure(build(QUARTER, int1=(0.45, 0.45), int2=(0.2, 0.2)))
    assert figures["swing_to_ideal"] == pytest.approx(0.45 / 0.5625, rel=0.02)


@pytest.mark.parametrize("int1,int2", [((0.45, 0.45), (0.005, 0.005)), ((0.01, 0.01), (0.2, 0.2))])
def test_dead_integrator_has_no_swing(int1, int2):
    assert wake.measure(build(QUARTER, int1=int1, int2=int2))["swing_to_ideal"] < 0.05


def test_ready_before_enable_fails():
    columns = build(QUARTER)
    columns["en"] = columns["ready"].copy()
    columns["ready"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        wake.measure(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text("time clk\n0 0\n1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    names = " ".join(wake.COLUMNS)
    row = " ".join(["0"] * len(wake.COLUMNS))
    (tmp_path / "wake.txt").write_text(f"{names}\n{row}\n{row.replace('0', 'x', 1)}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    columns = build(QUARTER)
    keep = slice(None, None, 4)
    data = np.column_stack([columns[name][keep] for name in wake.COLUMNS])
    np.savetxt(tmp_path / "wake.txt", data, header=" ".join(wake.COLUMNS), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_error_pct"]) < 0.5
    assert "swing_ratio" in printed
