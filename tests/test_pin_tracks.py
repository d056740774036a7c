import copy
import json
from pathlib import Path

import pytest

from ibdomino import pin_tracks
from ibdomino.pin_tracks import Landing, PinTrackError, check
from routing import routed_tree

ROOT = Path(__file__).resolve().parent.parent
CASE = json.loads((ROOT / "tests" / "cases" / "pin_tracks" / "two_inverters.json").read_text())
FAULT = ROOT / "tests" / "faults" / "block_metal2_tracks_on_site_edges.patch"
LANDING = pin_tracks.landing_from_tables(1000)


def design(**changes):
    case = copy.deepcopy(CASE)
    case.update(changes)
    return case


def inverter(case, name):
    return next(inst for inst in case["instances"] if inst["name"] == name)


def shift_pin(case, name, pin, dx):
    for shape in inverter(case, name)["pins"][pin]:
        shape[1] += dx
        shape[3] += dx


# LANDING RULE
def test_landing_comes_from_the_rule_table_and_template():
    assert LANDING == Landing(across=210, along=290, offset=240, pitch=480)


def test_case_passes_with_one_landing_per_pin_by_hand():
    # u_chain0 at x = 7.20: A lands on the first site centre (7.44), Y on the third (8.40)
    report = check(design(), LANDING)
    assert report.faults == []
    assert (report.instances, report.pins, report.landings) == (3, 4, 4)
    assert pin_tracks.pin_landings([7200, 0, 9120, 5040], inverter(CASE, "u_chain0")["pins"]["A"], LANDING) == [7440]
    assert pin_tracks.pin_landings([7200, 0, 9120, 5040], inverter(CASE, "u_chain0")["pins"]["Y"], LANDING) == [8400]


# TRACKS
def test_tracks_one_grid_step_off_fail():
    report = check(design(metal2_x_patterns=[[245, 50, 480]]), LANDING)
    assert len(report.faults) == 4
    assert all("-0.005 um from the Metal2 track" in fault for fault in report.faults)


def test_tracks_at_offset_zero_fail_every_landing():
    report = check(design(metal2_x_patterns=[[0, 50, 480]]), LANDING)
    assert len(report.faults) == 4
    assert "u_chain0/A: landing at x = 7.440 um, +0.240 um from the Metal2 track at 7.200 um" in report.faults


@pytest.mark.parametrize("origin, nearest", [(100, "7.300"), (380, "7.580")])
def test_nearest_track_is_named_from_either_side(origin, nearest):
    # tracks 0.14 um below or above the landing, the other neighbour 0.34 um away
    report = check(design(metal2_x_patterns=[[origin, 50, 480]]), LANDING)
    assert any(fault.startswith("u_chain0/A:") and fault.endswith(f"track at {nearest} um") for fault in report.faults)


def test_instance_off_the_site_grid_fails():
    case = design()
    inst = inverter(case, "u_chain1")
    inst["bbox"][0] += 5
    inst["bbox"][2] += 5
    shift_pin(case, "u_chain1", "A", 5)
    shift_pin(case, "u_chain1", "Y", 5)
    report = check(case, LANDING)
    assert [fault.split(":")[0] for fault in report.faults] == ["u_chain1/A", "u_chain1/Y"]


# PIN SHAPES
def test_landing_exactly_as_wide_as_the_via_needs():
    shapes = [["Metal1", 1095, 0, 1305, 290]]
    assert pin_tracks.pin_landings([0, 0, 1920, 5040], shapes, LANDING) == [1200]


@pytest.mark.parametrize("shape", [
    ["Metal1", 1100, 0, 1305, 290],   # 5 nm short on the left
    ["Metal1", 1095, 0, 1300, 290],   # 5 nm short on the right
    ["Metal1", 1095, 0, 1305, 285],   # 5 nm short of the endcaps
    ["Metal2", 1095, 0, 1305, 290],   # not on Metal1
])
def test_landing_one_step_short_is_no_landing(shape):
    assert pin_tracks.pin_landings([0, 0, 1920, 5040], [shape], LANDING) == []


def test_landing_turned_across_the_pin():
    shapes = [["Metal1", 1055, 0, 1345, 210]]
    assert pin_tracks.pin_landings([0, 0, 1920, 5040], shapes, LANDING) == [1200]


def test_pin_without_landing_fails():
    case = design()
    inverter(case, "u_chain0")["pins"]["A"] = [["Metal1", 7290, 12630, 7480, 12990]]
    report = check(case, LANDING)
    assert report.faults == ["u_chain0/A: no Via1 landing on a site centre"]


def test_unplaced_instance_fails():
    case = design()
    inverter(case, "u_chain1")["placed"] = False
    assert check(case, LANDING).faults == ["u_chain1: not placed"]


# INPUTS THAT CANNOT BE CHECKED
@pytest.mark.parametrize("changes", [
    {"metal2_x_patterns": []},
    {"metal2_x_patterns": [[240, 0, 480]]},
    {"metal2_x_patterns": [[240, 50]]},
    {"metal2_x_patterns": [["240", 50, 480]]},
    {"instances": []},
    {"instances": [{"name": "u_chain0", "bbox": [0, 0, 1, 1]}]},
    {"instances": [{"name": "u_chain0", "placed": True, "bbox": [0, 0, 1, 1], "pins": {"A": [["Metal1", "x"]]}}]},
])
def test_garbled_design_fails(changes):
    with pytest.raises(PinTrackError):
        check(design(**changes), LANDING)


@pytest.mark.parametrize("dbu", [None, 0, -1000, "1000", 1000.0])
def test_garbled_database_units_fail(dbu):
    with pytest.raises(PinTrackError, match="database units"):
        pin_tracks.database_units(design(dbu=dbu))
    assert pin_tracks.database_units(design()) == 1000


def test_design_without_a_key_fails():
    case = design()
    del case["metal2_x_patterns"]
    with pytest.raises(PinTrackError):
        check(case, LANDING)


def test_design_without_signal_pins_fails():
    case = design()
    case["instances"] = [inst for inst in case["instances"] if not inst["pins"]]
    with pytest.raises(PinTrackError, match="no instance has a signal pin"):
        check(case, LANDING)


def test_missing_odb_fails(tmp_path):
    assert pin_tracks.main([str(tmp_path / "ibd_block.odb")]) == 1
    with pytest.raises(PinTrackError, match="missing"):
        pin_tracks.read_odb(tmp_path / "ibd_block.odb")


def test_garbled_odb_fails(tmp_path):
    odb = tmp_path / "ibd_block.odb"
    odb.write_text("not a database\n")
    with pytest.raises(PinTrackError, match="failed"):
        pin_tracks.read_odb(odb)


# ROUTED BLOCK
def test_routed_block_passes_with_a_landing_for_each_pin(routed, capsys):
    assert pin_tracks.main([str(routed / "build" / "block" / "ibd_block.odb")]) == 0
    # fourteen inverters of two signal pins, each with one landing; the A, B and CLK pads of the five AND2s and
    # the OR2 with one landing each, and the output bar of each, 1.95 um long, over the tracks at 2.16, 2.64,
    # 3.12 and 3.60 um; the seven pins of the XOR2 with one landing each; four DFF2s of five pins with one
    # landing each
    assert "PASS 100 landings of 82 pins" in capsys.readouterr().out


def test_planted_tracks_on_site_edges_fail(tmp_path, capsys):
    tree = routed_tree(tmp_path, FAULT)
    assert pin_tracks.main([str(tree / "build" / "block" / "ibd_block.odb")]) == 1
    out = capsys.readouterr().out
    assert out.count("+0.240 um from the Metal2 track") + out.count("-0.240 um from the Metal2 track") == 100
    assert "FAIL 100 landings of 82 pins" in out
