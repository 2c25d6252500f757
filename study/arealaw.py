# Area law, departures and the kit's bins

import math
import os
import re

import numpy as np

from mismatch import DEVICES, StudyError, kit_sigma_vt, read_text

# the range where the kit's factors are within a few per cent of one
FIT_WIDTH = 2.0
FIT_LENGTH = 1.0
ERRORS = 3

# the kit's own mismatch slopes of one device
KIT_VTH0 = {"nfet": 3.356e-3, "pfet": 5.856e-3}
MODEL_FILE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{device}_01v8__tt.pm3.spice"
SLOPE_FILE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{device}_01v8__mismatch.corner.spice"


def in_range(width, length):
    return width >= FIT_WIDTH - 1e-9 and length >= FIT_LENGTH - 1e-9


# Least-squares fit of sigma = A / sqrt(W L), every point with the same relative error
#
# points are (W, L, sigma). With x = 1 / sqrt(W L) and each residual taken over
# error x sigma, A = sum(x / sigma) / sum(x^2 / sigma^2) and its standard error
# is error / sqrt(sum(x^2 / sigma^2)).
def fit(points, error):
    if len(points) < 2:
        raise StudyError("the area law needs two geometries or more")
    x = np.array([1 / math.sqrt(w * l) for w, l, _ in points])
    sigma = np.array([s for _, _, s in points], dtype=float)
    if not np.all(sigma > 0):
        raise StudyError("a sigma of the area law's fit is not positive")
    weight = np.sum(x**2 / sigma**2)
    slope = float(np.sum(x / sigma) / weight)
    return slope, float(error / math.sqrt(weight))


def ratio(point, slope):
    width, length, sigma = point
    return sigma / (slope / math.sqrt(width * length))


def departs(value, error):
    return abs(value - 1) > ERRORS * error


# Width and length factor of the continuous nfet's shift, over the area law of its slope
def kit_factor(device, width, length):
    return kit_sigma_vt(device, width, length) / (math.sqrt(2) * KIT_VTH0[device] / math.sqrt(width * length))


# Smallest corners from which the area law holds at every geometry at or above both
#
# holds maps (W, L) to True or False. A corner (W, L) qualifies when every
# geometry with W' >= W and L' >= L holds, and the corners returned are those
# that no other qualifying corner lies below in both W and L.
def corners(holds):
    widths = sorted({w for w, _ in holds})
    lengths = sorted({l for _, l in holds})
    good = []
    for w in widths:
        for l in lengths:
            if (w, l) not in holds:
                continue
            if all(ok for (w2, l2), ok in holds.items() if w2 >= w and l2 >= l):
                good.append((w, l))
    return [
        (w, l) for w, l in good
        if not any((w2 <= w and l2 <= l) and (w2, l2) != (w, l) for w2, l2 in good)
    ]


# Bins of the micro-binned models
#
# Each .model block of the kit's tt file gives lmin, lmax, wmin and wmax in metres
# and draws vth0 and toxe with a slope named in the mismatch file. paths gives the
# two files, the kit's by default. Returns a list of {name lmin lmax wmin wmax vth0
# toxe} with lengths in um and slopes as numbers.
def read_bins(device, paths=None):
    if device not in DEVICES:
        raise StudyError(f"unknown device '{device}'")
    if paths is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise StudyError("PDK_ROOT is not set")
        paths = [os.path.join(root, "sky130A", name.format(device=device)) for name in (MODEL_FILE, SLOPE_FILE)]
    texts = [read_text(path) for path in paths]
    slopes = {
        match.group(1): float(match.group(2))
        for match in re.finditer(r"^\.param\s+(\S+)\s*=\s*(\S+)", texts[1], re.MULTILINE)
    }
    bins = []
    for block in re.split(r"^\.model\s+", texts[0], flags=re.MULTILINE)[1:]:
        name = block.split(None, 1)[0]
        bounds = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", block)
            if not match:
                raise StudyError(f"{paths[0]}: {name} gives no {key}")
            bounds[key] = float(match.group(1)) * 1e6
        terms = {}
        for term in ("vth0", "toxe"):
            match = re.search(rf"^\+\s*{term}\s*=\s*\{{[^}}]*?(sky130_fd_pr__\w+?__{term}_slope\d*)", block, re.MULTILINE)
            if not match:
                raise StudyError(f"{paths[0]}: {name} draws no {term} shift")
            if match.group(1) not in slopes:
                raise StudyError(f"{paths[1]}: no value for {match.group(1)}")
            terms[term] = slopes[match.group(1)]
        bins.append(dict(name=name, **bounds, **terms))
    if not bins:
        raise StudyError(f"{paths[0]}: holds no model")
    return bins


def bin_of(bins, width, length):
    found = [
        item for item in bins
        if item["lmin"] - 1e-6 <= length < item["lmax"] - 1e-6 and item["wmin"] - 1e-6 <= width < item["wmax"] - 1e-6
    ]
    if len(found) != 1:
        raise StudyError(f"W {width:g} um, L {length:g} um lies in {len(found)} bins of the kit, not one")
    return found[0]


def bin_text(item):
    return (f"{item['name']} (L {item['lmin']:g} to {item['lmax']:g} um, W {item['wmin']:g} to {item['wmax']:g} um, "
            f"vth0 slope {item['vth0'] * 1e3:.3f} mV um)")


# Area law of one device on one model set
#
# sigmas maps (W, L) to the fitted sigma(dVT) of a pair. On the micro-binned
# models, the geometries whose bin draws another vth0 slope than the device's
# own are set aside from the fit and named. Returns the slope, its standard
# error, the ratio of every geometry, the departures and the corners.
def analyse(models, device, sigmas, error, bins=None):
    aside = {}
    if models == "binned":
        for (width, length) in sigmas:
            item = bin_of(bins, width, length)
            if abs(item["vth0"] - KIT_VTH0[device]) > 1e-9:
                aside[(width, length)] = item
    points = [(w, l, s) for (w, l), s in sigmas.items() if in_range(w, l) and (w, l) not in aside]
    slope, standard = fit(points, error)
    ratios = {key: ratio((key[0], key[1], value), slope) for key, value in sigmas.items()}
    rows = []
    for key in sorted(sigmas):
        width, length = key
        value = ratios[key]
        row = {"w": width, "l": length, "ratio": value, "departs": departs(value, error), "in_range": in_range(*key)}
        if models == "continuous":
            predicted = kit_sigma_vt(device, width, length) / (slope / math.sqrt(width * length))
            row["factor"] = kit_factor(device, width, length)
            row["predicted"] = predicted
            row["explained"] = not departs(value / predicted, error)
        elif key in aside:
            row["bin"] = aside[key]
        rows.append(row)
    holds = {(row["w"], row["l"]): not row["departs"] for row in rows if (row["w"], row["l"]) not in aside}
    result = {"slope": slope, "error": standard, "rows": rows, "corners": corners(holds), "aside": aside,
              "points": len(points)}
    if models == "continuous":
        # the same law with the kit's width and length factor on every geometry
        scaled = [(w, l, s / kit_factor(device, w, l)) for w, l, s in points]
        result["factor_slope"], result["factor_error"] = fit(scaled, error)
        result["factor_corners"] = corners({(row["w"], row["l"]): row["explained"] for row in rows})
    return result


# Area coefficient of a term without an error of its own, every point weighed alike
def coefficient(values):
    points = [(w, l, s) for (w, l), s in values.items()]
    slope, _ = fit(points, 1.0)
    worst = max(abs(ratio(point, slope) - 1) for point in points)
    return slope, worst
