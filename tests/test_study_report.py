# Mismatch study: checks of the report

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study"))
import study  # noqa: E402
from mismatch import GATES, StudyError  # noqa: E402


def block(sigma=0.01, gm_i=12.0, seed=15):
    return {
        "models": "continuous",
        "device": "nfet",
        "w": 2.0,
        "l": 1.0,
        "pairs": 1000,
        "seed": seed,
        "sigma": (np.full(len(GATES), sigma), np.full(len(GATES), sigma)),
        "gm_i": (np.full(len(GATES), gm_i), np.full(len(GATES), gm_i)),
    }


def write_nominal(folder, gm_i, slope):
    os.makedirs(folder / "nominal", exist_ok=True)
    (folder / "nominal" / "nominal.txt").write_text(f"vgs 0.70 vds 0.1 gm_i {gm_i} log_slope {slope}\n")


@pytest.mark.parametrize(
    "gm_i,slope,failures",
    [
        (12.0, 12.0, 0),
        (12.0 * (1 + 0.9e-4), 12.0, 0),
        (12.0 * (1 + 1.1e-4), 12.0, 1),
        (12.0 * (1 - 1.1e-4), 12.0, 1),
        (12.0, 12.0 / 1.029, 0),
        (12.0, 12.0 / 1.031, 1),
        (12.0, 12.0 / 0.969, 1),
    ],
)
def test_nominal_limits(tmp_path, gm_i, slope, failures):
    write_nominal(tmp_path, gm_i, slope)
    assert len(study.nominal_check(str(tmp_path), block(gm_i=12.0))) == failures


def test_nominal_missing(tmp_path):
    with pytest.raises(StudyError, match="missing or can't be read"):
        study.nominal_check(str(tmp_path), block())


def test_nominal_garbled(tmp_path):
    os.makedirs(tmp_path / "nominal")
    (tmp_path / "nominal" / "nominal.txt").write_text("vgs 0.70 gm_i twelve\n")
    with pytest.raises(StudyError, match="missing or can't be read"):
        study.nominal_check(str(tmp_path), block())


@pytest.mark.parametrize("factor,passes", [(1 + 0.9e-4, True), (1 + 1.1e-4, False), (1 - 1.1e-4, False)])
def test_live_limit(factor, passes):
    live = block(sigma=0.01 * factor)
    assert study.compare_live(live, block())[1] is passes


def test_live_with_another_seed():
    assert study.compare_live(block(seed=16), block())[1] is False


@pytest.mark.parametrize("where", [0, 1])
def test_live_takes_the_larger_difference(where):
    live = block()
    stored = block()
    live["sigma"][where][5] *= 1.01
    live["sigma"][1 - where][9] *= 1.002
    assert study.compare_live(live, stored)[0] == pytest.approx(0.01)


def test_doc_without_markers():
    with pytest.raises(StudyError, match="markers"):
        study.doc_region("# Mismatch study\n")
    assert study.doc_region(f"x\n{study.BEGIN}\ny\n{study.END}\n") == (2, 2 + len(study.BEGIN) + 3 + len(study.END))


def toxe_analyses(ratios):
    # every micro-binned nfet at the toxe term, with the given ratios placed on two geometries
    analyses = {}
    for device, width, length in study.mismatch.geometries():
        key = study.mismatch.name("binned", device, width, length)
        term = study.mismatch.toxe_term(width, length)
        analyses[key] = [{"parameters": (4e-3, term, 0.0)}]
    for (width, length), ratio in ratios.items():
        key = study.mismatch.name("binned", "nfet", width, length)
        analyses[key][0]["parameters"] = (4e-3, ratio * study.mismatch.toxe_term(width, length), 0.0)
    return analyses


@pytest.mark.parametrize(
    "ratios,failures",
    [
        ({(2, 1): 1.19}, 0),
        ({(2, 1): 1.21}, 1),
        ({(2, 1): 0.79}, 1),
        ({(2, 1): 1.1, (5, 2): 0.85}, 0),
        ({(2, 1): 0.85, (5, 2): 1.1}, 0),
        ({(2, 1): 1.1, (5, 2): 0.75}, 1),
        ({(2, 1): 0.75, (5, 2): 1.1}, 1),
        ({(10, 4): 2.1}, 0),
    ],
)
def test_toxe_limit(ratios, failures):
    assert len(study.toxe_check(toxe_analyses(ratios))) == failures


def test_steep_bins():
    steep = [(w, l) for _, w, l in study.mismatch.geometries() if _ == "nfet" and study.mismatch.steep_bin(w, l)]
    assert steep == [(0.42, 4), (10, 4)]
