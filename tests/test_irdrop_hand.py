# Tests of the IR-drop check's hand checks

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import irdrop  # noqa: E402
import irdrop_fault  # noqa: E402
import irdrop_hand  # noqa: E402


@pytest.mark.parametrize("band, ratio, inside", [
    (irdrop_hand.STRAP_BAND, 1.0, True), (irdrop_hand.STRAP_BAND, 0.9999, False),
    (irdrop_hand.STRAP_BAND, 1.35, True), (irdrop_hand.STRAP_BAND, 1.3501, False),
    (irdrop_hand.GM_BAND, 0.98, True), (irdrop_hand.GM_BAND, 0.9799, False),
    (irdrop_hand.GM_BAND, 1.02, True), (irdrop_hand.GM_BAND, 1.0201, False),
    (irdrop_fault.BUS_BAND, 0.9, True), (irdrop_fault.BUS_BAND, 0.8999, False),
    (irdrop_fault.BUS_BAND, 1.1, True), (irdrop_fault.BUS_BAND, 1.1001, False),
])
def test_band_edges(band, ratio, inside):
    assert irdrop_hand.within(ratio, band) == inside


# a strap of three nodes, with the metal4 joining its two ends in one step
POSITIONS = {"vss.n0": (1.0, 0.0), "vss.n1": (1.0, 4.0), "vss.n2": (1.0, 10.0), "vss.n3": (1.0, 10.0),
             "vss.n9": (5.0, 4.0), "iref.n0": (1.0, 4.0)}
RESISTORS = [("r0", "vss.n0", "vss.n1", 1.0), ("r1", "vss.n2", "vss.n1", 2.0), ("r2", "vss.n0", "vss.n2", 0.5),
             ("r3", "vss.n2", "vss.n3", 4.0), ("r4", "vss.n1", "vss.n9", 7.0), ("r5", "iref.n0", "vss.n1", 9.0)]


@pytest.mark.parametrize("resistors", [RESISTORS, RESISTORS[::-1]])
def test_strap_chain_follows_the_strap(resistors):
    assert irdrop_hand.chain_of(resistors, POSITIONS, 1.0, -1, 11) == (pytest.approx(3.0), 0.0, 10.0)


def test_strap_with_no_chain_is_refused():
    with pytest.raises(irdrop.IrDropError, match="no chain"):
        irdrop_hand.chain_of(RESISTORS[2:3], POSITIONS, 1.0, -1, 11)


def test_widest_strap(tmp_path):
    mag = tmp_path / "grid.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect 0 0 60 4000\n"
                   "rect 1000 0 1400 1000\nrect 1000 1100 1400 4000\nrect 2000 0 2200 4000\n<< end >>\n")
    assert irdrop_hand.widest_strap(str(mag)) == (pytest.approx(6.0), pytest.approx(2.0), 0.0, 20.0)


def test_missing_figures_are_refused(tmp_path):
    (tmp_path / "irdrop.txt").write_text("factor 1.6\n")
    with pytest.raises(irdrop.IrDropError, match="gives no"):
        irdrop_hand.figures(str(tmp_path))


def test_missing_folder_stops_with_one_line(tmp_path, capsys):
    status = irdrop_hand.main([str(tmp_path / "missing"), str(tmp_path / "missing.mag")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert len(lines) == 1 and "does not exist" in lines[0]


def test_missing_patch_stops_with_one_line(tmp_path, capsys):
    status = irdrop_fault.main([str(tmp_path / "nokit.patch"), str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert lines == [f"irdrop-fault: {tmp_path / 'nokit.patch'} does not exist"]
