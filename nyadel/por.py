"""Figures of the power-on reset benches: trip levels and whether READY is ever wrong."""
import sys

import numpy as np

from nyadel import wake
from nyadel.waveform import MeasurementError, crossings, report, value_at, window_peak

GRACE_CYCLES = 4
RESET_CYCLES = 42

# Below this supply the logic is taken as unpowered, so every output counts as low. A flop
# that keeps its count through such a dip shows up as a READY rise too soon after PORB.
LOGIC_SUPPLY = 0.9

DETECTOR_CASES = ("trip", "slow", "mid", "short", "vcmramp")
# case: whether READY must rise again after every release (True), may (False) or must never
# rise (None), as on a supply that never enters the range
RAMP_CASES = {"ramp": True, "short": None, "late": None}
DIP_CASES = {"dips": True}
CIRCUIT_COLUMNS = wake.COLUMNS + ("porb",)
ENABLES = 2
# grid on which PORB's low time is counted
LOW_STEP = 0.1e-9

# The wake rows' limits of the specification, which the return from a dip must meet too
MEAN_LIMIT_PCT = 2.0
SWING_LIMIT = 1.05


def logic_margin(vdd, signal):
    """Signal above half the supply, forced low where the supply is too low for logic."""
    return np.where(vdd >= LOGIC_SUPPLY, signal - vdd / 2, -LOGIC_SUPPLY / 2)


def edges(time, vdd, signal):
    margin = logic_margin(vdd, signal)
    return crossings(time, margin, 0.0, rising=True), crossings(time, margin, 0.0, rising=False)


def trip_levels(time, vdd, porb):
    """Supply at PORB's first rise and at its first fall after that."""
    rises, falls = edges(time, vdd, porb)
    if len(rises) == 0:
        raise MeasurementError("PORB never rises")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasurementError("PORB never falls once the supply falls")
    if np.any(np.diff(value_at(time, vdd, [rises[0], falls[0]])) >= 0):
        raise MeasurementError("the supply is not falling when PORB falls")
    return float(value_at(time, vdd, rises[0])), float(value_at(time, vdd, falls[0]))


def ramp_invalid(time, vdd, porb, rise_trip):
    """A ramp must raise PORB once, at or above the slow ramp's trip, and keep it high."""
    rises, falls = edges(time, vdd, porb)
    if len(rises) != 1 or np.any(falls > rises[0]):
        return True
    return bool(value_at(time, vdd, rises[0]) < rise_trip)


def short_invalid(time, vdd, porb):
    """A ramp that stops below the supply range must never raise PORB."""
    rises, _ = edges(time, vdd, porb)
    return len(rises) > 0


def released(en, porb):
    """The sequencer's own reset release, EN and PORB."""
    return np.minimum(en, porb)


def ready_invalid(time, vdd, porb, ready, period, recovers):
    """READY must fall within the grace clocks of PORB falling, wait RESET_CYCLES clocks after
    PORB rises, and, where the case recovers, rise again after every PORB rise; where recovers
    is None it must never rise. PORB here is the sequencer's release, EN and PORB together."""
    porb_rises, porb_falls = edges(time, vdd, porb)
    returns = crossings(time, vdd, LOGIC_SUPPLY, rising=True)
    porb_high = logic_margin(vdd, porb) > 0
    ready_high = logic_margin(vdd, ready) > 0

    # Flops keep their state through a supply too low for logic, so READY may show again as
    # the supply returns. The grace clocks therefore also run from each return with PORB low.
    excused = np.zeros_like(ready_high)
    for start in np.concatenate([porb_falls, returns]):
        excused |= (time >= start) & (time < start + GRACE_CYCLES * period)
    excused &= ~porb_high
    if np.any(ready_high & ~porb_high & ~excused):
        return True

    counted = ready_high & ~excused
    ready_rises = time[1:][counted[1:] & ~counted[:-1]]
    if counted[0]:
        ready_rises = np.concatenate([[time[0]], ready_rises])
    if recovers is None and len(ready_rises) > 0:
        return True
    for rise in ready_rises:
        before = porb_rises[porb_rises < rise]
        if len(before) == 0 or rise - before[-1] < RESET_CYCLES * period:
            return True

    if recovers:
        if len(porb_rises) == 0:
            return True
        for rise in porb_rises:
            later = porb_falls[porb_falls > rise]
            end = later[0] if len(later) else time[-1]
            if not np.any((ready_rises > rise) & (ready_rises < end)):
                return True
    return False


def clock_period(time, clock, level):
    rises = crossings(time, clock, level, rising=True)
    if len(rises) < 3:
        raise MeasurementError("fewer than three clock edges")
    return float(np.median(np.diff(rises)))


def final_release(time, vdd, porb):
    """Supply at PORB's last rise, after which it stays high."""
    # against half the supply even below LOGIC_SUPPLY, where this release can lie
    margin = porb - vdd / 2
    rises = crossings(time, margin, 0.0, rising=True)
    if len(rises) == 0 or margin[-1] <= 0:
        raise MeasurementError("PORB is not released for good")
    return float(value_at(time, vdd, rises[-1]))


def measure_detector(columns):
    time = columns["time"]
    rise_trip, fall_trip = trip_levels(time, columns["vdd_trip"], columns["porb_trip"])
    invalid = int(ramp_invalid(time, columns["vdd_slow"], columns["porb_slow"], rise_trip))
    invalid += int(ramp_invalid(time, columns["vdd_mid"], columns["porb_mid"], rise_trip))
    invalid += int(short_invalid(time, columns["vdd_short"], columns["porb_short"]))
    return {"rise_trip_v": rise_trip, "fall_trip_v": fall_trip,
            "hysteresis_v": rise_trip - fall_trip,
            "trip_with_step_v": 2 * rise_trip - fall_trip, "invalid": invalid,
            "release_vcm_ramp_v": final_release(time, columns["vdd_vcmramp"], columns["porb_vcmramp"])}


def low_time(time, margin, start, stop):
    """Time within start to stop that margin spends below zero."""
    grid = np.arange(start, stop, LOW_STEP)
    return float(np.count_nonzero(np.interp(grid, time, margin) < 0) * LOW_STEP)


def window_low(time, value, start, stop):
    return -window_peak(time, -value, start, stop)


def measure_enable(columns):
    """Longest time PORB spends low in one enable, from EN's rise to its next fall, and the
    comparator output's lowest level while enabled."""
    time, vdd = columns["time"], columns["vdd"]
    rises, falls = edges(time, vdd, columns["en"])
    if len(rises) < ENABLES:
        raise MeasurementError(f"EN rises {len(rises)} times, not {ENABLES}")
    porb = logic_margin(vdd, columns["porb"])
    worst, lowest = 0.0, np.inf
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        worst = max(worst, low_time(time, porb, rise, stop))
        lowest = min(lowest, window_low(time, columns["outc"], rise, stop))
    return {"porb_low_us": worst * 1e6, "comparator_low_v": lowest}


def measure_logic(columns, cases):
    time = columns["time"]
    period = clock_period(time, columns["clock"], columns["clock"].max() / 2)
    invalid = 0
    for case, recovers in cases.items():
        release = released(columns["en_" + case], columns["porb_" + case])
        wrong = ready_invalid(time, columns["vdd_" + case], release, columns["ready_" + case],
                              period, recovers)
        if wrong:
            print(f"por: READY is wrong in case {case}", file=sys.stderr)
        invalid += int(wrong)
    return {"invalid": invalid}


def measure_circuit(columns):
    """READY through the dip, then the return from it held to the wake limits."""
    time, vdd = columns["time"], columns["vdd"]
    period = clock_period(time, columns["clk"], np.median(vdd) / 2)
    release = released(columns["en"], columns["porb"])
    wrong = []
    if ready_invalid(time, vdd, release, columns["ready"], period, recovers=True):
        wrong.append("READY is wrong around the dip")

    # EN follows the supply, so the return from the dip is a wake from EN's last fall. READY
    # is judged above while the sequencer is held, so here it counts only once it is released.
    falls = crossings(time, columns["en"], np.median(vdd) / 2, rising=False)
    if len(falls) == 0:
        raise MeasurementError("EN never falls, so the supply never dips")
    after = time >= falls[-1]
    returned = {name: value[after] for name, value in columns.items()}
    returned["ready"] = np.where(logic_margin(returned["vdd"], release[after]) > 0,
                                 returned["ready"], 0.0)
    figures = wake.measure(returned)
    if not wake.SWING_RANGE[0] <= figures["output_low_v"] <= figures["output_high_v"] <= wake.SWING_RANGE[1]:
        wrong.append("an integrator leaves its range in the 256 cycles after READY")
    if figures["mean_error_pct"] > MEAN_LIMIT_PCT:
        wrong.append(f"the mean misses by {figures['mean_error_pct']:.2f} %FS")
    if "swing_ratio" not in figures:
        wrong.append("no swing ratio")
    elif figures["swing_ratio"] > SWING_LIMIT:
        wrong.append(f"the swing ratio is {figures['swing_ratio']:.3f}")
    for reason in wrong:
        print(f"por: after the dip, {reason}", file=sys.stderr)

    kept = ("ready_us", "mean_error_pct", "swing_ratio", "output_low_v", "output_high_v",
            "dac_edge_spread_ps")
    result = {name: figures[name] for name in kept if name in figures}
    result["invalid"] = int(bool(wrong))
    return result


def logic_columns(cases):
    return ("time", "clock") + tuple(f"{kind}_{case}" for case in cases
                                     for kind in ("vdd", "en", "porb", "ready"))


BENCHES = {
    "detector": ("por.txt", measure_detector,
                 ("time",) + tuple(f"{kind}_{case}" for case in DETECTOR_CASES
                                   for kind in ("vdd", "porb"))),
    "enable": ("por_enable.txt", measure_enable, ("time", "vdd", "en", "porb", "outc")),
    "ramps": ("por_ramps.txt", lambda columns: measure_logic(columns, RAMP_CASES),
              logic_columns(RAMP_CASES)),
    "dips": ("por_dips.txt", lambda columns: measure_logic(columns, DIP_CASES),
             logic_columns(DIP_CASES)),
    "circuit": ("por_dip.txt", measure_circuit, CIRCUIT_COLUMNS),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m nyadel.por {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name, measure, needed = BENCHES[arguments[0]]
    return report("por", name, needed, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
