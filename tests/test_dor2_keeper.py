import tomllib
from pathlib import Path

import pytest

from ibdomino.characterise.runner import Corner, Run, execute
from test_keeper_benches import NO_LEAK, SHORT, VDD, DeckError, droop, figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dor2_keeper.sp"
STAND_INS = ROOT / "tests" / "cases" / "stand_in"
STAND_IN = STAND_INS / "ibd_dor2_1_stand_in.spice"
SCHEMATIC = ROOT / "schematic" / "ibd_dor2_1.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "ibdomino_keeper.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
HISTORIES = ("held", "evaluated", "charged")


def keeper(folder, rstacka=10e3, rstackb=10e3, rkeep=25e3, rleaka=NO_LEAK, rleakb=NO_LEAK, rheld=NO_LEAK,
           revaluated=NO_LEAK, rcharged=NO_LEAK, stand_in=STAND_IN, deck=BENCH):
    return figures(deck, stand_in, folder, period=SHORT, rstacka=rstacka, rstackb=rstackb, rkeep=rkeep,
                   rleaka=rleaka, rleakb=rleakb, rheld=rheld, revaluated=revaluated, rcharged=rcharged)


# MARGIN
def test_margin_is_the_current_ratio(tmp_path):
    printed = keeper(tmp_path)
    assert printed["keeper_ua"] == pytest.approx(VDD / 2 / 25e3 * 1e6, rel=1e-3)
    assert printed["stack_a1b0_ua"] == pytest.approx(VDD / 2 / 10e3 * 1e6, rel=1e-3)
    assert printed["stack_a0b1_ua"] == pytest.approx(VDD / 2 / 10e3 * 1e6, rel=1e-3)
    assert printed["margin"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("rstacka, rstackb", [(10e3, 12.5e3), (12.5e3, 10e3)], ids=["b_weaker", "a_weaker"])
def test_margin_takes_the_weaker_branch(tmp_path, rstacka, rstackb):
    printed = keeper(tmp_path, rstacka=rstacka, rstackb=rstackb)
    assert printed["margin_a1b0"] == pytest.approx(25e3 / rstacka, rel=1e-3)
    assert printed["margin_a0b1"] == pytest.approx(25e3 / rstackb, rel=1e-3)
    assert printed["margin"] == pytest.approx(2.0, rel=1e-3)


def test_margin_just_below_the_limit(tmp_path):
    least = ROWS["dor2_keeper_margin"]["min"]
    printed = keeper(tmp_path, rstackb=10e3 / (least - 0.01) * least, rkeep=10e3 * least)
    assert least - 0.02 < printed["margin"] < least
    assert printed["margin_a1b0"] == pytest.approx(least, rel=1e-3)


# DROOP
def test_both_branches_leak_in_the_held_cycle(tmp_path):
    printed = keeper(tmp_path, rleaka=950e3, rleakb=950e3)
    for history in HISTORIES:
        assert printed[f"droop_{history}_pct"] == pytest.approx(droop(25e3, 475e3), abs=0.05)


@pytest.mark.parametrize("worst", HISTORIES)
def test_droop_takes_the_worst_history(tmp_path, worst):
    leaks = {"held": 1.5e6, "evaluated": 2e6, "charged": 3e6} | {worst: 475e3}
    printed = keeper(tmp_path, rheld=leaks["held"], revaluated=leaks["evaluated"], rcharged=leaks["charged"])
    for history in HISTORIES:
        assert printed[f"droop_{history}_pct"] == pytest.approx(droop(25e3, leaks[history]), abs=0.05)
    assert printed["droop_pct"] == printed[f"droop_{worst}_pct"]


def test_droop_just_above_the_limit(tmp_path):
    most = ROWS["dor2_keeper_droop"]["max"]
    rleak = 2 * 25e3 * (100 / (most + 0.1) - 1)
    printed = keeper(tmp_path, rleaka=rleak, rleakb=rleak)
    assert most < printed["droop_pct"] < most + 0.2


# BROKEN INPUTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="ngspice exit"):
        keeper(tmp_path, stand_in=STAND_INS / "ibd_dand2_1_stand_in.spice")


def test_garbled_deck_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(BENCH.read_text().replace("VKEEP xkeep.dyn half 0", "VKEEP xkeep.dyn"))
    with pytest.raises(DeckError, match="ngspice exit"):
        keeper(tmp_path, deck=garbled)


# Y AFTER AN INPUT FALLS
def test_held_output_stays_high(tmp_path):
    printed = figures("dor2_hold_data.sp", STAND_IN, tmp_path, period=SHORT, rstacka=10e3, rstackb=10e3, rkeep=25e3,
                      rleaka=NO_LEAK, rleakb=NO_LEAK, rheld=NO_LEAK, revaluated=NO_LEAK, rcharged=NO_LEAK)
    assert printed["y_held_pct"] > 99


def test_recomputed_output_is_caught(tmp_path):
    printed = figures("dor2_hold_data.sp", STAND_INS / "ibd_dor2_1_recomputed.spice", tmp_path, period=SHORT)
    assert printed["y_held_pct"] < 1


# MARGIN BY A SECOND METHOD
def isolated(roles):
    """ibd_dor2_1 with only the devices of the given roles, each a (type, gate) of the schematic."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            if (fields[5].split("_")[-1], fields[2]) not in roles:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_margin_matches_separate_devices(tmp_path):
    """At sf, 1.08 V, -40 C the bench's margin of the A branch equals the current of the foot and A devices alone
    over that of the keeper PMOS alone, each drawn from dyn at VDD/2."""
    corner = Corner(**next(corner for corner in CONFIG["corner"] if corner["name"] == "sf_cold"))
    body = BENCH.read_text().split("\n", 1)[1].replace("\n.end\n", "\n") + f".param period={SHORT}\n"
    bench = execute(Run("bench", body, (SCHEMATIC,), ("margin_a1b0",), corner), tmp_path / "bench")

    (tmp_path / "stack.spice").write_text(isolated({("nmos", "CLK"), ("nmos", "A")}))
    (tmp_path / "keeper.spice").write_text(isolated({("pmos", "Y")}).replace("ibd_dor2_1", "keeper_only"))
    separate = """
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VLOW low 0 0
XSTACK vdd low vdd low vdd low ibd_dor2_1
VSTACK xstack.dyn half 0
XKEEPER low low vdd low vdd low keeper_only
VKEEPER xkeeper.dyn half 0
.tran 1p 20p
.meas tran stack_a FIND i(VSTACK) AT=10p
.meas tran keeper_a FIND i(VKEEPER) AT=10p
.meas tran ratio PARAM='-stack_a / keeper_a'
"""
    netlists = (tmp_path / "stack.spice", tmp_path / "keeper.spice")
    devices = execute(Run("separate", separate, netlists, ("stack_a", "keeper_a", "ratio"), corner),
                      tmp_path / "separate")
    assert devices["stack_a"] < 0 < devices["keeper_a"]
    assert bench["margin_a1b0"] == pytest.approx(devices["ratio"], rel=0.01)
