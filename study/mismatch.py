# Mismatch study of matched pairs

import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import least_squares


class StudyError(Exception):
    pass


DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
MODELS = {
    "continuous": "libs.tech/combined/sky130.lib.spice",
    "binned": "libs.tech/ngspice/sky130.lib.spice",
}
WIDTHS = (0.42, 1, 2, 5, 10)
LENGTHS = (0.15, 0.5, 1, 2, 4, 8)
SEED_BASE = {"continuous": 1, "binned": 101}

GATES = np.round(np.arange(0.30, 1.80 + 1e-9, 0.02), 2)
DRAINS = (0.1, 1.2)
PAIRS = 1000
MINIMUM_PAIRS = 100
FIT_POINTS = 26

# hand-check geometries, simulated live by make study
HAND = (("nfet", 2, 1), ("pfet", 2, 1))

SPICEINIT = """* kit settings for runs outside signoff
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def number(value):
    return f"{value:g}"


def name(models, device, width, length):
    return f"{models}_{device}_w{number(width)}_l{number(length)}"


def geometries():
    for device in DEVICES:
        for width in WIDTHS:
            for length in LENGTHS:
                yield device, width, length


def seed(models, device, width, length):
    for index, geometry in enumerate(geometries()):
        if geometry == (device, width, length):
            return SEED_BASE[models] + index
    raise StudyError(f"{device} W {width} L {length} is not a geometry of the study")


def parse_name(text):
    match = re.fullmatch(r"(continuous|binned)_(nfet|pfet)_w([0-9.]+)_l([0-9.]+)", text)
    if not match:
        raise StudyError(f"'{text}' is not a geometry name such as continuous_nfet_w2_l1")
    models, device, width, length = match.groups()
    try:
        width, length = float(width), float(length)
    except ValueError:
        raise StudyError(f"'{text}' is not a geometry name such as continuous_nfet_w2_l1")
    seed(models, device, width, length)
    return models, device, width, length


def library(models):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", MODELS[models])
    if not os.path.isfile(path):
        raise StudyError(f"no sky130A model library at {path}")
    return path


# Kit's own prediction of a pair's sigma(dVT)
#
# The continuous models draw one delvto for each device. The pfet's follows
# the area law, while the nfet's is scaled by the width and length factors of
# its delvto line.
def kit_sigma_vt(device, width, length):
    area = width * length
    if device == "nfet":
        single = 3.356e-3 / math.sqrt(area)
        single *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
    elif device == "pfet":
        single = 5.856e-3 / math.sqrt(area)
    else:
        raise StudyError(f"unknown device '{device}'")
    return math.sqrt(2) * single


# Current-factor term that the micro-binned nfet's toxe shift draws in a pair
def toxe_term(width, length):
    return math.sqrt(2) * 3.443e-3 / math.sqrt(width * length)


# Micro-binned nfet bins whose vth0 slope is 7.356 mV um, not 3.356
def steep_bin(width, length):
    return 4 <= length < 8 and (width >= 7 or width <= 0.52)


# Deck
#
# Each instance draws its own shift, so devices 2k-1 and 2k form pair k. The
# device XN has mult of 1e12, which scales its shift by 1e-6, so it stands in
# for the nominal device and gives gm/I. The pfet is driven with negative
# gate and drain voltages, and magnitudes are taken. gmin is cut to 1e-15 S,
# because the default 1e-12 S across each junction adds 1.2 pA at VDS 1.2 V,
# more than a pfet carries below |VGS| of 0.45 V.
def deck(models, device, width, length, pairs=PAIRS, seed_value=None, section="tt_mm"):
    if section == "tt_mm" and pairs < MINIMUM_PAIRS:
        raise StudyError(f"{pairs} pairs is fewer than {MINIMUM_PAIRS}")
    if seed_value is None:
        seed_value = seed(models, device, width, length)
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    size = f"w={number(width)} l={number(length)} nf=1"
    lines = [
        f"* Mismatch study {models} {model} W {number(width)} L {number(length)} {section}",
        f".option seed={seed_value}",
        ".option gmin=1e-15",
        f".lib {library(models)} {section}",
        f"VG G 0 {sign * GATES[0]:g}",
        f"VD D 0 {sign * DRAINS[0]:g}",
        "VN D DN 0",
        f"XN DN G 0 0 {model} {size} mult=1e12 m=1",
    ]
    saves = ["i(VN)", f"@m.xn.m{model}[gm]"]
    for index in range(1, 2 * pairs + 1):
        lines.append(f"V{index} D D{index} 0")
        lines.append(f"X{index} D{index} G 0 0 {model} {size} mult=1 m=1")
        saves.append(f"i(V{index})")
    lines.append(".save " + saves[0])
    for start in range(1, len(saves), 8):
        lines.append("+ " + " ".join(saves[start:start + 8]))
    step = GATES[1] - GATES[0]
    lines += [
        ".control",
        f"dc VG {sign * GATES[0]:g} {sign * GATES[-1]:g} {sign * step:g} "
        f"VD {sign * DRAINS[0]:g} {sign * DRAINS[1]:g} {sign * (DRAINS[1] - DRAINS[0]):g}",
        "set filetype=binary",
        "write result.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice binary raw file
def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StudyError(f"{path}: can't be read ({error.strerror})")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StudyError(f"{path}: no binary data section")
    try:
        header = data[:marker].decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise StudyError(f"{path}: the header is not text")
    count = points = None
    names = []
    flags = ""
    index = 0
    while index < len(header):
        line = header[index]
        key, _, value = line.partition(":")
        if key == "Flags":
            flags = value.strip()
        elif key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            if count is None:
                raise StudyError(f"{path}: variables come before their count")
            for offset in range(1, count + 1):
                fields = header[index + offset].split() if index + offset < len(header) else []
                if len(fields) < 3 or fields[0] != str(offset - 1):
                    raise StudyError(f"{path}: variable line {offset} can't be read")
                names.append(fields[1].lower())
            index += count
        index += 1
    if count is None or points is None or len(names) != count:
        raise StudyError(f"{path}: the header gives no variable or point count")
    if flags != "real":
        raise StudyError(f"{path}: data flagged '{flags}', not real")
    size = 8 * count * points
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < size:
        raise StudyError(f"{path}: {len(body)} bytes of data where {count} variables of {points} points need {size}")
    values = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    return names, values


# Reduction of one deck's currents
def sweep_rows(names, values, device, path):
    if len(names) == 0 or values.shape[0] != len(GATES) * len(DRAINS):
        raise StudyError(f"{path}: {values.shape[0]} sweep points where {len(GATES) * len(DRAINS)} are needed")
    sign = 1 if device == "nfet" else -1
    sweep = sign * values[:, 0]
    for block in range(len(DRAINS)):
        found = sweep[block * len(GATES):(block + 1) * len(GATES)]
        wrong = np.flatnonzero(np.abs(found - GATES) > 1e-6)
        if wrong.size:
            raise StudyError(f"{path}: the sweep misses VGS {GATES[wrong[0]]:.2f} V")
    return sign


def column(names, values, wanted, path):
    try:
        return values[:, names.index(wanted)]
    except ValueError:
        raise StudyError(f"{path}: no vector {wanted}")


def currents(names, values, device, path):
    sign = sweep_rows(names, values, device, path)
    devices = sorted(
        int(match.group(1)) for match in (re.fullmatch(r"i\(v(\d+)\)", item) for item in names) if match
    )
    if not devices or devices != list(range(1, len(devices) + 1)):
        raise StudyError(f"{path}: the device currents are not numbered 1 to N")
    if len(devices) % 2:
        raise StudyError(f"{path}: {len(devices)} devices, an odd count")
    if len(devices) // 2 < MINIMUM_PAIRS:
        raise StudyError(f"{path}: {len(devices) // 2} pairs, fewer than {MINIMUM_PAIRS}")
    table = np.stack([sign * column(names, values, f"i(v{item})", path) for item in devices], axis=1)
    bad = np.argwhere(~(table > 0))
    if bad.size:
        row, item = bad[0]
        raise StudyError(f"{path}: device {item + 1} carries no current at VGS {GATES[row % len(GATES)]:.2f} V")
    return table


def sigma_current(table):
    first = table[:, 0::2]
    second = table[:, 1::2]
    difference = (first - second) / ((first + second) / 2)
    return difference.std(axis=1, ddof=1)


# Maximum-slope extraction at VDS 0.1 V
#
# gm is taken by central differences, and the peak is placed by a parabola
# through the largest gm and its neighbours, so VT and beta do not jump by
# a grid step between devices. VT = V - I/gm - VDS/2 and beta = gm/VDS.
# Long pfets still gain slope at 1.8 V, and their peak is taken at the last
# point and counted, because the sweep stops at the supply.
def max_slope(gates, current, drain):
    gm = (current[2:] - current[:-2]) / (gates[2:] - gates[:-2])
    peak = int(np.argmax(gm))
    if peak == 0:
        raise StudyError(f"the largest slope lies at the start of the sweep (VGS {gates[1]:.2f} V)")
    at_end = peak == gm.size - 1
    if at_end:
        gate, slope = gates[peak + 1], gm[peak]
    else:
        low, middle, high = gm[peak - 1:peak + 2]
        curvature = low - 2 * middle + high
        shift = 0.5 * (low - high) / curvature if curvature < 0 else 0.0
        gate = gates[peak + 1] + shift * (gates[1] - gates[0])
        slope = middle - 0.25 * (low - high) * shift
    at = np.interp(gate, gates, current)
    return gate - at / slope - drain / 2, slope / drain, at_end


def naive(table, drain=DRAINS[0]):
    block = table[:len(GATES)]
    thresholds = np.empty(block.shape[1])
    betas = np.empty(block.shape[1])
    ends = 0
    for item in range(block.shape[1]):
        try:
            thresholds[item], betas[item], at_end = max_slope(GATES, block[:, item], drain)
        except StudyError as error:
            raise StudyError(f"device {item + 1}: {error}")
        ends += at_end
    threshold = thresholds[0::2] - thresholds[1::2]
    beta = (betas[0::2] - betas[1::2]) / ((betas[0::2] + betas[1::2]) / 2)
    rho = float(np.corrcoef(beta, threshold)[0, 1])
    return threshold.std(ddof=1), beta.std(ddof=1), rho, ends


# Current and gm/I of the nominal device XN
def nominal(names, values, device, path):
    sign = sweep_rows(names, values, device, path)
    current = sign * column(names, values, "i(vn)", path)
    gm = np.abs(column(names, values, f"@m.xn.m{DEVICES[device]}[gm]", path))
    if not np.all(current > 0):
        raise StudyError(f"{path}: the nominal device carries no current")
    return current, gm / current


def within(value, expected, pairs):
    return abs(value / expected - 1) <= tolerance(pairs)


def reduce(names, values, device, path):
    table = currents(names, values, device, path)
    _, ratio = nominal(names, values, device, path)
    sigma = sigma_current(table)
    rows = len(GATES)
    vt, beta, rho, ends = naive(table)
    return {
        "pairs": table.shape[1] // 2,
        "sigma": (sigma[:rows], sigma[rows:]),
        "gm_i": (ratio[:rows], ratio[rows:]),
        "naive": (vt, beta, rho),
        "ends": ends,
    }


# Table of one geometry
def write_block(models, device, width, length, seed_value, result):
    vt, beta, rho = result["naive"]
    lines = [
        f"geometry {models} {device} w {number(width)} l {number(length)} pairs {result['pairs']} seed {seed_value}",
        f"naive vds {DRAINS[0]:g} sigma_vt_mv {vt * 1e3:.5g} sigma_beta_pct {beta * 100:.5g} rho {rho:.4f} "
        f"end_peaks {result['ends']}",
        "columns vgs sigma_lin_pct gm_i_lin sigma_sat_pct gm_i_sat",
    ]
    for row, gate in enumerate(GATES):
        lines.append(
            f"{gate:.2f} {result['sigma'][0][row] * 100:.6g} {result['gm_i'][0][row]:.6g} "
            f"{result['sigma'][1][row] * 100:.6g} {result['gm_i'][1][row]:.6g}"
        )
    lines.append("end")
    return "\n".join(lines) + "\n"


def parse_fields(text, keys, where):
    fields = text.split()
    if len(fields) != 2 * len(keys) or fields[0::2] != list(keys):
        raise StudyError(f"{where}: expected '{' '.join(key + ' ...' for key in keys)}'")
    return fields[1::2]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise StudyError(f"{path}: can't be read ({error.strerror})")


def read_tables(path):
    lines = read_text(path).split("\n")
    blocks = []
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        where = f"{path}:{index + 1}"
        index += 1
        if not line or line.startswith("#"):
            continue
        if not line.startswith("geometry "):
            raise StudyError(f"{where}: can't be read, '{line[:40]}'")
        models, device, width, length, pairs, seed_value = parse_geometry(line, where)
        block = {"models": models, "device": device, "w": width, "l": length, "pairs": pairs, "seed": seed_value}
        if pairs < MINIMUM_PAIRS:
            raise StudyError(f"{where}: {name(models, device, width, length)} has {pairs} pairs, fewer than {MINIMUM_PAIRS}")
        rows = []
        naive_line = None
        while True:
            if index >= len(lines):
                raise StudyError(f"{path}: {name(models, device, width, length)} has no end line")
            line = lines[index].strip()
            where = f"{path}:{index + 1}"
            index += 1
            if line == "end":
                break
            if not line:
                continue
            if line.startswith("naive "):
                values = parse_fields(
                    line[len("naive "):], ("vds", "sigma_vt_mv", "sigma_beta_pct", "rho", "end_peaks"), where
                )
                try:
                    naive_line = [float(value) for value in values]
                except ValueError:
                    raise StudyError(f"{where}: can't be read, '{line[:40]}'")
                continue
            if line.startswith("columns "):
                if line.split()[1:] != ["vgs", "sigma_lin_pct", "gm_i_lin", "sigma_sat_pct", "gm_i_sat"]:
                    raise StudyError(f"{where}: unknown columns '{line}'")
                continue
            try:
                row = [float(value) for value in line.split()]
            except ValueError:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            if len(row) != 5 or not all(math.isfinite(value) for value in row):
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            if row[1] <= 0 or row[3] <= 0 or row[2] <= 0 or row[4] <= 0:
                raise StudyError(f"{where}: a sigma or gm/I is not positive")
            rows.append(row)
        if naive_line is None:
            raise StudyError(f"{path}: {name(models, device, width, length)} has no naive line")
        rows = np.array(rows).reshape(-1, 5)
        for gate in GATES:
            if not np.any(np.abs(rows[:, 0] - gate) < 1e-6):
                raise StudyError(f"{path}: {name(models, device, width, length)} misses VGS {gate:.2f} V")
        if rows.shape[0] != len(GATES):
            raise StudyError(f"{path}: {name(models, device, width, length)} has {rows.shape[0]} rows, not {len(GATES)}")
        block["vgs"] = rows[:, 0]
        block["sigma"] = (rows[:, 1] / 100, rows[:, 3] / 100)
        block["gm_i"] = (rows[:, 2], rows[:, 4])
        block["naive"] = (naive_line[1] / 1e3, naive_line[2] / 100, naive_line[3])
        block["ends"] = int(naive_line[4])
        blocks.append(block)
    if not blocks:
        raise StudyError(f"{path}: holds no geometry")
    return blocks


def parse_geometry(line, where):
    fields = line.split()
    if len(fields) != 11 or fields[0] != "geometry" or fields[3::2] != ["w", "l", "pairs", "seed"]:
        raise StudyError(f"{where}: can't be read, '{line[:40]}'")
    models, device = fields[1], fields[2]
    if models not in MODELS or device not in DEVICES:
        raise StudyError(f"{where}: unknown models or device '{models} {device}'")
    try:
        return models, device, float(fields[4]), float(fields[6]), int(fields[8]), int(fields[10])
    except ValueError:
        raise StudyError(f"{where}: can't be read, '{line[:40]}'")


# Current-mismatch fit
#
# sigma^2(dI/I) = sB^2 + (gm/I)^2 sV^2 - 2 rho (gm/I) sV sB, with rho the
# correlation of dbeta/beta and dVT. Residuals are relative, because every
# point's sigma carries the same relative standard error.
def model_sigma(parameters, gm_i):
    threshold, beta, rho = parameters
    square = beta**2 + (gm_i * threshold) ** 2 - 2 * rho * gm_i * threshold * beta
    return np.sqrt(np.maximum(square, 0.0))


def fit(gm_i, sigma, guesses=None):
    gm_i = np.asarray(gm_i, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if gm_i.size < 3 or gm_i.size != sigma.size:
        raise StudyError("the fit needs three points or more")

    def residual(parameters):
        return model_sigma(parameters, gm_i) / sigma - 1

    def jacobian(parameters):
        threshold, beta, rho = parameters
        value = np.maximum(model_sigma(parameters, gm_i), 1e-12) * sigma
        return np.stack(
            [
                (gm_i**2 * threshold - rho * gm_i * beta) / value,
                (beta - rho * gm_i * threshold) / value,
                -gm_i * threshold * beta / value,
            ],
            axis=1,
        )

    if guesses is None:
        scale = float(np.median(sigma / gm_i))
        guesses = [
            (scale, beta, rho) for rho in (-0.9, 0.0, 0.9) for beta in (0.2 * float(sigma.min()), float(sigma.min()))
        ]
    best = None
    for guess in guesses:
        start = np.clip(np.asarray(guess, dtype=float), [0, 0, -1], [1, 1, 1])
        found = least_squares(
            residual,
            start,
            jac=jacobian,
            bounds=([0, 0, -1], [1, 1, 1]),
            x_scale=[max(start[0], 1e-5), max(start[1], 1e-4), 1],
        )
        if best is None or found.cost < best.cost:
            best = found
    return tuple(float(value) for value in best.x), residual(best.x)


def tolerance(pairs):
    return 3 / math.sqrt(2 * (pairs - 1))


# Fit range
#
# The range starts at the lowest VGS from which the fitted model stays within
# three standard errors of every point up to 1.8 V, with FIT_POINTS points or
# more. Where no start meets that, the best one is kept and marked as not
# following.
def fit_range(gm_i, sigma, pairs):
    limit = tolerance(pairs)
    best = None
    parameters = None
    for start in range(0, len(sigma) - FIT_POINTS + 1):
        # each start begins from the last start's result and from the usual guesses at rho 0
        guesses = None
        if parameters is not None:
            scale = float(np.median(sigma[start:] / gm_i[start:]))
            guesses = [parameters, (scale, 0.2 * float(sigma[start:].min()), 0.0)]
        parameters, residual = fit(gm_i[start:], sigma[start:], guesses)
        worst = float(np.max(np.abs(residual)))
        if worst <= limit:
            return start, parameters, worst, True
        if best is None or worst < best[2]:
            best = (start, parameters, worst)
    return best + (False,)


def predict_naive(naive_terms, gm_i):
    threshold, beta, rho = naive_terms
    return model_sigma((threshold, beta, rho), gm_i)


def misfit(predicted, sigma):
    return float(np.max(np.abs(np.asarray(predicted) / np.asarray(sigma) - 1)))


# Run one deck in its folder
#
# What the deck prints goes to out.txt and ngspice's notes to run.log, so that no
# note breaks a printed line. Both are searched for errors.
def run_ngspice(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    raw = os.path.join(folder, "result.raw")
    if os.path.exists(raw):
        os.remove(raw)
    logs = [os.path.join(folder, name) for name in ("out.txt", "run.log")]
    try:
        with open(logs[0], "w") as stdout, open(logs[1], "w") as stderr:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stdout, stderr=stderr).returncode
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH")
    for path in logs:
        with open(path, errors="replace") as log:
            for line in log:
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "could not find a valid modelname" in line:
                    raise StudyError(f"{folder}: ngspice: {line.strip()}")
    if status != 0:
        raise StudyError(f"{folder}: ngspice exited {status}")
    return raw
