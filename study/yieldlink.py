# Yield link: unit-current sigma against INL yield of a segmented converter

import math

import numpy as np
from scipy.stats import norm

from mismatch import StudyError, read_text

LIMIT_LSB = 0.5
YIELDS = (0.90, 0.99, 0.997)
TARGET = 0.997
# least count of converters that a yield lets fail, for its sigma to mean anything
FAILURES = 10


# Thesis, section 6.2: sigma(I)/I <= 1 / (2 C sqrt(2^N)), C the inverse normal of (1 + Y) / 2
def formula(yield_value, bits):
    if not 0 < yield_value < 1:
        raise StudyError(f"a yield of {yield_value} is not between 0 and 1")
    return 1 / (2 * norm.ppf((1 + yield_value) / 2) * math.sqrt(2**bits))


# Worst |INL| of each converter against the end-point line, over every code
#
# unary holds the thermometer groups' weights in switching order and binary the
# binary groups' from the largest, one row a converter. A code is k 2^b + j for
# k unary groups on and the binary value j, so its INL is a(k) + d(j), with a(k)
# the unary part's distance from its line and d(j) the binary part's. Both are
# zero at code 0, and the worst over all codes is the larger of
# max a + max d and -(min a + min d).
def worst_inl(unary, binary):
    unary = np.atleast_2d(np.asarray(unary, dtype=float))
    binary = np.asarray(binary, dtype=float).reshape(unary.shape[0], -1)
    bits = binary.shape[1]
    step = 1 << bits
    rows = unary.shape[0]
    cumulative = np.concatenate([np.zeros((rows, 1)), np.cumsum(unary, axis=1)], axis=1)
    table = np.array([[(value >> (bits - 1 - index)) & 1 for index in range(bits)] for value in range(step)], dtype=float)
    partial = binary @ table.T if bits else np.zeros((rows, 1))
    top = unary.shape[1] * step + step - 1
    lsb = (cumulative[:, -1] + partial[:, -1]) / top
    a = cumulative / lsb[:, None] - np.arange(unary.shape[1] + 1) * step
    d = partial / lsb[:, None] - np.arange(step)
    return np.maximum(a.max(axis=1) + d.max(axis=1), -(a.min(axis=1) + d.min(axis=1)))


# Position file of the gradient evaluation
def read_positions(path):
    lines = read_text(path).split("\n")
    header = None
    result = {"unary": None, "binary": None, "fingers": {}}
    count = 0
    ended = False
    for number, line in enumerate(lines, 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("#"):
            continue
        if ended:
            raise StudyError(f"{where}: a line after the end line")
        fields = line.split()
        if fields[0] == "positions":
            keys = ("cell", "fingers", "per", "g1", "g2", "step", "reference")
            if len(fields) != 15 or tuple(fields[1::2]) != keys:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            try:
                header = {
                    "cell": fields[2], "count": int(fields[4]), "per": int(fields[6]), "g1": float(fields[8]),
                    "g2": float(fields[10]), "step": float(fields[12]), "reference": fields[14],
                }
            except ValueError:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            if header["per"] < 1 or header["count"] < 1 or not 0 < header["step"] <= 360:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
        elif fields[0] in ("unary", "binary"):
            result[fields[0]] = fields[1:]
        elif fields[0] == "finger":
            if len(fields) != 4:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            try:
                u, v = float(fields[2]), float(fields[3])
            except ValueError:
                raise StudyError(f"{where}: can't be read, '{line[:40]}'")
            if not (abs(u) <= 1 + 1e-6 and abs(v) <= 1 + 1e-6):
                raise StudyError(f"{where}: u or v lies outside -1 to 1")
            result["fingers"].setdefault(fields[1], []).append((u, v))
            count += 1
        elif fields == ["end"]:
            ended = True
        else:
            raise StudyError(f"{where}: can't be read, '{line[:40]}'")
    if header is None or result["unary"] is None or result["binary"] is None:
        raise StudyError(f"{path}: has no positions, unary or binary line")
    if not ended:
        raise StudyError(f"{path}: has no end line")
    if count != header["count"]:
        raise StudyError(f"{path}: holds {count} fingers where its header gives {header['count']}")
    result.update(header)
    named = result["unary"] + result["binary"]
    if not named or len(set(named)) != len(named) or result["reference"] in named:
        raise StudyError(f"{path}: the segmentation names no group or a group twice")
    for port in result["fingers"]:
        if port not in named and port != result["reference"]:
            raise StudyError(f"{path}: fingers on {port}, which the segmentation does not name")
    bits = len(result["binary"])
    for index, port in enumerate(named):
        units = 1 << bits if index < len(result["unary"]) else 1 << (bits - 1 - (index - len(result["unary"])))
        have = len(result["fingers"].get(port, []))
        if have != units * result["per"]:
            raise StudyError(f"{path}: {port} holds {have} fingers, and {units} units of {result['per']} fingers need "
                             f"{units * result['per']}")
    return result


# Groups of a position file as sums over their fingers
#
# As the inl_yield row applies the gradient, a group's simulated weight is scaled
# by the mean of 1 + eps over its fingers, eps = g1 (u c + v s) + g2 (u^2 + v^2) / 2.
# With phi = (1, u, v, (u^2 + v^2) / 2) and a(t) = (1, g1 c, g1 s, g2), 1 + eps = a . phi,
# so that mean is a . S / F, with S the sum of phi over the group's F fingers.
# Every finger draws its own shift, sigma sqrt(per) for units of per fingers, so a
# group's simulated weight is (F + sigma sqrt(per F) x) / per with x a unit normal.
# Returns S and F of each group.
def groups(positions):
    sums = []
    counts = []
    for port in positions["unary"] + positions["binary"]:
        places = np.array(positions["fingers"][port], dtype=float)
        phi = np.stack([np.ones(len(places)), places[:, 0], places[:, 1], (places**2).sum(axis=1) / 2], axis=1)
        sums.append(phi.sum(axis=0))
        counts.append(len(places))
    return np.array(sums), np.array(counts, dtype=float)


# Each group's weight as base + sigma noise for one angle, one row of noise a converter
def weights(sums, counts, per, a, draws):
    scale = sums @ a / counts
    return scale * counts / per, scale * np.sqrt(per * counts) * draws / per


def angles(step):
    count = int(math.floor(360 / step - 1e-9)) + 1
    return [index * step for index in range(count)]


# Code matrix of a segmentation: row c holds 1 for every group that code c turns on
def codes(unary, bits):
    top = unary * (1 << bits) + (1 << bits) - 1
    matrix = np.zeros((top + 1, unary + bits))
    for code in range(top + 1):
        matrix[code, :code >> bits] = 1
        for index in range(bits):
            if code & (1 << (bits - 1 - index)):
                matrix[code, unary + index] = 1
    return matrix


def directions(positions, gradient):
    if not gradient:
        return [np.array([1.0, 0.0, 0.0, 0.0])]
    found = []
    for degrees in angles(positions["step"]):
        t = math.radians(degrees)
        found.append(np.array([1.0, positions["g1"] * math.cos(t), positions["g1"] * math.sin(t), positions["g2"]]))
    return found


# Largest sigma(I)/I at which each converter still meets the INL limit
#
# The converters are drawn once from a fixed seed and scaled to every sigma, so
# the two runs and every sigma differ only by what they change. With group
# weights b + s n (from weights, s = sigma(I)/I), code c gives
# B_c + s N_c and full scale E_B + s E_N, and |INL_c| <= 0.5 reads
# |X_c + s Y_c| <= 0.5 (E_B + s E_N) with X_c = T B_c - c E_B and
# Y_c = T N_c - c E_N, T the top code. Both sides are straight in s, so each
# code and sign fails from one s on, and a converter holds up to the least of
# them over its codes and, with the gradient, its angles.
def critical(positions, converters, seed, gradient, block=5000):
    sums, counts = groups(positions)
    per = positions["per"]
    matrix = codes(len(positions["unary"]), len(positions["binary"]))
    top = matrix.shape[0] - 1
    index = np.arange(top + 1)
    draws = np.random.default_rng(seed).standard_normal((converters, len(sums)))
    least = np.full(converters, np.inf)
    for first in range(0, converters, block):
        for a in directions(positions, gradient):
            base, noise = weights(sums, counts, per, a, draws[first:first + block])
            base = matrix @ base
            noise = noise @ matrix.T
            x = top * base - index * base[-1]
            y = top * noise - index[None, :] * noise[:, -1:]
            for sign in (1, -1):
                alpha = sign * x - 0.5 * base[-1]
                beta = sign * y - 0.5 * noise[:, -1:]
                if np.any(alpha > 0):
                    raise StudyError("the gradient alone puts the INL over the limit")
                with np.errstate(divide="ignore", invalid="ignore"):
                    limit = np.where(beta > 0, -alpha / beta, np.inf)
                least[first:first + block] = np.minimum(least[first:first + block], limit.min(axis=1))
    return least


# Yield at a sigma: the share of converters that hold up to it
def yield_at(critical_sigmas, sigma):
    return float(np.mean(np.asarray(critical_sigmas) >= sigma))


# Largest sigma at which a yield is still reached
#
# With m = floor((1 - Y) N) converters allowed to fail, the sigma is the
# (m + 1)-th least of the converters' own limits.
def sigma_for(critical_sigmas, target):
    if not 0 < target < 1:
        raise StudyError(f"a yield of {target} is not between 0 and 1")
    ordered = np.sort(np.asarray(critical_sigmas, dtype=float))
    allowed = int(math.floor((1 - target) * len(ordered) + 1e-9))
    if allowed < FAILURES:
        raise StudyError(f"{len(ordered)} converters can't tell a yield of {target * 100:g} %: "
                         f"fewer than {FAILURES} may fail")
    return float(ordered[allowed])


# Yield of every sigma by building each converter's weights, the second way for the check
def yields(positions, sigmas, converters, seed, gradient):
    sums, counts = groups(positions)
    per = positions["per"]
    unary = len(positions["unary"])
    draws = np.random.default_rng(seed).standard_normal((converters, len(sums)))
    parts = [weights(sums, counts, per, a, draws) for a in directions(positions, gradient)]
    found = []
    for sigma in sigmas:
        worst = np.zeros(converters)
        for base, noise in parts:
            value = base[None, :] + sigma * noise
            worst = np.maximum(worst, worst_inl(value[:, :unary], value[:, unary:]))
        found.append(float(np.mean(worst <= LIMIT_LSB)))
    return np.array(found)


def bits_of(positions):
    return int(round(math.log2(len(positions["unary"]) * (1 << len(positions["binary"])) + (1 << len(positions["binary"])))))
