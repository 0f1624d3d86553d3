#!/usr/bin/env python3
"""String DAC netlist writer."""

import argparse
import sys
from pathlib import Path

# string
# A strip 2.45 um long is about 420 ohm at tt, and three in parallel make a
# unit of about 140 ohm, so the string draws 12.5 uA. The charge that the tree
# and the comparator take at a code change settles through the string's
# slowest mode, and with one 4.9 um strip a unit (2.5 uA) vdac took over 600 ns
# to reach its tap at ss_hot. The strips' width, not their length, holds the
# INL, because the head's mismatch does not fall with length.
UNITS_ABOVE = 28
UNITS_WINDOW = 256
UNITS_BELOW = 228
UNIT_LENGTH = 2.45
STRIPS = 3

# tree, one entry per level from the string (bit 0) to vdac (bit 7)
# The comparator's pair couples its VDD well into both inputs, so vdac's
# source resistance must stay near the sensor's (about 30 kohm) over the whole
# window, or the ripple it picks up no longer cancels. At the top of the window
# at ss_cold both gates are weak, and with the smallest gates vdac took the
# well's ripple at -25 dB against vbe's -35 dB. Twice the NMOS and four times
# the PMOS width hold the two within 3 dB from top to bottom. The 14 gates of
# levels 5 to 7 are wider again, since they are few and load only the tree's
# upper nodes.
NMOS_WIDTH = [0.84, 0.84, 0.84, 0.84, 0.84, 2.0, 2.0, 2.0]
PMOS_WIDTH = [1.68, 1.68, 1.68, 1.68, 1.68, 4.0, 4.0, 4.0]

# shortest lengths with a model: 0.15 um for nfet_01v8_lvt, 0.35 um for pfet_01v8_lvt
NMOS_LENGTH = 0.15
PMOS_LENGTH = 0.35

# PMOS wells on vtop
# With the wells on VDD, about 205 fF of junction carried supply ripple into the
# taps. Every tap is at or below V(0), so the junctions stay reverse-biased on
# vtop. The wells' own junction to the substrate then loads vtop: one strip a
# row of 32 taps for levels 0 to 4 and one for levels 5 to 7, at the kit's
# n-well figures (0.0916 fF/um2 and 0.582 fF/um).
WELL_PMOS_PITCH_UM = 1.3
WELL_MARGIN_UM = 1.0
WELL_AREA_FF = 0.0916
WELL_EDGE_FF = 0.582

# wiring, estimated for a string folded into rows of 32 window taps
# The strips of a unit sit side by side at 4 um, so a tap takes a whole unit's
# width, and the strap that joins two units at a node runs across both.
STRIP_PITCH_UM = 4.0
LEAF_PITCH_UM = STRIP_PITCH_UM * STRIPS
JOINT_UM = STRIP_PITCH_UM * (2 * STRIPS - 1)
ROW_PITCH_UM = 20.0
TAPS_PER_ROW = 32
WIRE_FF_PER_UM = 0.2
TAP_WIRE_FF = 1.0
VDAC_RUN_UM = 100.0

LEVELS = 8


def mos(name, drain, gate, source, bulk, model, width, length):
    """One single-finger MOS with its junction areas."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"W={width:g} L={length:g} as={area:.4g} ad={area:.4g} "
            f"ps={perimeter:.4g} pd={perimeter:.4g}")


def string_nodes():
    """Node names from vtop down to VSS, one more than the units."""
    nodes = ["vtop"]
    nodes += [f"upper{i}" for i in range(1, UNITS_ABOVE)]
    nodes += [f"tap{k}" for k in range(UNITS_WINDOW + 1)]
    nodes += [f"lower{i}" for i in range(1, UNITS_BELOW)]
    nodes.append("VSS")
    return nodes


def tree_node(level, index):
    """Input node of a tree level: taps at the string, vdac above the top."""
    if level == 0:
        return f"tap{index}"
    if level == LEVELS:
        return "vdac"
    return f"node{level}_{index}"


def write_string(lines):
    nodes = string_nodes()
    lines.append("* resistor string")
    lines.append(f"* {UNITS_ABOVE} units above the window, {UNITS_WINDOW} in it and "
                 f"{UNITS_BELOW} below, all of one size so that the taps are set by ratios")
    lines.append(f"* each unit is {STRIPS} strips in parallel")
    for unit, (upper, lower) in enumerate(zip(nodes[:-1], nodes[1:])):
        for strip in range(STRIPS):
            lines.append(f"Xunit{unit}_{strip} {upper} {lower} VSS sky130_fd_pr__res_high_po_2p85 "
                         f"L={UNIT_LENGTH:g}")
    lines.append("")


def write_tree(lines):
    for level in range(LEVELS):
        wn = NMOS_WIDTH[level]
        wp = PMOS_WIDTH[level]
        lines.append(f"* tree level {level}")
        for index in range(2 ** (LEVELS - level)):
            source = tree_node(level, index)
            drain = tree_node(level + 1, index // 2)
            if index % 2:
                ngate, pgate = f"sel{level}", f"sel_b{level}"
            else:
                ngate, pgate = f"sel_b{level}", f"sel{level}"
            lines.append(mos(f"Xn{level}_{index}", drain, ngate, source, "VSS",
                             "nfet_01v8_lvt", wn, NMOS_LENGTH))
            lines.append(mos(f"Xp{level}_{index}", drain, pgate, source, "vtop",
                             "pfet_01v8_lvt", wp, PMOS_LENGTH))
        lines.append("")


def node_wire_um(level):
    """Length of the wire that joins the two inputs of a node above a level."""
    row_levels = TAPS_PER_ROW.bit_length() - 1
    if level <= row_levels:
        return LEAF_PITCH_UM * 2 ** (level - 1)
    return ROW_PITCH_UM * 2 ** (level - row_levels - 1)


def write_wiring(lines):
    lines.append("* tree wiring, estimated")
    lines.append(f"* The window is folded into rows of {TAPS_PER_ROW} taps at {LEAF_PITCH_UM:g} um, "
                 f"{ROW_PITCH_UM:g} um apart, with {WIRE_FF_PER_UM:g} fF/um of metal.")
    for level in range(1, LEVELS):
        wire = WIRE_FF_PER_UM * node_wire_um(level)
        for index in range(2 ** (LEVELS - level)):
            lines.append(f"Cw{level}_{index} {tree_node(level, index)} VSS {wire:g}f")
    vdac_wire = WIRE_FF_PER_UM * (node_wire_um(LEVELS) + VDAC_RUN_UM)
    lines.append(f"* vdac also runs {VDAC_RUN_UM:g} um to the comparator")
    lines.append(f"Cw_vdac vdac VSS {vdac_wire:g}f")
    lines.append("")
    rows = UNITS_WINDOW // TAPS_PER_ROW
    row_pmos = 2 * (TAPS_PER_ROW - 1)
    top_pmos = 2 * (2 ** (LEVELS - 5) - 1)
    row_strip = max(PMOS_WIDTH[:5]) + WELL_MARGIN_UM
    top_strip = max(PMOS_WIDTH[5:]) + WELL_MARGIN_UM
    well_area = well_perimeter = 0.0
    for count, width in [(row_pmos, row_strip)] * rows + [(top_pmos, top_strip)]:
        length = count * WELL_PMOS_PITCH_UM
        well_area += length * width
        well_perimeter += 2 * (length + width)
    well = WELL_AREA_FF * well_area + WELL_EDGE_FF * well_perimeter
    lines.append(f"* tree wells to substrate, estimated at {well_area:.0f} um2 and "
                 f"{well_perimeter:.0f} um of edge")
    lines.append(f"Cw_wells vtop VSS {well:.0f}f")
    lines.append("")
    lines.append("* tap stubs, estimated")
    for k in range(UNITS_WINDOW):
        lines.append(f"Cw_tap{k} tap{k} VSS {TAP_WIRE_FF:g}f")
    lines.append("")
    lines.append(f"* unit straps, estimated at {JOINT_UM:g} um a node")
    joint = WIRE_FF_PER_UM * JOINT_UM
    for node in string_nodes()[1:-1]:
        lines.append(f"Cw_strap_{node} {node} VSS {joint:g}f")
    lines.append("")


def netlist():
    selects = " ".join(f"sel{i}" for i in range(LEVELS))
    selects_b = " ".join(f"sel_b{i}" for i in range(LEVELS))
    lines = [
        "* String DAC",
        "* Generated by spice/gen_string_dac.py. Edit the script, not this file.",
        f".subckt string_dac VDD VSS vtop {selects}",
        f"+ {selects_b} vdac",
        "",
    ]
    write_string(lines)
    write_tree(lines)
    write_wiring(lines)
    lines.append(".ends string_dac")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?",
                        default=str(Path(__file__).with_name("string_dac.spice")))
    args = parser.parse_args()
    text = netlist()
    Path(args.output).write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"gen_string_dac: wrote {args.output} with {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
