import os
import re

import numpy as np
import pytest

from nyadel import blocks, isi, loop
from nyadel.waveform import MeasurementError, read_table

TAU = (1.182, 1.060)
DELAY = 0.679
CYCLES = 256
SETTLE = 16
FULLSCALE = 0.5
VDD = 1.8
PERIOD = isi.PERIOD
RISE = 0.1e-9
FALL = 12.6e-9
DATA_DELAY = 0.8e-9
INT2_LEAK = 0.07

NETLIST = """* cells
.subckt nyadel_int2 VDD VSS INP INN VCM RST IB OAP OAN OUTP OUTN
XR2P INP XP VSS sky130_fd_pr__res_high_po w=0.69 l=210.9
XC2P XP OUTP sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XC2N XN OUTN sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
.ends nyadel_int2
"""
KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 a CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
"""


@pytest.fixture(scope="module")
def plan():
    return isi.pattern(TAU, DELAY, CYCLES, SETTLE)


# pattern

def test_pattern_is_the_ideal_loop_on_clock_means_of_the_sine(plan):
    count = SETTLE + CYCLES
    middles = (isi.RESET_CYCLES + np.arange(count) + 0.5) * PERIOD
    fine = np.linspace(-0.5, 0.5, 201)[:, None] * PERIOD + middles
    phase = np.radians(plan["phase_deg"])
    means = np.trapezoid(plan["share"] * np.sin(2 * np.pi * plan["frequency"] * fine + phase), axis=0) / 200
    assert plan["inputs"] == pytest.approx(means, abs=1e-6)
    assert plan["share"] == pytest.approx(0.501, abs=1e-3)
    bits, _, _ = loop.simulate(means, DELAY, TAU)
    assert np.array_equal(plan["bits"], bits)

    record = plan["inputs"][SETTLE:]
    assert np.argmax(np.abs(np.fft.rfft(record))) == isi.TONE_BIN
    assert record[0] == pytest.approx(plan["share"] * np.sin(isi.PHASE + np.pi * isi.TONE_BIN / CYCLES), abs=1e-3)


def test_edges_before_the_release_drive_the_starting_level(plan):
    edge_bits = plan["edge_bits"]
    assert np.all(edge_bits[:isi.RESET_CYCLES + 1] == -1)
    assert np.array_equal(edge_bits[isi.RESET_CYCLES + 1:], plan["bits"])
    assert isi.RESET_CYCLES * PERIOD < plan["release"] < (isi.RESET_CYCLES + 0.5) * PERIOD


def drive_at(times, values, instants):
    return np.interp(instants, times, values)


def test_drive_holds_each_bit_on_its_rising_edge(plan):
    times, values = isi.drive_points(plan["edge_bits"])
    edges = np.arange(len(plan["edge_bits"])) * PERIOD
    for offset in (-isi.DRIVE_HOLD, RISE, 0.25 * PERIOD, 0.5 * PERIOD):
        assert np.array_equal(np.sign(drive_at(times, values, edges + offset)), plan["edge_bits"])
    assert np.max(np.abs(values)) == pytest.approx(isi.DRIVE_V)
    isi.check_drive(times, values, plan["edge_bits"])


def test_drive_changes_after_the_falling_edge(plan):
    times, values = isi.drive_points(plan["edge_bits"])
    changes = times[1::2]
    after_fall = (changes / PERIOD) % 1 * PERIOD
    assert after_fall == pytest.approx(np.full(len(changes), 0.5 * PERIOD + isi.DRIVE_DELAY), abs=1e-15)


def test_drive_changed_at_the_rising_edge_is_caught(plan):
    times, values = isi.drive_points(plan["edge_bits"])
    early = np.concatenate([[0.0], times[1:] - 0.5 * PERIOD])
    with pytest.raises(MeasurementError, match="rising edge"):
        isi.check_drive(early, values, plan["edge_bits"])


def test_drive_one_clock_off_is_caught(plan):
    late = np.concatenate([[-1.0], plan["edge_bits"][:-1]])
    early = np.concatenate([plan["edge_bits"][1:], [plan["edge_bits"][-1]]])
    for wrong in (late, early):
        times, values = isi.drive_points(wrong)
        with pytest.raises(MeasurementError):
            isi.check_drive(times, values, plan["edge_bits"])


def test_drive_with_one_bit_flipped_is_caught(plan):
    flipped = plan["edge_bits"].copy()
    flipped[isi.RESET_CYCLES + 100] *= -1
    times, values = isi.drive_points(flipped)
    with pytest.raises(MeasurementError, match=f"edge {isi.RESET_CYCLES + 100}"):
        isi.check_drive(times, values, plan["edge_bits"])


# deck

def corners_of(stimulus):
    lines = stimulus.split("pwl(")[1].splitlines()[1:]
    numbers = np.array([float(word) for line in lines if line != "+ )" for word in line[1:].split()])
    return numbers[0::2], numbers[1::2]


def write(tmp_path, plan, netlist=NETLIST):
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "kit.lib").write_text(KIT)
    return isi.write_deck(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", plan,
                          library=tmp_path / "kit.lib")


def test_deck_includes_header_netlist_and_pattern(tmp_path, plan):
    deck = write(tmp_path, plan)
    lines = deck.read_text().splitlines()
    assert lines[0] == isi.DECK.read_text().splitlines()[0]
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    text = deck.read_text()
    assert "set num_threads=1" in text
    assert "method=gear" in text and "klu" in text
    for piece in ("kit.spice", "int2_leak.spice", "stimulus.spice"):
        assert f".include {piece}" in text
        assert (deck.parent / piece).exists()
    for name in ("share", "frequency", "phase", "release"):
        assert re.search(rf"\{{{name}\b", text), name
    assert "$&stop" in text


def test_deck_drive_round_trips_the_pattern(tmp_path, plan):
    deck = write(tmp_path, plan)
    stimulus = (deck.parent / "stimulus.spice").read_text()
    times, values = corners_of(stimulus)
    isi.check_drive(times, values, plan["edge_bits"])
    stop = float(re.search(r"\.param stop = (\S+)", stimulus).group(1))
    assert stop == pytest.approx(plan["stop"])
    assert stop > (isi.RESET_CYCLES + SETTLE + CYCLES + 1) * PERIOD
    phase = float(re.search(r"\.param phase = (\S+)", stimulus).group(1))
    assert phase == pytest.approx(plan["phase_deg"])


def test_deck_copies_int2_with_a_leak_and_the_clock_gate(tmp_path, plan):
    deck = write(tmp_path, plan)
    leaky = (deck.parent / "int2_leak.spice").read_text()
    assert leaky.startswith(".subckt nyadel_int2_leak VDD VSS INP INN VCM RST IB OAP OAN OUTP OUTN")
    assert "rleak2p XP OUTP {leak2}" in leaky and "rleak2n XN OUTN {leak2}" in leaky
    assert leaky.rstrip().endswith(".ends nyadel_int2_leak")
    assert "XC2P XP OUTP" in leaky
    kit = (deck.parent / "kit.spice").read_text()
    assert kit.startswith(".subckt sky130_fd_sc_hd__dlclkp_1 ") and "inv_1" not in kit
    assert "nyadel_int2_leak" in deck.read_text()


def test_deck_without_int2_or_its_c2_fails(tmp_path, plan):
    with pytest.raises(MeasurementError, match="no nyadel_int2"):
        write(tmp_path, plan, NETLIST.replace("nyadel_int2", "nyadel_other"))
    with pytest.raises(MeasurementError, match="no C2"):
        write(tmp_path, plan, NETLIST.replace("XC2N XN OUTN", "XC2N XN OUTX"))


# reading

def table(plan, per_transition=0.0, drop_cycles=0, flip=None):
    """A waveform table as the deck writes it, with int1 integrating the input less the DAC.

    int1 steps by per_transition of full scale times a clock at each DAC edge that changes the
    level. int2 integrates int1 over 4.5 tau2 clocks and leaks INT2_LEAK of its state a clock, as
    the bench's DC path across C2 makes it.
    """
    tau1, tau2 = plan["tau"]
    edge_bits = np.concatenate([plan["edge_bits"], np.full(4, plan["edge_bits"][-1])])
    if flip is not None:
        edge_bits[flip] *= -1
    clocks = isi.RESET_CYCLES + SETTLE + CYCLES + 2 - drop_cycles
    dac_edges = np.arange(clocks) * PERIOD + FALL + DATA_DELAY
    ramps = np.arange(clocks)[:, None] * PERIOD + np.array([0.0, 2 * RISE, FALL - RISE, FALL + RISE])
    special = np.concatenate([ramps.ravel(), dac_edges])
    time = np.union1d(np.arange(0, clocks * PERIOD, 0.5e-9), special)
    time = np.union1d(time, dac_edges + 1e-12)

    phase = np.radians(plan["phase_deg"])
    omega = 2 * np.pi * plan["frequency"]
    input_share = plan["share"] * np.sin(omega * time + phase)
    input_area = plan["share"] * (np.cos(phase) - np.cos(omega * time + phase)) / omega

    # level k is taken on rising edge k and reaches DAC1 at the DAC edge after it
    index = np.searchsorted(dac_edges, time, side="left") - 1
    level = np.where(index >= 0, edge_bits[np.clip(index, 0, len(edge_bits) - 1)], -1.0)
    starts = np.concatenate([[0.0], dac_edges])
    held = np.concatenate([[-1.0], edge_bits[:clocks]])
    level_area = np.concatenate([[0.0], np.cumsum(held[:-1] * np.diff(starts))])
    segment = np.searchsorted(starts, time, side="right") - 1
    level_area = level_area[segment] + held[segment] * (time - starts[segment])
    transitions = np.concatenate([[0.0], np.cumsum(np.abs(np.diff(held)) / 2)])[segment]

    release = plan["release"]
    active = time > release
    area = np.where(active, (input_area - np.interp(release, time, input_area))
                    - (level_area - np.interp(release, time, level_area)), 0.0)
    errors = np.where(active, per_transition * (transitions - transitions[np.searchsorted(time, release)]), 0.0)
    int1 = FULLSCALE / tau1 * (area / PERIOD + errors)
    steps = np.diff(time) * (int1[1:] + int1[:-1]) / 2 / (loop.TAU2 * tau2 * PERIOD)
    keeps = np.exp(-INT2_LEAK * np.diff(time) / PERIOD)
    int2 = np.zeros(len(time))
    for k, (step, keep) in enumerate(zip(steps, keeps)):
        int2[k + 1] = int2[k] * keep + step

    phase_in_clock = time % PERIOD
    clk = VDD * np.clip(np.where(phase_in_clock < FALL - RISE, phase_in_clock / (2 * RISE),
                                 (FALL + RISE - phase_in_clock) / (2 * RISE)), 0, 1)
    d = np.where(level > 0, VDD, 0.0)
    return {
        "time": time, "clk": clk, "rst": np.where(time < release, VDD, 0.0),
        "d": d, "db": VDD - d,
        "int1p": 0.9 - int1 / 2, "int1n": 0.9 + int1 / 2,
        "int2p": 0.9 + int2 / 2, "int2n": 0.9 - int2 / 2,
        "vdd": np.full(len(time), VDD), "input": FULLSCALE * input_share,
        "fullscale": np.full(len(time), FULLSCALE), "bias": np.full(len(time), 9.5e-6),
    }


@pytest.fixture(scope="module")
def clean(plan):
    return table(plan, per_transition=1e-3)


def test_figures_of_a_known_record(plan, clean):
    figures, record = isi.measure(clean, plan)
    assert figures["isi_per_transition"] == pytest.approx(1e-3, rel=0.1)
    assert figures["int1_tau_cycles"] == pytest.approx(TAU[0], rel=0.01)
    assert figures["int2_tau_cycles"] == pytest.approx(loop.TAU2 * TAU[1], rel=0.02)
    assert figures["int1_input_gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["loop_delay_cycles"] == pytest.approx((FALL + DATA_DELAY - RISE) / PERIOD, abs=0.005)
    assert figures["dac_edge_spread_ps"] < 0.5
    assert figures["bias_ua"] == pytest.approx(9.5)
    assert figures["int1_swing_v"] == pytest.approx(figures["int1_ideal_swing_v"], rel=0.3)
    assert 0.3 < figures["int1_low_v"] < 0.9 < figures["int1_high_v"] < 1.4
    assert len(record["steps"]) == CYCLES and len(record["levels"]) == CYCLES + 2
    assert np.array_equal(record["levels"], plan["bits"][SETTLE - 3:SETTLE + CYCLES - 1])


def test_sign_of_the_transition_error(plan):
    figures, _ = isi.measure(table(plan, per_transition=-2e-3), plan)
    assert figures["isi_per_transition"] == pytest.approx(-2e-3, rel=0.1)


def test_int1_read_with_its_sides_swapped_fails(plan, clean):
    swapped = dict(clean, int1p=clean["int1n"], int1n=clean["int1p"])
    with pytest.raises(MeasurementError, match="integrate"):
        isi.measure(swapped, plan)


def test_int2_read_with_its_sides_swapped_fails(plan, clean):
    swapped = dict(clean, int2p=clean["int2n"], int2n=clean["int2p"])
    with pytest.raises(MeasurementError, match="int2"):
        isi.measure(swapped, plan)


def test_short_record_fails(plan):
    with pytest.raises(MeasurementError, match="clocks of the pattern"):
        isi.measure(table(plan, drop_cycles=3), plan)


def test_a_bit_that_differs_from_the_pattern_fails(plan):
    with pytest.raises(MeasurementError, match="D differs from the pattern in 1 "):
        isi.measure(table(plan, flip=isi.RESET_CYCLES + 50), plan)


def test_garbled_controls_fail(plan, clean):
    with pytest.raises(MeasurementError, match="RST"):
        isi.measure(dict(clean, rst=np.zeros(len(clean["time"]))), plan)
    with pytest.raises(MeasurementError, match="DB"):
        isi.measure(dict(clean, db=clean["d"]), plan)


def test_an_output_beyond_the_range_fails(plan, clean):
    high = dict(clean, int2p=clean["int2p"] + 0.5, int2n=clean["int2n"] + 0.5)
    with pytest.raises(MeasurementError, match="int2 leaves"):
        isi.measure(high, plan)


def test_table_with_a_missing_column_or_a_nan_fails(tmp_path, clean):
    names = [name for name in isi.COLUMNS if name != "bias"]
    path = tmp_path / isi.TABLE
    rows = np.column_stack([clean[name][:50] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    with pytest.raises(MeasurementError, match="lacks bias"):
        read_table(path, isi.COLUMNS)
    rows = np.column_stack([clean[name][:50] for name in isi.COLUMNS])
    rows[10, 5] = np.nan
    np.savetxt(path, rows, header=" ".join(isi.COLUMNS), comments="")
    with pytest.raises(MeasurementError, match="not finite"):
        read_table(path, isi.COLUMNS)


# running

def test_failed_ngspice_stops_the_bench(tmp_path, monkeypatch, capsys, plan):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: nyadel_int1'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    kit = tmp_path / "pdk" / blocks.KIT_LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert isi.main() == 1
    assert "ngspice failed (Error: unknown subckt" in capsys.readouterr().err


def test_unknown_corner_needs_its_time_constants(tmp_path):
    with pytest.raises(MeasurementError, match="no wake figures for corner ss_hot"):
        isi.run(tmp_path, "header", "netlist", "ss_hot")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert isi.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")


def test_figures_are_printed_by_name(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    seen = {}

    def fake_run(folder, header, netlist, corner):
        seen["corner"] = corner
        return {"isi_per_transition": 1.25e-3, "int2_tau_cycles": 6.1}, {}

    monkeypatch.setattr(isi, "run", fake_run)
    assert isi.main() == 0
    output = capsys.readouterr()
    assert "isi_per_transition = 0.00125\nint2_tau_cycles = 6.1\n" in output.out
    assert "1.513" in output.err and seen["corner"] == "slow"


def test_a_figure_that_is_not_finite_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(isi, "run", lambda *arguments: ({"int1_hd2_dbc": np.nan, "bias_ua": 9.9}, {}))
    assert isi.main() == 1
    assert "no finite int1_hd2_dbc" in capsys.readouterr().err
