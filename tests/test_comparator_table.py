import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "comparator_table", pathlib.Path(__file__).resolve().parents[1] / "tools" / "comparator_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

VDD = 1.8
FIRST = 10e-9


def waves(levels, delays, follow=True):
    """Clock and latch output where the latch settles to the sign of each level after its delay."""
    time = np.arange(0, FIRST + (len(levels) + 1) * table.PERIOD, 5e-12)
    phase = (time - FIRST) % table.PERIOD
    clock = np.where(phase < table.PERIOD / 2, VDD, 0.0)
    clock[time < FIRST] = 0.0
    latch = np.zeros_like(time)
    for cycle, level in enumerate(levels):
        edge = FIRST + cycle * table.PERIOD
        target = VDD if (level > 0) == follow else 0.0
        latch[time >= edge + delays[cycle]] = target
    return time, clock, latch


def test_known_delays_are_returned():
    levels = [-0.01, 1e-3, -1e-3, 1e-5, -1e-5]
    delays = [1e-9, 1.2e-9, 1.4e-9, 2.5e-9, 2.9e-9]
    time, clock, latch = waves(levels, delays)
    # shift by half the clock edge so that the sampling edge sits at its 50% point
    measured = table.delays(time, clock, latch, VDD, levels, FIRST - table.EDGE / 2)
    assert [magnitude for magnitude, _ in measured] == pytest.approx([1e-3, 1e-3, 1e-5, 1e-5])
    assert [delay for _, delay in measured] == pytest.approx(delays[1:], abs=20e-12)


def test_a_latch_of_the_wrong_sign_fails():
    levels = [-0.01, 1e-3, -1e-3]
    time, clock, latch = waves(levels, [1e-9] * 3, follow=False)
    with pytest.raises(RuntimeError):
        table.delays(time, clock, latch, VDD, levels, FIRST - table.EDGE / 2)


def test_a_missing_clock_edge_fails():
    levels = [-0.01, 1e-3, -1e-3]
    time, clock, latch = waves(levels, [1e-9] * 3)
    with pytest.raises(RuntimeError):
        table.delays(time, np.zeros_like(clock), latch, VDD, levels, FIRST - table.EDGE / 2)


def test_stimulus_changes_after_the_falling_edge():
    pwl_p, pwl_n = table.stimulus([-0.01, 1e-3], FIRST)
    points = [float(value) for value in pwl_p.split()]
    times, values = points[0::2], points[1::2]
    assert values[0] == pytest.approx(table.VCM - 0.005)
    assert times[1] == pytest.approx(FIRST + table.PERIOD / 2 + 0.5e-9, rel=1e-3)
    assert values[-1] == pytest.approx(table.VCM + 0.0005)
    assert float(pwl_n.split()[-1]) == pytest.approx(table.VCM - 0.0005)
