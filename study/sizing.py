# Unit source of least area: candidates, X's window, the bias diode and the area

import math
import os
import re
import subprocess

import numpy as np

import mismatch
from mismatch import StudyError, read_text

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KIT_SLOPE = 3.356e-3

# candidates: finger width in um and fingers
CANDIDATES = ((1.0, 2), (1.5, 2), (1.8, 2), (1.0, 4), (0.5, 2))
LENGTHS = tuple(np.round(np.arange(2.0, 8.0001, 0.05), 2))
UNIT_CURRENT = 1e-6
# drain voltage of the gm/I deck, inside every candidate's window
SIZING_DRAIN = 0.35
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 125), "ff_cold": ("ff", 1.98, -40)}
# the plan's bias: a copy under a unit cascode, a pfet 1:1 mirror and an nfet diode
#
# The layout draws the diode as a pair with both halves joined, so it is simulated
# as two devices of W 0.42 um in parallel. Its L in um stops at 18 um, because the
# pair's end dummies have no drain-source voltage, and there the kit's nfet_01v8
# finds no operating point from L 19.5 um up.
MIRROR = (2.0, 2.0)
DIODE_WIDTH = 0.42
DIODE_HALVES = 2
DIODES = (2, 4, 6, 8, 10, 12, 14, 16, 18)
CASCODE = (1.0, 0.5)
SWITCH = (2.0, 0.15)
UNITS = 255
REFERENCE = 10
VC_GRID = tuple(np.round(np.arange(0.76, 1.5001, 0.02), 2))
OUTPUTS = (0.7, 1.6, 0.05)
COMPLIANCE_ROW = 0.5
HEADROOM = 0.05
CONFIRM_UNITS = 500
CONFIRM_SEED = 37
CONFIRM_LIMIT = 0.10
# how far a unit asked for may lie from the chosen one and still be it, in um
UNIT_MATCH = 1e-4
AREA_ROW = 50000.0


def number(value):
    return f"{value:g}"


def unit_name(width, fingers, length):
    return f"w{number(width)}x{fingers}_l{number(length)}"


# sigma(I)/I of a unit of n fingers, each drawing the kit's shift at its own width
def sigma_unit(width, fingers, length, gm_i):
    single = mismatch.kit_sigma_vt("nfet", width, length) / math.sqrt(2)
    return gm_i * single / math.sqrt(fingers)


def library(section):
    return f".lib {mismatch.library('continuous')} {section}"


# One device held at 1 uA with its drain at a fixed voltage
#
# The drain current, read by a 0 V source, is copied into the gate node against
# 1 uA, and 1e12 Ohm to ground closes the loop, so the operating point puts the
# current at 1 uA within a part in 1e6.
def held(index, drain, width, length, fingers):
    return [
        f"V{index} {drain} d{index} 0",
        f"F{index} g{index} 0 V{index} 1",
        f"I{index} 0 g{index} {UNIT_CURRENT:g}",
        f"R{index} g{index} 0 1e12",
        f"X{index} d{index} g{index} 0 0 {NFET} w={number(width)} l={number(length)} nf=1 mult={fingers} m={fingers}",
    ]


def probe(device, item):
    return f"$&@m.{device}.m{NFET}[{item}]"


# gm/I, VDSAT and VGS of every candidate over L at 1 uA, section tt
def gm_deck(candidates=CANDIDATES, lengths=LENGTHS):
    lines = ["* Unit sizing: gm/I of the candidates over L at 1 uA, section tt", library("tt"), ".option gmin=1e-15",
             f"VX x 0 {SIZING_DRAIN:g}"]
    control = [".control", "op"]
    index = 0
    for width, fingers in candidates:
        for length in lengths:
            index += 1
            lines += held(index, "x", width, length, fingers)
            control.append(f'echo "gm {number(width)} {fingers} {number(length)} gm {probe(f"x{index}", "gm")} '
                           f'id {probe(f"x{index}", "id")} vdsat {probe(f"x{index}", "vdsat")} vg $&v(g{index})"')
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


def fields_of(line, keys, where):
    words = line.split()
    values = dict(zip(words[0::2], words[1::2]))
    try:
        return {key: float(values[key]) for key in keys}
    except (KeyError, ValueError):
        raise StudyError(f"{where}: can't be read, '{line[:60]}'")


def parse_gm(text, where):
    found = {}
    for number_, line in enumerate(text.split("\n"), 1):
        if not line.startswith("gm "):
            continue
        words = line.split()
        try:
            key = (float(words[1]), int(words[2]), float(words[3]))
        except (IndexError, ValueError):
            raise StudyError(f"{where}:{number_}: can't be read, '{line[:60]}'")
        values = fields_of(" ".join(words[4:]), ("gm", "id", "vdsat", "vg"), f"{where}:{number_}")
        if not abs(values["id"] / UNIT_CURRENT - 1) < 1e-3:
            raise StudyError(f"{where}:{number_}: the device carries {values['id']:g} A, not 1 uA")
        found[key] = {"gm_i": values["gm"] / values["id"], "vdsat": values["vdsat"], "vg": values["vg"]}
    if not found:
        raise StudyError(f"{where}: holds no gm line")
    return found


# Shortest L of the grid at which a candidate reaches the target
def length_for(width, fingers, table, target):
    lengths = sorted(l for w, n, l in table if w == width and n == fingers)
    if not lengths:
        raise StudyError(f"no gm/I figure for fingers of W {number(width)} um")
    for length in lengths:
        if sigma_unit(width, fingers, length, table[(width, fingers, length)]["gm_i"]) <= target:
            return length
    raise StudyError(f"fingers of W {number(width)} um miss sigma(I)/I of {target * 100:.3f} % up to L {lengths[-1]:g} um")


# One group scaled to 255 units with its reference, and the plan's bias
#
# The reference is ten units under a cascode of ten unit widths, whose drain takes
# 10 uA and is tied to VB. The group is 255 units under a cascode of 255 unit
# widths and a switch pair scaled from a unary group's (2 um for 16 units), with
# OUTP read through its own 0 V source and VC copied from the node vc. The bias
# is a copy of one unit under a unit cascode gated from VDD, a pfet 1:1 mirror
# and the nfet diode, its two halves in parallel, whose drain is VC.
def reference(p, width, fingers, length, vdd_node):
    return [
        f"IREF{p} {vdd_node} vb{p} {REFERENCE * UNIT_CURRENT:g}",
        f"XR{p} xr{p} vb{p} 0 0 {NFET} w={number(width)} l={number(length)} nf=1 "
        f"mult={REFERENCE * fingers} m={REFERENCE * fingers}",
        f"XRC{p} vb{p} vc{p} xr{p} 0 {NFET} w={number(CASCODE[0])} l={number(CASCODE[1])} nf=1 "
        f"mult={REFERENCE} m={REFERENCE}",
    ]


def group(p, width, fingers, length, vdd_node, vc):
    scale = UNITS / 16
    return reference(p, width, fingers, length, vdd_node) + [
        f"EVC{p} vc{p} 0 {vc} 0 1",
        f"XU{p} x{p} vb{p} 0 0 {NFET} w={number(width)} l={number(length)} nf=1 mult={UNITS * fingers} m={UNITS * fingers}",
        f"XC{p} cs{p} vc{p} x{p} 0 {NFET} w={number(CASCODE[0])} l={number(CASCODE[1])} nf=1 mult={UNITS} m={UNITS}",
        f"XS{p} op{p} {vdd_node} cs{p} 0 {NFET} w={number(SWITCH[0])} l={number(SWITCH[1])} nf=1 "
        f"mult={scale:g} m={scale:g}",
        f"XSB{p} outn 0 cs{p} 0 {NFET} w={number(SWITCH[0])} l={number(SWITCH[1])} nf=1 mult={scale:g} m={scale:g}",
        f"VP{p} outp op{p} 0",
    ]


def bias(p, width, fingers, length, diode):
    return reference(p, width, fingers, length, "vdd") + [
        f"XBU{p} bx{p} vb{p} 0 0 {NFET} w={number(width)} l={number(length)} nf=1 mult={fingers} m={fingers}",
        f"XBC{p} bm{p} vdd bx{p} 0 {NFET} w={number(CASCODE[0])} l={number(CASCODE[1])} nf=1 mult=1 m=1",
        f"XBP{p} bm{p} bm{p} vdd vdd {PFET} w={number(MIRROR[0])} l={number(MIRROR[1])} nf=1 mult=1 m=1",
        f"XBQ{p} vc{p} bm{p} vdd vdd {PFET} w={number(MIRROR[0])} l={number(MIRROR[1])} nf=1 mult=1 m=1",
        f"XBD{p} vc{p} vc{p} 0 0 {NFET} w={number(DIODE_WIDTH)} l={number(diode)} nf=1 "
        f"mult={DIODE_HALVES} m={DIODE_HALVES}",
    ]


def corner_head(title, corner):
    section, vdd, temp = CORNERS[corner]
    return [f"* Unit sizing: {title} at {corner}", library(section), f".temp {temp}", ".option gmin=1e-15",
            f"VDD vdd 0 {vdd:g}", "VOUTP outp 0 1.2", "VOUTN outn 0 1.2"]


# The three readings of every group at one setting: X and the current at OUTP 1.2 V,
# the cascode's room at 0.7 V, and the spread over 0.7 to 1.6 V
def readings(tag, prefixes):
    lines = ["alter voutp dc = 1.2", "op"]
    for p in prefixes:
        lines.append(f'echo "at {tag} {p} x $&v(x{p}) vc $&v(vc{p}) i $&i(vp{p}) gm {probe(f"xu{p}", "gm")} '
                     f'id {probe(f"xu{p}", "id")} vdsat {probe(f"xu{p}", "vdsat")}"')
    lines += ["destroy all", "alter voutp dc = 0.7", "op"]
    for p in prefixes:
        lines.append(f'echo "low {tag} {p} x $&v(x{p}) cs $&v(cs{p}) cvdsat {probe(f"xc{p}", "vdsat")}"')
    start, stop, step = OUTPUTS
    lines += ["destroy all", f"dc voutp {start:g} {stop:g} {step:g}"]
    for p in prefixes:
        lines += [f"let ip{p} = i(vp{p})", f"let sp{p} = vecmax(ip{p}) - vecmin(ip{p})",
                  f'echo "spread {tag} {p} $&sp{p}"']
    lines.append("destroy all")
    return lines


# Bias of every candidate with every diode of the plan's, at one corner
#
# Each copy holds the candidate's reference, whose cascode the diode's VC gates,
# the bias copy under its unit cascode gated from VDD, the pfet mirror and the
# diode. VC only drives gates, so the group's X and spread at that VC are those
# of the real bias.
def bias_deck(corner, units, diodes=DIODES):
    lines = corner_head("bias diodes", corner)
    control = [".control", "op"]
    for index, (width, fingers, length) in enumerate(units):
        for diode in diodes:
            prefix = f"c{index}d{number(diode)}"
            lines += bias(prefix, width, fingers, length, diode)
            control.append(f'echo "bias c{index} {number(diode)} vc $&v(vc{prefix})"')
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


def parse_bias(text, where):
    found = {}
    for number_, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0] != "bias":
            continue
        try:
            if len(words) != 5 or words[3] != "vc":
                raise ValueError
            found[(words[1], float(words[2]))] = float(words[4])
        except ValueError:
            raise StudyError(f"{where}:{number_}: can't be read, '{line[:60]}'")
    if not found:
        raise StudyError(f"{where}: holds no bias line")
    return found


# Every candidate's group under an ideal VC over the grid, and at each diode's VC, at one corner
def window_deck(corner, units, biases=None):
    lines = corner_head("X's window", corner)
    prefixes = []
    for index, (width, fingers, length) in enumerate(units):
        prefixes.append(f"c{index}")
        lines.append(f"VVC{index} vset{index} 0 1.0")
        lines += group(f"c{index}", width, fingers, length, "vdd", vc=f"vset{index}")
    control = [".control"]
    for vc in VC_GRID:
        control += [f"alter vvc{index} dc = {vc:g}" for index in range(len(units))]
        control += readings(f"vc{vc:g}", prefixes)
    for diode in (DIODES if biases else ()):
        control += [f"alter vvc{index} dc = {biases[(f'c{index}', float(diode))]:.6f}" for index in range(len(units))]
        control += readings(f"d{number(diode)}", prefixes)
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


# Readings of a window or diode run: {(tag, prefix): figures}
def parse_readings(text, where):
    found = {}
    for number_, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0] not in ("at", "low", "spread"):
            continue
        place = f"{where}:{number_}"
        if len(words) < 4:
            raise StudyError(f"{place}: can't be read, '{line[:60]}'")
        key = (words[1], words[2])
        entry = found.setdefault(key, {})
        if words[0] == "at":
            values = fields_of(" ".join(words[3:]), ("x", "vc", "i", "gm", "id", "vdsat"), place)
            entry.update(x=values["x"], vc=values["vc"], current=values["i"], gm_i=values["gm"] / values["id"],
                         vdsat=values["vdsat"])
        elif words[0] == "low":
            values = fields_of(" ".join(words[3:]), ("x", "cs", "cvdsat"), place)
            entry["margin"] = values["cs"] - values["x"] - values["cvdsat"] - HEADROOM
            entry["switch"] = 0.7 - values["cs"]
        else:
            try:
                entry["spread"] = float(words[3])
            except ValueError:
                raise StudyError(f"{place}: can't be read, '{line[:60]}'")
    for key, entry in found.items():
        missing = {"x", "margin", "spread"} - set(entry)
        if missing:
            raise StudyError(f"{where}: {key[1]} at {key[0]} has no {sorted(missing)[0]} reading")
        if not entry["current"] > 0:
            raise StudyError(f"{where}: {key[1]} at {key[0]} carries no current")
        entry["dfs"] = entry["spread"] / (entry["current"] / UNITS)
    if not found:
        raise StudyError(f"{where}: holds no reading")
    return found


def crossing(x0, y0, x1, y1, level):
    if y1 == y0:
        return x0
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# Lower edge of X's window at one corner: the X from which compliance stays at half its row
#
# points are (X, dfs) over the VC grid. Walking down from the least spread, the
# edge is where dfs reaches half the row, read between the two points around it.
def lower_edge(points):
    points = sorted(points)
    if not points:
        raise StudyError("no point to place the window's lower edge")
    best = min(range(len(points)), key=lambda index: points[index][1])
    half = COMPLIANCE_ROW / 2
    if points[best][1] > half:
        raise StudyError(f"compliance never comes under {half:g} LSB on the grid")
    for index in range(best, 0, -1):
        if points[index - 1][1] > half:
            return crossing(points[index - 1][0], points[index - 1][1], points[index][0], points[index][1], half)
    raise StudyError(f"compliance stays under {half:g} LSB down to the grid's lowest X, {points[0][0]:.3f} V")


# Upper edge at ss_hot: the X up to which the cascode keeps VDSAT + 50 mV at OUTP 0.7 V
def upper_edge(points):
    points = sorted(points)
    if not points or points[0][1] < 0:
        raise StudyError("the cascode lacks its headroom already at the grid's lowest X")
    for index in range(1, len(points)):
        if points[index][1] < 0:
            return crossing(points[index - 1][0], points[index - 1][1], points[index][0], points[index][1], 0.0)
    raise StudyError(f"the cascode keeps its headroom up to the grid's highest X, {points[-1][0]:.3f} V")


# Window of one candidate from its window runs at the three corners
def window_of(runs, prefix):
    low = {}
    for corner, found in runs.items():
        points = [(entry["x"], entry["dfs"]) for (tag, p), entry in found.items() if p == prefix and tag.startswith("vc")]
        try:
            low[corner] = lower_edge(points)
        except StudyError as error:
            raise StudyError(f"{prefix} at {corner}: {error}")
    points = [(entry["x"], entry["margin"]) for (tag, p), entry in runs["ss_hot"].items() if p == prefix and tag.startswith("vc")]
    try:
        high = upper_edge(points)
    except StudyError as error:
        raise StudyError(f"{prefix} at ss_hot: {error}")
    return {"low": low, "high": high}


# A diode keeps X inside the window where X lies over each corner's lower edge and
# under the upper edge at ss_hot
def inside(window, xs):
    return all(xs[corner] >= window["low"][corner] for corner in CORNERS) and xs["ss_hot"] <= window["high"]


# The admitted diode with the least worst-corner compliance, the shorter on a tie
def choose_diode(window, diodes):
    admitted = [(max(entry["dfs"].values()), length, entry) for length, entry in diodes.items()
                if inside(window, entry["x"])]
    if not admitted:
        return None
    admitted.sort(key=lambda item: (item[0], item[1]))
    return admitted[0][1]


# Least area among admitted candidates, the first named on a tie
def least_area(candidates):
    admitted = [item for item in candidates if item["admitted"]]
    if not admitted:
        raise StudyError("no candidate is admitted")
    best = admitted[0]
    for item in admitted[1:]:
        if item["area"] < best["area"] - 1e-9:
            best = item
    return best


# Boxes that the areas script printed: matrix lines and steering cell lines
def parse_boxes(text, where):
    matrices = {}
    cells = {}
    for number_, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0] not in ("matrix", "steer"):
            continue
        place = f"{where}:{number_}"
        try:
            if words[0] == "matrix" and len(words) == 7 and words[4] == "box":
                matrices[(float(words[1]), int(words[2]), float(words[3]))] = (float(words[5]), float(words[6]))
            elif words[0] == "steer" and len(words) == 6 and words[3] == "box":
                cells[words[1]] = (float(words[4]), float(words[5]), int(words[2]))
            else:
                raise ValueError
        except ValueError:
            raise StudyError(f"{place}: can't be read, '{line[:60]}'")
    if not matrices or not cells:
        raise StudyError(f"{where}: holds no matrix or no steering cell box")
    return matrices, cells


# The steering row's box: its cells side by side
def row_box(cells):
    width = sum(w * count for w, h, count in cells.values())
    height = max(h for w, h, count in cells.values())
    return width, height


# dac8_array's box: the steering row along the matrix's top edge
def array_box(matrix, row):
    return max(matrix[0], row[0]), matrix[1] + row[1]


# Confirmation: 500 copies of the unit as its netlist view writes it, and 500 with every finger on its own
def confirm_deck(width, fingers, length, gate, drain, units=CONFIRM_UNITS, seed=CONFIRM_SEED):
    lines = [f"* Unit sizing: confirmation of {unit_name(width, fingers, length)}, section tt_mm", f".option seed={seed}",
             library("tt_mm"), ".option gmin=1e-15", f"VG g 0 {gate:.6f}", f"VX x 0 {drain:.6f}"]
    saves = []
    for index in range(units):
        lines += [f"VA{index} x da{index} 0",
                  f"XA{index} da{index} g 0 0 {NFET} L={number(length)} W={number(width)} nf=1 mult={fingers} m={fingers}"]
        saves.append(f"i(va{index})")
    for index in range(units):
        lines.append(f"VB{index} x db{index} 0")
        for finger in range(fingers):
            lines.append(f"XB{index}_{finger} db{index} g 0 0 {NFET} L={number(length)} W={number(width)} nf=1 mult=1 m=1")
        saves.append(f"i(vb{index})")
    lines.append(".save " + saves[0])
    for start in range(1, len(saves), 8):
        lines.append("+ " + " ".join(saves[start:start + 8]))
    lines += [".control", "op", "set filetype=binary", "write result.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def confirm_sigma(names, values, units=CONFIRM_UNITS):
    result = {}
    for label, prefix in (("view", "va"), ("fingers", "vb")):
        currents = []
        for index in range(units):
            try:
                currents.append(values[0, names.index(f"i({prefix}{index})")])
            except ValueError:
                raise StudyError(f"the confirmation run has no current of {prefix}{index}")
        currents = np.array(currents)
        if not np.all(currents > 0):
            raise StudyError("a unit of the confirmation run carries no current")
        result[label] = (float(np.std(currents, ddof=1) / np.mean(currents)), float(np.mean(currents)))
    return result


# Results of the sizing as text, one line a record, and back
#
# A candidate line gives every figure of one candidate with its chosen diode, a
# steer line one steering cell's box, the chosen line the unit and the array's
# box, and the confirm line the Monte Carlo of the chosen unit.
def candidates_text(result, when):
    lines = [
        f"# Written by study/study.py size on {when} from make unit, do not edit",
        f"target sigma_pct {result['target'] * 100:.4f} yield_pct {result['yield'] * 100:g}",
    ]
    for item in result["candidates"]:
        fields = [f"w {number(item['width'])}", f"fingers {item['fingers']}", f"l {number(item['length'])}",
                  f"sigma_pct {item['sigma'] * 100:.4f}"]
        fields += [f"low_{corner} {item['window']['low'][corner]:.4f}" for corner in CORNERS]
        fields.append(f"high {item['window']['high']:.4f}")
        fields.append(f"diode {number(item['diode'])}")
        reading = item["diodes"][item["diode"]]
        for key in ("x", "dfs", "gm_i", "vdsat"):
            fields += [f"{key}_{corner} {reading[key][corner]:.4f}" for corner in CORNERS]
        fields += [f"admitted {int(item['admitted'])}", f"matrix_w {item['matrix'][0]:.3f}",
                   f"matrix_h {item['matrix'][1]:.3f}"]
        lines.append("candidate " + " ".join(fields))
    for name, (width, height, count) in result["cells"].items():
        lines.append(f"steer {name} count {count} w {width:.3f} h {height:.3f}")
    choice = result["choice"]
    lines.append(f"chosen w {number(choice['width'])} fingers {choice['fingers']} l {number(choice['length'])} "
                 f"vg {choice['vg']:.6f} array_w {result['array'][0]:.3f} array_h {result['array'][1]:.3f}")
    confirm = result["confirm"]
    lines.append(f"confirm units {CONFIRM_UNITS} seed {CONFIRM_SEED} view_pct {confirm['view'][0] * 100:.4f} "
                 f"fingers_pct {confirm['fingers'][0] * 100:.4f} mean_ua {confirm['view'][1] * 1e6:.5f}")
    lines.append("end")
    return "\n".join(lines) + "\n"


CANDIDATE_KEYS = ("w", "fingers", "l", "sigma_pct", "high", "diode", "admitted", "matrix_w", "matrix_h") + tuple(
    f"{key}_{corner}" for key in ("low", "x", "dfs", "gm_i", "vdsat") for corner in CORNERS)


def pairs_of(words, where):
    if len(words) % 2:
        raise StudyError(f"{where}: can't be read, '{' '.join(words)[:60]}'")
    return dict(zip(words[0::2], words[1::2]))


def read_candidates(path):
    text = read_text(path)
    result = {"candidates": [], "cells": {}}
    ended = False
    for number_, line in enumerate(text.split("\n"), 1):
        words = line.split()
        where = f"{path}:{number_}"
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise StudyError(f"{where}: a line after the end line")
        if words == ["end"]:
            ended = True
            continue
        fields = pairs_of(words[1:], where) if words[0] != "steer" else pairs_of(words[2:], where)
        try:
            if words[0] == "target":
                result["target"] = float(fields["sigma_pct"]) / 100
                result["yield"] = float(fields["yield_pct"]) / 100
            elif words[0] == "candidate":
                missing = [key for key in CANDIDATE_KEYS if key not in fields]
                if missing:
                    raise KeyError(missing[0])
                item = {key: float(value) for key, value in fields.items()}
                item["fingers"] = int(fields["fingers"])
                item["admitted"] = {"1": True, "0": False}[fields["admitted"]]
                result["candidates"].append(item)
            elif words[0] == "steer":
                result["cells"][words[1]] = (float(fields["w"]), float(fields["h"]), int(fields["count"]))
            elif words[0] == "chosen":
                result["chosen"] = {"w": float(fields["w"]), "fingers": int(fields["fingers"]), "l": float(fields["l"]),
                                    "vg": float(fields["vg"]), "array_w": float(fields["array_w"]),
                                    "array_h": float(fields["array_h"])}
            elif words[0] == "confirm":
                result["confirm"] = {key: float(value) for key, value in fields.items()}
                if "view_pct" not in fields or "fingers_pct" not in fields:
                    raise KeyError("view_pct")
            else:
                raise KeyError(words[0])
        except (KeyError, ValueError):
            raise StudyError(f"{where}: can't be read, '{line[:60]}'")
    if not ended:
        raise StudyError(f"{path}: has no end line")
    for key in ("target", "chosen", "confirm"):
        if key not in result:
            raise StudyError(f"{path}: has no {key} line")
    if not result["candidates"] or not result["cells"]:
        raise StudyError(f"{path}: has no candidate or no steering cell")
    chosen = [item for item in result["candidates"] if (item["w"], item["fingers"], item["l"]) ==
              (result["chosen"]["w"], result["chosen"]["fingers"], result["chosen"]["l"])]
    if len(chosen) != 1:
        raise StudyError(f"{path}: the chosen unit is not one of its candidates")
    result["choice"] = chosen[0]
    return result


# The unit file that the dac8 build reads
def unit_tcl(found, when):
    item = found["choice"]
    chosen = found["chosen"]
    window = " ".join(f"{corner} {item[f'low_{corner}']:.4f}" for corner in CORNERS)
    xs = " ".join(f"{corner} {item[f'x_{corner}']:.4f}" for corner in CORNERS)
    lines = [
        f"# Written by study/study.py size on {when} from make unit, do not edit",
        "# The dac8 unit source that the mismatch study chose: the admitted candidate of least matrix area",
        "# that reaches the yield link's sigma(I)/I with the gradient (doc/study.md, Unit source). unit is",
        "# the array generator's -unit, W the total over its fingers. x_window gives X's lower edge at each",
        "# corner and its upper edge (high) at ss_hot, in V. x is X with the bias diode at each corner.",
        "# diode is the bias diode as its pair draws it, halves in parallel, each of width w at length l.",
        "set unit_size [dict create \\",
        f"    unit {{w {number(round(item['w'] * item['fingers'], 6))} l {number(item['l'])} nf {item['fingers']}}} \\",
        f"    finger_w {number(item['w'])} \\",
        f"    sigma_pct {item['sigma_pct']:.4f} \\",
        f"    target_pct {found['target'] * 100:.4f} \\",
        f"    yield_pct {found['yield'] * 100:g} \\",
        f"    x_window {{{window} high {item['high']:.4f}}} \\",
        f"    diode {{w {number(DIODE_WIDTH)} l {number(item['diode'])} halves {DIODE_HALVES}}} \\",
        f"    mirror {{w {number(MIRROR[0])} l {number(MIRROR[1])}}} \\",
        f"    x {{{xs}}} \\",
        f"    gm_i_ss_hot {item['gm_i_ss_hot']:.4f} \\",
        f"    confirm_pct {found['confirm']['view_pct']:.4f} \\",
        f"    matrix_um {{{item['matrix_w']:.3f} {item['matrix_h']:.3f}}} \\",
        f"    array_um {{{chosen['array_w']:.3f} {chosen['array_h']:.3f}}} \\",
        "]",
    ]
    return "\n".join(lines) + "\n"


def read_target(path):
    text = read_text(path)
    match = re.search(r"^target sigma_pct (\S+) yield_pct (\S+)", text, re.MULTILINE)
    try:
        value = float(match.group(1)) / 100
    except (AttributeError, ValueError):
        raise StudyError(f"{path}: has no target line that can be read")
    if not 0 < value < 0.2:
        raise StudyError(f"{path}: a target of {value * 100:g} % is not a sigma(I)/I")
    return value


# Run one deck in a folder of its own and return what it printed
def run(folder, text):
    mismatch.run_ngspice(folder, text)
    return read_text(os.path.join(folder, "out.txt"))


# The whole sizing: L of each candidate, X's window, the diode, the boxes and the confirmation
def size(folder, target, yield_value, jobs=2, say=print):
    from concurrent.futures import ThreadPoolExecutor

    table = parse_gm(run(os.path.join(folder, "gm"), gm_deck()), "the gm/I run")
    units = [(width, fingers, length_for(width, fingers, table, target)) for width, fingers in CANDIDATES]
    say(f"study: candidates for sigma(I)/I of {target * 100:.4f} %: "
        + ", ".join(f"{fingers} fingers of W {number(width)} um at L {number(length)} um" for width, fingers, length in units))

    def deck(item):
        kind, corner, biases = item
        if kind == "bias":
            return corner, parse_bias(run(os.path.join(folder, f"bias_{corner}"), bias_deck(corner, units)), f"bias {corner}")
        text = run(os.path.join(folder, f"window_{corner}"), window_deck(corner, units, biases))
        return corner, parse_readings(text, f"window {corner}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        biases = dict(pool.map(deck, [("bias", corner, None) for corner in CORNERS]))
        runs = dict(pool.map(deck, [("window", corner, biases[corner]) for corner in CORNERS]))
    matrices, cells = areas(os.path.join(folder, "areas"), units)
    row = row_box(cells)
    candidates = []
    for index, (width, fingers, length) in enumerate(units):
        prefix = f"c{index}"
        window = window_of(runs, prefix)
        diodes = {}
        for diode in DIODES:
            entry = {corner: runs[corner][(f"d{number(diode)}", prefix)] for corner in CORNERS}
            diodes[diode] = {key: {corner: entry[corner][key] for corner in CORNERS} for key in ("x", "dfs", "gm_i", "vdsat")}
        chosen = choose_diode(window, diodes)
        admitted = chosen is not None
        if chosen is None:
            chosen = min(DIODES, key=lambda diode: (max(diodes[diode]["dfs"].values()), diode))
        matrix = matrices[(width, fingers, length)]
        candidates.append({
            "width": width, "fingers": fingers, "length": length, "window": window, "diodes": diodes, "diode": chosen,
            "admitted": admitted, "matrix": matrix, "area": matrix[0] * matrix[1],
            "sigma": sigma_unit(width, fingers, length, table[(width, fingers, length)]["gm_i"]),
            "vg": table[(width, fingers, length)]["vg"],
        })
    choice = least_area(candidates)
    array = array_box(choice["matrix"], row)
    confirm = confirmation(os.path.join(folder, "confirm"), choice["width"], choice["fingers"], choice["length"],
                           choice["vg"], choice["diodes"][choice["diode"]]["x"]["tt"])
    return {"target": target, "yield": yield_value, "candidates": candidates, "cells": cells, "choice": choice,
            "array": array, "confirm": confirm}


# Build the matrices and the steering cells in Magic and read their boxes
def areas(folder, units):
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "areas.tcl")
    arguments = []
    for width, fingers, length in units:
        arguments += [number(width), number(length), str(fingers)]
    try:
        found = subprocess.run(["tclsh", script, folder] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("tclsh is not on PATH")
    if found.returncode != 0:
        raise StudyError(found.stderr.strip().split("\n")[-1] if found.stderr.strip() else "the areas script failed")
    return parse_boxes(found.stdout, "the areas script")


# The confirmation run at the gate voltage of 1 uA and X at tt, both as the results file gives them
def confirmation(folder, width, fingers, length, gate, drain):
    raw = mismatch.run_ngspice(folder, confirm_deck(width, fingers, length, round(gate, 6), round(drain, 4)))
    names, values = mismatch.read_raw(raw)
    return confirm_sigma(names, values)


def unit_words(total, fingers, length):
    return f"W {number(total)} um over {fingers} fingers, L {number(length)} um"


# The chosen unit of the results file, refusing any other
#
# total is W over every finger, as the unit file gives it. Only the chosen unit
# has its gate voltage of 1 uA in the file, so another unit can't be confirmed.
def chosen_unit(found, where, total, fingers, length):
    chosen = found["chosen"]
    same = (fingers == chosen["fingers"]
            and abs(total - chosen["w"] * chosen["fingers"]) <= UNIT_MATCH
            and abs(total / fingers - chosen["w"]) <= UNIT_MATCH
            and abs(length - chosen["l"]) <= UNIT_MATCH)
    if not same:
        raise StudyError(f"unit {unit_words(total, fingers, length)} is not the chosen unit of {where} "
                         f"({unit_words(round(chosen['w'] * chosen['fingers'], 6), chosen['fingers'], chosen['l'])}), "
                         "whose gate voltage the run needs")
    return found["choice"]


# The chosen unit's group under the real bias with its diode, at one corner
def chosen_deck(corner, width, fingers, length, diode):
    lines = corner_head("the chosen unit with its diode", corner)
    lines += bias("b", width, fingers, length, diode)
    lines += group("k", width, fingers, length, "vdd", vc="vcb")
    control = [".control"] + readings("chosen", ["k"])
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


# Markdown of the candidates, the steering row and the choice
def unit_doc(found):
    corners = "/".join(CORNERS)
    lines = [
        f"| Unit | L (um) | sigma(I)/I (%) | gm/I {corners} (/V) | VDSAT {corners} (V) | X's lower edge {corners} (V) "
        f"| X's upper edge at ss_hot (V) | Diode L (um) | X {corners} (V) | Compliance {corners} (LSB) | Admitted "
        "| Matrix (um) | Matrix area (um^2) |",
        "|---" * 13 + "|",
    ]
    for item in found["candidates"]:
        def three(key, form):
            return " / ".join(format(item[f"{key}_{corner}"], form) for corner in CORNERS)
        lines.append(
            f"| {item['fingers']} x {number(item['w'])} um | {number(item['l'])} | {item['sigma_pct']:.3f} "
            f"| {three('gm_i', '.2f')} | {three('vdsat', '.3f')} | {three('low', '.3f')} | {item['high']:.3f} "
            f"| {number(item['diode'])} | {three('x', '.3f')} | {three('dfs', '.3f')} | {'yes' if item['admitted'] else 'no'} "
            f"| {item['matrix_w']:.2f} x {item['matrix_h']:.3f} | {item['matrix_w'] * item['matrix_h']:,.0f} |")
    lines += ["", "| Steering cell | Count | Box (um) |", "|---|---|---|"]
    for name, (width, height, count) in found["cells"].items():
        lines.append(f"| {name} | {count} | {width:.3f} x {height:.3f} |")
    row = row_box(found["cells"])
    chosen = found["chosen"]
    item = found["choice"]
    confirm = found["confirm"]
    lines += [
        "",
        f"The steering row, its cells side by side, is {row[0]:.2f} x {row[1]:.2f} um ({row[0] * row[1]:,.0f} um^2).",
        f"The chosen unit is {item['fingers']} fingers of W {number(item['w'])} um at L {number(item['l'])} um, with a "
        f"diode of {DIODE_HALVES} halves of W {number(DIODE_WIDTH)} um at L {number(item['diode'])} um in parallel. "
        f"Its matrix with the steering row along its top edge takes a box of "
        f"{chosen['array_w']:.2f} x {chosen['array_h']:.2f} um, "
        f"{chosen['array_w'] * chosen['array_h']:,.0f} um^2 against the area row's {AREA_ROW:,.0f} um^2.",
        f"The confirmation run of {CONFIRM_UNITS:g} copies (seed {CONFIRM_SEED}) gave sigma(I)/I of "
        f"{confirm['view_pct']:.3f} % for the netlist view's line and {confirm['fingers_pct']:.3f} % with every finger "
        f"on its own, at a mean of {confirm['mean_ua']:.4f} uA, against the target of {found['target'] * 100:.3f} % "
        f"(limit {CONFIRM_LIMIT * 100:g} %).",
    ]
    return "\n".join(lines)


# Confirmation within its limit of the target, both ways
def confirm_holds(found):
    return [label for label in ("view_pct", "fingers_pct")
            if abs(found["confirm"][label] / 100 / found["target"] - 1) > CONFIRM_LIMIT]
