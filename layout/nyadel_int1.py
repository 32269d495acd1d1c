#!/usr/bin/env python3
"""Layout of nyadel_int1, written to build/layout/nyadel_int1.gds."""

import argparse
import os
import pathlib
import subprocess

import gdstk

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STDCELL_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
STDCELL_LEF = PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# R1 and RDAC1 are each two 1.41 um units in series, interleaved in one array. R1's units are
# longer by the DAC1 switch's resistance, which the RDAC1 branch carries and the input does not.
R1_UNIT = 42.365
RDAC1_UNIT = 42.135

# C1 is four parallel MIM units a side, 293 fF each; the extracted wiring from X to OUT adds the
# other 81 fF of 1.25 pF.
C1_UNIT = 11.93

# Device table
# Each generated device by key: the kit generator and its parameters, with w per finger and nf
# fingers. The schematic's m copies become one wide finger a unit where it fits (total width kept),
# because the extracted netlist is simulated finger by finger. With two fingers a unit the
# whole-circuit run took a fifth longer.
DEVICES = {
    # DAC1 switches (24/0.15, 48/0.35)
    "gate_n": ("nfet_01v8_lvt", dict(w=24, l=0.15, nf=1)),
    "gate_p": ("pfet_01v8_lvt", dict(w=48, l=0.35, nf=1)),
    # input gates and the always-on gate of each DAC1 branch, half size (12/0.15, 24/0.35)
    "half_gate_n": ("nfet_01v8_lvt", dict(w=12, l=0.15, nf=1)),
    "half_gate_p": ("pfet_01v8_lvt", dict(w=24, l=0.35, nf=1)),
    # replica DAC (8/0.15, 16/0.35)
    "replica_n": ("nfet_01v8_lvt", dict(w=8, l=0.15, nf=1)),
    "replica_p": ("pfet_01v8_lvt", dict(w=16, l=0.35, nf=1)),
    # reset and clamp switches (2/0.15, 4/0.35)
    "reset_n": ("nfet_01v8_lvt", dict(w=2, l=0.15, nf=1)),
    "reset_p": ("pfet_01v8_lvt", dict(w=4, l=0.35, nf=1)),
    # bias diode (8/1 m=2) and its power-down switch
    "bias_diode": ("pfet_01v8", dict(w=16, l=1, nf=1)),
    "bias_off": ("pfet_01v8", dict(w=1, l=0.15, nf=1)),
    # PB current sources: second stage (8/1 m=30, four units a side), tail (m=16), CMFB tail
    # (m=8), load diode feed (m=6), assistant tail and outputs (m=5)
    "stage2_source": ("pfet_01v8", dict(w=60, l=1, nf=1)),
    "tail": ("pfet_01v8", dict(w=64, l=1, nf=2)),
    "cm_tail": ("pfet_01v8", dict(w=64, l=1, nf=1)),
    "load_feed": ("pfet_01v8", dict(w=48, l=1, nf=1)),
    "assist_source": ("pfet_01v8", dict(w=40, l=1, nf=1)),
    # input pair (10/0.6 LVT m=24, four units a side) and its end dummies
    "pair": ("pfet_01v8_lvt", dict(w=60, l=0.6, nf=1)),
    "pair_dummy": ("pfet_01v8_lvt", dict(w=60, l=0.6, nf=1)),
    # first-stage loads (5/8 m=5, two units a side) and their diode (m=3)
    "load": ("nfet_01v8", dict(w=12.5, l=8, nf=1)),
    "load_diode": ("nfet_01v8", dict(w=15, l=8, nf=1)),
    # common-mode amplifier (8/1 LVT: m=16 sense side in two units, m=8 a side split in two)
    "cm_sense": ("pfet_01v8_lvt", dict(w=64, l=1, nf=1)),
    "cm_inject": ("pfet_01v8_lvt", dict(w=32, l=1, nf=1)),
    "cm_diode": ("nfet_01v8", dict(w=8, l=0.5, nf=1)),
    # second stage (8/0.5 m=8, two units a side)
    "stage2": ("nfet_01v8", dict(w=32, l=0.5, nf=1)),
    # assistant pair (10/0.5 LVT m=4) and mirrors (10/0.5 LVT)
    "assist_pair": ("pfet_01v8_lvt", dict(w=40, l=0.5, nf=1)),
    "assist_mirror": ("nfet_01v8_lvt", dict(w=7, l=0.35, nf=1)),
    # R1 and RDAC1: two series units a resistor, one dummy at each end
    "r_array": ("res_high_po_1p41", dict(w=1.41, l=R1_UNIT, nx=10)),
    "rdac_unit": ("res_high_po_1p41", dict(w=1.41, l=RDAC1_UNIT, guard=0)),
    # long 0.35 um resistors, folded. Magic does not extract a fold as drawn, so each section
    # length was set until the extracted length equals the schematic's (250, 99.5, 49.3, 149.8).
    "sense": ("res_high_po_0p35", dict(w=0.35, l=42.25, nx=6, snake=1)),
    "reset_r": ("res_high_po_0p35", dict(w=0.35, l=34.47, nx=3, snake=1)),
    "divider_top": ("res_high_po_0p35", dict(w=0.35, l=26.67, nx=2, snake=1)),
    "divider_bottom": ("res_high_po_0p35", dict(w=0.35, l=38.39, nx=4, snake=1)),
    "degeneration": ("res_high_po_0p35", dict(w=0.35, l=24)),
    "clamp_r": ("res_high_po_0p35", dict(w=0.35, l=4.06)),
    "zero_r": ("res_high_po_1p41", dict(w=1.41, l=2)),
    # MIM capacitors: C1 in four units a side, CMFB bypass, Miller, divider compensation
    "c1": ("cap_mim_m3_1", dict(w=C1_UNIT, l=C1_UNIT)),
    "bypass": ("cap_mim_m3_1", dict(w=14, l=14)),
    "miller": ("cap_mim_m3_1", dict(w=22.2, l=22.2)),
    "divider_top_c": ("cap_mim_m3_1", dict(w=10.5, l=10.5)),
    "divider_bottom_c": ("cap_mim_m3_1", dict(w=4.32, l=4.32)),
}



# R1P, RDACP, RDACN and R1N nest as A B C D D C B A between end dummies
RESISTOR_ARRAY = [None, ("R1P", ("INP", "AP")), ("RDACP", ("DACP", "BP")),
                  ("RDACN", ("DACN", "BN")), ("R1N", ("INN", "AN")), ("R1N", None),
                  ("RDACN", None), ("RDACP", None), ("R1P", None), None]


def mos(key, d, g, s, b):
    return ("mos", key, dict(d=d, g=g, s=s, b=b))


def pair_unit(side):
    return mos("pair", "FN", "XP", "TAIL", "TAIL") if side == "A" else mos("pair", "FP", "XN", "TAIL", "TAIL")


# Rows from the bottom up
ROWS = [
    # switch control, reset and clamp switches, bias power-down
    [("logic", [("inv_2", {"A": "RST", "Y": "RSTB"}),
                ("nand2_2", {"A": "EN", "B": "RSTB", "Y": "INONB"}),
                ("inv_2", {"A": "INONB", "Y": "INON"}),
                ("nand3_4", {"A": "D", "B": "EN", "C": "RSTB", "Y": "DONB"}),
                ("inv_2", {"A": "DONB", "Y": "DON"}),
                ("nand3_4", {"A": "DB", "B": "EN", "C": "RSTB", "Y": "DBONB"}),
                ("inv_2", {"A": "DBONB", "Y": "DBON"}),
                ("nand2_1", {"A": "EN", "B": "RST", "Y": "CLONB"}),
                ("inv_1", {"A": "CLONB", "Y": "CLON"})]),
     mos("reset_n", "RMP", "RST", "OUTP", "VSS"), mos("reset_p", "RMP", "RSTB", "OUTP", "VDD"),
     mos("reset_n", "RMN", "RST", "OUTN", "VSS"), mos("reset_p", "RMN", "RSTB", "OUTN", "VDD"),
     mos("reset_n", "CMP", "CLON", "VCM", "VSS"), mos("reset_p", "CMP", "CLONB", "VCM", "VDD"),
     mos("reset_n", "CMN", "CLON", "VCM", "VSS"), mos("reset_p", "CMN", "CLONB", "VCM", "VDD"),
     mos("bias_off", "IB", "EN", "VDD", "VDD")],
    # replica DAC
    [mos("replica_n", "REPP", "DON", "VREFN", "VSS"), mos("replica_p", "REPP", "DONB", "VREFN", "VDD"),
     mos("replica_n", "REPP", "DBON", "VREFP", "VSS"), mos("replica_p", "REPP", "DBONB", "VREFP", "VDD"),
     mos("replica_n", "REPN", "DON", "VREFP", "VSS"), mos("replica_p", "REPN", "DONB", "VREFP", "VDD"),
     mos("replica_n", "REPN", "DBON", "VREFN", "VSS"), mos("replica_p", "REPN", "DBONB", "VREFN", "VDD")],
    # DAC1; D = 1 feeds DACP from VREFN and DACN from VREFP
    [mos("gate_n", "DACP", "DON", "VREFN", "VSS"), mos("gate_p", "DACP", "DONB", "VREFN", "VDD"),
     mos("gate_n", "DACP", "DBON", "VREFP", "VSS"), mos("gate_p", "DACP", "DBONB", "VREFP", "VDD"),
     mos("gate_n", "DACN", "DON", "VREFP", "VSS"), mos("gate_p", "DACN", "DONB", "VREFP", "VDD"),
     mos("gate_n", "DACN", "DBON", "VREFN", "VSS"), mos("gate_p", "DACN", "DBONB", "VREFN", "VDD")],
    # gates on the virtual-ground side of R1 and RDAC1
    [mos("half_gate_n", "XP", "INON", "AP", "VSS"), mos("half_gate_p", "XP", "INONB", "AP", "VDD"),
     mos("half_gate_n", "XP", "INON", "BP", "VSS"), mos("half_gate_p", "XP", "INONB", "BP", "VDD"),
     mos("half_gate_n", "XN", "INON", "BN", "VSS"), mos("half_gate_p", "XN", "INONB", "BN", "VDD"),
     mos("half_gate_n", "XN", "INON", "AN", "VSS"), mos("half_gate_p", "XN", "INONB", "AN", "VDD")],
    # R1 and RDAC1 array, reset, clamp, CMFB sense, Miller zero and divider resistors
    [("res", "r_array", RESISTOR_ARRAY),
     ("snake", "reset_r", ("XP", "RMP")), ("snake", "reset_r", ("XN", "RMN")),
     ("res", "clamp_r", [("RCLP", ("XP", "CMP"))]), ("res", "clamp_r", [("RCLN", ("XN", "CMN"))]),
     ("snake", "sense", ("OUTP", "CM")), ("snake", "sense", ("OUTN", "CM")),
     ("res", "zero_r", [("RZP", ("FP", "ZP"))]), ("res", "zero_r", [("RZN", ("FN", "ZN"))]),
     ("snake", "divider_top", ("REPP", "GP")), ("snake", "divider_bottom", ("GP", "VSS")),
     ("res", "degeneration", [("RD", ("SP", "SN"))]),
     ("snake", "divider_bottom", ("GN", "VSS")), ("snake", "divider_top", ("REPN", "GN"))],
    # NMOS: first-stage loads interdigitated around their diode, CMFB diode, second stage,
    # assistant mirrors
    [mos("load", "FN", "NB", "VSS", "VSS"), mos("load", "FP", "NB", "VSS", "VSS"),
     mos("load_diode", "NB", "NB", "VSS", "VSS"),
     mos("load", "FP", "NB", "VSS", "VSS"), mos("load", "FN", "NB", "VSS", "VSS"),
     mos("cm_diode", "CD", "CD", "VSS", "VSS"),
     mos("stage2", "OAN", "FN", "VSS", "VSS"), mos("stage2", "OAP", "FP", "VSS", "VSS"),
     mos("stage2", "OAP", "FP", "VSS", "VSS"), mos("stage2", "OAN", "FN", "VSS", "VSS"),
     mos("assist_mirror", "OUTN", "DP", "VSS", "VSS"), mos("assist_mirror", "DP", "DP", "VSS", "VSS"),
     mos("assist_mirror", "DN", "DN", "VSS", "VSS"), mos("assist_mirror", "OUTP", "DN", "VSS", "VSS")],
    # input pair, common centroid A B B A B A A B between dummies
    [mos("pair_dummy", "TAIL", "TAIL", "TAIL", "TAIL")]
    + [pair_unit(side) for side in "ABBABAAB"]
    + [mos("pair_dummy", "TAIL", "TAIL", "TAIL", "TAIL")],
    # common-mode pair and the assistant pair
    [mos("cm_inject", "FN", "VCM", "CTAIL", "CTAIL"), mos("cm_sense", "CD", "CM", "CTAIL", "CTAIL"),
     mos("cm_inject", "FP", "VCM", "CTAIL", "CTAIL"), mos("cm_inject", "FP", "VCM", "CTAIL", "CTAIL"),
     mos("cm_sense", "CD", "CM", "CTAIL", "CTAIL"), mos("cm_inject", "FN", "VCM", "CTAIL", "CTAIL"),
     mos("assist_pair", "DP", "GP", "SP", "SP"), mos("assist_pair", "DN", "GN", "SN", "SN")],
    # PB current sources, the second stage's interdigitated
    [mos("stage2_source", "OAN", "IB", "VDD", "VDD"), mos("stage2_source", "OAP", "IB", "VDD", "VDD"),
     mos("stage2_source", "OAN", "IB", "VDD", "VDD"), mos("stage2_source", "OAP", "IB", "VDD", "VDD"),
     mos("bias_diode", "IB", "IB", "VDD", "VDD"),
     mos("stage2_source", "OAP", "IB", "VDD", "VDD"), mos("stage2_source", "OAN", "IB", "VDD", "VDD"),
     mos("stage2_source", "OAP", "IB", "VDD", "VDD"), mos("stage2_source", "OAN", "IB", "VDD", "VDD"),
     mos("tail", "TAIL", "IB", "VDD", "VDD"), mos("cm_tail", "CTAIL", "IB", "VDD", "VDD"),
     mos("load_feed", "NB", "IB", "VDD", "VDD"),
     mos("assist_source", "SP", "IB", "VDD", "VDD"), mos("assist_source", "OUTN", "IB", "VDD", "VDD"),
     mos("assist_source", "OUTP", "IB", "VDD", "VDD"), mos("assist_source", "SN", "IB", "VDD", "VDD")],
    # C1, four units a side in two rows, P N N P with N P P N above it
    [("cap", "c1", ("XP", "OUTP")), ("cap", "c1", ("XN", "OUTN")),
     ("cap", "c1", ("XN", "OUTN")), ("cap", "c1", ("XP", "OUTP"))],
    [("cap", "c1", ("XN", "OUTN")), ("cap", "c1", ("XP", "OUTP")),
     ("cap", "c1", ("XP", "OUTP")), ("cap", "c1", ("XN", "OUTN"))],
    # CMFB bypass, Miller and divider capacitors
    [("cap", "bypass", ("OUTP", "CM")), ("cap", "miller", ("ZP", "OAP")),
     ("cap", "divider_top_c", ("REPP", "GP")), ("cap", "divider_bottom_c", ("GP", "VSS")),
     ("cap", "divider_bottom_c", ("GN", "VSS")), ("cap", "divider_top_c", ("REPN", "GN")),
     ("cap", "miller", ("ZN", "OAN")), ("cap", "bypass", ("OUTN", "CM"))],
]

PORTS = ["VDD", "VSS", "INP", "INN", "VREFP", "VREFN", "VCM", "D", "DB", "EN", "RST", "IB",
         "XP", "XN", "OAP", "OAN", "OUTP", "OUTN"]

# Layers (GDS layer, datatype)
NWELL, LI, MCON = (64, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
PIN_LAYER = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT_LAYER = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Routing pitches in um
TRACK = 0.4          # met2 track and met3 stub width, the size of a via2 landing
TRACK_PITCH = 0.8
SPINE_PITCH = 0.8
UNIT_GAP = 1.5       # between device outlines; keeps unrelated nwells 1.27 um apart
CHANNEL_MARGIN = 0.8
CAP_MARGIN = 1.6


# Track and spine order
# The switch controls keep to one side, and each half of the circuit follows in its own group
# with a supply between the two. The virtual grounds (XP, XN) are the most sensitive nets: a
# coupling between them counts twice for a differential signal and slows the loop.
# The DAC1 controls mirror each other between DON and DBON: each has its complement on one side
# and a static net on the other, and D and DB each have one static neighbour. In the earlier
# order DON, DONB, DBON, DBONB the two paths differed by up to 18 fF, which skewed DAC1's make
# and break edges against each other, gave an error that follows the bit density, and raised
# the second harmonic at slow to -64 dBc.
ROUTE_ORDER = [
    "RST", "D", "DB", "EN", "RSTB", "CLON", "CLONB", "INONB", "DON", "DONB", "DBONB", "DBON", "INON",
    "VDD", "VREFP",
    "INP", "AP", "BP", "DACP", "REPP", "GP", "SP", "DP", "RMP", "CMP", "ZP", "FP", "OAP", "OUTP", "XP",
    "VSS",
    "XN", "OUTN", "OAN", "FN", "ZN", "CMN", "RMN", "DN", "SN", "GN", "REPN", "DACN", "BN", "AN", "INN",
    "VREFN", "VCM", "IB", "TAIL", "CTAIL", "NB", "CM", "CD",
]

# Nets kept one empty track apart when they come side by side: the halves of a differential pair,
# and each virtual ground and its own output, whose coupling adds to C1
APART = {frozenset(pair) for pair in [("XP", "XN"), ("OUTP", "OUTN"), ("OAP", "OAN"), ("FP", "FN"),
                                      ("ZP", "ZN"), ("INP", "INN"), ("DACP", "DACN"),
                                      ("XP", "OUTP"), ("XN", "OUTN")]}


def route_sorted(nets):
    unknown = set(nets) - set(ROUTE_ORDER)
    assert not unknown, f"nets missing from ROUTE_ORDER: {unknown}"
    return sorted(nets, key=ROUTE_ORDER.index)


def track_offsets(nets, pitch):
    """Centre offsets of tracks in route order, and the width they take."""
    offsets, position, previous = {}, 0.0, None
    for net in route_sorted(nets):
        if previous and frozenset((previous, net)) in APART:
            position += pitch
        offsets[net] = position + pitch / 2
        position += pitch
        previous = net
    return offsets, position


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top):
    """Vias from layer `bottom` up to layer `top` at one point, each cut with its landing pads."""
    order = [LI, MET1, MET2, MET3, MET4]
    cuts = {LI: (MCON, 0.17, 0.32, 0.32), MET1: (VIA1, 0.15, 0.32, 0.32),
            MET2: (VIA2, 0.2, 0.4, 0.4), MET3: (VIA3, 0.2, 0.5, 0.5)}
    for layer in order[order.index(bottom):order.index(top)]:
        cut, size, pad_below, pad_above = cuts[layer]
        upper = order[order.index(layer) + 1]
        square(cell, cut, x, y, size)
        if layer != LI:
            square(cell, layer, x, y, pad_below)
        square(cell, upper, x, y, pad_above)


# Generated devices

def generate(devices, folder):
    """Run the kit's Magic device generators once and return each device's GDS cell."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["box values 0 0 0 0"]
    for key, (kind, params) in devices.items():
        args = " ".join(f"{name} {value}" for name, value in params.items())
        if kind.startswith(("nfet", "pfet")):
            args += " topc 1 botc 0 viagb 100"
        elif kind.startswith("res"):
            args += " viagb 100"
        lines += [f"set name [magic::gencell_makecell sky130::sky130_fd_pr__{kind} {args}]",
                  "load $name", "box values 0 0 0 0", f"gds write {folder.resolve() / key}.gds"]
    lines.append("quit -noprompt")
    script = folder / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    str(PDK / "libs.tech/magic/sky130A.magicrc"), str(script.resolve())],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cells = {}
    for key in devices:
        library = gdstk.read_gds(str(folder / f"{key}.gds"))
        top = library.top_level()[0]
        top.name = f"int1_{key}"
        cells[key] = top
    return cells


def shorten_strips(array, unit, columns):
    """Array with the strips at `columns` replaced by a shorter guardless unit.

    The generator draws one length an array, so the RDAC1 strips are swapped in after the fact.
    Each strip keeps its place and pitch under the array's own guard ring and implants.
    """
    shared = {(86, 20), (94, 20), (235, 4)}
    bodies = sorted(boxes(array, (66, 20)))
    ring = boxes(array, (65, 44))
    inner_y0 = max(b[1] for b in ring if b[2] - b[0] > b[3] - b[1] and b[1] < 0) + 0.2
    inner_y1 = min(b[3] for b in ring if b[2] - b[0] > b[3] - b[1] and b[1] > 0) - 0.2
    cell = gdstk.Cell(array.name)
    spans = [(bodies[k][0] - 0.2, bodies[k][2] + 0.2) for k in columns]
    for polygon in array.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        inside = layer not in shared and y0 > inner_y0 and y1 < inner_y1
        if inside and any(x0 < span[1] and x1 > span[0] for span in spans):
            continue
        cell.add(polygon.copy())
    (ux0, _), (ux1, _) = unit.bounding_box()
    for k in columns:
        dx = (bodies[k][0] + bodies[k][2]) / 2 - (ux0 + ux1) / 2
        for polygon in unit.polygons:
            if (polygon.layer, polygon.datatype) not in shared:
                cell.add(polygon.copy().translate(dx, 0))
    return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


class Pin:
    def __init__(self, net, x, y, layer, up):
        self.net, self.x, self.y, self.layer, self.up = net, snap(x), snap(y), layer, up


class Placed:
    """A device or kit cell placed at (x, y): its outline and its pins, in the top cell's frame."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1
        self.pins = []


def stub_columns(x0, x1, count):
    """Evenly spread stub positions across an outline, at least one stub pitch apart."""
    inner0, inner1 = x0 + 0.3, x1 - 0.3
    if count == 1:
        return [(inner0 + inner1) / 2]
    step = (inner1 - inner0) / (count - 1)
    assert step > 0.699, f"outline {x1 - x0:.2f} um too narrow for {count} stubs"
    return [inner0 + i * step for i in range(count)]


def place_mos(top, device, x, y, nets):
    """MOS unit with its fingers strapped: source and drain on met2 bars, gates on met1 bars."""
    (bx0, by0), (bx1, by1) = device.bounding_box()
    dx, dy = x - bx0, y - by0
    top.add(gdstk.Reference(device, (dx, dy)))
    placed = Placed(x, y, x + bx1 - bx0, y + by1 - by0)
    met1 = boxes(device, MET1)
    guard = max(met1, key=lambda b: b[2] - b[0])
    strips = sorted(b for b in met1 if b[3] - b[1] > b[2] - b[0] and b != guard)
    ys0, ys1 = strips[0][1], strips[0][3]
    gates_top = [b for b in met1 if b[1] >= ys1 and b != guard]
    gates_bottom = [b for b in met1 if b[3] <= ys0 and b != guard]
    inner0, inner1 = bx0 + 0.45, bx1 - 0.45

    # gate bars, joined by a side strap where the generator put contacts on both ends
    top_bar = (min(b[1] for b in gates_top), max(b[3] for b in gates_top))
    rect(top, MET1, inner0 + dx, top_bar[0] + dy, inner1 + dx, top_bar[1] + dy)
    if gates_bottom:
        bottom_bar = (min(b[1] for b in gates_bottom), max(b[3] for b in gates_bottom))
        rect(top, MET1, inner0 + dx, bottom_bar[0] + dy, inner1 + dx, bottom_bar[1] + dy)
        strap = strips[-1][2] + 0.19
        rect(top, MET1, strap + dx, bottom_bar[0] + dy, strap + 0.2 + dx, top_bar[1] + dy)

    # source (even strips) and drain (odd strips) bars
    source_y, drain_y = ys0 + 0.16, ys1 - 0.16
    assert drain_y - source_y >= 0.46, "fingers too short for two bars"
    for index, strip in enumerate(strips):
        xc = (strip[0] + strip[2]) / 2 + dx
        via_stack(top, xc, (source_y if index % 2 == 0 else drain_y) + dy, MET1, MET2)
    for bar_y in (source_y, drain_y):
        rect(top, MET2, bx0 + 0.15 + dx, bar_y - 0.16 + dy, bx1 - 0.15 + dx, bar_y + 0.16 + dy)

    # pins: gate up, the rest down
    gate_x = (placed.x0 + placed.x1) / 2
    gate_y = top_bar[1] + 0.45 + dy
    rect(top, MET1, gate_x - 0.16, top_bar[0] + dy, gate_x + 0.16, gate_y + 0.16)
    via_stack(top, gate_x, gate_y, MET1, MET3)
    placed.pins.append(Pin(nets["g"], gate_x, gate_y, MET3, True))
    body_x, source_x, drain_x = stub_columns(placed.x0, placed.x1, 3)
    body_y = (guard[1] + guard[3]) / 2 + dy
    via_stack(top, body_x, body_y, MET1, MET3)
    placed.pins.append(Pin(nets["b"], body_x, body_y, MET3, False))
    for pin_x, bar_y, net in ((source_x, source_y, nets["s"]), (drain_x, drain_y, nets["d"])):
        via_stack(top, pin_x, bar_y + dy, MET2, MET3)
        placed.pins.append(Pin(net, pin_x, bar_y + dy, MET3, False))
    return placed


def place_resistors(top, device, x, y, strips):
    """Poly strips side by side, each named in `strips` as (resistor, nets) or None for a dummy.

    A resistor on one strip has nets (bottom, top). A resistor on two strips, (left net, right
    net), is joined across the top and has both ends at the bottom; such pairs must nest, so that
    their met1 jumpers never cross.
    """
    (bx0, by0), (bx1, by1) = device.bounding_box()
    dx, dy = x - bx0, y - by0
    top.add(gdstk.Reference(device, (dx, dy)))
    met1 = boxes(device, MET1)
    guard = max(met1, key=lambda b: b[2] - b[0])
    pads = [b for b in met1 if b != guard]
    upper = sorted(b for b in pads if b[1] > 0)
    lower = sorted(b for b in pads if b[3] < 0)
    assert len(upper) == len(lower) == len(strips)
    placed = Placed(x, y, x + bx1 - bx0, y + by1 - by0)

    def centre(pad):
        return (pad[0] + pad[2]) / 2 + dx

    groups = {}
    for index, strip in enumerate(strips):
        if strip is None:
            rect(top, MET1, centre(upper[index]) - 0.2, lower[index][1] + dy,
                 centre(upper[index]) + 0.2, upper[index][3] + dy)
            pad_y = (lower[index][1] + lower[index][3]) / 2 + dy
            via_stack(top, centre(lower[index]), pad_y, MET1, MET3)
            placed.pins.append(Pin("VSS", centre(lower[index]), pad_y, MET3, False))
        else:
            groups.setdefault(strip[0], []).append(index)

    pad_top = max(b[3] for b in upper) + dy
    spans = sorted((indices for indices in groups.values() if len(indices) == 2),
                   key=lambda indices: indices[1] - indices[0])
    for level, (left, right) in enumerate(spans):
        for other in spans[level + 1:]:
            assert other[0] < left and right < other[1], "resistor jumpers cross"
        level_y = pad_top + 0.45 + 0.6 * level
        for index in (left, right):
            rect(top, MET1, centre(upper[index]) - 0.15, upper[index][1] + dy,
                 centre(upper[index]) + 0.15, level_y + 0.15)
        rect(top, MET1, centre(upper[left]) - 0.15, level_y - 0.15,
             centre(upper[right]) + 0.15, level_y + 0.15)
        placed.y1 = max(placed.y1, level_y + 0.15)

    for name, indices in groups.items():
        nets = strips[indices[0]][1]
        ends = [(lower[i], nets[k], False) for k, i in enumerate(indices)]
        if len(indices) == 1:
            ends = [(lower[indices[0]], nets[0], False), (upper[indices[0]], nets[1], True)]
        for pad, net, up in ends:
            pad_y = (pad[1] + pad[3]) / 2 + dy
            via_stack(top, (pad[0] + pad[2]) / 2 + dx, pad_y, MET1, MET3)
            placed.pins.append(Pin(net, (pad[0] + pad[2]) / 2 + dx, pad_y, MET3, up))
    return placed


def place_snake(top, device, x, y, nets):
    """Folded resistor from the generator; its two li ends get met1 and a pin each."""
    (bx0, by0), (bx1, by1) = device.bounding_box()
    dx, dy = x - bx0, y - by0
    top.add(gdstk.Reference(device, (dx, dy)))
    placed = Placed(x, y, x + bx1 - bx0, y + by1 - by0)
    ends = [b for b in boxes(device, LI) if b[2] - b[0] > 0.3 and b[3] - b[1] > 0.3
            and b[3] - b[1] < (by1 - by0) / 2]
    assert len(ends) == 2, ends
    ends.sort(key=lambda b: b[1])
    for end, net, up in zip(ends, nets, (False, True)):
        xc = (end[0] + end[2]) / 2
        rect(top, MET1, end[0] + dx, end[1] + dy, end[2] + dx, end[3] + dy)
        count = int((end[3] - end[1] - 0.17) / 0.36) + 1
        start = (end[1] + end[3]) / 2 - (count - 1) * 0.18
        for k in range(count):
            square(top, MCON, xc + dx, start + 0.36 * k + dy, 0.17)
        pin_y = (end[3] if up else end[1]) + dy - (0.16 if up else -0.16)
        via_stack(top, xc + dx, pin_y, MET1, MET3)
        placed.pins.append(Pin(net, xc + dx, pin_y, MET3, up))
    return placed


def place_cap(top, device, x, y, nets):
    """MIM unit: top plate (met4) pinned upward, bottom plate strap (met4) downward."""
    (bx0, by0), (bx1, by1) = device.bounding_box()
    dx, dy = x - bx0, y - by0
    top.add(gdstk.Reference(device, (dx, dy)))
    placed = Placed(x, y, x + bx1 - bx0, y + by1 - by0)
    plate, strap = sorted(boxes(device, MET4), key=lambda b: -(b[2] - b[0]))[:2]
    placed.pins.append(Pin(nets[0], (plate[0] + plate[2]) / 2 + dx, plate[3] + dy - 0.25, MET4, True))
    placed.pins.append(Pin(nets[1], (strap[0] + strap[2]) / 2 + dx, strap[1] + dy + 0.25, MET4, False))
    return placed


def lef_pins(names):
    """li1 rectangles of each signal pin of the kit cells named, from the kit's LEF."""
    pins, widths, macro, pin, layer = {}, {}, None, None, None
    for line in STDCELL_LEF.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1] if words[1] in names else None
        elif macro and words[0] == "SIZE":
            widths[macro] = float(words[1])
        elif macro and words[0] == "PIN":
            pin = words[1]
        elif macro and words[0] == "LAYER":
            layer = words[1]
        elif macro and pin and layer == "li1" and words[0] == "RECT":
            pins.setdefault(macro, {}).setdefault(pin, []).append(tuple(float(v) for v in words[1:5]))
        elif macro and words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    return pins, widths


def place_logic(top, library, x, y, cells):
    """One row of kit cells between tap cells; inputs pinned downward, outputs upward."""
    names = {f"sky130_fd_sc_hd__{kind}" for kind, _ in cells} | {"sky130_fd_sc_hd__tapvpwrvgnd_1"}
    pins, widths = lef_pins(names)
    row = [("tapvpwrvgnd_1", {})] + list(cells) + [("tapvpwrvgnd_1", {})]
    cursor = x + 1.2
    placed = Placed(x, y, x, y + 2.72)
    for kind, nets in row:
        cell = library[f"sky130_fd_sc_hd__{kind}"]
        top.add(gdstk.Reference(cell, (cursor, y + 0.24)))
        for pin, net in nets.items():
            shapes = pins[f"sky130_fd_sc_hd__{kind}"][pin]
            output = pin in ("X", "Y")
            x0, y0, x1, y1 = shapes[0]
            px, py = cursor + (x0 + x1) / 2, y + 0.24 + (y0 + y1) / 2
            via_stack(top, px, py, LI, MET3)
            placed.pins.append(Pin(net, px, py, MET3, output))
        cursor = snap(cursor + widths[f"sky130_fd_sc_hd__{kind}"])
    # rails run on past the row's left end, where their pins are clear of the cells
    rect(top, MET1, x, y, cursor, y + 0.48)
    rect(top, MET1, x, y + 2.72, cursor, y + 3.2)
    via_stack(top, x + 0.4, y + 0.24, MET1, MET3)
    via_stack(top, x + 0.4, y + 2.96, MET1, MET3)
    placed.pins += [Pin("VSS", x + 0.4, y + 0.24, MET3, False), Pin("VDD", x + 0.4, y + 2.96, MET3, True)]
    placed.x1, placed.y1 = cursor, y + 3.2
    return placed


# Floorplan and wiring
# Devices sit in rows. Below each row a band of met2 tracks takes the pins that point down, above
# it a band takes the pins that point up, and every pin reaches its net's track by a straight
# met3 (met4 for a MIM plate) stub. Nets that appear in more than one band, and the ports, run up
# a met3 spine to the right of all rows.

def build(name, rows, ports, devices, logic_library):
    top = gdstk.Cell(name)
    placed_rows = []
    for index, row in enumerate(rows):
        cell = gdstk.Cell(f"{name}_row{index}")
        cursor, units = 0.0, []
        for item in row:
            kind = item[0]
            if kind == "mos":
                unit = place_mos(cell, devices[item[1]], cursor, 0.0, item[2])
            elif kind == "res":
                unit = place_resistors(cell, devices[item[1]], cursor, 0.0, item[2])
            elif kind == "snake":
                unit = place_snake(cell, devices[item[1]], cursor, 0.0, item[2])
            elif kind == "cap":
                unit = place_cap(cell, devices[item[1]], cursor, 0.0, item[2])
            elif kind == "logic":
                unit = place_logic(cell, logic_library, cursor, 0.0, item[1])
            else:
                raise ValueError(kind)
            units.append(unit)
            cursor = snap(unit.x1 + UNIT_GAP)
        placed_rows.append((cell, units))

    # rows are flush right against the spines, which keeps the tracks of narrow rows short
    widest = max(unit.x1 for _, units in placed_rows for unit in units)
    shifts = [snap(widest - max(unit.x1 for unit in units)) for _, units in placed_rows]
    for (_, units), shift in zip(placed_rows, shifts):
        for unit in units:
            unit.x0, unit.x1 = unit.x0 + shift, unit.x1 + shift
            for pin in unit.pins:
                pin.x = snap(pin.x + shift)

    def band_nets(units, up):
        return {pin.net for unit in units for pin in unit.pins if pin.up == up}

    # bands and rows from the bottom up
    y = 0.0
    bands = []
    for (cell, units), row, shift in zip(placed_rows, rows, shifts):
        # met3 keeps 1.34 um from a MIM bottom plate (capm.11)
        margin = CAP_MARGIN if any(item[0] == "cap" for item in row) else CHANNEL_MARGIN
        below, width = track_offsets(band_nets(units, False), TRACK_PITCH)
        band_height = 2 * margin + width
        bands.append({net: y + margin + offset for net, offset in below.items()})
        row_y = snap(y + band_height - min(unit.y0 for unit in units))
        top.add(gdstk.Reference(cell, (shift, row_y)))
        for unit in units:
            for pin in unit.pins:
                pin.y += row_y
        above, width = track_offsets(band_nets(units, True), TRACK_PITCH)
        y = snap(row_y + max(unit.y1 for unit in units))
        bands.append({net: y + margin + offset for net, offset in above.items()})
        y += 2 * margin + width + 1.0

    # spines
    right = max(unit.x1 for _, units in placed_rows for unit in units) + 3.0
    band_count = {}
    for band in bands:
        for net in band:
            band_count[net] = band_count.get(net, 0) + 1
    spine_nets = [net for net, count in band_count.items() if count > 1 or net in ports]
    offsets, _ = track_offsets(spine_nets, SPINE_PITCH)
    spine_x = {net: right + offset - SPINE_PITCH / 2 for net, offset in offsets.items()}
    missing = set(ports) - set(band_count)
    assert not missing, f"ports without a pin: {missing}"

    # stubs and tracks
    for (cell, units), pair in zip(placed_rows, zip(bands[0::2], bands[1::2])):
        stubs = []
        for unit in units:
            for pin in unit.pins:
                track_y = pair[1 if pin.up else 0][pin.net]
                layer = MET4 if pin.layer == MET4 else MET3
                width = 0.5 if layer == MET4 else TRACK
                rect(top, layer, pin.x - width / 2, pin.y, pin.x + width / 2, track_y)
                via_stack(top, pin.x, track_y, MET2, layer)
                stubs.append((pin.x, min(pin.y, track_y), max(pin.y, track_y), pin.net))
        for i, (xa, ya0, ya1, net_a) in enumerate(stubs):
            for xb, yb0, yb1, net_b in stubs[i + 1:]:
                if net_a != net_b and abs(xa - xb) < 0.699 and ya0 < yb1 + 0.3 and yb0 < ya1 + 0.3:
                    raise AssertionError(f"stubs of {net_a} and {net_b} collide at x={xa:.2f}")
        for side, band in enumerate(pair):
            for net, track_y in band.items():
                xs = [pin.x for unit in units for pin in unit.pins
                      if pin.net == net and pin.up == bool(side)]
                if net in spine_x:
                    xs.append(spine_x[net])
                rect(top, MET2, min(xs) - 0.25, track_y - TRACK / 2, max(xs) + 0.25, track_y + TRACK / 2)
                if net in spine_x:
                    via_stack(top, spine_x[net], track_y, MET2, MET3)

    for net, x in spine_x.items():
        ys = [band[net] for band in bands if net in band]
        y0, y1 = min(ys) - 0.2, max(ys) + 0.2
        if y1 - y0 < 1.0:
            y1 = y0 + 1.0
        rect(top, MET3, x - TRACK / 2, y0, x + TRACK / 2, y1)
        if net in ports:
            rect(top, PIN_LAYER[MET3], x - TRACK / 2, y0, x + TRACK / 2, y1)
            top.add(gdstk.Label(net, (x, (y0 + y1) / 2), layer=TEXT_LAYER[MET3][0],
                                texttype=TEXT_LAYER[MET3][1]))
    return top, [cell for cell, _ in placed_rows]


def write(top, rows, devices, logic_library, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *rows)
    library.add(*devices.values())
    for cell in logic_library.values():
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def logic_cells(kinds):
    raw = gdstk.read_rawcells(str(STDCELL_GDS))
    wanted = {f"sky130_fd_sc_hd__{kind}" for kind in kinds} | {"sky130_fd_sc_hd__tapvpwrvgnd_1"}
    return {name: raw[name] for name in wanted}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/nyadel_int1.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    devices = generate(DEVICES, out.parent / "devices")
    short = [k for k, strip in enumerate(RESISTOR_ARRAY) if strip and strip[0].startswith("RDAC")]
    devices["r_array"] = shorten_strips(devices["r_array"], devices.pop("rdac_unit"), short)
    kinds = {kind for row in ROWS for item in row if item[0] == "logic" for kind, _ in item[1]}
    logic = logic_cells(kinds)
    top, rows = build("nyadel_int1", ROWS, PORTS, devices, logic)
    write(top, rows, devices, logic, out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
