#!/usr/bin/env python3
"""Writes gm/ID tables of the kit's 1.8 V transistors at tt, ss and ff into build/tables/."""
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import tempfile

import numpy as np

MODELS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": 27, "ss": -40, "ff": 85}
DEVICES = {
    "nfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "nfet_01v8_lvt": [0.5, 1.0, 2.0, 4.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0, 4.0],
}
WIDTH = 5.0
VDS = 0.9
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth"]

DECK = """* gm/ID sweep {device} l={length} {corner}
.lib {models} {corner}
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save i(vd) {probes}
dc vg 0 {vgs_max} {vgs_step}
wrdata {out} i(vd) {probes}
.endc
.end
"""


def sweep(device, length, corner, workdir):
    polarity = -1.0 if device.startswith("p") else 1.0
    inner = f"@m.xm.msky130_fd_pr__{device}"
    probes = " ".join(f"{inner}[{name}]" for name in ("gm", "gds", "cgg", "vth"))
    out = pathlib.Path(workdir) / f"{device}_{length}_{corner}.txt"
    deck = DECK.format(
        device=device, length=length, corner=corner, models=MODELS,
        temp=CORNERS[corner], vds=polarity * VDS, width=WIDTH,
        area=WIDTH * 0.29, perimeter=2 * (WIDTH + 0.29), probes=probes,
        vgs_max=polarity * 1.8, vgs_step=polarity * 0.01, out=out)
    deck_path = out.with_suffix(".sp")
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed for {device} l={length} {corner}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    drain = np.abs(data[:, 1])
    gm, gds, cgg, vth = (np.abs(data[:, 2 * k + 3]) for k in range(4))
    keep = drain > 1e-12
    rows = np.column_stack([
        np.full(keep.sum(), length), vgs[keep], drain[keep] / WIDTH,
        gm[keep] / drain[keep], gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]), vth[keep]])
    return device, corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {}
    with tempfile.TemporaryDirectory() as workdir, \
            concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(sweep, device, length, corner, workdir)
                for device, lengths in DEVICES.items()
                for length in lengths for corner in CORNERS]
        for job in jobs:
            device, corner, rows = job.result()
            tables.setdefault((device, corner), []).append(rows)

    for (device, corner), parts in sorted(tables.items()):
        path = out / f"{device}_{corner}.csv"
        np.savetxt(path, np.vstack(parts), delimiter=",", header=",".join(COLUMNS),
                   comments="", fmt="%.6g")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
