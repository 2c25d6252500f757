# Mismatch study: area law, departures, corners and the kit's bins

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study"))
import arealaw  # noqa: E402
import mismatch  # noqa: E402
from mismatch import StudyError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BINS = [os.path.join(CASES, "study_bins.spice"), os.path.join(CASES, "study_slopes.spice")]
ERROR = 1 / math.sqrt(2 * 999)
SLOPE = 8e-3


def law(slope=SLOPE, change=None):
    # sigma of every study geometry on the area law, with some geometries moved by a ratio
    sigmas = {(w, l): slope / math.sqrt(w * l) for w in mismatch.WIDTHS for l in mismatch.LENGTHS}
    for key, factor in (change or {}).items():
        sigmas[key] *= factor
    return sigmas


def test_fit_recovers_a_known_slope():
    points = [(w, l, s) for (w, l), s in law().items() if arealaw.in_range(w, l)]
    slope, error = arealaw.fit(points, ERROR)
    assert len(points) == 12
    assert slope == pytest.approx(SLOPE, rel=1e-12)
    # every point on the law: the standard error is the point's error over sqrt(12)
    assert error == pytest.approx(ERROR * SLOPE / math.sqrt(12), rel=1e-12)


def test_fit_with_scatter_stays_within_its_error():
    generator = np.random.default_rng(3)
    points = [(w, l, s * (1 + ERROR * generator.standard_normal())) for (w, l), s in law().items() if arealaw.in_range(w, l)]
    slope, error = arealaw.fit(points, ERROR)
    assert abs(slope - SLOPE) < 3 * error


def test_fit_needs_two_points():
    with pytest.raises(StudyError, match="two geometries"):
        arealaw.fit([(2, 1, 1e-3)], ERROR)


def test_fit_refuses_a_sigma_of_zero():
    with pytest.raises(StudyError, match="not positive"):
        arealaw.fit([(2, 1, 1e-3), (5, 1, 0.0)], ERROR)


@pytest.mark.parametrize(
    "ratio,named",
    [
        (1 + 3 * ERROR + 1e-4, True),
        (1 + 3 * ERROR - 1e-4, False),
        (1 - 3 * ERROR - 1e-4, True),
        (1 - 3 * ERROR + 1e-4, False),
    ],
)
def test_departure_limit(ratio, named):
    assert arealaw.departs(ratio, ERROR) is named


@pytest.mark.parametrize("first,second", [(1 + 3 * ERROR + 2e-3, 1 + 3 * ERROR - 2e-3), (1 + 3 * ERROR - 2e-3, 1 + 3 * ERROR + 2e-3)])
def test_analysis_names_the_geometry_just_past(first, second):
    # two geometries below the fit's range, one just past three errors and one just inside, in both orders
    sigmas = law(change={(0.42, 0.5): first, (1, 0.15): second})
    result = arealaw.analyse("continuous", "pfet", sigmas, ERROR)
    named = [(row["w"], row["l"]) for row in result["rows"] if row["departs"]]
    expected = [(0.42, 0.5)] if first > second else [(1, 0.15)]
    assert named == expected
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-12)


def test_analysis_of_the_kit_formula_is_explained_by_its_factor():
    sigmas = {(w, l): mismatch.kit_sigma_vt("nfet", w, l) for w in mismatch.WIDTHS for l in mismatch.LENGTHS}
    result = arealaw.analyse("continuous", "nfet", sigmas, ERROR)
    assert any(row["departs"] for row in result["rows"])
    assert all(row["explained"] for row in result["rows"])
    assert result["factor_slope"] == pytest.approx(math.sqrt(2) * 3.356e-3, rel=1e-12)
    # the factor at W 2 um, L 1 um, worked by hand: 1.056 x 1.0875 x 1.027
    factor = {(row["w"], row["l"]): row["factor"] for row in result["rows"]}[(2, 1)]
    assert factor == pytest.approx(1.056 * 1.0875 * 1.027, rel=1e-12)


def test_kit_sigma_of_a_pair_by_hand():
    # 3.356 mV um x sqrt(2) / sqrt(2) x 1.179 factor = 3.958 mV, the figure of the plan's hand check
    assert mismatch.kit_sigma_vt("nfet", 2, 1) == pytest.approx(3.958e-3, abs=1e-6)


HOLDS = {(w, l): w >= 1 and l >= 0.5 for w in (0.42, 1, 2) for l in (0.15, 0.5, 1)}


def test_corners_of_a_quadrant():
    assert arealaw.corners(HOLDS) == [(1, 0.5)]


def test_corners_in_either_order():
    assert arealaw.corners(dict(reversed(list(HOLDS.items())))) == [(1, 0.5)]


def test_two_corners():
    holds = {(w, l): (w >= 2 or l >= 1) for w in (0.42, 1, 2) for l in (0.15, 0.5, 1)}
    assert arealaw.corners(holds) == [(0.42, 1), (2, 0.15)]


def test_a_failure_above_removes_every_corner_below_it():
    holds = dict(HOLDS)
    holds[(2, 1)] = False
    assert arealaw.corners(holds) == []


def test_bins_of_the_case():
    bins = arealaw.read_bins("nfet", BINS)
    assert [(b["lmin"], b["lmax"], b["vth0"], b["toxe"]) for b in bins] == [
        (pytest.approx(1), pytest.approx(4), 3.356e-3, 3.443e-3),
        (pytest.approx(4), pytest.approx(8), 7.356e-3, 3.443e-3),
    ]
    assert arealaw.bin_of(bins, 2, 4)["name"] == "sky130_fd_pr__nfet_01v8__model.1"
    assert arealaw.bin_of(bins, 2, 3.99)["name"] == "sky130_fd_pr__nfet_01v8__model.0"


def test_a_geometry_in_no_bin():
    with pytest.raises(StudyError, match="0 bins"):
        arealaw.bin_of(arealaw.read_bins("nfet", BINS), 2, 8)


def test_the_steep_bin_is_set_aside():
    bins = arealaw.read_bins("nfet", BINS)
    sigmas = {(w, l): SLOPE / math.sqrt(w * l) for w in (2, 5) for l in (1, 2, 4)}
    sigmas[(5, 4)] *= 7.356 / 3.356
    result = arealaw.analyse("binned", "nfet", sigmas, ERROR, bins)
    assert sorted(result["aside"]) == [(2, 4), (5, 4)]
    assert result["points"] == 4
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-12)
    assert [(row["w"], row["l"]) for row in result["rows"] if row["departs"]] == [(5, 4)]
    assert result["corners"] == [(2, 1)]


def test_bins_of_the_kit():
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")):
        pytest.fail("no sky130A kit under PDK_ROOT")
    bins = arealaw.read_bins("nfet")
    steep = [(w, l) for w in mismatch.WIDTHS for l in mismatch.LENGTHS if arealaw.bin_of(bins, w, l)["vth0"] > 5e-3]
    assert steep == [(w, l) for _, w, l in mismatch.geometries() if _ == "nfet" and mismatch.steep_bin(w, l)]


def test_bins_missing(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        arealaw.read_bins("nfet", [str(tmp_path / "nokit.spice"), BINS[1]])


def test_bins_without_bounds(tmp_path):
    path = tmp_path / "bins.spice"
    path.write_text(open(BINS[0]).read().replace("lmin = 4.0e-06", "lmn = 4.0e-06"))
    with pytest.raises(StudyError, match="model.1 gives no lmin"):
        arealaw.read_bins("nfet", [str(path), BINS[1]])


def test_bins_with_an_unknown_slope(tmp_path):
    path = tmp_path / "slopes.spice"
    path.write_text(open(BINS[1]).read().replace("vth0_slope1=", "vth0_slope9="))
    with pytest.raises(StudyError, match="no value for sky130_fd_pr__nfet_01v8__vth0_slope1"):
        arealaw.read_bins("nfet", [BINS[0], str(path)])


def test_bins_of_an_unknown_device():
    with pytest.raises(StudyError, match="unknown device"):
        arealaw.read_bins("nokit", BINS)


def test_coefficient_of_a_term_on_the_law():
    values = {(w, l): 4e-3 / math.sqrt(w * l) for w in (2, 5, 10) for l in (1, 2)}
    slope, worst = arealaw.coefficient(values)
    assert slope == pytest.approx(4e-3, rel=1e-12)
    assert worst == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("where", [(2, 1), (10, 2)])
def test_coefficient_reports_the_largest_departure(where):
    values = {(w, l): 4e-3 / math.sqrt(w * l) for w in (2, 5, 10) for l in (1, 2)}
    values[where] *= 1.3
    values[(5, 1)] *= 1.1
    _, worst = arealaw.coefficient(values)
    slope, _ = arealaw.coefficient(values)
    assert worst == pytest.approx(values[where] / (slope / math.sqrt(where[0] * where[1])) - 1)
