import pathlib
import shutil
import subprocess

import pytest

from nyadel import logic
from nyadel.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"

BENCH_TEXT = """\
mismatches = 3
cycles = 92380
sequences = 436
completed = 194
near_edge_releases = 125
runts = 93
clock_stops = 113
longest_clocks = 10310
end of bench
"""

RESET_TEXT = "reset_unknowns = 2\nreset_samples = 119\nfinal_ready = 1\nend of bench\n"


def bench_figures(**changes):
    figures = logic.read_results(BENCH_TEXT, logic.BENCH_FIGURES)
    figures.update(changes)
    return figures


def reset_figures(unknowns=0, samples=119):
    return {"reset_unknowns": unknowns, "reset_samples": samples}


def test_known_bench_output():
    figures = logic.read_results(BENCH_TEXT, logic.BENCH_FIGURES)
    assert figures["mismatches"] == 3
    assert figures["cycles"] == 92380
    assert figures["longest_clocks"] == 10310


def test_known_reset_output():
    assert logic.read_results(RESET_TEXT, logic.RESET_FIGURES) == {"reset_unknowns": 2, "reset_samples": 119}


def test_bench_cut_short_fails():
    with pytest.raises(MeasurementError, match="end"):
        logic.read_results(BENCH_TEXT.replace("end of bench\n", ""), logic.BENCH_FIGURES)


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="runts"):
        logic.read_results(BENCH_TEXT.replace("runts = 93\n", ""), logic.BENCH_FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="count"):
        logic.read_results(BENCH_TEXT.replace("mismatches = 3", "mismatches = x"), logic.BENCH_FIGURES)


def test_figure_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        logic.read_results(BENCH_TEXT + "mismatches = 0\n", logic.BENCH_FIGURES)


def test_views_add_up():
    bench = {"gate": bench_figures(mismatches=0), "rtl": bench_figures(mismatches=5)}
    reset = {("gate", 0): reset_figures(0), ("gate", 1): reset_figures(4),
             ("rtl", 0): reset_figures(1), ("rtl", 1): reset_figures(0)}
    figures = logic.combine(bench, reset)
    assert figures["mismatches"] == 5
    assert figures["gate_mismatches"] == 0
    assert figures["rtl_mismatches"] == 5
    assert figures["reset_unknowns"] == 5
    assert figures["gate_reset1_unknowns"] == 4


def test_least_coverage_taken_in_both_orders():
    reset = {("gate", 0): reset_figures()}
    low, high = bench_figures(cycles=60000), bench_figures(cycles=90000)
    assert logic.combine({"gate": low, "rtl": high}, reset)["cycles"] == 60000
    assert logic.combine({"gate": high, "rtl": low}, reset)["cycles"] == 60000


def test_short_stimulus_fails():
    reset = {("gate", 0): reset_figures()}
    with pytest.raises(MeasurementError, match="longest_clocks"):
        logic.combine({"gate": bench_figures(longest_clocks=9000)}, reset)


def test_short_reset_run_fails():
    with pytest.raises(MeasurementError, match="reset"):
        logic.combine({"gate": bench_figures()}, {("gate", 1): reset_figures(samples=20)})


# The benches themselves, on the RTL and on copies of it with one slip each

def patched_rtl(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    return tmp_path / "rtl/nyadel_seq.sv"


def test_rtl_meets_the_sequence(tmp_path):
    figures = logic.run(tmp_path / "run", views=("rtl",))
    assert figures["mismatches"] == 0
    assert figures["reset_unknowns"] == 0


@pytest.mark.parametrize("slip", ["counter_wraps", "rst_one_late", "ready_one_early",
                                  "three_sync_flops", "ready_kept", "porb_ignored"])
def test_slip_is_caught(tmp_path, slip):
    rtl = patched_rtl(tmp_path, CASES / f"{slip}.patch")
    figures = logic.run(tmp_path / "run", views=("rtl",), rtl=rtl)
    assert figures["mismatches"] > 0


def test_lost_power_on_reset_leaves_unknowns(tmp_path):
    rtl = patched_rtl(tmp_path, CASES / "porb_ignored.patch")
    figures = logic.run(tmp_path / "run", views=("rtl",), rtl=rtl)
    assert figures["rtl_reset0_unknowns"] > 0
    assert figures["rtl_reset1_unknowns"] == 0


def test_missing_netlist_fails(tmp_path):
    for folder in ("rtl", "synth", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    with pytest.raises(MeasurementError, match="missing"):
        logic.run(tmp_path / "run", root=tmp_path, views=("gate",))
