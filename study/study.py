# Mismatch study runner

import argparse
import datetime
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arealaw  # noqa: E402
import mismatch  # noqa: E402
import sizing  # noqa: E402
import yieldlink  # noqa: E402
from mismatch import DRAINS, GATES, StudyError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "study", "results")
DOC = os.path.join(ROOT, "doc", "study.md")
PLOTS = os.path.join(ROOT, "doc", "study")
BEGIN = "<!-- begin fit tables: written by study/study.py doc from study/results, do not edit -->"
END = "<!-- end fit tables -->"
REGIONS = ("area law", "coefficients", "yield link", "unit sizing")
POSITIONS = os.path.join(ROOT, "build", "study", "positions.txt")
COEFFICIENTS = os.path.join(RESULTS, "coefficients.txt")
LINK = os.path.join(RESULTS, "yield_link.txt")
TARGET = os.path.join(RESULTS, "unit_target.txt")
CANDIDATES = os.path.join(RESULTS, "candidates.txt")
UNIT = os.path.join(RESULTS, "unit_size.tcl")
# how far the chosen unit's figures may move between the sizing run and the check in make study
UNIT_TOLERANCE = {"x": 5e-4, "dfs": 5e-3, "gm_i": 5e-3, "vdsat": 5e-4}
LINK_SEED = 36
CONVERTERS = 20000
BOOTSTRAP = 200
CURVE = np.round(np.arange(0.0050, 0.03001, 0.0002), 6)
LIVE_TOLERANCE = 1e-4
TERM = {"continuous": "threshold-coupled term", "binned": "current-factor term"}
TITLE = {"continuous": "continuous models", "binned": "micro-binned models"}
TOXE_TOLERANCE = 0.2
NOMINAL_ROW = 20
GM_TOLERANCE = 0.03
PLOTTED = (("nfet", 2, 1), ("nfet", 0.42, 0.15), ("pfet", 2, 1), ("nfet", 10, 4))


def say(text):
    print(text, flush=True)


def write_atomic(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    temporary = path + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


# Simulate one geometry and write its table
def simulate(geometry, folder, pairs):
    models, device, width, length = mismatch.parse_name(geometry)
    seed = mismatch.seed(models, device, width, length)
    text = mismatch.deck(models, device, width, length, pairs, seed)
    raw = mismatch.run_ngspice(folder, text)
    names, values = mismatch.read_raw(raw)
    result = mismatch.reduce(names, values, device, raw)
    os.remove(raw)
    block = mismatch.write_block(models, device, width, length, seed, result)
    write_atomic(os.path.join(folder, "table.txt"), block)
    vt = result["naive"][0] * 1e3
    say(f"study: {geometry}: {result['pairs']} pairs, naive sigma(dVT) {vt:.3f} mV")


def command_simulate(arguments):
    simulate(arguments.geometry, arguments.folder, arguments.pairs)


# Collect the full run into study/results
def command_assemble(arguments):
    texts = {}
    for models in mismatch.MODELS:
        for device in mismatch.DEVICES:
            texts[(models, device)] = [
                f"# Written by study/study.py assemble from make mc on {datetime.date.today()}, "
                f"{mismatch.PAIRS} pairs a geometry, do not edit",
                f"# sigma(dI/I) of pairs of {mismatch.DEVICES[device]}, {models} models, section tt_mm",
            ]
    for models in mismatch.MODELS:
        for device, width, length in mismatch.geometries():
            path = os.path.join(arguments.folder, mismatch.name(models, device, width, length), "table.txt")
            blocks = mismatch.read_tables(path)
            if len(blocks) != 1 or mismatch.name(
                blocks[0]["models"], blocks[0]["device"], blocks[0]["w"], blocks[0]["l"]
            ) != mismatch.name(models, device, width, length):
                raise StudyError(f"{path}: holds another geometry")
            with open(path) as handle:
                texts[(models, device)].append(handle.read().rstrip("\n"))
    for (models, device), lines in texts.items():
        path = os.path.join(RESULTS, f"{models}_{device}.txt")
        write_atomic(path, "\n".join(lines) + "\n")
        say(f"study: wrote {os.path.relpath(path, ROOT)}")


# Nominal device of the first hand geometry in section tt, without mismatch
def simulate_nominal(folder):
    device, width, length = mismatch.HAND[0]
    text = mismatch.deck("continuous", device, width, length, pairs=0, section="tt")
    raw = mismatch.run_ngspice(folder, text)
    names, values = mismatch.read_raw(raw)
    current, gm_i = mismatch.nominal(names, values, device, raw)
    os.remove(raw)
    row = NOMINAL_ROW
    slope = (np.log(current[row + 1]) - np.log(current[row - 1])) / (GATES[row + 1] - GATES[row - 1])
    write_atomic(
        os.path.join(folder, "nominal.txt"),
        f"vgs {GATES[row]:.2f} vds {DRAINS[0]:g} gm_i {gm_i[row]:.8g} log_slope {slope:.8g}\n",
    )
    say(f"study: nominal device in section tt: gm/I {gm_i[row]:.4f} /V at VGS {GATES[row]:.2f} V")


# Simulate the hand-check geometries
def command_live(arguments):
    names = [mismatch.name("continuous", *geometry) for geometry in mismatch.HAND]
    say(f"study: simulating {', '.join(names)} ({mismatch.PAIRS} pairs each, {arguments.jobs} at a time)")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [
            pool.submit(simulate, geometry, os.path.join(arguments.folder, geometry), mismatch.PAIRS)
            for geometry in names
        ]
        futures.append(pool.submit(simulate_nominal, os.path.join(arguments.folder, "nominal")))
        errors = []
        for future in futures:
            try:
                future.result()
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError(errors[0])


def committed():
    blocks = {}
    for models in mismatch.MODELS:
        for device in mismatch.DEVICES:
            for block in mismatch.read_tables(os.path.join(RESULTS, f"{models}_{device}.txt")):
                key = mismatch.name(block["models"], block["device"], block["w"], block["l"])
                blocks[key] = block
    missing = [
        mismatch.name(models, *geometry)
        for models in mismatch.MODELS
        for geometry in mismatch.geometries()
        if mismatch.name(models, *geometry) not in blocks
    ]
    if missing:
        raise StudyError(f"study/results holds no table for {missing[0]}")
    return blocks


# Fit both drains of one geometry
def analyse(block):
    fits = []
    for index in range(len(DRAINS)):
        start, parameters, worst, follows = mismatch.fit_range(block["gm_i"][index], block["sigma"][index], block["pairs"])
        fits.append({"start": start, "parameters": parameters, "worst": worst, "follows": follows})
    lin = fits[0]
    predicted = mismatch.predict_naive(block["naive"], block["gm_i"][0])
    lin["naive_misfit"] = mismatch.misfit(predicted[lin["start"]:], block["sigma"][0][lin["start"]:])
    return fits


def tables(blocks, analyses):
    lines = []
    for models in mismatch.MODELS:
        for device in mismatch.DEVICES:
            term = TERM[models][0].upper() + TERM[models][1:]
            for index, drain in enumerate(DRAINS):
                # the naive columns belong to the extraction at the first drain
                header = f"| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | {term} (%) | rho | Misfit (%) |"
                if index == 0:
                    header += " Naive sigma(dVT) (mV) | Naive sigma(dbeta/beta) (%) | Naive rho | Naive misfit (%) |"
                lines += ["", f"{mismatch.DEVICES[device]}, {TITLE[models]}, VDS {drain:g} V:", "", header,
                          "|---" * header.count(" | ") + "|---|"]
                for _, width, length in (g for g in mismatch.geometries() if g[0] == device):
                    key = mismatch.name(models, device, width, length)
                    fit = analyses[key][index]
                    threshold, beta, rho = fit["parameters"]
                    start = f"{GATES[fit['start']]:.2f}" + ("" if fit["follows"] else " (*)")
                    row = (f"| {width:g} | {length:g} | {start} | {threshold * 1e3:.3f} | {beta * 100:.3f} | {rho:+.2f} "
                           f"| {fit['worst'] * 100:.1f} |")
                    if index == 0:
                        naive = blocks[key]["naive"]
                        ends = blocks[key]["ends"]
                        mark = f" ({ends} at 1.8 V)" if ends else ""
                        row += (f" {naive[0] * 1e3:.3f}{mark} | {naive[1] * 100:.3f} | {naive[2]:+.2f} "
                                f"| {fit['naive_misfit'] * 100:.1f} |")
                    lines.append(row)
    return "\n".join([BEGIN] + lines + ["", END])


def markers(name):
    if name == "fit tables":
        return BEGIN, END
    return f"<!-- begin {name}: written by study/study.py doc, do not edit -->", f"<!-- end {name} -->"


def doc_region(text, name="fit tables"):
    begin_marker, end_marker = markers(name)
    begin = text.find(begin_marker)
    end = text.find(end_marker)
    if begin < 0 or end < begin:
        raise StudyError(f"doc/study.md has no {name[:-1] if name.endswith('s') else name} markers")
    return begin, end + len(end_marker)


def region(name, body):
    begin, end = markers(name)
    return "\n".join([begin, "", body.rstrip("\n"), "", end])


# Hand checks on the live run
def hand_checks(live, blocks):
    failures = []
    for device, width, length in mismatch.HAND:
        key = mismatch.name("continuous", device, width, length)
        path = os.path.join(live, key, "table.txt")
        block = mismatch.read_tables(path)[0]
        fits = analyse(block)
        expected = mismatch.kit_sigma_vt(device, width, length)
        limit = mismatch.tolerance(block["pairs"])
        figures = [(f"fit at VDS {DRAINS[index]:g} V", fits[index]["parameters"][0]) for index in range(len(DRAINS))]
        figures.append(("naive", block["naive"][0]))
        for label, value in figures:
            error = value / expected - 1
            verdict = "pass" if mismatch.within(value, expected, block["pairs"]) else "FAIL"
            say(
                f"study: hand {key} {label}: sigma(dVT) {value * 1e3:.3f} mV against {expected * 1e3:.3f} mV "
                f"from the kit ({error * 100:+.2f} %, limit {limit * 100:.1f} %) {verdict}"
            )
            if verdict != "pass":
                failures.append(f"{key} {label}")
        if key == mismatch.name("continuous", *mismatch.HAND[0]):
            failures += nominal_check(live, block)
        difference, passes = compare_live(block, blocks[key])
        verdict = "pass" if passes else "FAIL"
        say(f"study: live {key} against study/results: largest difference of sigma(dI/I) {difference:.2e} {verdict}")
        if not passes:
            failures.append(f"{key} live against committed")
    return failures


# The live run must repeat the committed one, deck for deck
def compare_live(block, stored):
    difference = max(
        float(np.max(np.abs(block["sigma"][index] / stored["sigma"][index] - 1))) for index in range(len(DRAINS))
    )
    same = all(block[key] == stored[key] for key in ("models", "device", "w", "l", "pairs", "seed"))
    return difference, same and difference <= LIVE_TOLERANCE


# XN of the live deck against the tt section, and gm against the slope of ln I
def nominal_check(live, block):
    path = os.path.join(live, "nominal", "nominal.txt")
    try:
        with open(path) as handle:
            fields = handle.read().split()
        values = dict(zip(fields[0::2], (float(value) for value in fields[1::2])))
        gm_i, slope = values["gm_i"], values["log_slope"]
    except (OSError, ValueError, KeyError):
        raise StudyError(f"{path}: missing or can't be read")
    failures = []
    found = block["gm_i"][0][NOMINAL_ROW]
    checks = (
        ("gm/I of XN against section tt", found, gm_i, LIVE_TOLERANCE),
        ("gm/I of section tt against the slope of ln I", gm_i, slope, GM_TOLERANCE),
    )
    for label, value, expected, limit in checks:
        error = value / expected - 1
        verdict = "pass" if abs(error) <= limit else "FAIL"
        say(f"study: nominal {label} at VGS {GATES[NOMINAL_ROW]:.2f} V: {value:.5f} against {expected:.5f} /V "
            f"({error * 100:+.3f} %, limit {limit * 100:g} %) {verdict}")
        if verdict != "pass":
            failures.append(label)
    return failures


# The fit's own test: the micro-binned nfet's current-factor term against its toxe shift
def toxe_check(analyses):
    worst = None
    for device, width, length in mismatch.geometries():
        if device != "nfet" or mismatch.steep_bin(width, length):
            continue
        key = mismatch.name("binned", device, width, length)
        ratio = analyses[key][0]["parameters"][1] / mismatch.toxe_term(width, length)
        if worst is None or abs(ratio - 1) > abs(worst[1] - 1):
            worst = (key, ratio)
    passes = abs(worst[1] - 1) <= TOXE_TOLERANCE
    say(f"study: toxe: the fitted current-factor term of the micro-binned nfet at VDS {DRAINS[0]:g} V lies farthest "
        f"from the toxe shift at {worst[0]}, {worst[1]:.3f} times it (limit {TOXE_TOLERANCE * 100:g} %) "
        f"{'pass' if passes else 'FAIL'}")
    return [] if passes else ["toxe term"]


def analyse_all(blocks):
    return {key: analyse(block) for key, block in blocks.items()}


# Area law of every device on each model set, from the fits at the first drain
def area_laws(blocks, analyses):
    results = {}
    for models in mismatch.MODELS:
        for device in mismatch.DEVICES:
            sigmas = {}
            pairs = set()
            for _, width, length in (g for g in mismatch.geometries() if g[0] == device):
                key = mismatch.name(models, device, width, length)
                sigmas[(width, length)] = analyses[key][0]["parameters"][0]
                pairs.add(blocks[key]["pairs"])
            if len(pairs) != 1:
                raise StudyError(f"the {models} {device} tables hold unequal pair counts ({sorted(pairs)})")
            error = 1 / math.sqrt(2 * (pairs.pop() - 1))
            bins = arealaw.read_bins(device) if models == "binned" else None
            results[(models, device)] = dict(arealaw.analyse(models, device, sigmas, error, bins), pair_error=error)
    return results


# Area coefficient of the current-factor term at each drain, over the area law's own geometries
def beta_coefficients(analyses, laws):
    results = {}
    for (models, device), law in laws.items():
        for index in range(len(DRAINS)):
            values = {}
            for _, width, length in (g for g in mismatch.geometries() if g[0] == device):
                if arealaw.in_range(width, length) and (width, length) not in law["aside"]:
                    key = mismatch.name(models, device, width, length)
                    values[(width, length)] = analyses[key][index]["parameters"][1]
            results[(models, device, index)] = arealaw.coefficient(values)
    return results


def size_text(width, length):
    return f"W {width:g} um, L {length:g} um"


def corner_text(corners):
    return " and ".join(size_text(w, l) for w, l in corners) if corners else "none"


def departure_text(row):
    text = f"{size_text(row['w'], row['l'])} ({row['ratio']:.3f}"
    if "predicted" in row:
        text += f" against {row['predicted']:.3f} from the kit's formula"
    if "bin" in row:
        text += f", in the bin {arealaw.bin_text(row['bin'])}"
    return text + ")"


def grid(rows, value, mark):
    lines = ["| W (um) | " + " | ".join(f"L {length:g}" for length in mismatch.LENGTHS) + " |",
             "|---" * (len(mismatch.LENGTHS) + 1) + "|"]
    for width in mismatch.WIDTHS:
        cells = [f"{value(rows[(width, length)]):.3f}" + (" *" if mark(rows[(width, length)]) else "")
                 for length in mismatch.LENGTHS]
        lines.append(f"| {width:g} | " + " | ".join(cells) + " |")
    return lines


# Markdown of the area law: fits, ratio grids, departures and corners
def area_text(laws):
    lines = [
        "| Device | Models | A_VT of a pair (mV um) | Standard error (mV um) | Geometries fitted | One device (mV um) |",
        "|---|---|---|---|---|---|",
    ]
    for (models, device), law in laws.items():
        lines.append(f"| {device}_01v8 | {models} | {law['slope'] * 1e3:.3f} | {law['error'] * 1e3:.3f} | "
                     f"{law['points']} | {law['slope'] * 1e3 / math.sqrt(2):.3f} |")
    for (models, device), law in laws.items():
        rows = {(row["w"], row["l"]): row for row in law["rows"]}
        lines += ["", f"{mismatch.DEVICES[device]}, {TITLE[models]}: sigma(dVT) over the area law, each with an "
                  f"error of {law['pair_error'] * 100:.2f} % (* more than three errors from 1):", ""]
        lines += grid(rows, lambda row: row["ratio"], lambda row: row["departs"])
        lines.append("")
        inside = [row for row in law["rows"] if row["departs"] and row["in_range"]]
        outside = [row for row in law["rows"] if row["departs"] and not row["in_range"]]
        lines.append(f"{len(inside)} of the geometries in the fit's range depart and {len(outside)} below it.")
        if models == "continuous":
            unexplained = [row for row in law["rows"] if row["departs"] and not row["explained"]]
            if device == "nfet":
                lines += ["", "The same geometries over the kit's own formula with its width and length factor, "
                          "which is what they would be if the factor alone made the departure (* more than three "
                          "errors from the simulated ratio):", ""]
                lines += grid(rows, lambda row: row["predicted"], lambda row: not row["explained"])
                lines += ["", f"Fitted with that factor on every geometry of the range, A_VT of a pair is "
                          f"{law['factor_slope'] * 1e3:.3f} +- {law['factor_error'] * 1e3:.3f} mV um, and the kit's "
                          f"formula holds within three errors from {corner_text(law['factor_corners'])} up."]
            else:
                lines.append("")
                lines.append(f"The kit's formula gives {law['rows'][0]['predicted']:.3f} at every geometry, because "
                             "this shift has no width or length factor.")
            lines.append("")
            if unexplained:
                lines.append("Departures that the kit's formula does not explain: "
                             + "; ".join(departure_text(row) for row in unexplained) + ".")
            elif inside or outside:
                lines.append("The kit's formula explains every departure.")
        else:
            lines.append("")
            named = [row for row in law["rows"] if row["departs"]]
            if named:
                lines.append("Departing: " + "; ".join(departure_text(row) for row in named) + ".")
            if law["aside"]:
                lines += ["", "Set aside from the fit and from the corners, for their bin's own vth0 slope: "
                          + "; ".join(f"{size_text(w, l)} in {arealaw.bin_text(item)}"
                                      for (w, l), item in sorted(law["aside"].items())) + "."]
        lines += ["", f"The area law holds within three errors at every geometry from {corner_text(law['corners'])} up."]
    return re.sub(r"\n{3,}", "\n\n", "\n".join(lines))


# The coefficient table, to be read on its own
def coefficients_text(laws, betas, when):
    kit_vt = {
        ("continuous", "nfet"): "3.356 mV um x width and length factor",
        ("continuous", "pfet"): "5.856 mV um",
        ("binned", "nfet"): "3.356 mV um, 7.356 in four bins",
        ("binned", "pfet"): "5.856 mV um, 7.356 at L under 0.5 um",
    }
    kit_beta = {
        ("continuous", "nfet"): "none drawn",
        ("continuous", "pfet"): "none drawn",
        ("binned", "nfet"): "0.3443 % um (toxe)",
        ("binned", "pfet"): "0.4443 % um (toxe), 0.6443 at L under 0.5 um",
    }
    lines = [
        f"# Written by study/study.py doc from study/results (make mc of {when}), do not edit",
        "#",
        "# Mismatch coefficients of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 on the kit's two model",
        "# sets, section tt_mm at 27 C, from 1000 simulated pairs of each geometry (doc/study.md, Area law).",
        "#",
        "#   sigma(dVT) = A_VT / sqrt(W L) and sigma(dbeta/beta) = A_beta / sqrt(W L), W and L in um.",
        "#   pair        the spread of the difference of two equal devices, and one device is pair / sqrt(2)",
        "#   A_VT        fitted to sigma(dVT) of the current-mismatch fit at VDS 0.1 V, W 2 um or more and",
        "#               L 1 um or more, less the bins set aside, each geometry with the 2.24 % error of a",
        "#               sigma from 1000 pairs, and +- gives the standard error of the fit",
        "#   x factor    the same fit with the kit's width and length factor on every geometry",
        "#   A_beta      fitted to the current-factor term at the VDS given, over the same geometries, with",
        "#               the largest departure of one geometry from it",
        "#   holds from  the smallest W/L from which the law holds within three errors at every geometry",
        "#               at or above both (study geometries W 0.42 to 10 um, L 0.15 to 8 um)",
        "#   kit         the slope of one device in the kit's model files",
        "#   continuous  libs.tech/combined, which signoff and xschem load. They draw a threshold shift only,",
        "#               so A_beta there is threshold-coupled: the same shift acting through the mobility.",
        "#               Use it with rho near 0, as the fit returns it, and expect it to grow with VGS.",
        "#   binned      libs.tech/ngspice. A_beta comes from their toxe shift, a genuine current-factor term.",
        "#",
        f"# {'device':<10} {'models':<11} {'term':<17} {'VDS':<4} {'pair':<14} {'one device':<11} {'unit':<6} "
        f"{'holds from':<26} kit, one device",
    ]

    def line(device, models, term, drain, pair, single, unit, valid, kit):
        return (f"{device + '_01v8':<12} {models:<11} {term:<17} {drain:<4g} {pair:<14} {single:<11.3f} {unit:<6} "
                f"{valid:<26} {kit}")

    for (models, device), law in laws.items():
        corners = ", ".join(f"W{w:g}/L{l:g}" for w, l in law["corners"]) or "none"
        pair = f"{law['slope'] * 1e3:.3f}+-{law['error'] * 1e3:.3f}"
        lines.append(line(device, models, "A_VT", DRAINS[0], pair, law["slope"] * 1e3 / math.sqrt(2), "mV um",
                          corners, kit_vt[(models, device)]))
        if models == "continuous" and device == "nfet":
            factors = ", ".join(f"W{w:g}/L{l:g}" for w, l in law["factor_corners"]) or "none"
            pair = f"{law['factor_slope'] * 1e3:.3f}+-{law['factor_error'] * 1e3:.3f}"
            lines.append(line(device, models, "A_VT x factor", DRAINS[0], pair,
                              law["factor_slope"] * 1e3 / math.sqrt(2), "mV um", factors, kit_vt[(models, device)]))
        for index, drain in enumerate(DRAINS):
            slope, worst = betas[(models, device, index)]
            lines.append(line(device, models, "A_beta", drain, f"{slope * 100:.3f}", slope * 100 / math.sqrt(2), "% um",
                              f"fit range, +-{worst * 100:.0f} %", kit_beta[(models, device)]))
    return "\n".join(lines) + "\n"


def file_date(path):
    first = mismatch.read_text(path).split("\n")[0]
    match = re.search(r"on (\d{4}-\d{2}-\d{2})", first)
    return match.group(1) if match else "an unnamed date"


def table_date():
    return file_date(os.path.join(RESULTS, "continuous_nfet.txt"))


# The yield link's three runs
def yield_link(positions_path):
    positions = yieldlink.read_positions(positions_path)
    bits = yieldlink.bits_of(positions)
    runs = {}
    for label, gradient in (("no gradient", False), ("gradient", True)):
        runs[label] = yieldlink.critical(positions, CONVERTERS, LINK_SEED, gradient)
    figures = {}
    generator = np.random.default_rng(LINK_SEED + 1)
    resamples = generator.integers(0, CONVERTERS, size=(BOOTSTRAP, CONVERTERS))
    for target in yieldlink.YIELDS:
        row = {"formula": yieldlink.formula(target, bits)}
        for label, limits in runs.items():
            row[label] = yieldlink.sigma_for(limits, target)
            spread = [yieldlink.sigma_for(limits[pick], target) for pick in resamples]
            row[label + " error"] = float(np.std(spread, ddof=1))
        figures[target] = row
    curves = {label: [yieldlink.yield_at(limits, sigma) for sigma in CURVE] for label, limits in runs.items()}
    # the second way: build every converter's weights at the target and count
    target = figures[yieldlink.TARGET]["gradient"]
    check = [target * 0.98, target * 1.02]
    direct = yieldlink.yields(positions, check, CONVERTERS, LINK_SEED, True)
    counted = [yieldlink.yield_at(runs["gradient"], sigma) for sigma in check]
    return {"positions": positions, "bits": bits, "figures": figures, "curves": curves,
            "check": list(zip(check, direct, counted))}


def link_text(link):
    positions = link["positions"]
    lines = [
        f"# Written by study/study.py doc from the yield link of {positions['cell']}, do not edit",
        f"link converters {CONVERTERS} seed {LINK_SEED} bits {link['bits']} per {positions['per']} "
        f"g1 {positions['g1']:g} g2 {positions['g2']:g} step {positions['step']:g} limit_lsb {yieldlink.LIMIT_LSB:g}",
        "columns yield_pct formula_pct no_gradient_pct no_gradient_error_pct gradient_pct gradient_error_pct",
    ]
    for target, row in link["figures"].items():
        lines.append(f"yield {target * 100:g} {row['formula'] * 100:.4f} {row['no gradient'] * 100:.4f} "
                     f"{row['no gradient error'] * 100:.4f} {row['gradient'] * 100:.4f} {row['gradient error'] * 100:.4f}")
    lines.append("columns sigma_pct yield_no_gradient yield_gradient")
    for index, sigma in enumerate(CURVE):
        lines.append(f"curve {sigma * 100:.2f} {link['curves']['no gradient'][index]:.5f} "
                     f"{link['curves']['gradient'][index]:.5f}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def target_text(link):
    row = link["figures"][yieldlink.TARGET]
    return (f"# Written by study/study.py doc from the yield link of {link['positions']['cell']}, do not edit\n"
            f"# sigma(I)/I of one unit source for {yieldlink.TARGET * 100:g} % INL yield of dac8 with the gradient\n"
            f"target sigma_pct {row['gradient'] * 100:.4f} yield_pct {yieldlink.TARGET * 100:g} "
            f"error_pct {row['gradient error'] * 100:.4f} converters {CONVERTERS} seed {LINK_SEED}\n")


def link_doc(link):
    lines = [
        "| Yield | Formula (%) | Without the gradient (%) | With the gradient (%) |",
        "|---|---|---|---|",
    ]
    for target, row in link["figures"].items():
        lines.append(f"| {target * 100:g} % | {row['formula'] * 100:.3f} | {row['no gradient'] * 100:.3f} "
                     f"+- {row['no gradient error'] * 100:.3f} | {row['gradient'] * 100:.3f} +- {row['gradient error'] * 100:.3f} |")
    lines.append("")
    lines.append("Second way, every converter's weights built at the sigma and its INL taken at every code and angle:")
    lines.append("")
    for sigma, direct, counted in link["check"]:
        lines.append(f"- sigma {sigma * 100:.4f} %: {direct * 100:.3f} % yield built, {counted * 100:.3f} % from the "
                     "converters' own limits")
    return "\n".join(lines)


# Every derived text of the report: doc regions and results files
def derived(blocks, analyses, positions_path):
    laws = area_laws(blocks, analyses)
    betas = beta_coefficients(analyses, laws)
    link = yield_link(positions_path)
    coefficients = coefficients_text(laws, betas, table_date())
    found = sizing.read_candidates(CANDIDATES)
    return {
        "laws": laws,
        "link": link,
        "found": found,
        "regions": {
            "area law": area_text(laws),
            "coefficients": "```\n" + coefficients + "```",
            "yield link": link_doc(link),
            "unit sizing": sizing.unit_doc(found),
        },
        "files": {COEFFICIENTS: coefficients, LINK: link_text(link), TARGET: target_text(link),
                  UNIT: sizing.unit_tcl(found, file_date(CANDIDATES))},
    }


def say_derived(result):
    for (models, device), law in result["laws"].items():
        named = [size_text(row["w"], row["l"]) for row in law["rows"] if row["departs"]]
        say(f"study: area law {models} {device}: A_VT {law['slope'] * 1e3:.3f} +- {law['error'] * 1e3:.3f} mV um "
            f"over {law['points']} geometries; {len(named)} depart by more than three errors; holds from "
            f"{corner_text(law['corners'])}")
    for target, row in result["link"]["figures"].items():
        say(f"study: yield link {target * 100:g} %: sigma(I)/I {row['formula'] * 100:.3f} % from the formula, "
            f"{row['no gradient'] * 100:.3f} % without the gradient, {row['gradient'] * 100:.3f} % with it")


def compare_derived(result, document):
    failures = []
    for name, text in result["regions"].items():
        begin, end = doc_region(document, name)
        if document[begin:end] != region(name, text):
            say(f"study: the {name} of doc/study.md differs from the study's own FAIL (make study-doc writes it)")
            failures.append(f"doc {name}")
    for path, text in result["files"].items():
        try:
            with open(path) as handle:
                stored = handle.read()
        except OSError:
            stored = None
        if stored != text:
            say(f"study: {os.path.relpath(path, ROOT)} differs from the study's own FAIL (make study-doc writes it)")
            failures.append(os.path.relpath(path, ROOT))
    found = result["found"]
    target = result["link"]["figures"][yieldlink.TARGET]["gradient"]
    checks = (
        ("the sizing's target against the yield link's", abs(found["target"] - target) <= 5e-7),
        ("the chosen unit's sigma(I)/I against the yield link's target", found["choice"]["sigma_pct"] / 100 <= target),
    )
    for label, holds in checks:
        say(f"study: {label}: {found['target'] * 100:.4f} % and {found['choice']['sigma_pct']:.4f} % against "
            f"{target * 100:.4f} % {'pass' if holds else 'FAIL (make unit sizes it again)'}")
        if not holds:
            failures.append(label)
    for sigma, direct, counted in result["link"]["check"]:
        same = abs(direct - counted) <= 1 / CONVERTERS + 1e-12
        say(f"study: yield at sigma {sigma * 100:.4f} %: {direct * 100:.3f} % built against {counted * 100:.3f} % "
            f"from the limits {'pass' if same else 'FAIL'}")
        if not same:
            failures.append("yield link cross-check")
    if not failures:
        say("study: the area law, coefficients and yield link of doc/study.md and study/results match the study's own")
    return failures



def command_report(arguments):
    blocks = committed()
    failures = hand_checks(arguments.live, blocks)
    say(f"study: fitting {len(blocks)} geometries of study/results at both drains")
    analyses = analyse_all(blocks)
    for models in mismatch.MODELS:
        for device in mismatch.DEVICES:
            key = mismatch.name(models, device, 2, 1)
            threshold, beta, rho = analyses[key][0]["parameters"]
            naive = blocks[key]["naive"]
            say(
                f"study: {key} at VDS {DRAINS[0]:g} V: fit from {GATES[analyses[key][0]['start']]:.2f} V, "
                f"sigma(dVT) {threshold * 1e3:.3f} mV, {TERM[models]} {beta * 100:.3f} %, rho {rho:+.2f}; "
                f"naive {naive[0] * 1e3:.3f} mV, {naive[1] * 100:.3f} %, rho {naive[2]:+.2f}"
            )
    failures += toxe_check(analyses)
    text = tables(blocks, analyses)
    write_atomic(os.path.join(arguments.live, "tables.md"), text + "\n")
    try:
        with open(DOC) as handle:
            document = handle.read()
    except OSError:
        raise StudyError("doc/study.md can't be read")
    begin, end = doc_region(document)
    if document[begin:end] != text:
        say("study: the fit tables of doc/study.md differ from study/results FAIL (make study-doc writes them)")
        failures.append("doc tables")
    else:
        say("study: the fit tables of doc/study.md match study/results")
    result = derived(blocks, analyses, arguments.positions)
    say_derived(result)
    failures += compare_derived(result, document)
    if failures:
        raise StudyError(f"{len(failures)} check(s) failed: {', '.join(failures)}")
    say("study: every check passed")


# Plot sigma(dI/I) of one geometry on both model sets
def plot(blocks, analyses, device, width, length, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2), sharey=True)
    for axis, models in zip(axes, mismatch.MODELS):
        key = mismatch.name(models, device, width, length)
        block = blocks[key]
        for index, colour in zip(range(len(DRAINS)), ("tab:blue", "tab:orange")):
            fit = analyses[key][index]
            gm_i = block["gm_i"][index]
            axis.semilogy(GATES, block["sigma"][index] * 100, "o", color=colour, markersize=4, alpha=0.5,
                          label=f"simulated, VDS {DRAINS[index]:g} V")
            axis.semilogy(GATES[fit["start"]:], mismatch.model_sigma(fit["parameters"], gm_i[fit["start"]:]) * 100,
                          "-", color=colour, linewidth=1.5, label=f"fit, VDS {DRAINS[index]:g} V")
        axis.semilogy(GATES, mismatch.predict_naive(block["naive"], block["gm_i"][0]) * 100, "--", color="black",
                      linewidth=1.2, label=f"naive, VDS {DRAINS[0]:g} V")
        axis.set_title(f"{device}_01v8 W {width:g} um, L {length:g} um, {TITLE[models]}", fontsize=10)
        axis.set_xlabel("|VGS| (V)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("sigma(dI/I) (%)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path + ".new.png", dpi=90)
    plt.close(figure)
    os.replace(path + ".new.png", path)


# Area law: sigma(dVT) of every geometry over 1 / sqrt(W L), with the fitted law
def plot_area(laws, blocks, analyses, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(11, 8.4))
    for column, models in enumerate(mismatch.MODELS):
        for row, device in enumerate(mismatch.DEVICES):
            axis = axes[row][column]
            law = laws[(models, device)]
            for item in law["rows"]:
                key = mismatch.name(models, device, item["w"], item["l"])
                x = 1 / math.sqrt(item["w"] * item["l"])
                y = analyses[key][0]["parameters"][0] * 1e3
                aside = (item["w"], item["l"]) in law["aside"]
                colour = "tab:red" if item["departs"] else "tab:blue"
                face = colour if item["in_range"] and not aside else "none"
                axis.errorbar(x, y, yerr=y * law["pair_error"], fmt="o", color=colour, markerfacecolor=face,
                              markersize=5, capsize=2)
            x = np.array([0.1, 3])
            axis.loglog(x, law["slope"] * 1e3 * x, "-", color="black", linewidth=1,
                        label=f"A_VT {law['slope'] * 1e3:.3f} mV um")
            axis.set_title(f"{device}_01v8, {TITLE[models]}", fontsize=10)
            axis.set_xlabel("1 / sqrt(W L) (1/um)")
            axis.set_ylabel("sigma(dVT) of a pair (mV)")
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=8, title="filled: fitted; red: departs", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path + ".new.png", dpi=90)
    plt.close(figure)
    os.replace(path + ".new.png", path)


# Yield curves of the formula and of both runs
def plot_link(link, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.stats import norm

    figure, axis = plt.subplots(figsize=(8, 4.8))
    sigma = CURVE * 100
    formula = 2 * norm.cdf(1 / (2 * CURVE * math.sqrt(2 ** link["bits"]))) - 1
    axis.plot(sigma, formula * 100, "--", color="black", label="formula, thesis section 6.2")
    axis.plot(sigma, np.array(link["curves"]["no gradient"]) * 100, "-", color="tab:blue", label="without the gradient")
    axis.plot(sigma, np.array(link["curves"]["gradient"]) * 100, ":", color="tab:red", linewidth=2,
              label="with the gradient, worst angle")
    for target in yieldlink.YIELDS:
        axis.axhline(target * 100, color="grey", linewidth=0.6)
    axis.set_ylim(80, 100.5)
    axis.set_xlabel("sigma(I)/I of one unit source (%)")
    axis.set_ylabel(f"share with |INL| <= {yieldlink.LIMIT_LSB:g} LSB (%)")
    axis.set_title(f"dac8 segmentation, {CONVERTERS} converters a sigma, seed {LINK_SEED}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path + ".new.png", dpi=90)
    plt.close(figure)
    os.replace(path + ".new.png", path)


# Size the unit: every candidate's decks, the boxes, the choice and the confirmation
def command_size(arguments):
    target = sizing.read_target(TARGET)
    result = sizing.size(arguments.folder, target, yieldlink.TARGET, arguments.jobs, say)
    area = result["array"][0] * result["array"][1]
    if area > sizing.AREA_ROW:
        raise StudyError(f"the array of the chosen unit takes {area:,.0f} um^2, over the area row's "
                         f"{sizing.AREA_ROW:,.0f}, and the fallback to the unit of 99 % yield is not built")
    when = str(datetime.date.today())
    text = sizing.candidates_text(result, when)
    scratch = os.path.join(arguments.folder, "candidates.txt")
    write_atomic(scratch, text)
    found = sizing.read_candidates(scratch)
    missed = sizing.confirm_holds(found)
    if missed:
        raise StudyError(f"the confirmation run of the chosen unit lies more than {sizing.CONFIRM_LIMIT * 100:g} % from "
                         f"the target ({', '.join(missed)}), so study/results keeps its files")
    write_atomic(CANDIDATES, text)
    write_atomic(UNIT, sizing.unit_tcl(found, when))
    for path in (CANDIDATES, UNIT):
        say(f"study: wrote {os.path.relpath(path, ROOT)}")
    say_unit(found)


def say_unit(found):
    item = found["choice"]
    say(f"study: unit {item['fingers']} fingers of W {item['w']:g} um at L {item['l']:g} um, sigma(I)/I "
        f"{item['sigma_pct']:.3f} % against {found['target'] * 100:.3f} %, diode L {item['diode']:g} um, "
        f"array {found['chosen']['array_w'] * found['chosen']['array_h']:,.0f} um^2; confirmation "
        f"{found['confirm']['view_pct']:.3f} % and {found['confirm']['fingers_pct']:.3f} %")


# Rerun the chosen unit with its diode at every corner and its confirmation, against study/results
def command_unit_check(arguments):
    from concurrent.futures import ThreadPoolExecutor

    found = sizing.read_candidates(CANDIDATES)
    item = found["choice"]
    unit = (item["w"], item["fingers"], item["l"])

    def deck(corner):
        text = sizing.run(os.path.join(arguments.folder, corner), sizing.chosen_deck(corner, *unit, item["diode"]))
        return corner, sizing.parse_readings(text, f"the chosen unit at {corner}")[("chosen", "k")]

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        confirm = pool.submit(sizing.confirmation, os.path.join(arguments.folder, "confirm"), *unit,
                              found["chosen"]["vg"], item["x_tt"])
        readings = dict(pool.map(deck, sizing.CORNERS))
    failures = []
    for corner, entry in readings.items():
        for key, limit in UNIT_TOLERANCE.items():
            stored = item[f"{key}_{corner}"]
            verdict = "pass" if abs(entry[key] - stored) <= limit else "FAIL"
            say(f"study: unit at {corner} with its diode: {key} {entry[key]:.4f} against {stored:.4f} in study/results "
                f"(limit {limit:g}) {verdict}")
            if verdict != "pass":
                failures.append(f"{key} at {corner}")
    confirm = confirm.result()
    for label, key in (("view", "view_pct"), ("fingers", "fingers_pct")):
        value = confirm[label][0] * 100
        stored = found["confirm"][key]
        verdict = "pass" if abs(value - stored) <= 1e-3 else "FAIL"
        say(f"study: confirmation, {label}: sigma(I)/I {value:.4f} % against {stored:.4f} % in study/results {verdict}")
        if verdict != "pass":
            failures.append(f"confirmation {label}")
    for key in sizing.confirm_holds(found):
        failures.append(f"confirmation {key} off the target")
    say_unit(found)
    if failures:
        raise StudyError(f"{len(failures)} check(s) of the unit failed: {', '.join(failures)}")
    say("study: the chosen unit repeats its figures")


# Arguments of unit-sigma as numbers
def positive(text, name):
    if text is None:
        raise StudyError(f"unit-sigma needs --{name}")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"--{name} {text} is not a positive number")
    return value


def even_fingers(text):
    if text is None:
        raise StudyError("unit-sigma needs --nf")
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 2 or value % 2:
        raise StudyError(f"--nf {text} is not an even integer of 2 or more")
    return value


# The two figure lines of unit-sigma
#
# The verdict judges the figure as printed, so its words never contradict the number.
def unit_sigma_lines(total, fingers, length, confirm, target):
    unit = sizing.unit_words(total, fingers, length)
    copies = f"({sizing.CONFIRM_UNITS} copies, seed {sizing.CONFIRM_SEED})"
    figure = round(confirm["fingers"][0] * 100, 4)
    verdict = "within the target" if figure <= target else "over the target"
    return [
        f"study: unit {unit}: sigma(I)/I {figure:.4f} % with every finger on its own {copies}, "
        f"target {sizing.number(target)} %, {verdict}",
        f"study: unit {unit}: sigma(I)/I {confirm['view'][0] * 100:.4f} % with the netlist view's one line {copies}",
    ]


# Print the chosen unit's sigma(I)/I beside a target, for the dac8 build
def command_unit_sigma(arguments):
    # read the arguments
    total = positive(arguments.w, "w")
    length = positive(arguments.l, "l")
    fingers = even_fingers(arguments.nf)
    target = positive(arguments.target, "target")

    # check the unit against the chosen one
    found = sizing.read_candidates(CANDIDATES)
    item = sizing.chosen_unit(found, os.path.relpath(CANDIDATES, ROOT), total, fingers, length)

    # run the confirmation as the sizing did
    confirm = sizing.confirmation(arguments.folder, item["w"], item["fingers"], item["l"], found["chosen"]["vg"],
                                  item["x_tt"])
    for line in unit_sigma_lines(total, fingers, length, confirm, target):
        say(line)


# Run the yield link alone on a position file and print its figures
def command_link(arguments):
    link = yield_link(arguments.positions)
    for target, row in link["figures"].items():
        say(f"study: yield link {target * 100:g} %: sigma(I)/I {row['formula'] * 100:.3f} % from the formula, "
            f"{row['no gradient'] * 100:.3f} % without the gradient, {row['gradient'] * 100:.3f} % with it")


def command_doc(arguments):
    blocks = committed()
    analyses = analyse_all(blocks)
    text = tables(blocks, analyses)
    result = derived(blocks, analyses, arguments.positions)
    with open(DOC) as handle:
        document = handle.read()
    begin, end = doc_region(document)
    document = document[:begin] + text + document[end:]
    for name, body in result["regions"].items():
        begin, end = doc_region(document, name)
        document = document[:begin] + region(name, body) + document[end:]
    for path, body in result["files"].items():
        write_atomic(path, body)
        say(f"study: wrote {os.path.relpath(path, ROOT)}")
    write_atomic(DOC, document)
    say("study: wrote the tables of doc/study.md")
    say_derived(result)
    os.makedirs(PLOTS, exist_ok=True)
    for device, width, length in PLOTTED:
        path = os.path.join(PLOTS, f"{device}_w{width:g}_l{length:g}.png")
        plot(blocks, analyses, device, width, length, path)
        say(f"study: wrote {os.path.relpath(path, ROOT)}")
    for name, draw in (("area_law.png", lambda path: plot_area(result["laws"], blocks, analyses, path)),
                       ("yield_link.png", lambda path: plot_link(result["link"], path))):
        path = os.path.join(PLOTS, name)
        draw(path)
        say(f"study: wrote {os.path.relpath(path, ROOT)}")


def main():
    parser = argparse.ArgumentParser(prog="study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("simulate")
    command.add_argument("geometry")
    command.add_argument("folder")
    command.add_argument("--pairs", type=int, default=mismatch.PAIRS)
    command.set_defaults(run=command_simulate)
    command = commands.add_parser("assemble")
    command.add_argument("folder")
    command.set_defaults(run=command_assemble)
    # the commands that run decks in a folder, some at a time
    for name, handler in (("live", command_live), ("size", command_size), ("unit-check", command_unit_check)):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("--jobs", type=int, default=2)
        command.set_defaults(run=handler)
    # take unit-sigma's numbers as text, so the command refuses a bad one on one line
    command = commands.add_parser("unit-sigma")
    command.add_argument("folder")
    for name in ("w", "l", "nf", "target"):
        command.add_argument(f"--{name}")
    command.set_defaults(run=command_unit_sigma)
    command = commands.add_parser("report")
    command.add_argument("live")
    command.add_argument("--positions", default=POSITIONS)
    command.set_defaults(run=command_report)
    command = commands.add_parser("link")
    command.add_argument("positions")
    command.set_defaults(run=command_link)
    command = commands.add_parser("doc")
    command.add_argument("--positions", default=POSITIONS)
    command.set_defaults(run=command_doc)
    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
