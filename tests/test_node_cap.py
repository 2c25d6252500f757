# Wiring capacitance of the dac8 group nodes

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import node_cap  # noqa: E402

SCRIPT = os.path.join(ROOT, "checks", "node_cap.py")
CASES = os.path.join(ROOT, "tests", "cases")
TWO = os.path.join(CASES, "node_cap_two.spice")
TRACKS = os.path.join(CASES, "node_cap_tracks.spice")
TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.tech")


def run(*arguments):
    """Run the script, and return its exit status and the lines it printed"""
    print(f"node_cap test: running node_cap.py {' '.join(arguments)}")
    done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).splitlines()


def figure(lines, name):
    values = [line.split("=")[1] for line in lines if line.startswith(name + " =")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


# capacitor sums
def test_two_nodes_sum():
    status, lines = run("wiring", TWO, "--x", "x_d1", "--moving", "xsteer_d1_cs")
    assert status == 0
    assert figure(lines, "c_x_wiring_pf") == pytest.approx(0.512)
    assert figure(lines, "c_moving_wiring_pf") == pytest.approx(0.0035)


def test_between_named_nodes_counts_for_each():
    found = node_cap.capacitors(node_cap.read_text(TWO))
    totals = node_cap.wiring(found, ["x_d1", "xsteer_d1_cs"])
    assert totals["x_d1"] == pytest.approx(512e-15)
    assert totals["xsteer_d1_cs"] == pytest.approx(3.5e-15)


def test_both_ends_on_one_node_ignored():
    totals = node_cap.wiring([("a", "a", 4e-15), ("a", "b", 1e-15)], ["a"])
    assert totals["a"] == pytest.approx(1e-15)


def test_suffixes():
    found = node_cap.capacitors("C1 a b 1.5f\nC2 a b 2p\nC3 a b 3e-15\nR1 a b 1k\n")
    assert [value for _, _, value in found] == pytest.approx([1.5e-15, 2e-12, 3e-15])


# refusals, each with one line
def test_missing_file():
    status, lines = run("wiring", os.path.join(CASES, "node_cap_absent.spice"))
    assert status != 0
    assert len(lines) == 1 and "node_cap_absent.spice does not exist" in lines[0]


def test_garbled_line():
    status, lines = run("wiring", os.path.join(CASES, "node_cap_garbled.spice"), "--x", "x_d1", "--moving", "xsteer_d1_cs")
    assert status != 0
    assert len(lines) == 1 and "node_cap_garbled.spice:4: can't read the capacitor line 'C1 x_d1 xsteer_d1_cs'" in lines[0]


@pytest.mark.parametrize("line", ["C1 a b 1.5fF", "C1 a b", "C1 a b 1f m=2", "C1 a b nan"])
def test_unreadable_values(line):
    with pytest.raises(node_cap.NodeCapError, match="can't read the capacitor line"):
        node_cap.capacitors(line + "\n")


def test_node_without_capacitor():
    status, lines = run("wiring", TWO, "--x", "x_d1,x_d2", "--moving", "xsteer_d1_cs")
    assert status != 0
    assert lines == [f"node_cap: {TWO} has no capacitor on x_d2"]


def test_missing_tech_file():
    status, lines = run("compare", TRACKS, CASES, "--cell", "node_cap_tracks", "--x", "x_d1,x_d2",
                        "--tech", os.path.join(CASES, "nokit.tech"))
    assert status != 0
    assert lines[-1] == f"node_cap: {os.path.join(CASES, 'nokit.tech')} does not exist"


# band edges
@pytest.mark.parametrize("ratio, inside", [(0.8, True), (0.7999, False), (1.5, True), (1.5001, False)])
def test_band_edges(ratio, inside):
    assert node_cap.within(ratio) == inside


# hand estimate of two parallel metal3 tracks, 100 um by 0.3 um and 0.3 um apart
def test_kit_figures():
    kit, halo = node_cap.kit_caps(TECH)
    assert kit["metal2"] == {"area": 17.5, "perimeter": 37.76, "sidewall": 50.0, "offset": 0.3}
    assert kit["metal3"] == {"area": 12.37, "perimeter": 40.99, "sidewall": 74.0, "offset": 0.4, "above": 84.03}
    assert halo == 8.0


def test_tracks_by_hand():
    parts = node_cap.hand_estimate(CASES, "node_cap_tracks", ["x_d1", "x_d2"], TECH)
    for node in ("x_d1", "x_d2"):
        assert parts[node]["area"] == pytest.approx(30 * 12.37e-18)
        assert parts[node]["fringe"] == pytest.approx(100.6 * 40.99e-18)
        assert parts[node]["coupling"] == pytest.approx(74e-18 * 100 / 0.7)


# metal4 over the first 40 um of one track, as the dac8 matrix's VSS plane lies over its tracks
def test_track_under_metal4(tmp_path):
    text = node_cap.read_text(os.path.join(CASES, "node_cap_tracks.mag"))
    (tmp_path / "node_cap_tracks.mag").write_text(text.replace("<< labels >>", "<< metal4 >>\nrect 0 -100 8000 80\n<< labels >>"))
    parts = node_cap.hand_estimate(str(tmp_path), "node_cap_tracks", ["x_d1", "x_d2"], TECH)
    assert parts["x_d1"]["above"] == pytest.approx(40 * 0.3 * 84.03e-18)
    assert parts["x_d2"]["above"] == 0


def test_tech_file_without_metal4_overlap(tmp_path):
    text = node_cap.read_text(TECH)
    tech = tmp_path / "nometal4.tech"
    tech.write_text(re.sub(r"(?m)^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3.*$", "", text))
    with pytest.raises(node_cap.NodeCapError, match="metal4 over metal3"):
        node_cap.kit_caps(str(tech))


@pytest.mark.parametrize("scale, status", [(1.0, 0), (2.0, 1), (0.5, 1)])
def test_tracks_compared(tmp_path, scale, status):
    found = node_cap.capacitors(node_cap.read_text(TRACKS))
    netlist = tmp_path / "tracks.spice"
    netlist.write_text("".join(f"C{index} {first} {second} {value * scale:.6e}\n"
                               for index, (first, second, value) in enumerate(found)))
    code, lines = run("compare", str(netlist), CASES, "--cell", "node_cap_tracks", "--x", "x_d1,x_d2", "--tech", TECH)
    assert code == status
    assert figure(lines, "c_x_hand_pf") == pytest.approx(0.030132, rel=1e-4)
