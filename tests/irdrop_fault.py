# IR-drop check on a copy of dac8 with a planted fault

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "irdrop.py")
PARTS = ["Makefile", "dac8", "modmatch", "checks", os.path.join("study", "results")]
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import irdrop  # noqa: E402
import irdrop_hand  # noqa: E402
import node_cap  # noqa: E402

# the VB bus's drop against 10 uA through its drawn metal2 at the check's sheet
BUS_BAND = (0.9, 1.1)


# Gate voltages of the lowest and highest rows of unit fingers against the bus's drop by hand
#
# With the fault, the whole reference current runs up the matrix's VB bus, and each
# row's VB strap, which carries none, holds the voltage of its tap on the bus.
def bus_check(folder, mag):
    figures = irdrop_hand.figures(folder)
    values = irdrop.read_raw(irdrop.read_text(os.path.join(folder, "op", "op.raw")))
    devices, resistors = irdrop.parse_netlist(irdrop.read_text(os.path.join(folder, "dac8_rc.spice")))
    positions = irdrop.node_positions(irdrop.read_text(os.path.join(folder, "dac8_ports.res.ext")))
    fingers, left = irdrop.unit_fingers(devices)
    rows = {}
    for finger in fingers:
        y = round(positions[finger["gate"]][1], 2)
        rows.setdefault(y, []).append(irdrop.voltage(values, finger["gate"]))
    low, high = min(rows), max(rows)
    drop = sum(rows[low]) / len(rows[low]) - sum(rows[high]) / len(rows[high])

    # the bus: the metal2 under the VB label, and its via1 taps
    layout = irdrop_hand.read_layout(mag)
    label = [rect for layer, rect, name in layout["labels"] if layer == "metal2" and name == "VB"]
    if len(label) != 1:
        raise irdrop.IrDropError(f"{mag} has {len(label)} VB labels on metal2")
    x = (label[0][0] + label[0][2]) / 2 * node_cap.UNIT_UM
    widths = {round(x2 - x1, 3) for x1, y1, x2, y2 in irdrop_hand.rects_um(layout, "metal2") if x1 < x < x2}
    taps = sorted((y1 + y2) / 2 for x1, y1, x2, y2 in irdrop_hand.rects_um(layout, "via1") if x1 < x < x2)
    if not taps or not widths:
        raise irdrop.IrDropError(f"{mag} has no VB bus with via1 taps at x {x:.3f} um")
    width = min(widths)
    near = [min(taps, key=lambda tap: abs(tap - y)) for y in (low, high)]
    sheet = irdrop.magic_sheets()["metal2"] * float(figures["factor"])
    hand = irdrop.IREF_UA * 1e-6 * sheet * (near[1] - near[0]) / width
    ratio = drop / hand
    say(f"gates of the lowest unit row sit {drop * 1e3:.4f} mV over the highest; by hand 10 uA through"
        f" {near[1] - near[0]:.3f} um of the {width:.2f} um bus at {sheet:.4f} Ohm a square gives {hand * 1e3:.4f} mV,"
        f" ratio {ratio:.3f} (band {BUS_BAND[0]} to {BUS_BAND[1]})")
    return irdrop_hand.within(ratio, BUS_BAND)


def say(text):
    print(f"irdrop-fault: {text}", flush=True)


def run(command, folder, env=None, log=None):
    done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(done.stdout + done.stderr)
    return done


def main(arguments):
    if len(arguments) != 2:
        say("usage: irdrop_fault.py PATCH FOLDER")
        return 2
    patch, folder = (os.path.abspath(argument) for argument in arguments)
    if not os.path.isfile(patch):
        say(f"{patch} does not exist")
        return 2
    name = os.path.splitext(os.path.basename(patch))[0]

    # copy the sources that build dac8, and plant the fault
    copy = os.path.join(folder, name)
    shutil.rmtree(copy, ignore_errors=True)
    os.makedirs(copy)
    for part in PARTS:
        source = os.path.join(ROOT, part)
        target = os.path.join(copy, part)
        if os.path.isdir(source):
            shutil.copytree(source, target)
        else:
            os.makedirs(os.path.dirname(target), exist_ok=True)
            shutil.copy(source, target)
    with open(patch) as handle:
        done = subprocess.run(["patch", "-p1", "-F0", "--no-backup-if-mismatch"], cwd=copy, stdin=handle,
                              capture_output=True, text=True)
    if done.returncode:
        say(f"{name} does not apply: {(done.stdout + done.stderr).strip().splitlines()[-1]}")
        return 2
    say(f"{name} planted in {copy}")

    # build, extract with resistance, and run the check
    say("building dac8 in the copy")
    done = run(["make", "--no-print-directory", "build/dac8/built"], copy, log=os.path.join(copy, "build.log"))
    if done.returncode:
        say(f"the copy did not build; see {os.path.join(copy, 'build.log')}")
        return 2
    env = dict(os.environ, IRDROP_CELL=os.path.join(copy, "build", "dac8", "mag", "dac8.mag"),
               IRDROP_DIR=os.path.join(copy, "build", "irdrop"))
    magicrc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    done = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, os.path.join(copy, "checks", "irdrop.tcl")],
               copy, env=env, log=os.path.join(copy, "extract.log"))
    if done.returncode:
        say(f"the copy's extraction failed; see {os.path.join(copy, 'extract.log')}")
        return 2
    say("running the IR-drop check on the copy")
    done = run([sys.executable, CHECK, os.path.join(copy, "build", "irdrop")], copy)
    for line in done.stdout.splitlines():
        print(f"  {line}")

    # the check must fail on the figure, not stop on an error
    if done.returncode == 1:
        say(f"{name} caught: the check failed on the copy, as it must")
        if name != "vb_entry":
            return 0
        try:
            inside = bus_check(os.path.join(copy, "build", "irdrop"),
                               os.path.join(copy, "build", "dac8", "mag", "dac8_matrix.mag"))
        except irdrop.IrDropError as problem:
            say(str(problem))
            return 2
        return 0 if inside else 1
    if done.returncode == 0:
        say(f"{name} missed: the check passed the copy")
    else:
        say(f"{name} not judged: the check stopped with status {done.returncode}")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
