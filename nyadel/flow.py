"""Slack and violations of the sequencer after the stock OpenROAD flow."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from nyadel.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CHECKS_SCRIPT = ROOT / "flow" / "final_checks.tcl"
WORK = ROOT / "build" / "flow"
RUN = "sky130hd/nyadel_seq/base"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
CHECKS_LOG = "7_final_checks"

# sections of the final report, and the line that each holds
FINAL_COUNTS = {
    "slew_violations": ("max_slew_violation_count", "max slew violation count"),
    "capacitance_violations": ("max_cap_violation_count", "max cap violation count"),
    "fanout_violations": ("max_fanout_violation_count", "max fanout violation count"),
    "setup_violations": ("setup_violation_count", "setup violation count"),
    "hold_violations": ("hold_violation_count", "hold violation count"),
}

RULE = re.compile(r"^={20,}\n(.+)\n-{20,}\n", re.MULTILINE)
SLACK = re.compile(r"^slack (\S+) (setup|hold) (\S+)$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"^violation type:", re.MULTILINE)

# OpenSTA's slack where no path is constrained
NO_PATH = 1e29


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def report_sections(text):
    """Bodies of a report_metrics report by their titles, such as "finish max_slew_violation_count"."""
    rules = list(RULE.finditer(text))
    sections = {}
    for k, rule in enumerate(rules):
        end = rules[k + 1].start() if k + 1 < len(rules) else len(text)
        sections[rule.group(1).strip()] = text[rule.end():end]
    return sections


def final_counts(text, stage="finish"):
    """Slew, capacitance, fanout, setup and hold violation counts from the flow's final report."""
    sections = report_sections(text)
    counts = {}
    for name, (section, label) in FINAL_COUNTS.items():
        title = f"{stage} {section}"
        if title not in sections:
            raise MeasurementError(f"the final report has no section {title!r}")
        found = re.findall(rf"^{label} (\S+)\s*$", sections[title], re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise MeasurementError(f"section {title!r} has no count of its own")
        counts[name] = int(found[0])
    return counts


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, from the lines that final_checks.tcl prints."""
    slacks = {"setup": {}, "hold": {}}
    for corner, check, value in SLACK.findall(text):
        if corner not in corners:
            raise MeasurementError(f"slack of an unknown corner {corner!r}")
        if corner in slacks[check]:
            raise MeasurementError(f"two {check} slacks for the {corner} corner")
        try:
            slack = float(value)
        except ValueError:
            raise MeasurementError(f"{check} slack at {corner} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > NO_PATH:
            raise MeasurementError(f"no constrained {check} path at the {corner} corner")
        slacks[check][corner] = slack
    for check, values in slacks.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise MeasurementError(f"no {check} slack for {', '.join(missing)}")
    return slacks


def antenna_count(text):
    """Nets that break the antenna rule, from the last check_antennas in a log."""
    found = ANTENNA.findall(text)
    if not found:
        raise MeasurementError("the log has no antenna check")
    return int(found[-1])


def drc_count(report, log):
    """Routing DRC markers, from the router's report, checked against the router's last total."""
    totals = ROUTE_TOTAL.findall(log)
    if not totals:
        raise MeasurementError("the routing log has no violation total")
    markers = len(MARKER.findall(report))
    if markers != int(totals[-1]):
        raise MeasurementError(f"the DRC report holds {markers} markers, the router counted {totals[-1]}")
    return markers


def measure(work):
    """The bench's figures from a finished run under work."""
    work = pathlib.Path(work)
    reports, logs = work / "reports" / RUN, work / "logs" / RUN

    checks = read_text(logs / f"{CHECKS_LOG}.log")
    slacks = corner_slacks(checks)
    parts = {
        "drc_violations": drc_count(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log")),
        "antenna_violations": antenna_count(checks),
    }
    parts.update(final_counts(read_text(reports / "6_finish.rpt")))

    figures = {
        "setup_slack_ns": min(slacks["setup"].values()),
        "hold_slack_ns": min(slacks["hold"].values()),
        "violations": sum(parts.values()),
    }
    figures.update(parts)
    for check, values in slacks.items():
        for corner, slack in values.items():
            figures[f"{check}_slack_{corner}_ns"] = slack
    return figures


def run_flow(work=WORK):
    """Runs the flow from RTL to the final report, then final_checks.tcl, in an emptied work folder."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not found")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            raise MeasurementError(f"{name} does not name a folder")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR. A parallel make above us (make test) hands down its job
    # server, and the stock flow's Makefile then fails to find its floorplan SDC, so it runs serially.
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    make = [
        "make", f"--file={flow_home / 'Makefile'}", "--no-print-directory",
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}",
    ]
    steps = [["finish"], ["run", f"RUN_SCRIPT={CHECKS_SCRIPT}", f"RUN_LOG_NAME_STEM={CHECKS_LOG}"]]
    log_path = work / "flow.log"
    with log_path.open("w") as log:
        for step in steps:
            result = subprocess.run(make + step, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasurementError(f"make {step[0]} failed with exit {result.returncode}, see {log_path}")


def main():
    try:
        run_flow()
        figures = measure(WORK)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
