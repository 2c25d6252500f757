# Mismatch study runner

import argparse
import datetime
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402
from mismatch import DRAINS, GATES, StudyError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "study", "results")
DOC = os.path.join(ROOT, "doc", "study.md")
PLOTS = os.path.join(ROOT, "doc", "study")
BEGIN = "<!-- begin fit tables: written by study/study.py doc from study/results, do not edit -->"
END = "<!-- end fit tables -->"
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


def doc_region(text):
    begin = text.find(BEGIN)
    end = text.find(END)
    if begin < 0 or end < begin:
        raise StudyError("doc/study.md has no fit-table markers")
    return begin, end + len(END)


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


def command_doc(arguments):
    blocks = committed()
    analyses = analyse_all(blocks)
    text = tables(blocks, analyses)
    with open(DOC) as handle:
        document = handle.read()
    begin, end = doc_region(document)
    write_atomic(DOC, document[:begin] + text + document[end:])
    say("study: wrote the fit tables of doc/study.md")
    os.makedirs(PLOTS, exist_ok=True)
    for device, width, length in PLOTTED:
        path = os.path.join(PLOTS, f"{device}_w{width:g}_l{length:g}.png")
        plot(blocks, analyses, device, width, length, path)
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
    command = commands.add_parser("live")
    command.add_argument("folder")
    command.add_argument("--jobs", type=int, default=2)
    command.set_defaults(run=command_live)
    command = commands.add_parser("report")
    command.add_argument("live")
    command.set_defaults(run=command_report)
    command = commands.add_parser("doc")
    command.set_defaults(run=command_doc)
    arguments = parser.parse_args()
    try:
        arguments.run(arguments)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
