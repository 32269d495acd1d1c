import numpy as np
import pytest

from nyadel import charge, loop
from nyadel.waveform import MeasurementError

COUNT = 4096
BIN = 3
SCALE = 0.43


def sine(amplitude, count=COUNT, phase=0.4):
    return amplitude * np.sin(2 * np.pi * BIN * np.arange(count) / count + phase)


def levels_for(inputs):
    """Two levels before the first clock, then one a clock, from the ideal loop."""
    bits, _, _ = loop.simulate(np.concatenate([inputs[:2], inputs]))
    return bits


def steps_for(inputs, levels, lag=0.0, per_transition=0.0, cubic=0.0, noise=0.0, seed=1):
    now, before, older = levels[2:], levels[1:-1], levels[:-2]
    dac = (1 - lag) / 2 * now + before / 2 + lag / 2 * older
    errors = per_transition * (1 - now * before) / 2 + cubic * inputs ** 3
    jitter = noise * np.random.default_rng(seed).standard_normal(len(inputs))
    return SCALE * (inputs - dac + errors + jitter)


def test_recovers_a_known_transition_error_and_cubic():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    steps = steps_for(inputs, levels, lag=0.18, per_transition=1e-3, cubic=-4e-3, noise=1e-4)
    result = charge.fit(steps, inputs, levels)
    assert result["per_transition"] == pytest.approx(1e-3, rel=0.1)
    assert result["cubic"] == pytest.approx(-4e-3, rel=0.1)
    assert result["lag"] == pytest.approx(0.18, abs=0.01)
    assert result["scale"] == pytest.approx(SCALE, rel=1e-3)
    assert result["input_gain"] == pytest.approx(1.0, abs=1e-3)


def test_sign_of_the_transition_error():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    result = charge.fit(steps_for(inputs, levels, per_transition=-2e-3, noise=1e-4), inputs, levels)
    assert result["per_transition"] == pytest.approx(-2e-3, rel=0.1)


def test_third_harmonic_of_a_cubic_error():
    # c u^3 with u = A sin leaves c A^3 / 4 at three times the tone once the fundamental is fitted
    amplitude, cubic = 0.5, 4e-3
    inputs = sine(amplitude)
    levels = levels_for(inputs)
    result = charge.fit(steps_for(inputs, levels, cubic=cubic, noise=1e-6), inputs, levels)
    hd2, hd3 = charge.harmonics(result["residual"], inputs)
    assert hd3 == pytest.approx(20 * np.log10(cubic * amplitude ** 2 / 4), abs=0.5)
    assert hd2 < hd3 - 20
    _, hd3_left = charge.harmonics(result["residual_left"], inputs)
    assert hd3_left < hd3 - 20


def test_transition_error_raises_the_second_harmonic():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    small = charge.fit(steps_for(inputs, levels, per_transition=3e-4, noise=1e-6), inputs, levels)
    large = charge.fit(steps_for(inputs, levels, per_transition=6e-4, noise=1e-6), inputs, levels)
    hd2_small, _ = charge.harmonics(small["residual"], inputs)
    hd2_large, _ = charge.harmonics(large["residual"], inputs)
    assert hd2_large - hd2_small == pytest.approx(6.0, abs=0.5)


def test_largest_step_finds_one_clock_of_missing_charge():
    residual = 1e-3 * np.random.default_rng(5).standard_normal(COUNT)
    residual[1500] -= 0.9
    residual[3000] += 0.3
    step, clock = charge.largest_step(residual)
    assert step == pytest.approx(-0.9, abs=0.02)
    assert clock == pytest.approx(1500, abs=1)

    residual[1500] += 0.9 + 0.3
    residual[3000] -= 0.3 + 0.9
    step, clock = charge.largest_step(residual)
    assert step == pytest.approx(-0.9, abs=0.02)
    assert clock == pytest.approx(3000, abs=1)


def table(lag=0.0, per_transition=0.0, count=512, fullscale=0.5, late_level=False):
    """A waveform table as the sine deck writes it, with int1 ramping between DAC edges."""
    period, points = 25e-9, 40
    clocks = charge.SETTLE_CYCLES + count + 8
    time = np.arange(clocks * points + 1) * period / points
    clk = 0.9 + 0.9 * np.clip(10 * np.sin(2 * np.pi * time / period), -1, 1)
    frequency = BIN / (count * period)
    inputs = 0.5 * np.sin(2 * np.pi * frequency * time + 0.4)
    per_clock = 0.5 * np.sin(2 * np.pi * frequency * period * (np.arange(clocks) + 0.5) + 0.4)
    levels = levels_for(per_clock)[2:]

    # level k is taken on rising edge k and reaches DAC1 at the falling edge after it
    index = np.floor(time / period + 1e-9 - (0.0 if late_level else 0.5)).astype(int)
    if late_level:
        index -= 1
    level = np.where(index >= 0, levels[np.clip(index, 0, clocks - 1)], -1.0)
    before = np.where(index >= 1, levels[np.clip(index - 1, 0, clocks - 1)], -1.0)
    effective = (1 - lag) * level + lag * before
    slope = (inputs - effective) * fullscale / period * SCALE
    int1 = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(time))])
    transitions = np.concatenate([[0.0], np.abs(np.diff(level)) / 2])
    int1 += per_transition * fullscale * SCALE * np.cumsum(transitions)
    ready = np.where(time > 10e-9, 1.8, 0.0)
    return {
        "time": time, "clk": clk, "ready": ready, "d": np.where(level > 0, 1.8, 0.0),
        "int1": int1, "input": inputs * fullscale, "fullscale": np.full(len(time), fullscale),
        "vdd": np.full(len(time), 1.8), "cycles": np.full(len(time), float(count)),
    }


def test_record_from_a_waveform_table():
    record = charge.clock_record(table(lag=0.2, per_transition=1e-3))
    result = charge.fit(record["steps"], record["inputs"], record["levels"])
    assert result["per_transition"] == pytest.approx(1e-3, rel=0.1)
    assert result["lag"] == pytest.approx(0.2, abs=0.02)
    assert record["fullscale"] / result["scale"] == pytest.approx(1 / SCALE, rel=0.01)


def test_a_dac_edge_half_a_clock_late_shows_as_a_lag():
    record = charge.clock_record(table(late_level=True))
    result = charge.fit(record["steps"], record["inputs"], record["levels"])
    assert result["lag"] == pytest.approx(0.5, abs=0.05)


def test_garbled_records_fail():
    columns = table()
    short = dict(columns, cycles=np.full(len(columns["time"]), 100.0))
    with pytest.raises(MeasurementError):
        charge.clock_record(short)
    no_ready = dict(columns, ready=np.zeros(len(columns["time"])))
    with pytest.raises(MeasurementError):
        charge.clock_record(no_ready)
    record = charge.clock_record(columns)
    with pytest.raises(MeasurementError):
        charge.fit(record["steps"], record["inputs"], record["levels"][1:])
    with pytest.raises(MeasurementError):
        charge.fit(record["steps"], record["inputs"], record["levels"] * 0.5)
    noise = np.random.default_rng(7).standard_normal(len(record["steps"]))
    with pytest.raises(MeasurementError):
        charge.fit(noise, record["inputs"], record["levels"])


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    columns = table()
    names = [name for name in charge.COLUMNS if name != "int1"]
    data = np.column_stack([columns[name] for name in names])
    path = tmp_path / "sine.txt"
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert charge.main([]) == 1
    assert "lacks int1" in capsys.readouterr().err


def test_an_inverting_integrator_reads_the_same():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    steps = steps_for(inputs, levels, lag=0.18, per_transition=1e-3, cubic=-4e-3, noise=1e-4)
    result = charge.fit(-steps, inputs, levels)
    assert result["per_transition"] == pytest.approx(1e-3, rel=0.1)
    assert result["cubic"] == pytest.approx(-4e-3, rel=0.1)
    assert result["lag"] == pytest.approx(0.18, abs=0.01)
    assert result["scale"] == pytest.approx(-SCALE, rel=1e-3)


def test_input_and_dac_acting_together_fail():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    with pytest.raises(MeasurementError):
        charge.fit(steps_for(inputs, levels), inputs, -levels)


def test_a_leak_is_taken_up_by_the_state():
    inputs = sine(0.5)
    levels = levels_for(inputs)
    states = np.cumsum(steps_for(inputs, levels)) / SCALE
    steps = steps_for(inputs, levels, per_transition=1e-3, noise=1e-5) - SCALE * 0.02 * states
    result = charge.fit(steps, inputs, levels, states)
    assert result["leak"] == pytest.approx(0.02, rel=0.05)
    assert result["per_transition"] == pytest.approx(1e-3, rel=0.1)
