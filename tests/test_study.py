# Mismatch study: fit, extraction and readers

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study"))
import mismatch  # noqa: E402
from mismatch import GATES, StudyError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def curve_gm_i():
    # gm/I of a device from weak to strong inversion, as the kit's nfet gives it
    return 25.0 / (1 + np.exp((GATES - 0.55) / 0.08)) + 1.0 / (GATES - 0.2)


# Fit on synthetic curves
@pytest.mark.parametrize(
    "terms",
    [
        (4e-3, 5e-3, 0.3),
        (4e-3, 5e-3, -1.0),
        (4e-3, 1e-3, 1.0),
        (6e-3, 2e-3, -0.5),
        (4e-3, 0.0, 0.0),
    ],
)
def test_fit_recovers_terms(terms):
    gm_i = curve_gm_i()
    sigma = mismatch.model_sigma(terms, gm_i)
    found, residual = mismatch.fit(gm_i, sigma)
    assert found[0] == pytest.approx(terms[0], rel=1e-4)
    assert found[1] == pytest.approx(terms[1], abs=1e-6)
    if terms[1] > 0:
        assert found[2] == pytest.approx(terms[2], abs=2e-3)
    assert np.max(np.abs(residual)) < 1e-5


def test_fit_holds_bounds():
    # a curve that falls faster than any threshold term allows
    gm_i = curve_gm_i()
    sigma = 4e-3 * gm_i**1.5
    found, _ = mismatch.fit(gm_i, sigma)
    assert found[1] >= 0
    assert -1 <= found[2] <= 1


def test_fit_needs_points():
    with pytest.raises(StudyError, match="three points"):
        mismatch.fit([1.0, 2.0], [0.01, 0.02])


def test_sign_of_rho():
    # rho is the correlation of dbeta/beta with dVT, and dI/I = dbeta/beta - gm/I dVT
    gm_i = np.array([10.0])
    assert mismatch.model_sigma((4e-3, 1e-2, -1.0), gm_i)[0] == pytest.approx(10 * 4e-3 + 1e-2)
    assert mismatch.model_sigma((4e-3, 1e-2, 1.0), gm_i)[0] == pytest.approx(10 * 4e-3 - 1e-2)


# Fit range
def test_fit_range_drops_weak_inversion():
    gm_i = curve_gm_i()
    sigma = mismatch.model_sigma((4e-3, 4e-3, 0.0), gm_i)
    sigma[:10] *= 1.5
    start, parameters, worst, follows = mismatch.fit_range(gm_i, sigma, 1000)
    assert follows
    assert start == 10
    assert parameters[0] == pytest.approx(4e-3, rel=1e-4)


def test_fit_range_keeps_whole_sweep():
    gm_i = curve_gm_i()
    sigma = mismatch.model_sigma((4e-3, 4e-3, 0.0), gm_i)
    start, _, worst, follows = mismatch.fit_range(gm_i, sigma, 1000)
    assert (start, follows) == (0, True)
    assert worst < 1e-5


def test_fit_range_marks_a_curve_that_never_follows():
    gm_i = curve_gm_i()
    sigma = mismatch.model_sigma((4e-3, 4e-3, 0.0), gm_i)
    sigma[-3:] *= 1.5
    start, _, worst, follows = mismatch.fit_range(gm_i, sigma, 1000)
    assert not follows
    assert worst > mismatch.tolerance(1000)


# Limits
def test_tolerance_of_1000_pairs():
    assert mismatch.tolerance(1000) == pytest.approx(0.0671, abs=1e-4)


@pytest.mark.parametrize("error,passes", [(0.0665, True), (-0.0665, True), (0.0677, False), (-0.0677, False)])
def test_hand_limit(error, passes):
    assert mismatch.within(3.958e-3 * (1 + error), 3.958e-3, 1000) is passes


def test_kit_prediction():
    assert mismatch.kit_sigma_vt("nfet", 2, 1) == pytest.approx(3.958e-3, rel=1e-3)
    assert mismatch.kit_sigma_vt("pfet", 2, 1) == pytest.approx(5.856e-3, rel=1e-6)
    with pytest.raises(StudyError):
        mismatch.kit_sigma_vt("nokit", 2, 1)


def test_kit_constants():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
    with open(path) as handle:
        text = handle.read()
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" in text
    assert "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03" in text
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    with open(path) as handle:
        text = handle.read()
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in text


# Pairs and their spread
def test_sigma_current_by_hand():
    errors = np.array([0.02, -0.01, 0.03, 0.0, -0.04] * 20)
    first = 1e-6 * (1 + errors / 2)
    second = 1e-6 * (1 - errors / 2)
    table = np.empty((1, 2 * errors.size))
    table[0, 0::2] = first
    table[0, 1::2] = second
    assert mismatch.sigma_current(table)[0] == pytest.approx(np.std(errors, ddof=1), rel=1e-9)


# Maximum-slope extraction
def linear_curve(gates, threshold=0.5, beta=1e-4, drain=0.1, theta=0.3):
    overdrive = np.logaddexp(0, (gates - threshold - drain / 2) / 0.04) * 0.04
    return beta * drain * overdrive / (1 + theta * overdrive)


MINIMUM = mismatch.MINIMUM_PAIRS


@pytest.mark.parametrize("order", [1, -1])
def test_naive_threshold_shift(order):
    plain = linear_curve(GATES)
    shifted = linear_curve(GATES, threshold=0.5 + order * 3e-3)
    first, first_beta, _ = mismatch.max_slope(GATES, plain, 0.1)
    second, second_beta, _ = mismatch.max_slope(GATES, shifted, 0.1)
    assert first - second == pytest.approx(-order * 3e-3, rel=0.01)
    assert second_beta / first_beta == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_naive_current_factor(factor):
    plain = linear_curve(GATES)
    first = mismatch.max_slope(GATES, plain, 0.1)
    second = mismatch.max_slope(GATES, plain * factor, 0.1)
    assert second[1] / first[1] == pytest.approx(factor, rel=1e-9)
    assert second[0] == pytest.approx(first[0], abs=1e-9)


def test_max_slope_of_a_straight_line():
    # I = beta VDS (V - VT - VDS/2) between a knee and a bend gives VT and beta exactly
    beta, threshold, drain = 2e-4, 0.45, 0.1
    current = linear_curve(GATES, threshold=threshold, beta=beta, drain=drain, theta=0.0)
    current -= 0.5 * linear_curve(GATES, threshold=1.2, beta=beta, drain=drain, theta=0.0)
    found_threshold, found_beta, at_end = mismatch.max_slope(GATES, current, drain)
    assert not at_end
    assert found_threshold == pytest.approx(threshold, abs=1e-4)
    assert found_beta == pytest.approx(beta, rel=1e-3)


@pytest.mark.parametrize("larger", ["first", "second"])
def test_max_slope_takes_the_larger_peak(larger):
    gates = GATES
    bump = lambda centre, height: height * 0.02 * np.cumsum(np.exp(-(((gates - centre) / 0.05) ** 2)))
    heights = (2.0, 1.0) if larger == "first" else (1.0, 2.0)
    current = 1e-6 + bump(0.7, heights[0]) + bump(1.3, heights[1])
    found, _, _ = mismatch.max_slope(gates, current, 0.1)
    gm = np.gradient(current, gates)
    peak = gates[int(np.argmax(gm))]
    assert abs(peak - (0.7 if larger == "first" else 1.3)) < 0.03
    assert found < peak


def test_max_slope_at_the_end_is_counted():
    # slope still rising at 1.8 V, as for a long pfet
    current = np.exp(GATES / 0.05) * 1e-12
    threshold, beta, at_end = mismatch.max_slope(GATES, current, 0.1)
    assert at_end
    gm = (current[-1] - current[-3]) / (GATES[-1] - GATES[-3])
    assert beta == pytest.approx(gm / 0.1)
    assert threshold == pytest.approx(GATES[-2] - current[-2] / gm - 0.05)


def test_max_slope_at_the_start_fails():
    current = 1 - np.exp(-GATES / 0.05)
    with pytest.raises(StudyError, match="start of the sweep"):
        mismatch.max_slope(GATES, current, 0.1)


def test_naive_correlation_of_one_variable():
    # one shift drives both differences when beta falls with VT
    rng = np.random.default_rng(7)
    shifts = rng.normal(0, 4e-3, 2 * MINIMUM)
    table = np.zeros((2 * len(GATES), 2 * MINIMUM))
    for item, shift in enumerate(shifts):
        table[: len(GATES), item] = linear_curve(GATES, threshold=0.5 + shift) * (1 - 0.5 * shift)
    vt, beta, rho, ends = mismatch.naive(table)
    assert ends == 0
    assert vt == pytest.approx(np.std(shifts[0::2] - shifts[1::2], ddof=1), rel=0.01)
    assert rho == pytest.approx(-1, abs=1e-3)


# Misfit picks the worst point
@pytest.mark.parametrize("errors", [(0.03, -0.05), (-0.05, 0.03)])
def test_misfit_worst(errors):
    sigma = np.ones(2)
    assert mismatch.misfit(sigma * (1 + np.array(errors)), sigma) == pytest.approx(0.05)


# Raw files
def raw_bytes(names, values, flags="real"):
    lines = [
        "Title: test",
        "Date: now",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {values.shape[0]}",
        "Variables:",
    ]
    for index, item in enumerate(names):
        lines.append(f"\t{index}\t{item}\tcurrent")
    return ("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()


def synthetic_raw(pairs=MINIMUM, device="nfet", drop=None):
    sign = 1 if device == "nfet" else -1
    sweep = np.concatenate([GATES, GATES])
    names = ["v(v-sweep)", "i(vn)", f"@m.xn.m{mismatch.DEVICES[device]}[gm]"]
    nominal = linear_curve(sweep)
    columns = [sign * sweep, sign * nominal, np.gradient(nominal, sweep)]
    rng = np.random.default_rng(3)
    for item in range(1, 2 * pairs + 1):
        names.append(f"i(v{item})")
        columns.append(sign * linear_curve(sweep, threshold=0.5 + rng.normal(0, 3e-3)))
    values = np.stack(columns, axis=1)
    if drop is not None:
        values = np.delete(values, drop, axis=0)
    return names, values


def test_raw_round_trip(tmp_path):
    names, values = synthetic_raw()
    path = tmp_path / "result.raw"
    path.write_bytes(raw_bytes(names, values))
    found_names, found_values = mismatch.read_raw(str(path))
    assert found_names == names
    assert np.array_equal(found_values, values)
    result = mismatch.reduce(found_names, found_values, "nfet", str(path))
    assert result["pairs"] == MINIMUM


def test_raw_of_a_pfet_is_read_as_magnitudes(tmp_path):
    names, values = synthetic_raw(device="pfet")
    result = mismatch.reduce(names, values, "pfet", "pfet.raw")
    plain, _ = synthetic_raw(device="nfet")
    assert np.allclose(result["sigma"][0], mismatch.reduce(plain, synthetic_raw()[1], "nfet", "nfet.raw")["sigma"][0])


def test_raw_missing(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        mismatch.read_raw(str(tmp_path / "none.raw"))


def test_raw_truncated(tmp_path):
    names, values = synthetic_raw()
    path = tmp_path / "result.raw"
    path.write_bytes(raw_bytes(names, values)[:-100])
    with pytest.raises(StudyError, match="bytes of data"):
        mismatch.read_raw(str(path))


def test_raw_garbled_header(tmp_path):
    names, values = synthetic_raw()
    text = raw_bytes(names, values).replace(b"No. Points", b"No Points")
    path = tmp_path / "result.raw"
    path.write_bytes(text)
    with pytest.raises(StudyError, match="no variable or point count"):
        mismatch.read_raw(str(path))


def test_raw_complex(tmp_path):
    names, values = synthetic_raw()
    path = tmp_path / "result.raw"
    path.write_bytes(raw_bytes(names, values, flags="complex"))
    with pytest.raises(StudyError, match="not real"):
        mismatch.read_raw(str(path))


def test_raw_without_binary_section(tmp_path):
    path = tmp_path / "result.raw"
    path.write_text("Title: test\nValues:\n")
    with pytest.raises(StudyError, match="no binary data"):
        mismatch.read_raw(str(path))


def test_sweep_with_a_missing_point():
    names, values = synthetic_raw(drop=17)
    with pytest.raises(StudyError, match="sweep points"):
        mismatch.reduce(names, values, "nfet", "result.raw")


def test_sweep_with_a_wrong_point():
    names, values = synthetic_raw()
    values[17, 0] += 0.005
    with pytest.raises(StudyError, match="misses VGS 0.64 V"):
        mismatch.reduce(names, values, "nfet", "result.raw")


def test_too_few_pairs_in_a_run():
    names, values = synthetic_raw(pairs=MINIMUM - 1)
    with pytest.raises(StudyError, match="fewer than 100"):
        mismatch.reduce(names, values, "nfet", "result.raw")


def test_missing_device_current():
    names, values = synthetic_raw()
    index = names.index("i(v7)")
    del names[index]
    values = np.delete(values, index, axis=1)
    with pytest.raises(StudyError, match="numbered 1 to N"):
        mismatch.reduce(names, values, "nfet", "result.raw")


def test_device_without_current():
    names, values = synthetic_raw()
    values[40, names.index("i(v9)")] = 0.0
    with pytest.raises(StudyError, match="device 9 carries no current at VGS 1.10 V"):
        mismatch.reduce(names, values, "nfet", "result.raw")


def test_decks_refuse_too_few_pairs(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(StudyError, match="fewer than 100"):
        mismatch.deck("continuous", "nfet", 2, 1, pairs=MINIMUM - 1)


def test_deck_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StudyError, match="no sky130A model library"):
        mismatch.deck("continuous", "nfet", 2, 1)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        mismatch.deck("continuous", "nfet", 2, 1)


def test_deck_holds_every_pair_and_the_nominal_device():
    text = mismatch.deck("continuous", "pfet", 0.42, 8, pairs=MINIMUM)
    lines = text.split("\n")
    assert lines[0].startswith("* Mismatch study continuous sky130_fd_pr__pfet_01v8")
    assert sum(1 for line in lines if line.startswith("X") and "mult=1 m=1" in line) == 2 * MINIMUM
    assert sum(1 for line in lines if "mult=1e12" in line) == 1
    assert "dc VG -0.3 -1.8 -0.02 VD -0.1 -1.2 -1.1" in text
    assert f".option seed={mismatch.seed('continuous', 'pfet', 0.42, 8)}" in text


def test_geometry_names():
    assert mismatch.parse_name("binned_nfet_w0.42_l0.15") == ("binned", "nfet", 0.42, 0.15)
    with pytest.raises(StudyError, match="not a geometry"):
        mismatch.parse_name("continuous_nfet_w3_l1")
    with pytest.raises(StudyError, match="geometry name"):
        mismatch.parse_name("nokit_nfet_w2_l1")
    with pytest.raises(StudyError, match="geometry name"):
        mismatch.parse_name("continuous_nfet_w2..1_l1")


def test_seeds_differ():
    seeds = [mismatch.seed(models, *geometry) for models in mismatch.MODELS for geometry in mismatch.geometries()]
    assert len(set(seeds)) == len(seeds) == 120


# Tables
def table_text(pairs=1000, drop=None, garble=None):
    result = {
        "pairs": pairs,
        "sigma": (np.full(len(GATES), 0.01), np.full(len(GATES), 0.011)),
        "gm_i": (curve_gm_i(), curve_gm_i()),
        "naive": (4e-3, 1e-3, -0.99),
        "ends": 3,
    }
    lines = mismatch.write_block("continuous", "nfet", 2, 1, 15, result).split("\n")
    if drop is not None:
        del lines[3 + drop]
    if garble is not None:
        lines[3 + garble] = lines[3 + garble].replace(" ", " x", 1)
    return "\n".join(lines)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text())
    block = mismatch.read_tables(str(path))[0]
    assert (block["models"], block["device"], block["w"], block["l"], block["pairs"]) == ("continuous", "nfet", 2, 1, 1000)
    assert np.allclose(block["sigma"][1], 0.011)
    assert block["naive"] == pytest.approx((4e-3, 1e-3, -0.99))
    assert block["ends"] == 3


def test_table_with_a_missing_point(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text(drop=12))
    with pytest.raises(StudyError, match="misses VGS 0.54 V"):
        mismatch.read_tables(str(path))


def test_table_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text(garble=5))
    with pytest.raises(StudyError, match="can't be read"):
        mismatch.read_tables(str(path))


@pytest.mark.parametrize("pairs,passes", [(MINIMUM, True), (MINIMUM - 1, False)])
def test_table_pairs_limit(tmp_path, pairs, passes):
    path = tmp_path / "table.txt"
    path.write_text(table_text(pairs=pairs))
    if passes:
        assert mismatch.read_tables(str(path))[0]["pairs"] == pairs
    else:
        with pytest.raises(StudyError, match="fewer than 100"):
            mismatch.read_tables(str(path))


def test_table_missing(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        mismatch.read_tables(str(tmp_path / "none.txt"))


def test_table_cut_short(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text().replace("end\n", ""))
    with pytest.raises(StudyError, match="no end line"):
        mismatch.read_tables(str(path))


def test_table_case(tmp_path):
    # a table of one geometry as make mc writes it
    blocks = mismatch.read_tables(os.path.join(CASES, "study_table.txt"))
    assert len(blocks) == 1
    assert blocks[0]["pairs"] == 1000
    assert math.isclose(blocks[0]["vgs"][-1], 1.8)


# ngspice runs
def test_ngspice_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="ngspice is not on PATH"):
        mismatch.run_ngspice(str(tmp_path / "run"), "* empty\n.end\n")


def test_ngspice_error_line(tmp_path):
    deck = "* a deck with an unknown model\nX1 a 0 nokit_device\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(StudyError, match="ngspice: .*rror"):
        mismatch.run_ngspice(str(tmp_path / "run"), deck)
