import numpy as np
import pytest

import test_wake
from nyadel import por
from nyadel.waveform import MeasurementError

PERIOD = 25e-9
VDD = 1.8
STEP = 1e-9


def step(time, at, low, high):
    """Low before at, high after, with a 1 ns edge."""
    return np.interp(time, [at, at + 1e-9], [low, high])


def pulse(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


def detector_case(time, rise_trip, fall_trip):
    """A crawl up to VDD and back down, with an ideal detector."""
    vdd = np.interp(time, [0, 10e-6, 160e-6, 170e-6, 345e-6], [0, 1.5, VDD, VDD, 1.45])
    rising = time <= 170e-6
    high = np.where(rising, vdd >= rise_trip, vdd >= fall_trip)
    return vdd, np.where(high, vdd, 0.0)


def detector_columns(rise_trip=1.68, fall_trip=1.665, short_top=1.55):
    time = np.arange(0, 350e-6, 10e-9)
    vdd_trip, porb_trip = detector_case(time, rise_trip, fall_trip)
    vdd_slow = np.interp(time, [0, 100e-6, 350e-6], [0, VDD, VDD])
    porb_slow = np.where(vdd_slow >= rise_trip + 0.005, vdd_slow, 0.0)
    vdd_mid = np.interp(time, [0, 20e-6, 350e-6], [0, VDD, VDD])
    porb_mid = np.where(vdd_mid >= rise_trip + 0.01, vdd_mid, 0.0)
    vdd_short = np.interp(time, [0, 100e-6, 350e-6], [0, short_top, short_top])
    porb_short = np.where(vdd_short >= rise_trip, vdd_short, 0.0)
    vdd_vcmramp = vdd_slow
    porb_vcmramp = np.where(vdd_vcmramp >= 0.9, vdd_vcmramp, 0.0)
    return {"time": time, "vdd_trip": vdd_trip, "porb_trip": porb_trip, "vdd_slow": vdd_slow,
            "porb_slow": porb_slow, "vdd_mid": vdd_mid, "porb_mid": porb_mid,
            "vdd_short": vdd_short, "porb_short": porb_short,
            "vdd_vcmramp": vdd_vcmramp, "porb_vcmramp": porb_vcmramp}


def test_trip_levels_known_answer():
    figures = por.measure_detector(detector_columns())
    assert figures["rise_trip_v"] == pytest.approx(1.68, abs=1e-3)
    assert figures["fall_trip_v"] == pytest.approx(1.665, abs=1e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.015, abs=1e-3)
    assert figures["trip_with_step_v"] == pytest.approx(1.695, abs=2e-3)
    assert figures["invalid"] == 0


def test_release_without_vcm_known_answer():
    assert por.measure_detector(detector_columns())["release_vcm_ramp_v"] == pytest.approx(0.9, abs=2e-3)


def test_release_without_vcm_is_the_last_rise():
    columns = detector_columns()
    vdd = columns["vdd_vcmramp"]
    columns["porb_vcmramp"] = np.where((vdd >= 1.2) | ((vdd >= 0.5) & (vdd < 0.6)), vdd, 0.0)
    assert por.measure_detector(columns)["release_vcm_ramp_v"] == pytest.approx(1.2, abs=2e-3)


def test_release_without_vcm_that_ends_low_fails():
    columns = detector_columns()
    columns["porb_vcmramp"] = np.where(columns["vdd_vcmramp"] >= 0.9, 0.0, columns["vdd_vcmramp"])
    with pytest.raises(MeasurementError):
        por.measure_detector(columns)


def test_short_ramp_that_releases_is_invalid():
    assert por.measure_detector(detector_columns(short_top=1.70))["invalid"] == 1


def test_ramp_that_releases_below_the_trip_is_invalid():
    columns = detector_columns()
    columns["porb_mid"] = np.where(columns["vdd_mid"] >= 1.6, columns["vdd_mid"], 0.0)
    assert por.measure_detector(columns)["invalid"] == 1


def test_detector_that_never_releases_fails():
    columns = detector_columns()
    columns["porb_trip"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        por.measure_detector(columns)


def test_swapped_porb_fails():
    columns = detector_columns()
    columns["porb_trip"] = np.where(columns["porb_trip"] > 0, 0.0, columns["vdd_trip"])
    with pytest.raises(MeasurementError):
        por.measure_detector(columns)


def enable_columns(lows=()):
    """EN high from 0.5 to 3.5 us and from 3.55 us, with PORB low over each (start, stop)."""
    time = np.arange(0, 6.55e-6, STEP)
    en = step(time, 0.5e-6, 0.0, VDD) - step(time, 3.5e-6, 0.0, VDD) + step(time, 3.55e-6, 0.0, VDD)
    porb = np.full_like(time, VDD)
    for start, stop in lows:
        porb -= pulse(time, start, stop, VDD)
    return {"time": time, "vdd": np.full_like(time, VDD), "en": en, "porb": porb,
            "outc": np.full_like(time, VDD)}


def test_enable_that_keeps_porb_high_reads_zero():
    assert por.measure_enable(enable_columns())["porb_low_us"] == 0


@pytest.mark.parametrize("lows", [((0.8e-6, 1.6e-6), (3.8e-6, 4.1e-6)),
                                  ((0.8e-6, 1.1e-6), (3.8e-6, 4.6e-6))])
def test_enable_low_time_is_the_longer_one(lows):
    figures = por.measure_enable(enable_columns(lows))
    assert figures["porb_low_us"] == pytest.approx(0.8, abs=2e-3)


@pytest.mark.parametrize("first,second", [(0.6, 1.2), (1.2, 0.6)])
def test_comparator_low_point_is_the_lower_one_while_enabled(first, second):
    columns = enable_columns()
    time = columns["time"]
    columns["outc"] = (VDD - pulse(time, 1.0e-6, 1.1e-6, VDD - first)
                       - pulse(time, 4.0e-6, 4.1e-6, VDD - second) - pulse(time, 0.1e-6, 0.4e-6, VDD))
    assert por.measure_enable(columns)["comparator_low_v"] == pytest.approx(0.6)


def test_porb_low_while_en_is_low_does_not_count():
    figures = por.measure_enable(enable_columns([(0.1e-6, 0.5e-6), (3.5e-6, 3.55e-6)]))
    assert figures["porb_low_us"] == pytest.approx(0.0, abs=2e-3)


def test_porb_low_past_the_last_enable_counts_to_the_end():
    figures = por.measure_enable(enable_columns([(6.0e-6, 7e-6)]))
    assert figures["porb_low_us"] == pytest.approx(0.55, abs=2e-3)


def test_enable_run_with_one_enable_fails():
    columns = enable_columns()
    columns["en"] = step(columns["time"], 0.5e-6, 0.0, VDD)
    with pytest.raises(MeasurementError):
        por.measure_enable(columns)


def test_enable_table_without_porb_fails(tmp_path, monkeypatch):
    (tmp_path / "por_enable.txt").write_text("time vdd en outc\n0 1.8 0 1.8\n1e-6 1.8 1.8 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por.main(["enable"]) == 1


def logic_trace(porb_rise, ready_rise, dip=None, ready_fall=None):
    """Supply, PORB and READY of one case, with an optional dip to 0.7 V."""
    time = np.arange(0, 5.3e-6, STEP)
    vdd = np.full_like(time, VDD)
    porb = step(time, porb_rise, 0.0, VDD)
    ready = step(time, ready_rise, 0.0, VDD)
    if dip is not None:
        start, stop, release = dip
        vdd = np.interp(time, [0, start, start + 100e-9, stop, stop + 100e-9, 6e-6],
                        [VDD, VDD, 0.7, 0.7, VDD, VDD])
        porb = np.minimum(porb - step(time, start + 20e-9, 0.0, VDD) + step(time, release, 0.0, VDD),
                          vdd)
        porb = np.clip(porb, 0.0, None)
        fall = ready_fall if ready_fall is not None else start + 30e-9
        ready = np.clip(ready - step(time, fall, 0.0, VDD), 0.0, None)
        ready = np.minimum(ready, vdd)
    return time, vdd, porb, ready


def test_ready_after_59_clocks_is_valid():
    time, vdd, porb, ready = logic_trace(1.0e-6, 1.0e-6 + 59 * PERIOD)
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_ready_after_40_clocks_is_invalid():
    time, vdd, porb, ready = logic_trace(1.0e-6, 1.0e-6 + 40 * PERIOD)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_period_taken_at_half_is_caught():
    time, vdd, porb, ready = logic_trace(1.0e-6, 1.0e-6 + 50 * PERIOD)
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)
    assert por.ready_invalid(time, vdd, porb, ready, 2 * PERIOD, recovers=True)


def test_ready_before_porb_is_invalid():
    time, vdd, porb, ready = logic_trace(2.0e-6, 1.0e-6)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_case_that_never_recovers_is_invalid():
    time, vdd, porb, ready = logic_trace(1.0e-6, 9e-6)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=False)


def test_ready_in_a_case_that_must_never_be_ready_is_invalid():
    time, vdd, porb, ready = logic_trace(1.0e-6, 1.0e-6 + 59 * PERIOD)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=None)
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=False)


def ramp_columns(late_porb_stop, late_ready_rise):
    """The three cases of the ramp bench at a steady supply: a wake, a case that never
    releases, and an enable at 2.4 us whose PORB shows until late_porb_stop."""
    time, vdd, porb, ready = logic_trace(1.0e-6, 1.0e-6 + 59 * PERIOD)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    en = np.full_like(time, VDD)
    columns = {"time": time, "clock": clock,
               "vdd_ramp": vdd, "en_ramp": en, "porb_ramp": porb, "ready_ramp": ready,
               "vdd_short": vdd, "en_short": en, "porb_short": 0 * vdd, "ready_short": 0 * vdd}
    columns["vdd_late"] = vdd
    columns["en_late"] = step(time, 2.4e-6, 0.0, VDD)
    columns["porb_late"] = pulse(time, 0.0, late_porb_stop, VDD)
    columns["ready_late"] = step(time, late_ready_rise, 0.0, VDD)
    return columns


def test_enable_below_the_trip_with_a_short_porb_is_valid():
    columns = ramp_columns(late_porb_stop=2.75e-6, late_ready_rise=9e-6)
    assert por.measure_logic(columns, por.RAMP_CASES)["invalid"] == 0


def test_enable_below_the_trip_that_becomes_ready_is_invalid():
    columns = ramp_columns(late_porb_stop=9e-6, late_ready_rise=2.4e-6 + 59 * PERIOD)
    assert por.measure_logic(columns, por.RAMP_CASES)["invalid"] == 1


def test_dip_with_restart_is_valid():
    time, vdd, porb, ready = logic_trace(0.2e-6, 0.2e-6 + 59 * PERIOD, dip=(2e-6, 3.1e-6, 3.3e-6))
    ready = np.maximum(ready, step(time, 3.3e-6 + 59 * PERIOD, 0.0, VDD))
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_dip_with_late_ready_fall_is_invalid():
    # a 1.2 V dip keeps the logic powered, so READY has to fall on its own
    time, vdd, porb, ready = logic_trace(0.2e-6, 0.2e-6 + 59 * PERIOD, dip=(2e-6, 3.1e-6, 3.3e-6),
                                         ready_fall=2e-6 + 20e-9 + 6 * PERIOD)
    vdd = np.interp(time, [0, 2e-6, 2.1e-6, 3.1e-6, 3.2e-6, 6e-6], [VDD, VDD, 1.2, 1.2, VDD, VDD])
    ready = np.maximum(ready, step(time, 3.3e-6 + 59 * PERIOD, 0.0, VDD))
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_second_release_without_ready_is_invalid():
    time, vdd, porb, ready = logic_trace(0.2e-6, 0.2e-6 + 59 * PERIOD, dip=(2e-6, 3.1e-6, 3.3e-6))
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_dip_that_keeps_the_count_is_invalid():
    # PORB never falls on its own and READY comes back with the supply
    time = np.arange(0, 5.3e-6, STEP)
    vdd = np.interp(time, [0, 2e-6, 2.1e-6, 3.1e-6, 3.2e-6, 6e-6], [VDD, VDD, 0.7, 0.7, VDD, VDD])
    porb = np.minimum(step(time, 0.2e-6, 0.0, VDD), vdd)
    ready = np.minimum(step(time, 0.2e-6 + 59 * PERIOD, 0.0, VDD), vdd)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def returning_supply(glitch):
    """A dip to 0.7 V where READY shows for glitch seconds as the supply passes 0.9 V."""
    time = np.arange(0, 5.3e-6, 0.25e-9)
    vdd = np.interp(time, [0, 2e-6, 2.1e-6, 3.1e-6, 3.2e-6, 6e-6], [VDD, VDD, 0.7, 0.7, VDD, VDD])
    back = 3.1e-6 + (0.9 - 0.7) / (VDD - 0.7) * 100e-9
    porb = np.minimum(step(time, 0.2e-6, 0.0, VDD) - step(time, 2.0e-6, 0.0, VDD)
                      + step(time, 3.4e-6, 0.0, VDD), vdd)
    ready = np.minimum(step(time, 0.2e-6 + 59 * PERIOD, 0.0, VDD) + step(time, back + glitch, 0.0, -VDD)
                       + step(time, 3.4e-6 + 59 * PERIOD, 0.0, VDD), vdd)
    ready = np.where((time > 2.0e-6) & (time < back), np.minimum(vdd, ready + vdd), ready)
    return time, vdd, np.clip(porb, 0.0, None), np.clip(ready, 0.0, None)


def test_ready_held_through_a_dip_may_show_briefly():
    time, vdd, porb, ready = returning_supply(3e-9)
    assert not por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


def test_ready_held_past_the_grace_after_a_dip_is_invalid():
    time, vdd, porb, ready = returning_supply(6 * PERIOD)
    assert por.ready_invalid(time, vdd, porb, ready, PERIOD, recovers=True)


# the deck's timing, 75 ns later, since the ideal wake here starts 75 ns later too
DIP_AT = 1.625e-6
BACK_AT = 2.825e-6
PORB_BACK = 3.2e-6


def circuit_columns(ready_cycles=59, share=None, early=None, data_shift=None):
    """A wake, a dip to 0.7 V with EN following the supply, and a second wake whose READY comes
    ready_cycles clocks after PORB returns, from the ideal loop of the wake tests."""
    ready_at = PORB_BACK + ready_cycles * PERIOD
    columns = test_wake.build(enables=(test_wake.ENABLE_AT, BACK_AT - 0.08e-6),
                              disables=(DIP_AT + 0.08e-6,),
                              resets=(test_wake.RESET_AT, ready_at - 16 * PERIOD),
                              readies=(test_wake.READY_AT, ready_at), early=early,
                              data_shift=data_shift)
    time = columns["time"]
    vdd = np.interp(time, [0, DIP_AT, DIP_AT + 0.1e-6, BACK_AT - 0.1e-6, BACK_AT],
                    [VDD, VDD, 0.7, 0.7, VDD])
    columns["vdd"] = vdd
    columns["porb"] = np.minimum(step(time, 0.05e-6, 0.0, VDD) - step(time, DIP_AT + 0.03e-6, 0.0, VDD)
                                 + step(time, PORB_BACK, 0.0, VDD), vdd)
    for name in ("en", "ready", "rst", "clk", "d", "dout"):
        columns[name] = np.minimum(columns[name], vdd)
    if share is not None:
        columns["input"] = np.full_like(time, share * test_wake.FULLSCALE)
    return columns


@pytest.fixture(scope="module")
def dip():
    return por.measure_circuit(circuit_columns())


def test_circuit_dip_known_answer(dip):
    assert dip["ready_us"] == pytest.approx((PORB_BACK + 59 * PERIOD - BACK_AT + 0.08e-6) * 1e6, abs=1e-3)
    assert dip["mean_error_pct"] < 0.1
    assert dip["swing_ratio"] == pytest.approx(1.0, abs=0.01)
    assert 0.3 < dip["output_low_v"] < 0.9 < dip["output_high_v"] < 1.4
    assert dip["invalid"] == 0
    assert dip["dac_edge_spread_ps"] < 0.5


@pytest.mark.parametrize("rise,fall", [(3e-12, 1.5e-12), (1.5e-12, 3e-12)])
def test_circuit_dip_keeps_the_dac_edge_spread(rise, fall):
    columns = circuit_columns(data_shift=test_wake.alternating(rise, fall))
    assert por.measure_circuit(columns)["dac_edge_spread_ps"] == pytest.approx(3.0, rel=0.03)


def test_late_dac_edges_before_the_dip_do_not_count():
    def late(cycles, rising, falling):
        return np.where(cycles * PERIOD < DIP_AT, 50e-12 * (cycles % 2), 0.0)
    assert por.measure_circuit(circuit_columns(data_shift=late))["dac_edge_spread_ps"] < 0.5


def test_circuit_dip_with_early_ready_is_invalid():
    assert por.measure_circuit(circuit_columns(ready_cycles=30))["invalid"] == 1


def test_mean_off_by_the_limit_is_invalid():
    # the bits follow 0.2503 of full scale, so these inputs miss by 3 and by 1 %FS
    assert por.measure_circuit(circuit_columns(share=0.2203))["invalid"] == 1
    assert por.measure_circuit(circuit_columns(share=0.2403))["invalid"] == 0


def test_integrator_held_after_ready_is_invalid():
    held = por.measure_circuit(circuit_columns(early={"int2": test_wake.clipped(0.6, 12)}))
    assert held["swing_ratio"] > 1.05
    assert held["invalid"] == 1


def test_integrator_at_a_rail_after_ready_is_invalid():
    railed = por.measure_circuit(circuit_columns(early={"int1": test_wake.clipped(1.5, 4)}))
    assert railed["output_high_v"] > 1.4
    assert railed["invalid"] == 1


def test_ready_shown_briefly_as_the_supply_returns_is_excused(dip):
    columns = circuit_columns()
    time = columns["time"]
    glitch = (time > BACK_AT - 0.07e-6) & (time < BACK_AT - 0.07e-6 + 6e-9)
    columns["ready"] = np.where(glitch, columns["vdd"], columns["ready"])
    assert por.measure_circuit(columns) == dip


def test_supply_that_never_dips_fails():
    columns = circuit_columns()
    columns["en"] = np.maximum(columns["en"], VDD)
    with pytest.raises(MeasurementError):
        por.measure_circuit(columns)


def test_run_ending_inside_the_256_cycles_fails():
    columns = circuit_columns()
    inside = columns["time"] < PORB_BACK + (59 + 200) * PERIOD
    with pytest.raises(MeasurementError):
        por.measure_circuit({name: value[inside] for name, value in columns.items()})


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por.main(["detector"]) == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "por_dips.txt").write_text("time clock\n0 0\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por.main(["dips"]) == 1


def test_table_lacking_a_case_fails(tmp_path, monkeypatch):
    (tmp_path / "por.txt").write_text("time vdd_trip porb_trip\n0 0 0\n1 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por.main(["detector"]) == 1


def test_unknown_bench_is_refused():
    assert por.main(["ramp"]) == 2
