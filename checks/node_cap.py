# Wiring capacitance of the dac8 group nodes

import argparse
import collections
import os
import re
import sys

import numpy as np

GROUPS = [f"d{index}" for index in range(1, 20)]
X_NODES = [f"x_{group}" for group in GROUPS] + ["x_ref"]
MOVING_NODES = [f"xsteer_{group}_cs" for group in GROUPS]

# Every term that the hand estimate leaves out adds capacitance in extraction: overlaps
# onto lower metal of other nets, at 2.8 to 7 times the area term to substrate, the X
# nets' own metal1 and local interconnect, and the part of a shielded edge's fringe that
# Magic keeps. Extraction should therefore read at or a little above the estimate. The
# lower edge allows for the estimate's own counting of ends and corners, the upper edge
# for the terms left out, and a factor of two either way falls outside.
BAND = (0.8, 1.5)

# Magic's layers of each plane, a via being metal on both planes that it joins
PLANES = {"metal2": ("metal2", "via1", "via2"), "metal3": ("metal3", "via2")}

# internal unit at magscale 1 2, in um
UNIT_UM = 0.005

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")
TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.tech")


class NodeCapError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise NodeCapError(f"{path} does not exist")
    with open(path) as handle:
        return handle.read()


# Capacitors of a netlist as (node, node, farads)
def capacitors(text, path="netlist"):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        match = NUMBER.match(fields[3]) if len(fields) == 4 else None
        if not match or match.group(2).lower() not in SCALES:
            raise NodeCapError(f"{path}:{number}: can't read the capacitor line '{line.strip()}'")
        value = float(match.group(1)) * SCALES[match.group(2).lower()]
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


# Capacitance in F from each node to every other net
#
# A capacitor between two of the nodes counts once for each of them, and one with
# both ends on the same node not at all.
def wiring(found, nodes, path="netlist"):
    totals = {node.lower(): 0.0 for node in nodes}
    touched = set()
    for first, second, value in found:
        if first == second:
            continue
        for node in (first, second):
            if node in totals:
                totals[node] += value
                touched.add(node)
    for node in totals:
        if node not in touched:
            raise NodeCapError(f"{path} has no capacitor on {node}")
    return totals


# Rects by layer, labels and uses of a .mag file
def read_mag(path):
    text = read_text(path)
    if not re.search(r"^magscale 1 2$", text, re.M):
        raise NodeCapError(f"{path} is not drawn at magscale 1 2")
    layers = collections.defaultdict(list)
    labels = []
    uses = []
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "<<":
            section = fields[1]
        elif fields[0] == "rect":
            layers[section].append(tuple(int(value) for value in fields[1:5]))
        elif fields[0] in ("rlabel", "flabel"):
            labels.append((fields[1], tuple(int(value) for value in fields[2:6]), fields[-1]))
        elif fields[0] == "use":
            uses.append([fields[1], (1, 0, 0, 0, 1, 0)])
        elif fields[0] == "transform":
            uses[-1][1] = tuple(int(value) for value in fields[1:7])
        elif fields[0] == "array":
            raise NodeCapError(f"{path}: arrayed uses are not read")
    return {"layers": layers, "labels": labels, "uses": uses}


def place(rect, transform):
    a, b, c, d, e, f = transform
    x1, y1, x2, y2 = rect
    xs = (a * x1 + b * y1 + c, a * x2 + b * y2 + c)
    ys = (d * x1 + e * y1 + f, d * x2 + e * y2 + f)
    return (min(xs), min(ys), max(xs), max(ys))


# Rects and labels of a cell and its subcells, in the top cell's frame
def flatten(folder, cell, transform=(1, 0, 0, 0, 1, 0), shapes=None, labels=None, cache=None):
    shapes = collections.defaultdict(list) if shapes is None else shapes
    labels = [] if labels is None else labels
    cache = {} if cache is None else cache
    if cell not in cache:
        cache[cell] = read_mag(os.path.join(folder, cell + ".mag"))
    drawn = cache[cell]
    for layer, rects in drawn["layers"].items():
        shapes[layer].extend(place(rect, transform) for rect in rects)
    for layer, rect, name in drawn["labels"]:
        labels.append((cell, layer, place(rect, transform), name))

    # compose each use's transform with this cell's
    a, b, c, d, e, f = transform
    for child, (ca, cb, cc, cd, ce, cf) in drawn["uses"]:
        joined = (a * ca + b * cd, a * cb + b * ce, a * cc + b * cf + c,
                  d * ca + e * cd, d * cb + e * ce, d * cc + e * cf + f)
        flatten(folder, child, joined, shapes, labels, cache)
    return shapes, labels


# One plane on a grid cut at every rect edge, each cell holding its piece's number
class Plane:
    def __init__(self, name, rects):
        self.name = name
        rects = np.array(rects, dtype=np.int64).reshape(-1, 4)

        # cut the plane at every edge, with an empty cell all round
        xs = np.unique(rects[:, [0, 2]])
        ys = np.unique(rects[:, [1, 3]])
        self.xs = np.concatenate([[xs[0] - 1], xs, [xs[-1] + 1]])
        self.ys = np.concatenate([[ys[0] - 1], ys, [ys[-1] + 1]])
        self.dx = np.diff(self.xs) * UNIT_UM
        self.dy = np.diff(self.ys) * UNIT_UM

        # fill the cells and number the pieces
        filled = np.zeros((len(self.ys) - 1, len(self.xs) - 1), dtype=bool)
        for x1, y1, x2, y2 in rects:
            filled[np.searchsorted(self.ys, y1):np.searchsorted(self.ys, y2),
                   np.searchsorted(self.xs, x1):np.searchsorted(self.xs, x2)] = True
        self.pieces = connect(filled)

    def piece_at(self, x, y):
        column = np.searchsorted(self.xs, x, side="right") - 1
        row = np.searchsorted(self.ys, y, side="right") - 1
        if 0 <= row < self.pieces.shape[0] and 0 <= column < self.pieces.shape[1]:
            return int(self.pieces[row, column])
        return 0


# Number the pieces of cells that touch along an edge, 0 where empty
def connect(filled):
    parent = [0]

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    # join each row's runs to the runs that they touch in the row below
    pieces = np.zeros(filled.shape, dtype=np.int64)
    for row in range(filled.shape[0]):
        steps = np.flatnonzero(np.diff(np.concatenate([[0], filled[row].astype(np.int8), [0]])))
        for start, end in zip(steps[0::2], steps[1::2]):
            run = len(parent)
            parent.append(run)
            pieces[row, start:end] = run
            if row:
                for below in np.unique(pieces[row - 1, start:end]):
                    if below:
                        low, high = sorted((root(int(below)), root(run)))
                        parent[high] = low
    roots = np.array([root(item) for item in range(len(parent))])
    return roots[pieces]


# Net name of each (plane, piece)
def name_nets(planes, shapes, seeds):
    parent = {}

    def root(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    # join the planes through every via2
    for x1, y1, x2, y2 in shapes.get("via2", []):
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        low = ("metal2", planes["metal2"].piece_at(x, y))
        high = ("metal3", planes["metal3"].piece_at(x, y))
        parent[root(high)] = root(low)

    # name the joined pieces from the labels
    names = {}
    for seed_planes, (x, y), net in seeds:
        for plane in seed_planes:
            piece = planes[plane].piece_at(x, y) if plane in planes else 0
            if piece:
                names.setdefault(root((plane, piece)), set()).add(net)
    nets = {}
    for plane, grid in planes.items():
        for piece in np.unique(grid.pieces):
            if not piece:
                continue
            found = names.get(root((plane, int(piece))), set())
            if len(found) > 1:
                raise NodeCapError(f"the nets {', '.join(sorted(found))} are drawn joined on {plane}")
            nets[(plane, int(piece))] = next(iter(found)) if found else f"unnamed {root((plane, int(piece)))}"
    return nets


# Each grid row and column, with its cells' lengths along it and its width across
def edge_scans(plane):
    for row in range(plane.pieces.shape[0]):
        yield plane.pieces[row], plane.dx, plane.dy[row]
    for column in range(plane.pieces.shape[1]):
        yield plane.pieces[:, column], plane.dy, plane.dx[column]


# Area, fringe and sidewall coupling of each net on one plane, in F
#
# An edge that faces another shape of the plane within the halo couples to it if
# that shape is another net's, and only an edge that faces nothing fringes.
def plane_estimate(plane, nets, kit, halo):
    area = collections.defaultdict(float)
    fringe = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    name = plane.name

    # area term
    cells = np.outer(plane.dy, plane.dx)
    for piece in np.unique(plane.pieces):
        if piece:
            area[nets[(name, int(piece))]] += cells[plane.pieces == piece].sum() * kit["area"] * 1e-18

    # edges along every row and column
    for line, sizes, width in edge_scans(plane):
        filled = np.flatnonzero(line)
        if not len(filled):
            continue
        ends = np.concatenate([[0.0], np.cumsum(sizes)])
        starts = filled[np.concatenate([[True], np.diff(filled) > 1])]
        stops = filled[np.concatenate([np.diff(filled) > 1, [True]])]
        fringe[nets[(name, int(line[starts[0]]))]] += width * kit["perimeter"] * 1e-18
        fringe[nets[(name, int(line[stops[-1]]))]] += width * kit["perimeter"] * 1e-18
        for stop, following in zip(stops[:-1], starts[1:]):
            gap = ends[following] - ends[stop + 1]
            here = nets[(name, int(line[stop]))]
            there = nets[(name, int(line[following]))]
            if gap > halo:
                fringe[here] += width * kit["perimeter"] * 1e-18
                fringe[there] += width * kit["perimeter"] * 1e-18
            elif here != there:
                coupling[(here, there)] += kit["sidewall"] * width / (gap + kit["offset"]) * 1e-18
    return area, fringe, coupling


# Overlap in F of each net of a plane with the shapes above it, at a value in aF/um^2
def overlap_above(plane, nets, covers, value):
    found = collections.defaultdict(float)
    if not covers or not value:
        return found
    xc = (plane.xs[:-1] + plane.xs[1:]) / 2
    yc = (plane.ys[:-1] + plane.ys[1:]) / 2
    covered = np.zeros(plane.pieces.shape, dtype=bool)
    for x1, y1, x2, y2 in covers:
        covered |= np.outer((yc > y1) & (yc < y2), (xc > x1) & (xc < x2))
    cells = np.outer(plane.dy, plane.dx)
    for piece in np.unique(plane.pieces[covered]):
        if piece:
            found[nets[(plane.name, int(piece))]] += cells[covered & (plane.pieces == piece)].sum() * value * 1e-18
    return found


# Fields of every line of a Magic tech file's extract section that holds for one variant
#
# A 'variants' line starts lines for the variants it lists, or for all with *. The
# nominal variant is "", written (). Returns None where the file has no such section.
def extract_fields(text, variant=""):
    match = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not match:
        return None
    found = []
    active = True
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "variants":
            chosen = fields[1].split(",")
            active = "*" in chosen or f"({variant})" in chosen
        elif active:
            found.append(fields)
    return found


# Nominal capacitance of metal2 and metal3 from Magic's tech file
#
# Under 'units microns' Magic takes these in aF/um^2 and aF/um, and couples two
# edges d um apart by the sidewall value / (d + offset) per um of their length.
# Metal3 also takes its overlap by metal4 above it, as 'above'.
def kit_caps(path):
    fields_of = extract_fields(read_text(path))
    if fields_of is None:
        raise NodeCapError(f"{path} has no extract section")
    keys = {"defaultareacap": "area", "defaultperimeter": "perimeter", "defaultsidewall": "sidewall"}
    found = {}
    for fields in fields_of:
        # read units, halo and the two metals' lines
        if fields[0] in ("units", "sidehalo"):
            found[fields[0]] = fields[1]
        for metal, types in (("metal2", "allm2"), ("metal3", "allm3")):
            if fields[0] in keys and fields[1:3] == [types, metal]:
                found.setdefault(metal, {})[keys[fields[0]]] = float(fields[3])
                if fields[0] == "defaultsidewall":
                    found[metal]["offset"] = float(fields[4]) if len(fields) > 4 else 0.0
        if fields[:5] == ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"]:
            found.setdefault("metal3", {})["above"] = float(fields[5])
    if found.get("units") != "microns":
        raise NodeCapError(f"{path} does not give its extraction capacitance per um")
    for metal in PLANES:
        for key in keys.values():
            if key not in found.get(metal, {}):
                raise NodeCapError(f"{path} gives no nominal {key} capacitance of {metal}")
    if "above" not in found["metal3"]:
        raise NodeCapError(f"{path} gives no nominal overlap capacitance of metal4 over metal3")
    return {metal: found[metal] for metal in PLANES}, float(found.get("sidehalo", 0))


# Labels that name nets: the top cell's own, and the matrix's group ports as X nets
def seeds_of(labels, top, matrix):
    seeds = []
    for cell, layer, (x1, y1, x2, y2), name in labels:
        if cell == top:
            net = name.lower()
        elif cell == matrix and re.fullmatch(r"D\d+|REF", name):
            net = "x_" + name.lower()
        else:
            continue
        planes = [plane for plane, layers in PLANES.items() if layer in layers]
        seeds.append((planes, ((x1 + x2) / 2, (y1 + y2) / 2), net))
    return seeds


# Hand estimate in F of each node's metal2 and metal3 wiring, by its parts
def hand_estimate(folder, top, nodes, tech, matrix="dac8_matrix"):
    kit, halo = kit_caps(tech)
    shapes, labels = flatten(folder, top)
    planes = {}
    for name, layers in PLANES.items():
        rects = [rect for layer in layers for rect in shapes.get(layer, [])]
        if rects:
            planes[name] = Plane(name, rects)
    nets = name_nets(planes, shapes, seeds_of(labels, top, matrix))

    # add each plane's terms, a coupling counting for both of its nets
    parts = {node: {"area": 0.0, "fringe": 0.0, "coupling": 0.0, "above": 0.0} for node in nodes}
    covers = shapes.get("metal4", []) + shapes.get("via3", [])
    for name, plane in planes.items():
        area, fringe, coupling = plane_estimate(plane, nets, kit[name], halo)
        above = overlap_above(plane, nets, covers, kit[name].get("above", 0.0))
        for node in nodes:
            parts[node]["area"] += area.get(node, 0.0)
            parts[node]["fringe"] += fringe.get(node, 0.0)
            parts[node]["above"] += above.get(node, 0.0)
        for (first, second), value in coupling.items():
            for node in (first, second):
                if node in parts:
                    parts[node]["coupling"] += value
    for node in nodes:
        if parts[node]["area"] == 0:
            raise NodeCapError(f"{top} has no metal2 or metal3 on {node}")
    return parts


def within(ratio, band=BAND):
    return band[0] <= ratio <= band[1]


def node_list(text):
    return [node.strip().lower() for node in text.split(",") if node.strip()]


def run_wiring(arguments):
    found = capacitors(read_text(arguments.netlist), arguments.netlist)
    held = wiring(found, arguments.x, arguments.netlist)
    moving = wiring(found, arguments.moving, arguments.netlist)
    print(f"node_cap: read {len(found)} capacitors from {arguments.netlist}")
    for node, value in list(held.items()) + list(moving.items()):
        print(f"{node}_wiring_ff = {value * 1e15:.4g}")
    print(f"c_x_wiring_pf = {sum(held.values()) * 1e12:.5g}")
    print(f"c_moving_wiring_pf = {sum(moving.values()) * 1e12:.5g}")
    return 0


def run_compare(arguments):
    found = capacitors(read_text(arguments.netlist), arguments.netlist)
    held = wiring(found, arguments.x, arguments.netlist)
    print(f"node_cap: read {len(found)} capacitors from {arguments.netlist}")
    print(f"node_cap: reading the drawn metal2 and metal3 of {arguments.cell} under {arguments.layout}")
    parts = hand_estimate(arguments.layout, arguments.cell, arguments.x, arguments.tech)

    # each node, then the sums and their ratio
    for node in arguments.x:
        hand = sum(parts[node].values())
        print(f"node_cap: {node} extracted {held[node] * 1e15:.1f} fF, by hand {hand * 1e15:.1f} fF "
              f"(area {parts[node]['area'] * 1e15:.1f}, fringe {parts[node]['fringe'] * 1e15:.1f}, "
              f"coupling {parts[node]['coupling'] * 1e15:.1f}, under metal4 {parts[node]['above'] * 1e15:.1f})")
    extracted = sum(held.values())
    hand = sum(sum(part.values()) for part in parts.values())
    ratio = extracted / hand
    print(f"c_x_wiring_pf = {extracted * 1e12:.5g}")
    print(f"c_x_hand_pf = {hand * 1e12:.5g}")
    print(f"x_wiring_ratio = {ratio:.4g}")

    # judge the ratio
    low, high = BAND
    if not within(ratio):
        print(f"node_cap: FAIL the extracted X wiring is {ratio:.3f} times the hand estimate, outside {low} to {high}")
        return 1
    print(f"node_cap: pass the extracted X wiring is {ratio:.3f} times the hand estimate, within {low} to {high}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the dac8 group nodes")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("wiring", "compare"):
        command = commands.add_parser(name)
        command.add_argument("netlist")
        if name == "compare":
            command.add_argument("layout", help="folder of the .mag files")
            command.add_argument("--cell", default="dac8_array")
            command.add_argument("--tech", default=TECH)
        command.add_argument("--x", type=node_list, default=X_NODES, help="X nodes, separated by commas")
        command.add_argument("--moving", type=node_list, default=MOVING_NODES, help="moving nodes, separated by commas")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "wiring":
            return run_wiring(arguments)
        return run_compare(arguments)
    except NodeCapError as problem:
        print(f"node_cap: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
