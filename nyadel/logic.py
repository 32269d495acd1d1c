"""The sequencer's Icarus benches on its gate-level netlist and its RTL, and their figures."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

from nyadel.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = pathlib.Path("rtl/nyadel_seq.sv")
NETLIST = pathlib.Path("build/nyadel_seq.v")
SYNTHESIS = pathlib.Path("synth/nyadel_seq.tcl")
BENCH = pathlib.Path("benches/nyadel_seq_tb.sv")
RESET_BENCH = pathlib.Path("benches/nyadel_seq_reset_tb.sv")
SEED = 1

BENCH_FIGURES = ("mismatches", "cycles", "sequences", "completed", "near_edge_releases", "runts",
                 "clock_stops", "longest_clocks")
RESET_FIGURES = ("reset_unknowns", "reset_samples")
RESET_ORDERS = (0, 1)

# Least stimulus that counts as a run of the bench; a shorter one says nothing.
COVERAGE = {
    "cycles": 50000,
    "sequences": 300,
    "completed": 100,
    "near_edge_releases": 30,
    "runts": 30,
    "clock_stops": 30,
    "longest_clocks": 10000,
}
RESET_SAMPLES = 100

LINE = re.compile(r"^(\w+) = (.*)$")


def read_results(text, names):
    """Figures that a bench printed as 'name = integer', after checking that it ran to its end."""
    lines = text.splitlines()
    if "end of bench" not in (line.strip() for line in lines):
        raise MeasurementError("the bench did not reach its end")
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise MeasurementError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the bench printed no {', '.join(missing)}")
    return found


def combine(bench, reset):
    """Figures of the logic row from each view's bench run and each reset run.

    bench maps a view to its bench figures and reset maps (view, order) to reset figures.
    """
    for view, figures in bench.items():
        short = [f"{name} {figures[name]} < {least}" for name, least in COVERAGE.items()
                 if figures[name] < least]
        if short:
            raise MeasurementError(f"the {view} bench stimulus fell short: {', '.join(short)}")
    for (view, order), figures in reset.items():
        if figures["reset_samples"] < RESET_SAMPLES:
            raise MeasurementError(f"the {view} reset run of order {order} checked "
                                   f"{figures['reset_samples']} samples")

    views = sorted(bench)
    combined = {"mismatches": sum(bench[view]["mismatches"] for view in views)}
    for view in views:
        combined[f"{view}_mismatches"] = bench[view]["mismatches"]
    for name in BENCH_FIGURES[1:]:
        combined[name] = min(bench[view][name] for view in views)
    combined["reset_unknowns"] = sum(figures["reset_unknowns"] for figures in reset.values())
    for (view, order), figures in sorted(reset.items()):
        combined[f"{view}_reset{order}_unknowns"] = figures["reset_unknowns"]
    combined["reset_samples"] = min(figures["reset_samples"] for figures in reset.values())
    return combined


def kit_models():
    """The kit's Verilog cell models, read as functional with a unit delay in each flop."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise MeasurementError(f"missing cell models: {', '.join(missing)}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + [str(path) for path in files]


def design(view, root):
    if view == "rtl":
        return [str(root / RTL)]
    netlist = root / NETLIST
    if not netlist.exists():
        raise MeasurementError(f"{netlist} is missing; make builds it")
    newest = max((root / RTL).stat().st_mtime, (root / SYNTHESIS).stat().st_mtime)
    if netlist.stat().st_mtime < newest:
        raise MeasurementError(f"{netlist} is older than the RTL or its synthesis script")
    return [str(netlist)] + kit_models()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not installed")
    return path


def simulate(bench, top, sources, plusargs, folder, label):
    """Compiles and runs one Icarus bench and returns what it printed."""
    image = folder / f"{label}.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(bench)] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed on {label}:\n{result.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image)] + plusargs, capture_output=True, text=True)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed on {label}:\n{result.stderr}")
    return result.stdout


def run(folder, root=ROOT, views=("gate", "rtl"), rtl=None):
    """Runs the bench and the reset test on each view and returns the combined figures."""
    folder.mkdir(parents=True, exist_ok=True)
    bench, reset = {}, {}
    for view in views:
        sources = [str(rtl)] if view == "rtl" and rtl is not None else design(view, root)
        text = simulate(root / BENCH, "nyadel_seq_tb", sources, [f"+seed={SEED}"], folder,
                        f"{view}_bench")
        bench[view] = read_results(text, BENCH_FIGURES)
        for order in RESET_ORDERS:
            text = simulate(root / RESET_BENCH, "nyadel_seq_reset_tb", sources, [f"+order={order}"],
                            folder, f"{view}_reset{order}")
            reset[(view, order)] = read_results(text, RESET_FIGURES)
    return combine(bench, reset)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        figures = run(folder)
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
