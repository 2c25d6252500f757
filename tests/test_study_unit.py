# Mismatch study: the unit source of least area

import argparse
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "study"))
import sizing  # noqa: E402
import study  # noqa: E402
from mismatch import StudyError  # noqa: E402

CANDIDATES = os.path.join(ROOT, "study", "results", "candidates.txt")
UNIT = os.path.join(ROOT, "study", "results", "unit_size.tcl")
WINDOW = {"low": {"tt": 0.15, "ss_hot": 0.16, "ff_cold": 0.17}, "high": 0.5}


def test_sigma_of_a_unit_by_hand():
    # two fingers of W 1.8 um at L 3.7 um: the factor is 1.009297 x 1.101111 x 1.007408,
    # one finger draws 3.356 mV um x that over sqrt(6.66), and two fingers take 1 / sqrt(2) of it
    factor = (0.008 * 8 / 3.7 + 0.992) * (0.035 * 7 / 1.8 + 0.965) * (0.001 * 56 / 6.66 + 0.999)
    assert factor == pytest.approx(1.009297 * 1.101111 * 1.007408, rel=1e-6)
    single = 3.356e-3 * factor / math.sqrt(6.66)
    assert sizing.sigma_unit(1.8, 2, 3.7, 16.92) == pytest.approx(16.92 * single / math.sqrt(2), rel=1e-12)


def table(width, fingers, sigmas):
    # gm/I that gives each L the sigma asked for
    found = {}
    for length, sigma in sigmas.items():
        found[(width, fingers, length)] = {"gm_i": sigma / sizing.sigma_unit(width, fingers, length, 1.0), "vdsat": 0.1,
                                           "vg": 0.6}
    return found


def test_length_is_the_shortest_that_reaches():
    found = table(1.8, 2, {3.6: 0.0176, 3.65: 0.01745, 3.7: 0.0174, 3.75: 0.0173})
    assert sizing.length_for(1.8, 2, found, 0.01745) == 3.65
    assert sizing.length_for(1.8, 2, found, 0.017449) == 3.7


def test_length_out_of_reach():
    with pytest.raises(StudyError, match="miss sigma"):
        sizing.length_for(1.8, 2, table(1.8, 2, {3.6: 0.02, 3.7: 0.019}), 0.0174)


def test_length_without_figures():
    with pytest.raises(StudyError, match="no gm/I figure"):
        sizing.length_for(1.0, 2, table(1.8, 2, {3.6: 0.02}), 0.0174)


@pytest.mark.parametrize("points", [[(0.1, 0.5), (0.2, 0.1), (0.3, 0.05)], [(0.3, 0.05), (0.1, 0.5), (0.2, 0.1)]])
def test_lower_edge_by_hand(points):
    # 0.25 LSB lies between 0.5 at 0.1 V and 0.1 at 0.2 V: 0.1 + (0.25 - 0.5) x 0.1 / (0.1 - 0.5) = 0.1625
    assert sizing.lower_edge(points) == pytest.approx(0.1625)


def test_lower_edge_from_the_least_spread_down():
    # the spread rises again at high X, which is the upper edge's business, not the lower's
    assert sizing.lower_edge([(0.1, 0.5), (0.2, 0.1), (0.3, 0.05), (0.4, 0.6)]) == pytest.approx(0.1625)


def test_lower_edge_never_reached():
    with pytest.raises(StudyError, match="never comes under"):
        sizing.lower_edge([(0.1, 0.5), (0.2, 0.3)])


def test_lower_edge_below_the_grid():
    with pytest.raises(StudyError, match="down to the grid's lowest X"):
        sizing.lower_edge([(0.1, 0.2), (0.2, 0.1)])


@pytest.mark.parametrize("points", [[(0.3, 0.1), (0.5, -0.1)], [(0.5, -0.1), (0.3, 0.1)]])
def test_upper_edge_by_hand(points):
    assert sizing.upper_edge(points) == pytest.approx(0.4)


def test_upper_edge_never_reached():
    with pytest.raises(StudyError, match="up to the grid's highest X"):
        sizing.upper_edge([(0.3, 0.1), (0.5, 0.05)])


def xs(tt=0.3, ss_hot=0.4, ff_cold=0.25):
    return {"tt": tt, "ss_hot": ss_hot, "ff_cold": ff_cold}


@pytest.mark.parametrize(
    "where,admitted",
    [
        (xs(), True),
        (xs(tt=0.1499), False),
        (xs(tt=0.1501), True),
        (xs(ff_cold=0.1699), False),
        (xs(ss_hot=0.5001), False),
        (xs(ss_hot=0.4999), True),
    ],
)
def test_a_candidate_just_outside_the_window(where, admitted):
    assert sizing.inside(WINDOW, where) is admitted
    diodes = {12: {"x": where, "dfs": {"tt": 0.05, "ss_hot": 0.04, "ff_cold": 0.1}}}
    assert (sizing.choose_diode(WINDOW, diodes) == 12) is admitted


@pytest.mark.parametrize("order", [(10, 12), (12, 10)])
def test_diode_of_least_worst_compliance_in_either_order(order):
    found = {
        10: {"x": xs(), "dfs": {"tt": 0.05, "ss_hot": 0.04, "ff_cold": 0.12}},
        12: {"x": xs(), "dfs": {"tt": 0.06, "ss_hot": 0.05, "ff_cold": 0.10}},
    }
    assert sizing.choose_diode(WINDOW, {key: found[key] for key in order}) == 12


def test_diode_outside_is_passed_over_even_when_better():
    found = {
        10: {"x": xs(ss_hot=0.51), "dfs": {"tt": 0.01, "ss_hot": 0.01, "ff_cold": 0.01}},
        12: {"x": xs(), "dfs": {"tt": 0.06, "ss_hot": 0.05, "ff_cold": 0.10}},
    }
    assert sizing.choose_diode(WINDOW, found) == 12


def candidate(name, area, admitted=True):
    return {"name": name, "area": area, "admitted": admitted}


@pytest.mark.parametrize("items", [
    [candidate("a", 15000.0), candidate("b", 16000.0)],
    [candidate("b", 16000.0), candidate("a", 15000.0)],
])
def test_least_area_in_either_order(items):
    assert sizing.least_area(items)["name"] == "a"


def test_least_area_skips_a_smaller_candidate_that_is_not_admitted():
    assert sizing.least_area([candidate("a", 1000.0, False), candidate("b", 16000.0)])["name"] == "b"


def test_no_candidate_admitted():
    with pytest.raises(StudyError, match="no candidate"):
        sizing.least_area([candidate("a", 1000.0, False)])


def test_row_and_array_boxes_by_hand():
    cells = {"a": (10.0, 13.9, 2), "b": (5.0, 12.0, 1)}
    assert sizing.row_box(cells) == (25.0, 13.9)
    assert sizing.array_box((20.0, 96.0), (25.0, 13.9)) == (25.0, pytest.approx(109.9))
    assert sizing.array_box((30.0, 96.0), (25.0, 13.9)) == (30.0, pytest.approx(109.9))


@pytest.mark.parametrize("view,holds", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_confirmation_limit(view, holds):
    found = {"target": 0.01, "confirm": {"view_pct": view, "fingers_pct": 1.0}}
    assert (sizing.confirm_holds(found) == []) is holds


def test_gm_lines():
    text = "gm 1.8 2 3.7 gm 1.69e-05 id 1e-06 vdsat 0.099 vg 0.632\n"
    found = sizing.parse_gm(text, "case")
    assert found[(1.8, 2, 3.7)]["gm_i"] == pytest.approx(16.9)


@pytest.mark.parametrize("text,message", [
    ("gm 1.8 2 3.7 gm 1.69e-05 id 1.1e-06 vdsat 0.099 vg 0.632\n", "not 1 uA"),
    ("gm 1.8 2 3.7 gm 1.69e-05 id 1e-06 vdsat vg 0.632\n", "can't be read"),
    ("nothing here\n", "no gm line"),
])
def test_gm_lines_garbled(text, message):
    with pytest.raises(StudyError, match=message):
        sizing.parse_gm(text, "case")


READINGS = (
    "at 1 c0 x 0.35 vc 1.0 i 0.000255 gm 0.0043 id 0.000255 vdsat 0.099\n"
    "low 1 c0 x 0.34 cs 0.68 cvdsat 0.08\n"
    "spread 1 c0 5.1e-08\n"
)


def test_readings_by_hand():
    entry = sizing.parse_readings(READINGS, "case")[("1", "c0")]
    # margin 0.68 - 0.34 - 0.08 - 0.05, spread over 255 uA / 255
    assert entry["margin"] == pytest.approx(0.21)
    assert entry["dfs"] == pytest.approx(0.051)
    assert entry["gm_i"] == pytest.approx(0.0043 / 0.000255)


@pytest.mark.parametrize("old,new,message", [
    ("spread 1 c0 5.1e-08\n", "", "has no spread reading"),
    ("cs 0.68", "cs", "can't be read"),
    ("i 0.000255 gm", "i -0.000255 gm", "carries no current"),
    ("spread 1 c0 5.1e-08", "spread 1 c0 none", "can't be read"),
])
def test_readings_garbled(old, new, message):
    with pytest.raises(StudyError, match=message):
        sizing.parse_readings(READINGS.replace(old, new), "case")


def test_boxes_garbled():
    with pytest.raises(StudyError, match="can't be read"):
        sizing.parse_boxes("matrix 1.8 2 3.7 box 158.44\nsteer steer16 15 box 10.09 13.9\n", "case")


def test_boxes_missing():
    with pytest.raises(StudyError, match="no matrix or no steering cell"):
        sizing.parse_boxes("matrix 1.8 2 3.7 box 158.44 96.265\n", "case")


def test_committed_candidates_round_trip():
    found = sizing.read_candidates(CANDIDATES)
    assert found["choice"]["admitted"]
    assert found["choice"]["w"] * found["choice"]["matrix_h"] > 0
    # the chosen unit has the least matrix area of the admitted candidates
    areas = [item["matrix_w"] * item["matrix_h"] for item in found["candidates"] if item["admitted"]]
    assert found["choice"]["matrix_w"] * found["choice"]["matrix_h"] == min(areas)


@pytest.mark.parametrize("old,new,message", [
    ("\nend\n", "\n", "no end line"),
    ("chosen w 1.8", "chosen w 9.9", "not one of its candidates"),
    ("view_pct", "view_pc", "can't be read"),
    ("admitted 1", "admitted", "can't be read"),
])
def test_candidates_garbled(tmp_path, old, new, message):
    text = open(CANDIDATES).read()
    assert old in text
    path = tmp_path / "candidates.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        sizing.read_candidates(str(path))


def test_candidates_missing(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        sizing.read_candidates(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text,message", [
    ("target sigma_pct x yield_pct 99.7\n", "no target line"),
    ("nothing\n", "no target line"),
    ("target sigma_pct 25 yield_pct 99.7\n", "is not a sigma"),
])
def test_target_garbled(tmp_path, text, message):
    path = tmp_path / "target.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        sizing.read_target(str(path))


def test_unit_file_is_read_by_tcl():
    script = (f"source {{{UNIT}}}; puts [dict get $unit_size unit]; puts [dict get $unit_size gm_i_ss_hot]; "
              "set diode [dict get $unit_size diode]; puts \"[dict get $diode w] [dict get $diode l] "
              "[dict get $diode halves]\"")
    found = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    unit, gm_i, diode = found.stdout.strip().split("\n")
    item = sizing.read_candidates(CANDIDATES)["choice"]
    assert unit == f"w {item['w'] * item['fingers']:g} l {item['l']:g} nf {item['fingers']}"
    assert float(gm_i) == pytest.approx(item["gm_i_ss_hot"])
    assert diode == f"0.42 {item['diode']:g} 2"


# bias diode as the pair draws it: two halves of W 0.42 um in parallel
def diode_lines(text):
    return [line for line in text.split("\n") if line.startswith("XBD")]


def test_bias_diode_has_two_halves():
    lines = diode_lines("\n".join(sizing.bias("b", 1.8, 2, 3.7, 20)))
    assert lines == ["XBDb vcb vcb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 mult=2 m=2"]


def test_every_bias_deck_has_two_halves():
    decks = [sizing.bias_deck("tt", [(1.8, 2, 3.7)]), sizing.chosen_deck("ss_hot", 1.8, 2, 3.7, 20)]
    lines = [line for deck in decks for line in diode_lines(deck)]
    assert len(lines) == len(sizing.DIODES) + 1
    for line in lines:
        assert re.fullmatch(r"XBD\S+ (\S+) \1 0 0 sky130_fd_pr__nfet_01v8 w=0\.42 l=\d+ nf=1 mult=2 m=2", line), line


def test_diodes_stay_inside_the_kit():
    # a shorted nfet_01v8 dummy of L 19.5 um or more has no operating point
    assert max(sizing.DIODES) <= 19


def test_unit_file_names_both_halves():
    found = sizing.read_candidates(CANDIDATES)
    text = sizing.unit_tcl(found, "2026-12-21")
    assert f"    diode {{w 0.42 l {found['choice']['diode']:g} halves 2}} \\\n" in text
    assert "each of width w at length l" in text


# unit-sigma: the chosen unit's own figure for the dac8 build
def unit_sigma(folder, **changes):
    values = dict(w="3.6", l="3.7", nf="2", target="1.7425")
    values.update(changes)
    return argparse.Namespace(folder=str(folder), **values)


def run_unit_sigma(folder, *options):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, os.path.join(ROOT, "study", "study.py"), "unit-sigma", str(folder)]
                          + list(options), capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("changes,message", [
    ({"nf": "3"}, "--nf 3 is not an even integer of 2 or more"),
    ({"nf": "0"}, "--nf 0 is not an even integer"),
    ({"nf": "2.0"}, "--nf 2.0 is not an even integer"),
    ({"w": "-3.6"}, "--w -3.6 is not a positive number"),
    ({"w": "wide"}, "--w wide is not a positive number"),
    ({"l": "0"}, "--l 0 is not a positive number"),
    ({"target": "nan"}, "--target nan is not a positive number"),
    ({"target": None}, "needs --target"),
])
def test_unit_sigma_refuses_a_bad_argument(tmp_path, changes, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        study.command_unit_sigma(unit_sigma(tmp_path / "run", **changes))
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("changes", [
    {"l": "3.75"},
    {"w": "3.7"},
    # the finger width given as the total
    {"w": "1.8"},
    # fingers of the chosen width, but four of them
    {"w": "7.2", "nf": "4"},
])
def test_unit_sigma_refuses_another_unit(tmp_path, changes):
    with pytest.raises(StudyError, match="is not the chosen unit of .*candidates.txt"):
        study.command_unit_sigma(unit_sigma(tmp_path / "run", **changes))
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("total,length,same", [(3.60009, 3.69991, True), (3.6002, 3.7, False), (3.6, 3.7002, False)])
def test_chosen_unit_within_its_tolerance(total, length, same):
    found = sizing.read_candidates(CANDIDATES)
    if same:
        assert sizing.chosen_unit(found, "case", total, 2, length) is found["choice"]
    else:
        with pytest.raises(StudyError, match="not the chosen unit"):
            sizing.chosen_unit(found, "case", total, 2, length)


@pytest.mark.parametrize("old,new,message", [
    (None, None, "can't be read"),
    ("vg 0.632266", "vg none", "can't be read"),
    ("\nend\n", "\n", "no end line"),
])
def test_unit_sigma_refuses_a_missing_or_garbled_candidates_file(tmp_path, monkeypatch, old, new, message):
    path = tmp_path / "candidates.txt"
    if old is not None:
        text = open(CANDIDATES).read()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(study, "CANDIDATES", str(path))
    with pytest.raises(StudyError, match=message):
        study.command_unit_sigma(unit_sigma(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_unit_sigma_command_refuses_with_one_line(tmp_path):
    # a negative W given as its own word must reach the command's check, not the parser's
    for options in (["--w", "-3.6", "--l", "3.7", "--nf", "2", "--target", "1.7425"],
                    ["--w", "3.6", "--l", "3.75", "--nf", "2", "--target", "1.7425"]):
        found = run_unit_sigma(tmp_path / "run", *options)
        assert found.returncode == 1
        assert found.stdout == ""
        assert len(found.stderr.strip().split("\n")) == 1 and found.stderr.startswith("study: ")


VIEW = "study: unit W 3.6 um over 2 fingers, L 3.7 um: sigma(I)/I 1.8339 % with the netlist view's one line " \
       "(500 copies, seed 37)"


@pytest.mark.parametrize("sigma,target,words", [
    (0.017424, 1.7425, "within the target"),
    (0.017426, 1.7425, "over the target"),
    (0.017425, 1.7426, "within the target"),
    (0.017425, 1.7424, "over the target"),
    # 1.742549 % prints as the target itself
    (0.01742549, 1.7425, "within the target"),
])
def test_unit_sigma_lines_either_side_of_the_target(sigma, target, words):
    confirm = {"fingers": (sigma, 1.0004e-6), "view": (0.018339, 1.0004e-6)}
    lines = study.unit_sigma_lines(3.6, 2, 3.7, confirm, target)
    assert lines == [
        f"study: unit W 3.6 um over 2 fingers, L 3.7 um: sigma(I)/I {round(sigma * 100, 4):.4f} % with every finger on "
        f"its own (500 copies, seed 37), target {target:g} %, {words}",
        VIEW,
    ]


def test_unit_sigma_on_the_chosen_unit(tmp_path):
    # one ngspice run of 1000 units, some 25 s
    found = sizing.read_candidates(CANDIDATES)
    chosen = found["chosen"]
    total = f"{chosen['w'] * chosen['fingers']:g}"
    result = run_unit_sigma(tmp_path / "run", "--w", total, "--l", f"{chosen['l']:g}", "--nf", str(chosen["fingers"]),
                            "--target", f"{found['target'] * 100:.4f}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().split("\n")
    assert len(lines) == 2
    fingers = re.search(r"sigma\(I\)/I (\S+) % with every finger on its own", lines[0])
    view = re.search(r"sigma\(I\)/I (\S+) % with the netlist view's one line", lines[1])
    assert float(fingers.group(1)) == pytest.approx(found["confirm"]["fingers_pct"], abs=1e-3)
    assert float(view.group(1)) == pytest.approx(found["confirm"]["view_pct"], abs=1e-3)
    within = found["confirm"]["fingers_pct"] <= found["target"] * 100
    assert lines[0].endswith("within the target" if within else "over the target")
