import math
import tomllib
from pathlib import Path

import pytest

from ibdomino.characterise.runner import Corner, Run, execute
from test_dxor2_bench import run_deck
from test_keeper_benches import NO_LEAK, SHORT, VDD, droop

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dxor2_keeper.sp"
HOLD_DATA = ROOT / "benches" / "dxor2_hold_data.sp"
STAND_INS = ROOT / "tests" / "cases" / "stand_in"
STAND_IN = STAND_INS / "ibd_dxor2_1_stand_in.spice"
SCHEMATIC = ROOT / "schematic" / "ibd_dxor2_1.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "ibdomino_keeper.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
PATHS = ("y_a_bn", "y_an_b", "yn_a_b", "yn_an_bn")
STATES = ("y_a_b", "y_an_bn", "yn_a_bn", "yn_an_b")
HISTORIES = ("held", "own", "other", "charged")

# KNOBS OF THE STAND-IN
PLAIN = {"rkeep": 25e3, "rfoot": 10e3, "rload_y": NO_LEAK, "rload_y_n": NO_LEAK, "rleak_y": NO_LEAK,
         "rleak_y_n": NO_LEAK, "rheld": NO_LEAK, "rown": NO_LEAK, "rother": NO_LEAK, "rcharged": NO_LEAK}
PLAIN.update({f"rstack_{path}": 10e3 for path in PATHS})


def stand_in(folder, deck=BENCH, cell=STAND_IN, **knobs):
    """Exit code, log and printed figures of a bench on the stand-in at 1.2 V with a short period."""
    return run_deck(deck, cell, folder, period=SHORT, **{**PLAIN, **knobs})


def printed_by(folder, deck=BENCH, **knobs):
    code, text, printed = stand_in(folder, deck, **knobs)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    return printed, text


def worst_named(text, figure):
    lines = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith(f"{figure} worst case:")]
    assert len(lines) == 1, f"the deck named {len(lines)} worst cases of {figure}"
    return lines[0]


# MARGIN
def test_margin_is_the_current_ratio(tmp_path):
    printed, _ = printed_by(tmp_path)
    assert printed["keeper_y_ua"] == pytest.approx(VDD / 2 / 25e3 * 1e6, rel=1e-3)
    assert printed["keeper_y_n_ua"] == pytest.approx(VDD / 2 / 25e3 * 1e6, rel=1e-3)
    for path in PATHS:
        assert printed[f"margin_{path}"] == pytest.approx(2.5, rel=1e-3)
    assert printed["margin"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("weaker", ["y_an_b", "yn_a_b", "yn_an_bn"])
def test_margin_takes_the_weakest_path(tmp_path, weaker):
    """A weaker path after a less weak one and before one at the plain value, so both orders are seen."""
    stacks = {f"rstack_{path}": 10e3 for path in PATHS}
    stacks["rstack_y_a_bn"] = 11e3
    stacks[f"rstack_{weaker}"] = 12.5e3
    printed, text = printed_by(tmp_path, **stacks)
    for path in PATHS:
        assert printed[f"margin_{path}"] == pytest.approx(25e3 / stacks[f"rstack_{path}"], rel=1e-3)
    assert printed["margin"] == pytest.approx(2.0, rel=1e-3)
    assert worst_named(text, "margin") == weaker


def test_margin_just_below_the_limit(tmp_path):
    least = ROWS["dxor2_keeper_margin"]["min"]
    printed, _ = printed_by(tmp_path, rstack_yn_an_bn=10e3 / (least - 0.01) * least, rkeep=10e3 * least)
    assert least - 0.02 < printed["margin"] < least
    assert printed["margin_y_a_bn"] == pytest.approx(least, rel=1e-3)


# DROOP
@pytest.mark.parametrize("worst", HISTORIES)
def test_droop_takes_the_worst_history(tmp_path, worst):
    leaks = {"held": 1.5e6, "own": 2e6, "other": 3e6, "charged": 2.5e6} | {worst: 475e3}
    printed, text = printed_by(tmp_path, rheld=leaks["held"], rown=leaks["own"], rother=leaks["other"],
                               rcharged=leaks["charged"])
    for state in STATES:
        for history in HISTORIES:
            assert printed[f"droop_{state}_{history}_pct"] == pytest.approx(droop(25e3, leaks[history]), abs=0.05)
    assert printed["droop_pct"] == printed[f"droop_y_a_b_{worst}_pct"]
    assert worst_named(text, "droop") == f"y_a_b_{worst}"


@pytest.mark.parametrize("rleak_y, rleak_y_n, worst", [(475e3, 975e3, "y_a_b_held"), (975e3, 475e3, "yn_a_bn_held")],
                         ids=["dy_worse", "dy_n_worse"])
def test_droop_takes_the_worse_node(tmp_path, rleak_y, rleak_y_n, worst):
    printed, text = printed_by(tmp_path, rleak_y=rleak_y, rleak_y_n=rleak_y_n)
    for state in STATES:
        leak = rleak_y if state.startswith("y_") else rleak_y_n
        assert printed[f"droop_{state}_held_pct"] == pytest.approx(droop(25e3, leak), abs=0.05)
    assert printed["droop_pct"] == pytest.approx(droop(25e3, 475e3), abs=0.05)
    assert worst_named(text, "droop") == worst


def test_droop_just_above_the_limit(tmp_path):
    most = ROWS["dxor2_keeper_droop"]["max"]
    rleak = 25e3 * (100 / (most + 0.1) - 1)
    printed, _ = printed_by(tmp_path, rleak_y_n=rleak)
    assert most < printed["droop_pct"] < most + 0.2


# BROKEN INPUTS
@pytest.mark.parametrize("old, new, message", [
    ("Vkeep_y xkeep.dy half 0", "Vkeep_y xkeep.dy half 1", "keeper current of dy not measured"),
    ("Vforce_y_a_bn xy_a_bn.dy half 0", "Vgone_y_a_bn xy_a_bn.dy half 0", "margin of path y_a_bn not measured"),
    ("MIN v(x{$case}.dy_n)", "MIN v(x{$case}.dz)", "held node of yn_a_bn_held not measured"),
])
def test_garbled_deck_fails(tmp_path, old, new, message):
    text = BENCH.read_text()
    assert text.count(old) == 1
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text.replace(old, new))
    code, log, printed = stand_in(tmp_path, garbled)
    assert code != 0
    assert message in log
    assert "margin" not in printed and "droop_pct" not in printed


def test_missing_cell_fails(tmp_path):
    code, _, printed = stand_in(tmp_path, cell=STAND_INS / "ibd_dor2_1_stand_in.spice")
    assert code != 0
    assert not printed


# RAIL AFTER AN INPUT FALLS
def held_output_pct(rload):
    """The stand-in's high output in % of VDD, divided by rload against the 1k of its inverter."""
    return 100 * rload / (1e3 + rload)


def test_held_output_stays_high(tmp_path):
    printed, text = printed_by(tmp_path, HOLD_DATA)
    assert printed["y_held_pct"] > 99
    assert worst_named(text, "y_held") == "y_a_bn"


@pytest.mark.parametrize("rload_y, rload_y_n, worst", [(19e3, 24e3, "y_a_bn"), (24e3, 19e3, "yn_a_b")],
                         ids=["y_worse", "y_n_worse"])
def test_held_output_takes_the_worse_rail(tmp_path, rload_y, rload_y_n, worst):
    printed, text = printed_by(tmp_path, HOLD_DATA, rload_y=rload_y, rload_y_n=rload_y_n)
    for case in ("y_a_bn", "y_an_b", "yn_a_b", "yn_an_bn"):
        rload = rload_y if case.startswith("y_") else rload_y_n
        assert printed[f"y_held_{case}_pct"] == pytest.approx(held_output_pct(rload), abs=0.05)
    assert printed["y_held_pct"] == pytest.approx(held_output_pct(19e3), abs=0.05)
    assert worst_named(text, "y_held") == worst


def test_held_output_just_below_the_limit(tmp_path):
    least = ROWS["dxor2_hold_data"]["min"]
    rload = 1e3 * (least - 0.1) / (100 - least + 0.1)
    printed, _ = printed_by(tmp_path, HOLD_DATA, rload_y_n=rload)
    assert least - 0.2 < printed["y_held_pct"] < least


def test_recomputed_output_is_caught(tmp_path):
    printed, _ = printed_by(tmp_path, HOLD_DATA, cell=STAND_INS / "ibd_dxor2_1_recomputed.spice")
    assert printed["y_held_pct"] < 1


def test_garbled_hold_data_deck_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(HOLD_DATA.read_text().replace("MIN v(out_{$case})", "MIN v(in_{$case})"))
    code, log, printed = stand_in(tmp_path, garbled)
    assert code != 0
    assert "output of y_a_bn not measured" in log
    assert "y_held_pct" not in printed


# MARGIN BY A SECOND METHOD
def isolated(roles):
    """ibd_dxor2_1 with only the devices of the given roles, each a (type, gate) of the schematic."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and (fields[5].split("_")[-1], fields[2]) not in roles:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_margin_matches_separate_devices(tmp_path):
    """At sf, 1.08 V, -40 C the bench's margin of the path A, B_N on the schematic equals the current of the foot,
    B_N and A devices alone over that of the keeper PMOS of dy alone, each drawn from dy at VDD/2."""
    corner = Corner(**next(corner for corner in CONFIG["corner"] if corner["name"] == "sf_cold"))
    body = BENCH.read_text().split("\n", 1)[1].replace("\n.end\n", "\n") + f".param period={SHORT}\n"
    bench = execute(Run("bench", body, (SCHEMATIC,), ("margin_y_a_bn",), corner), tmp_path / "bench")

    (tmp_path / "stack.spice").write_text(isolated({("nmos", "CLK"), ("nmos", "B_N"), ("nmos", "A")}))
    (tmp_path / "keeper.spice").write_text(isolated({("pmos", "Y")}).replace("ibd_dxor2_1", "keeper_only"))
    separate = """
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VLOW low 0 0
XSTACK vdd low low vdd vdd low low vdd low ibd_dxor2_1
VSTACK xstack.dy half 0
XKEEPER low low low low vdd low low vdd low keeper_only
VKEEPER xkeeper.dy half 0
.tran 1p 20p
.meas tran stack_a FIND i(VSTACK) AT=10p
.meas tran keeper_a FIND i(VKEEPER) AT=10p
.meas tran ratio PARAM='-stack_a / keeper_a'
"""
    netlists = (tmp_path / "stack.spice", tmp_path / "keeper.spice")
    devices = execute(Run("separate", separate, netlists, ("stack_a", "keeper_a", "ratio"), corner),
                      tmp_path / "separate")
    assert devices["stack_a"] < 0 < devices["keeper_a"]
    assert bench["margin_y_a_bn"] == pytest.approx(devices["ratio"], rel=0.01)
