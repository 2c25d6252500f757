# Hand checks of the IR-drop check: one grid strap's resistance and the unit's gm/I

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks"))
import irdrop  # noqa: E402
import node_cap  # noqa: E402

# Metal2 at ss_hot by hand, from the kit's resistor model of generic metal2: the
# high corner's sheet of 0.124 + 0.019 Ohm, the temperature terms 3.161e-3 and
# -7.272e-7 from 30 C, and a line narrowed by 0.0125 + 0.0195 um on each side
# (sw_m2_dw and m2_dw, both negative in the kit).
M2_SHEET = 0.124 + 0.019
M2_TC1 = 3.161e-3
M2_TC2 = -7.272e-7
M2_TREF = 30.0
M2_DW_UM = 0.0125 + 0.0195
HOT = 125.0

# The check scales by the largest ratio of its layers at a 0.4 um line, so a wider
# metal2 line reads above the kit's figure, never below it.
STRAP_BAND = (1.0, 1.35)
GM_BAND = (0.98, 1.02)
STEP_V = 0.005


def within(ratio, band):
    return band[0] <= ratio <= band[1]


def say(text):
    print(f"irdrop-hand: {text}", flush=True)


def figures(folder):
    found = {}
    for line in irdrop.read_text(os.path.join(folder, "irdrop.txt")).splitlines():
        name, _, value = line.partition(" ")
        found[name] = value
    for name in ("factor", "finger", "w", "l", "vgs", "vds", "gm_id"):
        if name not in found:
            raise irdrop.IrDropError(f"{folder}/irdrop.txt gives no {name}")
    return found


# Rects, labels and uses of a .mag file, as the node-capacitance check reads them
def read_layout(path):
    try:
        return node_cap.read_mag(path)
    except node_cap.NodeCapError as problem:
        raise irdrop.IrDropError(str(problem))


# Rectangles of one layer of a layout, in um
def rects_um(layout, layer):
    return [tuple(value * node_cap.UNIT_UM for value in rect) for rect in layout["layers"].get(layer, [])]


# The widest metal2 strap of the matrix, as its x centre, width and drawn span in y
def widest_strap(mag):
    rects = rects_um(read_layout(mag), "metal2")
    if not rects:
        raise irdrop.IrDropError(f"{mag} holds no metal2")
    columns = {}
    for x1, y1, x2, y2 in rects:
        columns.setdefault((x1, x2), []).append((y1, y2))
    tall = {key: spans for key, spans in columns.items()
            if max(span[1] for span in spans) - min(span[0] for span in spans) > 10}
    if not tall:
        raise irdrop.IrDropError(f"{mag} holds no metal2 strap")
    x1, x2 = max(tall, key=lambda key: (round(key[1] - key[0], 3), -key[0]))
    spans = tall[(x1, x2)]
    return (x1 + x2) / 2, x2 - x1, min(span[0] for span in spans), max(span[1] for span in spans)


# Resistance of the chain of resistors along one strap, with its end nodes' places
#
# The strap's own resistors join each node to the nearest node above it. The vias
# join nodes at one place, and the metal4 joins the strap's two ends in one step, so
# the longest walk from node to nearest node above is the strap.
def strap_chain(netlist, positions, x, low, high):
    devices, resistors = irdrop.parse_netlist(irdrop.read_text(netlist), netlist)
    return chain_of(resistors, positions, x, low, high)


def chain_of(resistors, positions, x, low, high):
    place = {name: where[1] for name, where in positions.items()
             if irdrop.net(name) == irdrop.SUPPLY and abs(where[0] - x) < 0.01 and low <= where[1] <= high}
    above = {}
    for name, a, b, value in resistors:
        if a not in place or b not in place or place[a] == place[b]:
            continue
        lower, upper = (a, b) if place[a] < place[b] else (b, a)
        if lower not in above or place[upper] < place[above[lower][0]]:
            above[lower] = (upper, value)
    best = []
    for start in above:
        walk = [start]
        total = 0.0
        while walk[-1] in above:
            upper, value = above[walk[-1]]
            walk.append(upper)
            total += value
        if len(walk) > len(best):
            best, resistance = walk, total
    if len(best) < 3:
        raise irdrop.IrDropError(f"the extraction has no chain of resistors on the strap at x {x:.3f} um")
    return resistance, place[best[0]], place[best[-1]]


def strap_check(folder, mag):
    x, width, low, high = widest_strap(mag)
    total, y1, y2 = strap_chain(os.path.join(folder, "op", "scaled.spice"),
                                irdrop.node_positions(irdrop.read_text(os.path.join(folder, "dac8_ports.res.ext"))),
                                x, low, high)
    warm = 1 + M2_TC1 * (HOT - M2_TREF) + M2_TC2 * (HOT - M2_TREF) ** 2
    sheet = M2_SHEET * warm * width / (width - 2 * M2_DW_UM)
    hand = sheet * (y2 - y1) / width
    ratio = total / hand
    say(f"metal2 strap at x {x:.3f} um, {width:.2f} um wide, {y2 - y1:.3f} um between its end nodes")
    say(f"extracted and scaled {total:.4f} Ohm, by hand {hand:.4f} Ohm ({sheet:.4f} Ohm a square at {irdrop.CORNER}),"
        f" ratio {ratio:.3f} (band {STRAP_BAND[0]} to {STRAP_BAND[1]})")
    return within(ratio, STRAP_BAND)


# gm/I of the worst finger against the slope of ln I between two gate voltages
def gm_check(folder):
    found = figures(folder)
    entry = irdrop.corner()
    vgs, vds = float(found["vgs"]), float(found["vds"])
    lines = [f"* slope of ln I of one unit finger at {irdrop.CORNER}, written by tests/irdrop_hand.py",
             f".lib {irdrop.MODELS} {entry['process']}", f".temp {entry['temp']}",
             f"Vd d 0 {vds}", "Vg g 0 0",
             f"X1 d g 0 0 {irdrop.UNIT_MODEL} w={found['w']} l={found['l']}", ".control"]
    for index, gate in enumerate((vgs - STEP_V / 2, vgs + STEP_V / 2)):
        lines += [f"alter vg dc = {gate!r}", "op", f"let current{index} = -i(vd)",
                  f"echo \"current{index} = $&current{index}\""]
    lines += [".endc", ".end", ""]
    output = irdrop.run_ngspice(os.path.join(folder, "gm_hand"), "\n".join(lines))
    currents = []
    for index in range(2):
        values = re.findall(rf"^current{index} = ({irdrop.NUMBER})\s*$", output, re.M)
        if len(values) != 1 or float(values[0]) <= 0:
            raise irdrop.IrDropError(f"the gm/I deck printed no current {index}")
        currents.append(float(values[0]))
    slope = math.log(currents[1] / currents[0]) / STEP_V
    ratio = float(found["gm_id"]) / slope
    say(f"finger {found['finger']}: gm/I {float(found['gm_id']):.4f} /V from the operating point, slope of ln I"
        f" {slope:.4f} /V over {STEP_V * 1e3:.0f} mV at VGS {vgs:.4f} V, ratio {ratio:.4f}"
        f" (band {GM_BAND[0]} to {GM_BAND[1]})")
    return within(ratio, GM_BAND)


def main(arguments):
    if len(arguments) != 2:
        say("usage: irdrop_hand.py IRDROP_FOLDER MATRIX_MAG")
        return 2
    folder, mag = arguments
    try:
        results = [strap_check(folder, mag), gm_check(folder)]
    except irdrop.IrDropError as problem:
        say(str(problem))
        return 2
    if all(results):
        say("PASS")
        return 0
    say("FAIL, a figure lies outside its band")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
