# Tests of the IR-drop check

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks"))
import irdrop  # noqa: E402

VGS = 0.6


def finger(group, dv_mv=0.0, gm_id=13.0, name=None):
    return {"name": name or f"x_{group}_{dv_mv}", "group": group, "vgs": VGS + dv_mv * 1e-3, "gm_id": gm_id}


def fingers_with(*units):
    references = [finger("REF", name=f"ref{index}") for index in range(4)]
    return references + list(units) + [finger("B[0]", name="lsb")]


# the limit, in both directions


def test_error_just_past_the_limit_fails():
    dv = 0.2601 / 100 / 13.0 * 1e3
    result = irdrop.judge(fingers_with(finger("T[0]", dv)))
    assert not result["passed"]
    assert result["worst"]["error"] * 100 == pytest.approx(0.2601)


def test_error_just_inside_the_limit_passes():
    dv = 0.2599 / 100 / 13.0 * 1e3
    assert irdrop.judge(fingers_with(finger("T[0]", dv)))["passed"]


def test_negative_error_just_past_the_limit_fails():
    dv = -0.2601 / 100 / 13.0 * 1e3
    assert not irdrop.judge(fingers_with(finger("T[0]", dv)))["passed"]


def test_same_difference_passes_at_gm_i_5_and_fails_at_13():
    assert irdrop.judge(fingers_with(finger("T[0]", 0.3, gm_id=5.0)))["passed"]
    assert not irdrop.judge(fingers_with(finger("T[0]", 0.3, gm_id=13.0)))["passed"]


@pytest.mark.parametrize("first, second", [(0.1, -0.15), (-0.15, 0.1), (0.15, 0.1), (0.1, 0.15)])
def test_largest_difference_is_picked_in_either_order(first, second):
    result = irdrop.judge(fingers_with(finger("T[0]", first, name="a"), finger("T[0]", second, name="b")))
    largest = max((first, second), key=abs)
    assert result["worst"]["dv"] * 1e3 == pytest.approx(largest)


def test_reference_mean_is_the_zero():
    references = [finger("REF", 0.2, name="r1"), finger("REF", -0.2, name="r2")]
    result = irdrop.judge(references + [finger("T[0]", 0.05), finger("B[0]", 0.0)])
    assert result["worst"]["dv"] * 1e3 == pytest.approx(0.05)


def test_no_reference_is_refused():
    with pytest.raises(irdrop.IrDropError):
        irdrop.judge([finger("T[0]", 0.1), finger("B[0]")])


def test_missing_group_is_refused():
    with pytest.raises(irdrop.IrDropError):
        irdrop.judge([finger("REF"), finger("T[1]"), finger("B[0]")])


# the INL that the errors add, against a hand figure


def test_inl_by_hand():
    # T[0] is 2 LSB at +1 %, B[0] 1 LSB: currents 0, 1, 2.02 and 3.02, LSB 3.02 / 3
    inl = irdrop.inl_lsb({"T[0]": 2, "B[0]": 1}, {"T[0]": 0.01, "B[0]": 0.0}, 1, 1)
    assert inl == pytest.approx(0.02 / 3.02, rel=1e-6)


def test_equal_errors_add_no_inl():
    weights = {f"T[{index}]": 16 for index in range(15)} | {"B[3]": 8, "B[2]": 4, "B[1]": 2, "B[0]": 1}
    errors = {group: 0.002 for group in weights}
    assert irdrop.inl_lsb(weights, errors, 15, 4) == pytest.approx(0.0, abs=1e-12)


# the gate is read as well as the source


def test_a_gate_that_sits_low_fails():
    fingers = [
        {"name": "xr", "gate": "iref.t1", "source": "vss.t1", "drain": "xref.t1", "group": "REF"},
        {"name": "xu", "gate": "iref.t2", "source": "vss.t2", "drain": "x1.t1", "group": "T[0]"},
        {"name": "xb", "gate": "iref.t3", "source": "vss.t3", "drain": "x2.t1", "group": "B[0]"},
    ]
    values = {"v(iref.t1)": 0.6, "v(iref.t2)": 0.5997, "v(iref.t3)": 0.6, "v(vss.t1)": 0.0, "v(vss.t2)": 0.0,
              "v(vss.t3)": 0.0, "v(xref.t1)": 0.3, "v(x1.t1)": 0.3, "v(x2.t1)": 0.3}
    for name in ("xr", "xu", "xb"):
        values[f"@m.{name}.msky130_fd_pr__nfet_01v8[gm]"] = 13e-6
        values[f"i(@m.{name}.msky130_fd_pr__nfet_01v8[id])"] = 1e-6
    irdrop.measure(fingers, values)
    result = irdrop.judge(fingers)
    assert result["worst"]["name"] == "xu"
    assert result["worst"]["dv"] == pytest.approx(-0.3e-3)
    assert not result["passed"]


def test_a_finger_with_no_current_is_refused():
    fingers = [{"name": "xu", "gate": "g", "source": "s", "drain": "d", "group": "T[0]"}]
    values = {"v(g)": 0.6, "v(s)": 0.0, "v(d)": 0.3, "@m.xu.msky130_fd_pr__nfet_01v8[gm]": 0.0,
              "@m.xu.msky130_fd_pr__nfet_01v8[id]": 0.0}
    with pytest.raises(irdrop.IrDropError):
        irdrop.measure(fingers, values)


# the netlist and the tracing of groups

NETLIST = """* NGSPICE file created from dac8_ports.ext - technology: sky130A

X0 X1.t0 IREF.t0 VSS.t0 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1.8 l=3.7
X1 VSS.t1 IREF.t1 XR.t0 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1.8 l=3.7
X2 XB.t0 IREF.t2 VSS.t2 VSS.t9 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1.8 l=3.7
X3 CS1.t0 a_1_2#.t0 X1.t1 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=0.5
X4 IREF.t3 a_1_2#.t1 XR.t1 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=0.5
X5 OUTP.t0 T[0].t0 CS1.t1 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 OUTN.t0 TB[0].t0 CS1.t2 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 CSB.t0 a_1_2#.t2 XB.t1 VSS.t9 sky130_fd_pr__nfet_01v8 w=1 l=0.5
X8 OUTP.t1 B[0].t0 CSB.t1 VSS.t9 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 BM.t0 IREF.t4 VSS.t3 VSS.t9 sky130_fd_pr__nfet_01v8 w=1.8 l=3.7
R0 VSS.t0 VSS 0.5
R1 VSS.t1 VSS
+ 0.5
"""


def test_netlist_is_read_with_continued_lines():
    devices, resistors = irdrop.parse_netlist(NETLIST)
    assert len(devices) == 10
    assert resistors[1] == ("r1", "vss.t1", "vss", 0.5)


def test_groups_are_traced_through_the_cascodes():
    devices, resistors = irdrop.parse_netlist(NETLIST)
    fingers, left = irdrop.unit_fingers(devices)
    groups = {finger["name"]: finger["group"] for finger in fingers}
    assert groups == {"x0": "T[0]", "x1": "REF", "x2": "B[0]"}
    assert left == ["x9"]
    assert next(finger for finger in fingers if finger["name"] == "x1")["source"] == "vss.t1"


def test_a_node_x_on_two_groups_is_refused():
    text = NETLIST + "X10 OUTP.t2 T[1].t0 CS1.t3 VSS.t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
    devices, resistors = irdrop.parse_netlist(text)
    with pytest.raises(irdrop.IrDropError, match="groups"):
        irdrop.unit_fingers(devices)


def test_no_reference_in_the_netlist_is_refused():
    devices, resistors = irdrop.parse_netlist(NETLIST.replace("X4 IREF.t3", "X4 BM.t3"))
    with pytest.raises(irdrop.IrDropError, match="reference"):
        irdrop.unit_fingers(devices)


@pytest.mark.parametrize("line", ["X0 a b c", "R9 a b 1k", "C0 a b 1f", "garbled"])
def test_garbled_netlist_lines_are_refused(line):
    with pytest.raises(irdrop.IrDropError, match="can't read"):
        irdrop.parse_netlist(NETLIST + line + "\n")


def test_netlist_without_resistors_is_refused():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("R", "+")))
    with pytest.raises(irdrop.IrDropError, match="resistor"):
        irdrop.parse_netlist(text)


def test_netlist_without_transistors_is_refused():
    with pytest.raises(irdrop.IrDropError, match="transistor"):
        irdrop.parse_netlist("R0 a b 1\n")


def test_scaling_touches_only_resistors():
    text = irdrop.scale_netlist(NETLIST.replace("R1 VSS.t1 VSS\n+ 0.5", "R1 VSS.t1 VSS 0.5"), 2.0)
    lines = text.splitlines()
    assert "R0 VSS.t0 VSS 1" in lines
    assert "R1 VSS.t1 VSS 1" in lines
    assert lines[2] == NETLIST.splitlines()[2]


# node places, raw files and the factor


def test_node_positions_in_um():
    positions = irdrop.node_positions('scale 1000 1 500000\nrnode "VSS" 0 0 -1182 -210 0\n')
    assert positions["vss"] == pytest.approx((-5.91, -1.05))


@pytest.mark.parametrize("text", ["", 'rnode "VSS" 0 0 1 2 0\n', "scale 1000 1 500000\nrnode \"VSS\" 0\n"])
def test_garbled_node_positions_are_refused(text):
    with pytest.raises(irdrop.IrDropError):
        irdrop.node_positions(text)


RAW = """Title: * test
Date: now
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\ti(v1)\tcurrent
Values:
 0\t1.5e+00
\t-2.0e-03
"""


def test_raw_file_is_read():
    assert irdrop.read_raw(RAW) == {"v(a)": 1.5, "i(v1)": -2e-3}


@pytest.mark.parametrize("text", [RAW.replace("No. Variables: 2", "No. Variables: 3"), RAW.replace("-2.0e-03", "x"),
                                  "not a raw file", RAW.replace("Values:\n", "")])
def test_garbled_raw_file_is_refused(text):
    with pytest.raises(irdrop.IrDropError):
        irdrop.read_raw(text)


@pytest.mark.parametrize("order", [["metal1", "metal3"], ["metal3", "metal1"]])
def test_largest_layer_ratio_is_the_factor(order):
    ratios = {"metal1": 1.5, "metal3": 1.6, "locali": 0.9, "metal2": 1.4}
    kit = {layer: ratios[layer] * 100 for layer in order + ["locali", "metal2"]}
    sheets = {layer: 1.0 for layer in kit}
    factor, layer, found = irdrop.scale_factor(kit, sheets)
    assert (factor, layer) == (pytest.approx(1.6), "metal3")


def test_magic_sheets_of_the_high_style():
    sheets = irdrop.magic_sheets()
    assert sheets["metal1"] == pytest.approx(0.145)
    assert sheets["metal3"] == pytest.approx(0.056)


def test_missing_tech_file_is_refused(tmp_path):
    with pytest.raises(irdrop.IrDropError, match="does not exist"):
        irdrop.magic_sheets(str(tmp_path / "nokit.tech"))


def test_tech_file_without_the_style_is_refused(tmp_path):
    tech = tmp_path / "garbled.tech"
    tech.write_text("extract\n style ngspice variants (),(orig)\n resist (allm1)/metal1 125\nend\n")
    with pytest.raises(irdrop.IrDropError, match="gives no resistance"):
        irdrop.magic_sheets(str(tech))


# ngspice that does not converge, and the command's own stop


def test_operating_point_that_does_not_converge_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* no solution\nB1 0 a I = V(a) < 0.5 ? 1m : -1m\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(irdrop.IrDropError, match="ngspice failed"):
        irdrop.run_ngspice(str(tmp_path / "op"), deck)


def test_missing_folder_stops_with_one_line(tmp_path, capsys):
    status = irdrop.main([str(tmp_path / "missing")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("irdrop: ") and "does not exist" in lines[0]


def test_garbled_netlist_stops_with_one_line(tmp_path, capsys):
    (tmp_path / "dac8_rc.spice").write_text("this is not a netlist\n")
    (tmp_path / "dac8_ports.res.ext").write_text('scale 1000 1 500000\nrnode "VSS" 0 0 0 0 0\n')
    status = irdrop.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert len(lines) == 1 and "can't read" in lines[0]


def test_corner_of_the_specification():
    entry = irdrop.corner()
    assert (entry["process"], entry["vdd"], entry["temp"], entry["res"]) == ("ss", 1.62, 125, "high")


def test_missing_corner_is_refused(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(irdrop.IrDropError, match="ss_hot"):
        irdrop.corner(str(limits))


# the extraction in Magic


def extract(tmp_path, cell):
    magicrc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks", "irdrop.tcl")
    env = dict(os.environ, IRDROP_CELL=str(cell), IRDROP_DIR=str(tmp_path / "out"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script], env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done.returncode, [line for line in done.stdout.splitlines() if line.startswith("irdrop: ")]


def test_missing_layout_stops_the_extraction_with_one_line(tmp_path):
    status, lines = extract(tmp_path, tmp_path / "nokit.mag")
    assert status != 0
    assert lines == [f"irdrop: nokit: {tmp_path / 'nokit.mag'} does not exist"]
    assert not (tmp_path / "out" / "nokit_rc.spice").exists()


def test_garbled_layout_stops_the_extraction_with_one_line(tmp_path):
    cell = tmp_path / "garbled.mag"
    cell.write_text("magic\ntech sky130A\nthis is not a layout\n")
    status, lines = extract(tmp_path, cell)
    assert status != 0
    assert len(lines) == 1 and lines[0].startswith("irdrop: garbled: ")
