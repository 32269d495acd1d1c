import numpy as np
import pytest

from nyadel import loop, wake
from nyadel.waveform import MeasurementError

PERIOD = 25e-9
VDD = 1.8
STEP = 25e-12
EDGE = 200e-12
FULLSCALE = 0.5
SHARE = 0.2503
DATA_DELAY = 0.8e-9
ENABLE_AT = 106.25e-9
RESET_AT = 1.1758e-6
READY_AT = 1.5758e-6
CYCLES_AFTER = 262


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


def toggle(time, edges, start_low=True):
    levels = [0.0 if (k % 2 == 0) == start_low else VDD for k in range(len(edges) + 1)]
    return ramp_wave(time, edges, levels)


def build(share=SHARE, tau=(1.0, 1.0), lag=0.0, enables=(ENABLE_AT,), disables=(),
          resets=(RESET_AT,), readies=(READY_AT,), ready_delay=None, cm=None, early=None,
          sources=(1.2e-3, 0.01e-3, -0.02e-3, 0.0), fall_shift=None, data_shift=None):
    """Columns of a wake-up run whose integrators follow the ideal loop from the first RST fall.

    early maps an integrator to a function that changes its differential output in place,
    given the time axis and the first edge after READY. cm maps (integrator, window) to a
    common-mode error in V, held over the 10 cycles before or after the RST fall.
    fall_shift gives the offset (s) of each falling CLK edge from its clock index, and
    data_shift that of each D edge from its clock index and whether D rises or falls there.
    """
    last_ready = readies[-1]
    if ready_delay is not None:
        last_ready = np.ceil(readies[-1] / PERIOD) * PERIOD + ready_delay
    stop = last_ready + CYCLES_AFTER * PERIOD
    time = np.arange(0, stop, STEP)
    columns = {"time": time, "vdd": np.full_like(time, VDD), "vcm": np.full_like(time, 0.9)}
    clock_edges = np.arange(0, stop, PERIOD / 2)
    if fall_shift is not None:
        clock_edges[1::2] += fall_shift(np.arange(len(clock_edges))[1::2] // 2)
    columns["clk"] = toggle(time, clock_edges)
    columns["en"] = toggle(time, sorted(enables + disables))
    rst_edges = sorted(resets + disables)
    columns["rst"] = toggle(time, rst_edges, start_low=False)
    ready_edges = sorted(readies[:-1] + (last_ready,) + disables)
    columns["ready"] = toggle(time, ready_edges)

    # ideal loop from the first cycle after RST falls
    first_cycle = int(np.ceil(resets[0] / PERIOD))
    rises = np.arange(first_cycle, int(stop / PERIOD) + 2) * PERIOD + EDGE / 2
    data_delay = 0.5 + DATA_DELAY / PERIOD
    bits, samples, _ = loop.simulate(np.full(len(rises), share), data_delay + lag, tau)
    instants = np.column_stack([rises, rises + (data_delay + lag) * PERIOD]).ravel()
    # x1 is exact as a line between samples, and x2 is its integral
    x1 = np.interp(time, instants, samples[:, :, 0].ravel(), left=0.0)
    x2 = np.concatenate([[0.0], np.cumsum((x1[1:] + x1[:-1]) / 2) * STEP]) / (tau[1] * PERIOD)
    differential = loop.to_volts(np.column_stack([x1, x2]), FULLSCALE)

    decided = np.concatenate([[-1.0], bits[:-1]])
    data_edges = rises + data_delay * PERIOD - EDGE / 2
    levels = np.concatenate([[0.0], np.where(decided > 0, VDD, 0.0)])
    if data_shift is not None:
        cycles = np.arange(first_cycle, first_cycle + len(rises))
        data_edges = data_edges + data_shift(cycles, levels[1:] > levels[:-1], levels[1:] < levels[:-1])
    columns["d"] = ramp_wave(time, data_edges, levels)
    columns["dout"] = columns["d"].copy()

    first_after = np.ceil(last_ready / PERIOD) * PERIOD + EDGE / 2
    for k, name in enumerate(("int1", "int2")):
        if early and name in early:
            early[name](time, differential[:, k], first_after)
        common = np.zeros_like(time)
        for window in ("before", "after"):
            if cm and (name, window) in cm:
                start = resets[-1] - 10 * PERIOD if window == "before" else resets[-1] + EDGE
                common[(time > start) & (time < start + 10 * PERIOD)] = cm[(name, window)]
        columns[name + "p"] = 0.9 + common + differential[:, k] / 2
        columns[name + "n"] = 0.9 + common - differential[:, k] / 2

    ripple = np.sin(2 * np.pi * time / PERIOD)
    for name, power in zip(wake.SOURCES, sources):
        columns[name] = power + abs(power) * 0.5 * ripple
    columns["nb"] = np.full_like(time, 0.6)
    columns["input"] = np.full_like(time, share * FULLSCALE)
    columns["fullscale"] = np.full_like(time, FULLSCALE)
    return columns


def recovering(offset, cycles):
    """An output that starts offset volts away and decays over the given cycles."""
    def change(time, differential, first):
        after = time >= first
        decay = np.exp(-(time[after] - first) / (cycles * PERIOD))
        differential[after] += offset * decay
    return change


def clipped(level, cycles):
    """An output held at level for the first cycles after READY."""
    def change(time, differential, first):
        differential[(time >= first) & (time < first + cycles * PERIOD)] = level
    return change


@pytest.fixture(scope="module")
def settled():
    return wake.measure(build())


def test_sinc2_weight_sum():
    assert wake.sinc2_weights(256).sum() == 16512


def test_ideal_loop_has_no_mean_error(settled):
    assert settled["bitstream_mean"] == pytest.approx(SHARE, abs=0.002)
    assert settled["mean_error_pct"] < 0.2


@pytest.mark.parametrize("share", [0.1, -0.3])
def test_mean_error_follows_the_bits(share):
    # bits of one input against the bench's stated input of another
    columns = build(share=share)
    columns["input"][:] = SHARE * FULLSCALE
    figures = wake.measure(columns)
    assert figures["mean_error_pct"] == pytest.approx(abs(share - SHARE) * 100, abs=0.3)


def test_bits_are_taken_at_rising_edges():
    # D and DOUT are high only around the falling edges, so rising-edge sampling reads -1
    columns = build()
    phase = (columns["time"] % PERIOD) / PERIOD
    columns["dout"] = np.where((phase > 0.3) & (phase < 0.7), VDD, 0.0)
    assert wake.measure(columns)["bitstream_mean"] == pytest.approx(-1.0)


def test_ready_time(settled):
    assert settled["ready_us"] == pytest.approx((READY_AT - ENABLE_AT) * 1e6, abs=1e-4)


@pytest.mark.parametrize("delay", [0.6e-9, 2.1e-9])
def test_ready_delay_after_clock(delay):
    assert wake.measure(build(ready_delay=delay))["ready_delay_ns"] == pytest.approx(delay * 1e9, abs=0.02)


def test_settled_loop_reads_one(settled):
    assert settled["swing_ratio"] == pytest.approx(1.0)
    for name in ("int1", "int2"):
        assert settled[f"{name}_late_v"] < settled[f"{name}_floor_v"]
        assert settled[f"{name}_early_v"] < settled[f"{name}_floor_v"]


@pytest.mark.parametrize("share", [0.2501, 0.2512, 0.2493])
def test_settled_loop_reads_one_wherever_the_windows_fall(share):
    # these inputs put the pattern's drift and slips at other places in the windows
    assert wake.measure(build(share=share))["swing_ratio"] == pytest.approx(1.0)


def test_time_constants_and_lag_are_measured():
    figures = wake.measure(build(tau=(1.2, 0.9), lag=0.08))
    assert figures["int1_tau_cycles"] == pytest.approx(1.2, rel=0.02)
    assert figures["int2_tau_cycles"] == pytest.approx(0.9 * loop.TAU2, rel=0.03)
    assert figures["loop_delay_cycles"] == pytest.approx(0.5 + DATA_DELAY / PERIOD + 0.08, abs=0.01)


def test_floor_scales_with_the_time_constant(settled):
    slower = wake.measure(build(tau=(1.25, 1.0)))
    # a longer int1 time constant gives a smaller int1 swing
    assert slower["int1_floor_v"] < 0.9 * settled["int1_floor_v"]


def test_clipped_integrator_exceeds_the_limit():
    figures = wake.measure(build(early={"int1": clipped(1.0, 6)}))
    assert figures["int1_early_v"] == pytest.approx(1.0 - 0.0, abs=0.05)
    assert figures["swing_ratio"] == pytest.approx(figures["int1_early_v"] / figures["int1_floor_v"])
    assert figures["swing_ratio"] > 1.4


def test_recovering_integrator_exceeds_the_limit():
    figures = wake.measure(build(early={"int2": recovering(0.3, 4)}))
    assert figures["swing_ratio"] > 1.05
    assert figures["swing_ratio"] == pytest.approx(figures["int2_early_v"] / figures["int2_floor_v"])


@pytest.mark.parametrize("first,second", [("int1", "int2"), ("int2", "int1")])
def test_swing_ratio_takes_the_worse_integrator(first, second):
    # the first integrator recovers from twice the offset of the second
    offsets = {"int1": 0.9, "int2": 0.35}
    early = {first: clipped(2 * offsets[first], 3), second: clipped(offsets[second], 3)}
    figures = wake.measure(build(early=early))
    ratios = {name: figures[f"{name}_early_v"] / figures[f"{name}_floor_v"] for name in early}
    assert ratios[first] > ratios[second] > 1.05
    assert figures["swing_ratio"] == pytest.approx(ratios[first])


def test_output_out_of_range_still_gives_a_swing_ratio():
    figures = wake.measure(build(early={"int2": clipped(1.1, 5)}))
    assert figures["output_high_v"] == pytest.approx(0.9 + 0.55, abs=0.01)
    assert figures["int2_high_v"] > 1.4
    assert figures["swing_ratio"] > 1.05


def test_output_range(settled):
    assert settled["output_low_v"] == pytest.approx(min(settled["int1_low_v"], settled["int2_low_v"]))
    assert settled["output_high_v"] == pytest.approx(max(settled["int1_high_v"], settled["int2_high_v"]))
    assert settled["int1_high_v"] - 0.9 == pytest.approx(0.9 - settled["int1_low_v"], abs=0.1)


def test_dead_integrator_gives_no_swing_ratio(capsys):
    columns = build()
    for side in ("int2p", "int2n"):
        columns[side][:] = 0.9
    figures = wake.measure(columns)
    assert "swing_ratio" not in figures
    assert "int2" in capsys.readouterr().err
    assert figures["swing_to_ideal"] < 0.05


@pytest.mark.parametrize("name,window", [("int1", "before"), ("int2", "after")])
def test_common_mode_windows(name, window):
    other = "int2" if name == "int1" else "int1"
    cm = {(name, window): 0.08, (other, window): -0.03}
    figures = wake.measure(build(cm=cm))
    assert figures[f"{name}_cm_{window}_mv"] == pytest.approx(80, abs=0.5)
    assert figures[f"{other}_cm_{window}_mv"] == pytest.approx(30, abs=0.5)
    quiet = "after" if window == "before" else "before"
    assert figures[f"{name}_cm_{quiet}_mv"] < 1
    if window == "before":
        assert figures[f"{name}_cm_settled_us"] == pytest.approx((RESET_AT - ENABLE_AT) * 1e6, abs=0.01)
        assert figures[f"{other}_cm_settled_us"] < 0.01


def test_load_gate_error():
    columns = build()
    columns["nb"][columns["time"] < RESET_AT - 3 * PERIOD] = 0.45
    columns["nb"][(columns["time"] > RESET_AT - 2 * PERIOD) & (columns["time"] < RESET_AT)] = 0.58
    assert wake.measure(columns)["int1_nb_error_mv"] == pytest.approx(150, abs=1)


def test_active_power_counts_each_source_by_magnitude(settled):
    # 1.2 mW from VDD, 0.01 mW from VREFP and 0.02 mW into VREFN
    assert settled["active_mw"] == pytest.approx(1.23, rel=0.005)


@pytest.mark.parametrize("rise,fall", [((300e-12, 302e-12), (350e-12,)),
                                       ((300e-12,), (350e-12, 354e-12))])
def test_edge_spread_is_the_worse_direction(rise, fall):
    falls = np.arange(10) * PERIOD + PERIOD / 2
    edges = [falls[0::2] + np.resize(rise, 5), falls[1::2] + np.resize(fall, 5)]
    spread = wake.edge_spread(falls, edges)
    assert spread == pytest.approx(max(np.std(rise), np.std(fall)), abs=0.2e-12)


def test_fixed_delays_give_no_spread(settled):
    assert settled["dac_edge_spread_ps"] < 0.5


def alternating(rise=0.0, fall=0.0):
    """D edges of each direction by turns late and early by that direction's amount (s)."""
    def shift(cycles, rising, falling):
        rise_sign = np.where(np.cumsum(rising) % 2, 1.0, -1.0)
        fall_sign = np.where(np.cumsum(falling) % 2, 1.0, -1.0)
        return np.where(rising, rise * rise_sign, 0.0) + np.where(falling, fall * fall_sign, 0.0)
    return shift


def by_turns(amount):
    return lambda cycles, *directions: np.where(cycles % 2, amount, -amount)


@pytest.mark.parametrize("rise,fall", [(3e-12, 1.5e-12), (1.5e-12, 3e-12)])
def test_dac_edge_spread_known_answer(rise, fall):
    figures = wake.measure(build(data_shift=alternating(rise, fall)))
    assert figures["dac_edge_spread_ps"] == pytest.approx(3.0, rel=0.03)


def test_dac_edge_spread_follows_the_falling_clock_edge():
    followed = wake.measure(build(fall_shift=by_turns(4e-12), data_shift=by_turns(4e-12)))
    assert followed["dac_edge_spread_ps"] < 0.2
    fixed = wake.measure(build(fall_shift=by_turns(4e-12)))
    assert fixed["dac_edge_spread_ps"] == pytest.approx(4.0, rel=0.1)


def test_one_late_dac_edge_fails_the_budget():
    # one edge 100 ps late among n of its direction reads 100 ps * sqrt(n - 1) / n, and n is
    # about 100 here
    later = int(READY_AT / PERIOD) + 100

    def shift(cycles, rising, falling):
        late = np.zeros(len(cycles))
        late[np.argmax((rising | falling) & (cycles >= later))] = 100e-12
        return late
    figures = wake.measure(build(data_shift=shift))
    assert 5 < figures["dac_edge_spread_ps"] < 15


def test_run_with_too_few_dac_edges_fails():
    columns = build()
    after = columns["time"] > READY_AT + 100 * PERIOD
    columns["d"] = np.where(after, VDD, 0.0)
    with pytest.raises(MeasurementError, match="DAC edges"):
        wake.measure(columns)


def test_second_wake():
    columns = build(enables=(ENABLE_AT, 2.50625e-6), disables=(2.20625e-6,),
                    resets=(RESET_AT, 3.5758e-6), readies=(READY_AT, 3.9758e-6))
    figures = wake.measure(columns, wakes=2)
    assert figures["ready_us"] == pytest.approx(3.9758 - 2.50625, abs=1e-4)
    assert figures["first_ready_us"] == pytest.approx(READY_AT * 1e6 - ENABLE_AT * 1e6, abs=1e-4)
    assert figures["off_ns"] == pytest.approx(300, abs=0.1)
    assert figures["first_cycles"] == 25
    assert figures["swing_ratio"] == pytest.approx(1.0)


def test_second_wake_needs_two_enables(settled):
    with pytest.raises(MeasurementError):
        wake.measure(build(), wakes=2)


def test_ready_before_enable_fails():
    columns = build()
    columns["en"] = columns["ready"].copy()
    columns["ready"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        wake.measure(columns)


def test_reset_that_never_falls_fails():
    columns = build()
    columns["rst"][:] = VDD
    with pytest.raises(MeasurementError):
        wake.measure(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main([]) == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text("time clk\n0 0\n1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main([]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    names = " ".join(wake.COLUMNS)
    row = " ".join(["0"] * len(wake.COLUMNS))
    (tmp_path / "wake.txt").write_text(f"{names}\n{row}\n{row.replace('0', 'x', 1)}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main([]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    columns = build()
    keep = slice(None, None, 4)
    data = np.column_stack([columns[name][keep] for name in wake.COLUMNS])
    np.savetxt(tmp_path / "second.txt", data, header=" ".join(wake.COLUMNS), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main(["--table", "second.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_error_pct"]) < 0.5
    assert float(printed["swing_ratio"]) == pytest.approx(1.0)
    assert float(printed["int1_nb_error_mv"]) < 1
