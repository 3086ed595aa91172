#!/usr/bin/env python3
"""Types out cells/hko_rtim.spice: the two timing strings with geometric taps and their tap trees."""

import argparse
import pathlib

R16 = 257.0e3
R16_LF = 1.930e6
RATIO = 1.0195
CODES = 32

# 1.41 um is the narrowest width that Magic's generator draws above the former 1 um,
# so the body mismatch stays no worse than at w = 1: at a fixed resistance l grows
# with w, and the kit's body term goes as 1/sqrt(w l)
WIDTH = 1.41
DEVICE = "sky130_fd_pr__res_high_po_1p41"

# The idle low-frequency string is charged from rtop at every wake of the 1 MHz range,
# so it takes the narrowest width to keep its body capacitance small. Its body mismatch
# stays near 0.07% for the whole string.
WIDTH_LF = 0.35
DEVICE_LF = "sky130_fd_pr__res_high_po_0p35"

# tree switches: w=4 keeps the 1 MHz path near 1 kohm. The idle 32.768 kHz tree is
# charged with its string at a wake, and its branch is 8.7 times smaller, so w=1 keeps
# the path's share of it like the 1 MHz tree's.
SWITCH_WIDTH = 4
SWITCH_WIDTH_LF = 1

# res_high_po at typical and at the model's tnom, as the kit's model computes it
SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_BIAS = 0.1558
LENGTH_BIAS = 0.247
WIDTH_BIAS = -0.001
# the kit's model narrows the body below 0.69 um
NARROW_WIDTH = 0.69
NARROW_SLOPE = 0.0672

# Magic draws the body on a 10 nm grid, so every length is rounded to it here and the
# extraction gives back the schematic's l
GRID = 0.01


def effective_width(width):
    return width + WIDTH_BIAS - NARROW_SLOPE * max(NARROW_WIDTH - width, 0)


def resistance(length, width=WIDTH):
    weff = effective_width(width)
    return HEAD_SHEET / (weff + HEAD_WIDTH_BIAS) + SHEET * (length + LENGTH_BIAS) / weff


def length_for(ohms, width=WIDTH):
    weff = effective_width(width)
    return (ohms - HEAD_SHEET / (weff + HEAD_WIDTH_BIAS)) * weff / SHEET - LENGTH_BIAS


def on_grid(length):
    return round(length / GRID) * GRID


def tap_resistance(code, r16=R16):
    return r16 * RATIO ** (16 - code)


def string_lengths(r16, width=WIDTH):
    longest = length_for(tap_resistance(0, r16) - tap_resistance(1, r16), width)
    # the head is split into the fewest equal units no longer than the longest
    # segment, so that the serpentine's strips are all of similar length
    units = 1
    while length_for(tap_resistance(CODES - 1, r16) / units, width) > longest:
        units += 1
    head = on_grid(length_for(tap_resistance(CODES - 1, r16) / units, width))

    # each segment takes up the rounding left at the tap above it, so that no tap
    # drifts by more than half a grid step
    total = units * resistance(head, width)
    segments = []
    for code in range(CODES - 2, -1, -1):
        length = on_grid(length_for(tap_resistance(code, r16) - total, width))
        segments.append((code, length))
        total += resistance(length, width)
    return units, head, segments


def mosfet(name, drain, gate, source, body, model, width, length):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} nf=1 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def string(r16, width, device, prefix, lines):
    units, head, segments = string_lengths(r16, width)
    node = "rtop"
    for unit in range(units):
        nxt = f"{prefix}tap31" if unit == units - 1 else f"{prefix}head{unit + 1}"
        lines.append(f"x{prefix}rh{unit} {node} {nxt} vss {device} l={head:.2f}")
        node = nxt
    lines.append("")
    for code, length in segments:
        lines.append(f"x{prefix}rs{code} {prefix}tap{code + 1} {prefix}tap{code} vss {device} l={length:.2f}")
    lines.append("")


def inverter(name, out, gate, lines):
    lines.append(mosfet(f"{name}_p", out, gate, "vdd", "vdd", "pfet_01v8", 1, 0.5))
    lines.append(mosfet(f"{name}_n", out, gate, "vss", "vss", "nfet_01v8", 0.5, 0.5))


def nor(name, out, first, second, lines):
    lines.append(mosfet(f"{name}_p1", f"{name}_mid", first, "vdd", "vdd", "pfet_01v8", 2, 0.5))
    lines.append(mosfet(f"{name}_p2", out, second, f"{name}_mid", "vdd", "pfet_01v8", 2, 0.5))
    lines.append(mosfet(f"{name}_n1", out, first, "vss", "vss", "nfet_01v8", 0.5, 0.5))
    lines.append(mosfet(f"{name}_n2", out, second, "vss", "vss", "nfet_01v8", 0.5, 0.5))


def tree(bus, prefix, width, lines):
    nodes = [f"{prefix}tap{code}" for code in range(CODES)]
    for bit in range(5):
        last = bit == 4
        below = ["vss"] if last else [f"{prefix}n{bit + 1}_{index}" for index in range(len(nodes) // 2)]
        for index, upper in enumerate(nodes):
            gate = f"{bus}{bit}" if index % 2 else f"{bus}{bit}b"
            if last:
                gate += "_on"
            length = 0.5 if last else 0.15
            lines.append(mosfet(f"x{prefix}s{bit}_{index}", upper, gate, below[index // 2], "vss", "nfet_01v8", width, length))
        nodes = below
    lines.append("")


def netlist(r16, r16_lf):
    lines = ["* generated by scripts/gen_rtim.py, do not edit by hand",
             ".subckt hko_rtim vdd vss rtop core_lf t0 t1 t2 t3 t4 t_lf0 t_lf1 t_lf2 t_lf3 t_lf4", ""]

    lines.append("* 1 mhz string, head from rtop to tap 31 in equal units, then segments of 1.95% each")
    string(r16, WIDTH, DEVICE, "", lines)
    lines.append("* 32.768 khz string, the same tap ratios")
    string(r16_lf, WIDTH_LF, DEVICE_LF, "lf_", lines)

    lines.append("* trim complements, l=0.5 to keep sleep leakage low at ff hot")
    for bus in ("t", "t_lf"):
        for bit in range(5):
            inverter(f"xi{bus}{bit}", f"{bus}{bit}b", f"{bus}{bit}", lines)
    lines.append("")

    # Only the last level of the selected range's tree can conduct, so no switch lies in
    # series with rtop. The idle tree's two last switches are standard-Vt at l=0.5 and leak
    # about 0.04 nA each at ff 105 C, against about 0.3 uA in the low-frequency branch.
    lines.append("* range gating of the last tree level")
    inverter("xilf", "lfb", "core_lf", lines)
    nor("xg4", "t4_on", "t4b", "core_lf", lines)
    nor("xg4b", "t4b_on", "t4", "core_lf", lines)
    nor("xgl4", "t_lf4_on", "t_lf4b", "lfb", lines)
    nor("xgl4b", "t_lf4b_on", "t_lf4", "lfb", lines)
    lines.append("")

    lines.append("* tap trees to vss, five switches in series on any path, w=4 in the 1 mhz tree and w=1 in the 32.768 khz tree")
    tree("t", "", SWITCH_WIDTH, lines)
    tree("t_lf", "lf_", SWITCH_WIDTH_LF, lines)
    while lines[-1] == "":
        lines.pop()
    lines.append(".ends hko_rtim")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--r16", type=float, default=R16)
    parser.add_argument("--r16-lf", type=float, default=R16_LF)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent.parent / "cells" / "hko_rtim.spice"))
    args = parser.parse_args()
    pathlib.Path(args.out).write_text(netlist(args.r16, args.r16_lf))


if __name__ == "__main__":
    main()
