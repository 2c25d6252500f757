# IR-drop check of dac8 at ss_hot

import argparse
import math
import os
import re
import sys
import tomllib


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study"))
import mismatch  # noqa: E402
import node_cap  # noqa: E402
import yieldlink  # noqa: E402

# A unit's current error, its VGS's difference from the reference cells' mean times
# its own gm/I, in percent (design review, R30).
LIMIT_PERCENT = 0.26

BIAS = "iref"
SUPPLY = "vss"
OUTPUT = "outp"
REFERENCE = "REF"
CORNER = "ss_hot"
IREF_UA = 10.0
OUTPUT_V = 1.2
UNIT_MODEL = "sky130_fd_pr__nfet_01v8"

# The layers that carry the sources' current, by Magic's resist class and the kit's
# model. Lines are compared at the width of the array's VSS straps, because the kit
# narrows every line by a fixed amount and a narrow line loses more.
LAYERS = {
    "locali": ("(allli)/locali", "sky130_fd_pr__res_generic_l1"),
    "metal1": ("(allm1)/metal1", "sky130_fd_pr__res_generic_m1"),
    "metal2": ("(allm2)/metal2", "sky130_fd_pr__res_generic_m2"),
    "metal3": ("(allm3)/metal3", "sky130_fd_pr__res_generic_m3"),
}
RAIL_WIDTH_UM = 0.4
RAIL_SQUARES = 100
STYLE = "hrhc"

PDK_ROOT = os.environ.get("PDK_ROOT", "")
TECH = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.tech")
MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "dac8.limits.toml")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONTROL = re.compile(r"^(t|tb|b|bb)\[(\d+)\]$")
SWITCH_GATE = re.compile(r"^(t|b)\[(\d+)\]$")


class IrDropError(Exception):
    pass


def read_text(path):
    try:
        return node_cap.read_text(path)
    except node_cap.NodeCapError as problem:
        raise IrDropError(str(problem))


# Net of a terminal node, without the suffix that the resistance network adds
def net(node):
    return re.sub(r"\.[tn]\d+$", "", node)


# Transistors and resistors of Magic's flat netlist with resistance
def parse_netlist(text, path="netlist"):
    devices = []
    resistors = []
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".end", ".ends"):
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) >= 6 and all("=" in field for field in fields[6:]):
            params = {}
            for field in fields[6:]:
                key, value = field.split("=", 1)
                params[key.lower()] = value
            devices.append({
                "name": fields[0].lower(), "drain": fields[1].lower(), "gate": fields[2].lower(),
                "source": fields[3].lower(), "body": fields[4].lower(), "model": fields[5].lower(),
                "params": params})
        elif kind == "R" and len(fields) == 4 and re.fullmatch(NUMBER, fields[3]):
            resistors.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), float(fields[3])))
        else:
            raise IrDropError(f"{path}:{number}: can't read the line '{line.strip()}'")
    if not devices:
        raise IrDropError(f"{path} holds no transistor")
    if not resistors:
        raise IrDropError(f"{path} holds no resistor, so it was not extracted with resistance")
    return devices, resistors


# The netlist with every resistor multiplied by factor
def scale_netlist(text, factor):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line[:1] in ("R", "r") and len(fields) == 4:
            line = f"{fields[0]} {fields[1]} {fields[2]} {float(fields[3]) * factor:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Unit-source fingers of the netlist, each with its source node and group
#
# A unit finger is an nfet whose gate is the bias net and whose source is VSS. It
# drains to its group's node X, where the group's cascode leads either to REF, for a
# reference source, or to the switch pair whose on-switch drains OUTP and is gated by
# T[i] or B[i]. Fingers on any other path, such as the bias's copy, are left out.
def unit_fingers(devices):
    links = {}
    switches = {}
    for device in devices:
        ends = (net(device["drain"]), net(device["source"]))
        if ends[0] != ends[1]:
            for near, far in (ends, ends[::-1]):
                links.setdefault(near, set()).add(far)
        gate = net(device["gate"])
        if SWITCH_GATE.match(gate) and OUTPUT in ends:
            other = ends[1] if ends[0] == OUTPUT else ends[0]
            switches.setdefault(other, set()).add(gate.upper())

    fingers = []
    left = []
    for device in devices:
        if net(device["gate"]) != BIAS or device["model"] != UNIT_MODEL:
            continue
        drain, source = device["drain"], device["source"]
        if net(drain) == SUPPLY:
            drain, source = source, drain
        if net(source) != SUPPLY:
            left.append(device["name"])
            continue
        groups = set()
        for far in links.get(net(drain), set()) - {SUPPLY}:
            if far == BIAS:
                groups.add(REFERENCE)
            groups |= switches.get(far, set())
        if len(groups) > 1:
            raise IrDropError(f"{device['name']} drains to {len(groups)} groups ({', '.join(sorted(groups))}), and a unit has one")
        if not groups:
            left.append(device["name"])
            continue
        fingers.append({"name": device["name"], "gate": device["gate"], "source": source, "drain": drain,
                        "group": groups.pop(), "w": device["params"].get("w"), "l": device["params"].get("l")})
    if not any(finger["group"] == REFERENCE for finger in fingers):
        raise IrDropError("no unit finger drains through a cascode to REF, so there is no reference cell")
    if not any(finger["group"] != REFERENCE for finger in fingers):
        raise IrDropError("no unit finger drains through a cascode to a switch on OUTP")
    return fingers, left


# Node positions in um from the .res.ext file, by node name
def node_positions(text, path="res.ext"):
    positions = {}
    unit = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale" and len(fields) == 4:
            unit = float(fields[3]) * 1e-8
        elif fields[0] == "rnode":
            if unit is None or len(fields) < 6:
                raise IrDropError(f"{path}:{number}: can't read the line '{line.strip()}'")
            positions[fields[1].strip('"').lower()] = (int(fields[4]) * unit, int(fields[5]) * unit)
    if not positions:
        raise IrDropError(f"{path} holds no node positions")
    return positions


# Values of an ASCII raw file of one operating point, by vector name
def read_raw(text, path="raw"):
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise IrDropError(f"{path} is not an ASCII raw file of ngspice")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) != 3:
            raise IrDropError(f"{path}: can't read the variable line '{line.strip()}'")
        names.append(fields[1].lower())
    values = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        text_value = fields[-1].split(",")[0]
        if not re.fullmatch(NUMBER, text_value) or len(fields) > 2:
            raise IrDropError(f"{path}: can't read the value line '{line.strip()}'")
        values.append(float(text_value))
    if len(names) != count or len(values) != count:
        raise IrDropError(f"{path} names {count} vectors, lists {len(names)} and holds {len(values)} values")
    return dict(zip(names, values))


def voltage(values, node):
    for name in (f"v({node})", node):
        if name in values:
            return values[name]
    raise IrDropError(f"the operating point has no voltage of node {node}")


def device_value(values, device, name):
    key = f"@m.{device}.m{UNIT_MODEL}[{name}]"
    for written in (key, f"i({key})"):
        if written in values:
            return values[written]
    raise IrDropError(f"the operating point has no {name} of {device}")


# Each finger's VGS and VDS from its own terminals, and its gm/I
def measure(fingers, values):
    for finger in fingers:
        finger["vgs"] = voltage(values, finger["gate"]) - voltage(values, finger["source"])
        finger["vds"] = voltage(values, finger["drain"]) - voltage(values, finger["source"])
        current = device_value(values, finger["name"], "id")
        if current <= 0:
            raise IrDropError(f"{finger['name']} carries no current at the operating point")
        finger["gm_id"] = device_value(values, finger["name"], "gm") / current


# Largest |INL| in LSB that group errors add, with the end-point line
#
# weights holds each group's count of fingers and errors its mean error as a
# fraction. The groups are T[0] to T[unary - 1] and B[0] to B[binary - 1], and the
# study's yield link takes them in switching order and from the largest binary group.
def inl_lsb(weights, errors, unary, binary):
    current = {group: weights[group] * (1 + errors[group]) for group in weights}
    thermometer = [current[f"T[{index}]"] for index in range(unary)]
    bits = [current[f"B[{bit}]"] for bit in reversed(range(binary))]
    return float(yieldlink.worst_inl(thermometer, bits)[0])


# Judge every unit finger against the reference cells' mean
#
# Each finger is a dict with vgs (V), gm_id (/V) and group. Returns the report as a
# dict with the largest error and the INL that the errors add.
def judge(fingers, limit=LIMIT_PERCENT):
    references = [finger for finger in fingers if finger["group"] == REFERENCE]
    units = [finger for finger in fingers if finger["group"] != REFERENCE]
    if not references or not units:
        raise IrDropError("the check needs reference fingers and unit fingers")
    mean = sum(finger["vgs"] for finger in references) / len(references)
    for finger in units:
        finger["dv"] = finger["vgs"] - mean
        finger["error"] = finger["dv"] * finger["gm_id"]
    worst = max(units, key=lambda finger: abs(finger["error"]))

    # groups of the segmentation, each by its count of fingers and mean error
    weights = {}
    sums = {}
    for finger in units:
        weights[finger["group"]] = weights.get(finger["group"], 0) + 1
        sums[finger["group"]] = sums.get(finger["group"], 0.0) + finger["error"]
    errors = {group: sums[group] / weights[group] for group in weights}
    unary = sum(1 for group in weights if group.startswith("T["))
    binary = sum(1 for group in weights if group.startswith("B["))
    expected = {f"T[{index}]" for index in range(unary)} | {f"B[{bit}]" for bit in range(binary)}
    if set(weights) != expected:
        raise IrDropError(f"the groups {', '.join(sorted(weights))} are not T[0] up and B[0] up")
    inl = inl_lsb(weights, errors, unary, binary)
    return {"mean_vgs": mean, "worst": worst, "inl_lsb": inl, "references": len(references),
            "units": len(units), "groups": len(weights),
            "passed": abs(worst["error"]) * 100 <= limit}


# The ss_hot corner of the dac8 specification
def corner(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise IrDropError(f"{path} can't be read ({problem})")
    for entry in table.get("corner", []):
        if entry.get("name") == CORNER:
            return entry
    raise IrDropError(f"{path} names no corner {CORNER}")


# Sheet resistance of each layer in Magic's extraction style, in Ohm
def magic_sheets(path=TECH, style=STYLE):
    classes = {resist_class for resist_class, model in LAYERS.values()}
    sheets = {}
    for fields in node_cap.extract_fields(read_text(path), style) or []:
        if fields[0] == "resist" and len(fields) >= 3 and fields[1] in classes:
            sheets[fields[1]] = float(fields[2]) / 1000
    found = {}
    for layer, (resist_class, model) in LAYERS.items():
        if resist_class not in sheets:
            raise IrDropError(f"{path} gives no resistance of {resist_class} in style ngspice({style})")
        found[layer] = sheets[resist_class]
    return found


# Run a deck in its own folder with the study's runner, and return ngspice's output
#
# An operating point that does not converge must fail even where ngspice names it
# in no line that begins with an error, so the output is searched for that as well.
def run_ngspice(folder, deck):
    stale = os.path.join(folder, "op.raw")
    if os.path.exists(stale):
        os.remove(stale)
    try:
        mismatch.run_ngspice(folder, deck)
    except mismatch.StudyError as problem:
        raise IrDropError(f"ngspice failed: {problem}")
    output = "".join(read_text(os.path.join(folder, name)) for name in ("out.txt", "run.log"))
    failure = re.search(r"(?im)^.*(no convergence|simulation\(s\) aborted|singular matrix|error[: ].*)$", output)
    if failure:
        raise IrDropError(f"ngspice failed in {folder}: {failure.group(0).strip()}")
    return output


# Resistance of each layer's line at the corner from the kit's models, in Ohm
def kit_rails(folder, entry):
    section = {"high": "hh", "low": "ll"}.get(entry.get("res"), "tt")
    lines = [f"* kit lines at {CORNER}, written by checks/irdrop.py", f".lib {MODELS} {section}",
             f".temp {entry['temp']}"]
    length = RAIL_WIDTH_UM * RAIL_SQUARES
    for layer, (resist_class, model) in LAYERS.items():
        lines += [f"V{layer} a_{layer} 0 1", f"R{layer} a_{layer} 0 {model} w={RAIL_WIDTH_UM} l={length:g}"]
    lines.append(".control")
    lines.append("op")
    for layer in LAYERS:
        lines.append(f"let r_{layer} = -1 / i(v{layer})")
        lines.append(f"echo \"r_{layer} = $&r_{layer}\"")
    lines += [".endc", ".end", ""]
    output = run_ngspice(folder, "\n".join(lines))
    found = {}
    for layer in LAYERS:
        values = re.findall(rf"^r_{layer} = ({NUMBER})\s*$", output, re.M)
        if len(values) != 1:
            raise IrDropError(f"ngspice in {folder} printed no resistance of the {layer} line")
        found[layer] = float(values[0])
    return found


# Factor from Magic's figures to the kit's lines at the corner, the largest over the layers
def scale_factor(kit, sheets):
    ratios = {layer: kit[layer] / (sheets[layer] * RAIL_SQUARES) for layer in LAYERS}
    layer = max(ratios, key=ratios.get)
    return ratios[layer], layer, ratios


# Operating-point deck of the scaled netlist at the corner and code 255
def op_deck(netlist_name, nodes, fingers, entry):
    vdd = entry["vdd"]
    lines = [f"* dac8 at {CORNER} and code 255 with wire resistance, written by checks/irdrop.py",
             f".lib {MODELS} {entry['process']}", f".temp {entry['temp']}", ".options klu",
             f".include {netlist_name}", f"Vvss {SUPPLY} 0 0", f"Vvdd vdd 0 {vdd}",
             f"Voutp {OUTPUT} 0 {OUTPUT_V}", f"Voutn outn 0 {OUTPUT_V}", f"Iref 0 {BIAS} {IREF_UA}u"]
    for index, node in enumerate(sorted(node for node in nodes if CONTROL.match(node))):
        level = 0 if CONTROL.match(node).group(1) in ("tb", "bb") else vdd
        lines.append(f"Vcontrol{index} {node} 0 {level}")
    lines.append(".save all")
    for finger in fingers:
        for name in ("gm", "id"):
            lines.append(f".save @m.{finger['name']}.m{UNIT_MODEL}[{name}]")
    lines += [".control", "op", "set filetype=ascii", "write op.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def report(result, factor, layer, positions, left):
    worst = result["worst"]
    x, y = positions.get(worst["gate"], (math.nan, math.nan))
    lines = [
        f"irdrop: resistors scaled by {factor:.3f}, the kit's {layer} at {CORNER} over Magic's style {STYLE}",
        f"irdrop: {result['units']} unit fingers in {result['groups']} groups and {result['references']} reference fingers"
        f" at a mean VGS of {result['mean_vgs'] * 1e3:.3f} mV; {len(left)} other fingers on the bias net left out",
        f"irdrop: largest VGS difference {worst['dv'] * 1e3:+.4f} mV, finger {worst['name']} of {worst['group']}"
        f" at ({x:.2f}, {y:.2f}) um",
        f"irdrop: gm/I there {worst['gm_id']:.3f} /V, current error {worst['error'] * 100:+.4f} % (limit {LIMIT_PERCENT} %)",
        f"irdrop: the errors add an INL of {result['inl_lsb']:.4f} LSB",
    ]
    return lines


def run(folder, cell="dac8"):
    entry = corner()
    netlist_path = os.path.join(folder, f"{cell}_rc.spice")
    text = read_text(netlist_path)
    devices, resistors = parse_netlist(text, netlist_path)
    positions = node_positions(read_text(os.path.join(folder, f"{cell}_ports.res.ext")),
                               os.path.join(folder, f"{cell}_ports.res.ext"))
    fingers, left = unit_fingers(devices)

    # factor to the corner's metal
    sheets = magic_sheets()
    kit = kit_rails(os.path.join(folder, "rails"), entry)
    factor, layer, ratios = scale_factor(kit, sheets)
    for name, ratio in ratios.items():
        print(f"irdrop: {name}: kit {kit[name]:.3f} Ohm, Magic {sheets[name] * RAIL_SQUARES:.3f} Ohm"
              f" for {RAIL_SQUARES} squares of {RAIL_WIDTH_UM} um, ratio {ratio:.3f}")

    # operating point
    opfolder = os.path.join(folder, "op")
    os.makedirs(opfolder, exist_ok=True)
    with open(os.path.join(opfolder, "scaled.spice"), "w") as handle:
        handle.write(scale_netlist(text, factor))
    nodes = {node for device in devices for node in (device["drain"], device["gate"], device["source"])}
    nodes |= {node for resistor in resistors for node in resistor[1:3]}
    print(f"irdrop: {len(devices)} transistors and {len(resistors)} resistors, operating point at {CORNER} with KLU")
    run_ngspice(opfolder, op_deck("scaled.spice", nodes, fingers, entry))
    values = read_raw(read_text(os.path.join(opfolder, "op.raw")), os.path.join(opfolder, "op.raw"))

    measure(fingers, values)
    result = judge(fingers)
    lines = report(result, factor, layer, positions, left)
    worst = result["worst"]
    figures = {"factor": f"{factor:.6g}", "layer": layer, "finger": worst["name"], "group": worst["group"],
               "w": worst["w"], "l": worst["l"], "vgs": f"{worst['vgs']:.9g}", "vds": f"{worst['vds']:.9g}",
               "dv_mv": f"{worst['dv'] * 1e3:.6g}", "gm_id": f"{worst['gm_id']:.6g}",
               "error_percent": f"{worst['error'] * 100:.6g}", "inl_lsb": f"{result['inl_lsb']:.6g}"}
    with open(os.path.join(folder, "irdrop.txt"), "w") as handle:
        handle.write("".join(f"{name} {value}\n" for name, value in figures.items()))
    for line in lines:
        print(line)
    return result["passed"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="IR-drop check of dac8 at ss_hot")
    parser.add_argument("folder", help="folder of Magic's resistance extraction")
    parser.add_argument("--cell", default="dac8")
    options = parser.parse_args(arguments)
    try:
        passed = run(options.folder, options.cell)
    except IrDropError as problem:
        print(f"irdrop: {problem}")
        return 2
    print("irdrop: PASS" if passed else f"irdrop: FAIL, a unit's current error is over {LIMIT_PERCENT} %")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
