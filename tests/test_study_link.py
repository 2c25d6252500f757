# Mismatch study: the yield link and its position file

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "study"))
import yieldlink  # noqa: E402
from mismatch import StudyError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TWO = os.path.join(CASES, "study_positions.txt")


# Worst |INL| built code by code, against which the quick form is held
def worst_inl_codes(unary, binary):
    unary = np.atleast_2d(np.asarray(unary, dtype=float))
    binary = np.asarray(binary, dtype=float).reshape(unary.shape[0], -1)
    bits = binary.shape[1]
    top = unary.shape[1] * (1 << bits) + (1 << bits) - 1
    outputs = []
    for code in range(top + 1):
        on = code >> bits
        value = unary[:, :on].sum(axis=1)
        for index in range(bits):
            if code & (1 << (bits - 1 - index)):
                value = value + binary[:, index]
        outputs.append(value)
    outputs = np.stack(outputs, axis=1)
    lsb = (outputs[:, -1] - outputs[:, 0]) / top
    return np.max(np.abs((outputs - outputs[:, :1]) / lsb[:, None] - np.arange(top + 1)), axis=1)


def positions(places, unary, binary=(), per=1, g1=0.02, g2=0.01, step=15.0):
    # a position file's contents as read_positions returns them
    fingers = {}
    for port, u, v in places:
        fingers.setdefault(port, []).append((u, v))
    return {"unary": list(unary), "binary": list(binary), "fingers": fingers, "per": per, "g1": g1, "g2": g2,
            "step": step, "reference": "REF", "cell": "case", "count": len(places)}


def test_formula_by_hand():
    # C = 2.9677 for 99.7 %, so 1 / (2 x 2.9677 x 16) = 1.0530 %
    assert yieldlink.formula(0.997, 8) == pytest.approx(1 / (2 * 2.967738 * 16), rel=1e-6)
    assert yieldlink.formula(0.9, 8) == pytest.approx(1 / (2 * 1.644854 * 16), rel=1e-6)


@pytest.mark.parametrize("bad", [0.0, 1.0, 1.2])
def test_formula_refuses_a_yield_outside(bad):
    with pytest.raises(StudyError, match="not between 0 and 1"):
        yieldlink.formula(bad, 8)


@pytest.mark.parametrize("weights", [(1.2, 0.8), (0.8, 1.2)])
def test_two_sources_and_one_code_by_hand(weights):
    # LSB (1.2 + 0.8) / 2 = 1, so code 1 lies 0.2 LSB off its line, above or below
    assert yieldlink.worst_inl([weights], np.zeros((1, 0)))[0] == pytest.approx(0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_code_on_either_side(sign):
    # two unary groups of 2 units over a 1-unit bit: the LSB is 1, and codes 2 and 3
    # lie d above or below their line with the first group at 2 + d
    d = sign * 0.3
    unary = [[2 + d, 2 - d]]
    binary = [[1.0]]
    assert yieldlink.worst_inl(unary, binary)[0] == pytest.approx(0.3)
    assert worst_inl_codes(unary, binary)[0] == pytest.approx(0.3)


def test_worst_inl_matches_every_code():
    generator = np.random.default_rng(5)
    unary = 16 * (1 + 0.03 * generator.standard_normal((200, 15)))
    binary = np.array([8, 4, 2, 1]) * (1 + 0.03 * generator.standard_normal((200, 4)))
    assert np.max(np.abs(yieldlink.worst_inl(unary, binary) - worst_inl_codes(unary, binary))) < 1e-10


def test_two_sources_yield_against_the_normal_law():
    # code 1 fails where w1 > 3 w2 or w2 > 3 w1; w1 - 3 w2 is normal with mean -2 and sigma s sqrt(10)
    case = yieldlink.read_positions(TWO)
    sigma = 0.3
    expected = 1 - 2 * norm.sf(2 / (sigma * math.sqrt(10)))
    limits = yieldlink.critical(case, 20000, 7, False)
    found = yieldlink.yield_at(limits, sigma)
    assert abs(found - expected) < 4 * math.sqrt(expected * (1 - expected) / 20000)


def test_sigma_just_inside_and_just_outside_a_yield():
    limits = yieldlink.critical(yieldlink.read_positions(TWO), 20000, 7, False)
    sigma = yieldlink.sigma_for(limits, 0.9)
    assert yieldlink.yield_at(limits, sigma) >= 0.9
    assert yieldlink.yield_at(limits, sigma * (1 + 1e-9)) < 0.9
    # by hand, 2 / (s sqrt(10)) = 1.645 at 90 %
    assert sigma == pytest.approx(2 / (1.644854 * math.sqrt(10)), rel=0.03)


@pytest.mark.parametrize("count,told", [(3334, True), (3333, False)])
def test_sigma_for_needs_ten_failures(count, told):
    # 99.7 % of 3334 converters lets 10 fail, of 3333 only 9
    limits = np.linspace(0.01, 0.02, count)
    if told:
        assert yieldlink.sigma_for(limits, 0.997) == limits[10]
    else:
        with pytest.raises(StudyError, match="can't tell"):
            yieldlink.sigma_for(limits, 0.997)


def test_limits_agree_with_building_each_converter():
    case = positions([("D1", -1, 0), ("D1", -0.5, 0.2), ("D2", 0.3, -1), ("D2", 1, 1), ("D3", 0.2, 0.1)],
                     ["D1", "D2"], ["D3"], per=1, g1=0.2, g2=0.1, step=30)
    # D1 and D2 are unary groups of 2 units and D3 a binary one of 1
    limits = yieldlink.critical(case, 4000, 11, True)
    sigmas = [0.05, 0.1, 0.2]
    built = yieldlink.yields(case, sigmas, 4000, 11, True)
    assert list(built) == [yieldlink.yield_at(limits, sigma) for sigma in sigmas]


LINE_X = [("D1", -1.0, 0.0), ("D2", 1.0, 0.0)]
LINE_Y = [("D1", 0.0, -1.0), ("D2", 0.0, 1.0)]


@pytest.mark.parametrize("first,second", [(LINE_X, LINE_Y), (LINE_Y, LINE_X)])
def test_worst_angle_in_either_direction(first, second):
    # with every angle the two lines are the same converter turned by 90 degrees
    a = yieldlink.critical(positions(first, ["D1", "D2"], g1=0.2, g2=0.0, step=90), 2000, 3, True)
    b = yieldlink.critical(positions(second, ["D1", "D2"], g1=0.2, g2=0.0, step=90), 2000, 3, True)
    assert np.allclose(a, b, rtol=1e-12)


def test_worst_angle_is_the_harder_one():
    # across the line the gradient does nothing; along it, at 0 or 180 degrees, it does
    def limits(line, step, gradient=True):
        return yieldlink.critical(positions(line, ["D1", "D2"], g1=0.2, g2=0.0, step=step), 2000, 3, gradient)

    across = limits(LINE_Y, 360)
    along = limits(LINE_X, 180)
    every = limits(LINE_Y, 90)
    assert np.allclose(across, limits(LINE_Y, 360, False), rtol=1e-12)
    assert np.all(along <= across) and np.any(along < across)
    assert np.allclose(every, np.minimum(along, across), rtol=1e-12)


def test_gradient_alone_over_the_limit():
    case = positions(LINE_X, ["D1", "D2"], g1=0.9, g2=0.0, step=90)
    with pytest.raises(StudyError, match="gradient alone"):
        yieldlink.critical(case, 10, 3, True)


def test_positions_of_the_case():
    case = yieldlink.read_positions(TWO)
    assert (case["unary"], case["binary"], case["per"], case["g1"], case["step"]) == (["D1", "D2"], [], 1, 0.02, 15.0)
    assert case["fingers"] == {"D1": [(-1.0, 0.0)], "D2": [(1.0, 0.0)]}
    assert yieldlink.angles(15)[-1] == 345 and len(yieldlink.angles(15)) == 24


def write_case(tmp_path, old, new):
    path = tmp_path / "positions.txt"
    path.write_text(open(TWO).read().replace(old, new))
    return str(path)


@pytest.mark.parametrize(
    "old,new,message",
    [
        ("finger D2 1.000000 0.000000", "finger D2 one 0.000000", "can't be read"),
        ("finger D2 1.000000 0.000000", "finger D2 1.2 0.000000", "outside -1 to 1"),
        ("finger D2 1.000000 0.000000", "finger D9 1.000000 0.000000", "D9, which the segmentation does not name"),
        ("fingers 2", "fingers 3", "holds 2 fingers where its header gives 3"),
        ("per 1", "per 2", "D1 holds 1 fingers, and 1 units of 2 fingers need 2"),
        ("end\n", "", "no end line"),
        ("unary D1 D2\n", "", "no positions, unary or binary line"),
        ("step 15", "step none", "can't be read"),
        ("unary D1 D2", "unary D1 D1", "a group twice"),
        ("end\n", "end\nfinger D1 0 0\n", "after the end line"),
    ],
)
def test_positions_garbled(tmp_path, old, new, message):
    with pytest.raises(StudyError, match=message):
        yieldlink.read_positions(write_case(tmp_path, old, new))


def test_positions_missing(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        yieldlink.read_positions(str(tmp_path / "none.txt"))


def run_link(path):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, os.path.join(ROOT, "study", "study.py"), "link", path],
                          capture_output=True, text=True, env=environment)


def test_link_command_stops_on_a_garbled_file_with_one_line(tmp_path):
    found = run_link(write_case(tmp_path, "finger D2 1.000000 0.000000", "finger D2 one"))
    assert found.returncode == 1
    assert found.stdout == ""
    assert len(found.stderr.strip().split("\n")) == 1 and found.stderr.startswith("study: ")


def test_link_command_on_the_case():
    found = run_link(TWO)
    assert found.returncode == 0, found.stderr
    assert "yield link 99.7 %" in found.stdout
