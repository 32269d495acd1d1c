#!/usr/bin/env python3
"""Writes the quantizer's decision delay against input into build/tables/comparator_delay_{tt,ss,ff}.csv."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nyadel.waveform import crossings  # noqa: E402

MODELS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CORNERS = {"tt": (1.80, 27), "ss": (1.71, -40), "ff": (1.89, 85)}
INPUTS = [scale * decade for decade in (1e-6, 1e-5, 1e-4, 1e-3, 1e-2) for scale in (1, 2, 5)] + [0.1]
PERIOD = 25e-9
EDGE = 200e-12
VCM = 0.9
PRESET = 10e-3
COLUMNS = ["input_v", "delay_s"]

DECK = """* quantizer decision delay {corner}
.lib {models} {corner}
.include {cells}
.include {quant}
.temp {temp}

vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 50
vclock clock_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {high} {period})
rclock clock_source clock 50

vinput_p input_p 0 pwl({pwl_p})
vinput_n input_n 0 pwl({pwl_n})
rsource_p input_p source_p 50
rsource_n input_n source_n 50
xsum_p source_p sump 0 sky130_fd_pr__res_high_po w=1 l=45.01
xsum_n source_n sumn 0 sky130_fd_pr__res_high_po w=1 l=45.01
cwire_sump sump 0 10f
cwire_sumn sumn 0 10f

xquant vdd 0 sump sumn clock enable d db dout nyadel_quant
cload_d d 0 80f
cload_db db 0 80f
xdecimator clock dout 0 0 vdd vdd decimated sky130_fd_sc_hd__dfxtp_1
cwire_dout dout 0 20f

.control
set num_threads=1
save v(clock) v(xquant.latch_q)
tran 10p {stop}
wrdata {out} v(clock) v(xquant.latch_q)
.endc
.end
"""


def sequence(inputs):
    """Differential input for each clock cycle: a large negative preset, then +v and -v for each magnitude."""
    levels = [-PRESET]
    for magnitude in inputs:
        levels += [magnitude, -magnitude]
    return levels


def stimulus(levels, first_edge):
    """PWL points for both inputs, each level changed just after the falling edge ahead of its sampling edge."""
    points_p, points_n = [f"0 {VCM + levels[0] / 2:.9f}"], [f"0 {VCM - levels[0] / 2:.9f}"]
    for cycle in range(1, len(levels)):
        change = first_edge + (cycle - 1) * PERIOD + PERIOD / 2 + 0.5e-9
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append(f"{change:.4e} {VCM + sign * levels[cycle - 1] / 2:.9f}")
            points.append(f"{change + 100e-12:.4e} {VCM + sign * levels[cycle] / 2:.9f}")
    return " ".join(points_p), " ".join(points_n)


def delays(time, clock, latch, vdd, levels, first_edge):
    """Delay from each sampling edge to the latch output, which must flip in every cycle after the preset."""
    rising_edges = crossings(time, clock, vdd / 2, rising=True)
    if rising_edges.size == 0:
        raise RuntimeError("the clock never rises")
    latch_edges = {rising: crossings(time, latch, vdd / 2, rising) for rising in (True, False)}
    result = []
    for cycle, level in enumerate(levels):
        if cycle == 0:
            continue
        expected = first_edge + cycle * PERIOD
        edge = rising_edges[np.argmin(np.abs(rising_edges - expected - EDGE / 2))]
        if abs(edge - expected - EDGE / 2) > 1e-9:
            raise RuntimeError(f"no clock edge near {expected:.3e} s")
        found = latch_edges[level > 0]
        found = found[(found > edge) & (found < edge + PERIOD)]
        if not found.size:
            raise RuntimeError(f"latch did not follow an input of {level:+.1e} V in cycle {cycle}")
        result.append((abs(level), found[0] - edge))
    return result


def simulate(corner, workdir):
    vdd, temp = CORNERS[corner]
    levels = sequence(INPUTS)
    first_edge = 10e-9
    pwl_p, pwl_n = stimulus(levels, first_edge)
    out = pathlib.Path(workdir) / f"comparator_{corner}.txt"
    deck = DECK.format(
        corner=corner, models=MODELS, cells=CELLS, quant=ROOT / "ip/nyadel_quant.spice",
        temp=temp, vdd=vdd, first_edge=first_edge, edge=EDGE, high=PERIOD / 2 - EDGE,
        period=PERIOD, pwl_p=pwl_p, pwl_n=pwl_n, stop=first_edge + len(levels) * PERIOD, out=out)
    deck_path = out.with_suffix(".sp")
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or not out.exists() or re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice failed at {corner}:\n{log[-2000:]}")
    data = np.loadtxt(out)
    measured = delays(data[:, 0], data[:, 1], data[:, 3], vdd, levels, first_edge)

    worst = {}
    for magnitude, delay in measured:
        worst[magnitude] = max(delay, worst.get(magnitude, 0.0))
    return corner, np.array(sorted(worst.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    failed = False
    with tempfile.TemporaryDirectory() as workdir, \
            concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(simulate, corner, workdir) for corner in CORNERS]
        for job in jobs:
            try:
                corner, table = job.result()
            except RuntimeError as error:
                print(error, file=sys.stderr)
                failed = True
                continue
            path = out / f"comparator_delay_{corner}.csv"
            np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            at_10uv = table[np.isclose(table[:, 0], 10e-6), 1][0]
            print(f"wrote {path} (10 uV: {at_10uv * 1e9:.2f} ns)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
