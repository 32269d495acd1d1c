"""Block runs inside a command bench: a project deck on the corner's header and netlist, then its post."""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)

# the start-up lines that signoff gives its own runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|run simulation interrupted|"
                     r"timestep too small|singular matrix", re.IGNORECASE)


class BlockError(Exception):
    pass


def environment():
    """The header and netlist that signoff gives a command bench at its corner."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; run this through signoff")
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]))


def deck_text(deck, header, netlist, parameters=None):
    """The deck with the corner's header and netlist ahead of it, its includes made absolute and
    the named .param lines given new values."""
    path = ROOT / deck
    if not path.exists():
        raise BlockError(f"{deck} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BlockError(f"{deck} is empty")
    pending = dict(parameters or {})
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        match = PARAMETER.match(line)
        if match and match.group(1) in pending:
            line = f".param {match.group(1)} = {pending.pop(match.group(1))}"
        text.append(line)
    if pending:
        raise BlockError(f"{deck} has no .param {', '.join(pending)}")
    return "\n".join(text) + "\n"


def kit_cells(text, netlist, library=None):
    """Kit cells that the deck or its includes use and the netlist lacks, copied from the kit.

    signoff gives a command bench the cells of its listed blocks only, so the top level's clock
    gates and a bench's decimator flop must come from the kit's own library.
    """
    used = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and pathlib.Path(words[1]).is_relative_to(ROOT):
            used |= {name.lower() for name in KIT_CELL.findall(pathlib.Path(words[1]).read_text())}
        elif not line.lstrip().startswith("*"):
            used |= {name.lower() for name in KIT_CELL.findall(line)}
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(netlist).read_text(),
                                                     re.MULTILINE | re.IGNORECASE)}
    missing = sorted(used - defined)
    return copy_cells(missing, library) if missing else ""


def copy_cells(names, library=None):
    """The named cells, copied from the kit's SPICE library."""
    if library is None:
        library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
    source = pathlib.Path(library).read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", source, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BlockError(f"{library} holds no {name}")
        cells.append(match.group(0))
    return "\n\n".join(cells) + "\n"


def figures_in(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(name, deck, folder, header, netlist, parameters=None, post=None):
    """Runs one deck in its own folder, then its post there, and gives the figures of both."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = deck_text(deck, header, netlist, parameters)
    kit = kit_cells(text, netlist)
    if kit:
        (folder / "kit.spice").write_text(kit)
        lines = text.splitlines()
        text = "\n".join([*lines[:3], ".include kit.spice", *lines[3:]]) + "\n"
    (folder / "run.sp").write_text(text)
    with (folder / "run.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        detail = failures[0].strip() if failures else f"exit status {status}"
        raise BlockError(f"{name}: ngspice failed ({detail}); see {folder / 'run.log'}")
    figures = figures_in(text)
    if post:
        environment_ = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, "-m", *post.split()], cwd=ROOT, env=environment_,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BlockError(f"{name}: its post failed: {result.stderr.strip()}")
        figures.update(figures_in(result.stdout))
    return figures


# signoff counts a command bench as one run, as it counts a deck, so a command runs its block
# simulations one at a time (and nyadel.parameters runs isi ahead of them)
WORKERS = 1


def run_all(jobs, folder, header, netlist, workers=WORKERS):
    """Runs each job (name, deck, parameters, post), workers at a time, and gives the figures by name."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job[0]: pool.submit(run, job[0], job[1], folder, header, netlist, job[2], job[3])
                   for job in jobs}
        results, errors = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BlockError as error:
                errors.append(str(error))
    if errors:
        raise BlockError("; ".join(errors))
    return results


def require(figures, bench, names):
    """The named figures of one block run, which must all be there."""
    missing = [name for name in names if name not in figures.get(bench, {})]
    if missing:
        raise BlockError(f"{bench} printed no {', '.join(missing)}")
    return [figures[bench][name] for name in names]
