import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STAND_INS = ROOT / "tests" / "cases" / "stand_in"
STAND_IN = STAND_INS / "ibd_dand2_1_stand_in.spice"
ROWS = {row["name"]: row for row in
        tomllib.loads((ROOT / "signoff" / "ibdomino_keeper.toml").read_text())["spec"]}
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
VDD = 1.2
SHORT = "4n"  # the stand-in settles within 1 ns, so a short period does
NO_LEAK = "1e15"
TIMEOUT = 120  # s for one ngspice run


class DeckError(Exception):
    pass


def figures(deck, stand_in, folder, **params):
    """What a bench prints on a stand-in cell at 1.2 V, with .param values set after the deck's own."""
    title, *body = (BENCHES / deck).read_text().splitlines()
    end = body.index(".end")
    lines = [title, f".param vdd={VDD}", f".include {stand_in}", *body[:end],
             *[f".param {name}={value}" for name, value in params.items()], ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT)
    if run.returncode != 0:
        raise DeckError(f"{deck}: ngspice exit {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    _, found, measures = run.stdout.partition("Measurements for")
    if not found:
        raise DeckError(f"{deck}: ngspice printed no measures")
    printed = {}
    for line in measures.splitlines()[1:]:
        if line.startswith("Total"):
            break
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        try:
            printed[name] = float(value)
        except ValueError:
            raise DeckError(f"{deck}: {name} = {value}") from None
    return printed


def keeper(folder, rstack, rkeep, rab=NO_LEAK, rba=NO_LEAK):
    return figures("keeper.sp", STAND_IN, folder, period=SHORT, rstack=rstack, rkeep=rkeep, rab=rab, rba=rba)


def droop(rkeep, rleak):
    """Droop in percent of a node held by rkeep against rleak."""
    return 100 * rkeep / (rkeep + rleak)


# MARGIN
def test_margin_is_the_current_ratio(tmp_path):
    printed = keeper(tmp_path, rstack=10e3, rkeep=25e3)
    assert printed["keeper_ua"] == pytest.approx(VDD / 2 / 25e3 * 1e6, rel=1e-3)
    assert printed["stack_ua"] == pytest.approx(VDD / 2 / 10e3 * 1e6, rel=1e-3)
    assert printed["margin"] == pytest.approx(2.5, rel=1e-3)


def test_margin_just_below_the_limit(tmp_path):
    least = ROWS["dand2_keeper_margin"]["min"]
    printed = keeper(tmp_path, rstack=10e3, rkeep=10e3 * (least - 0.01))
    assert printed["margin"] < least


def test_threshold_of_a_centred_inverter(tmp_path):
    assert keeper(tmp_path, rstack=10e3, rkeep=25e3)["threshold_v"] == pytest.approx(VDD / 2, abs=0.005)


# DROOP
@pytest.mark.parametrize("rab, rba", [(475e3, 975e3), (975e3, 475e3)], ids=["a1b0_worse", "a0b1_worse"])
def test_droop_takes_the_worse_state(tmp_path, rab, rba):
    printed = keeper(tmp_path, rstack=10e3, rkeep=25e3, rab=rab, rba=rba)
    assert printed["droop_a1b0_pct"] == pytest.approx(droop(25e3, rab), abs=0.05)
    assert printed["droop_a0b1_pct"] == pytest.approx(droop(25e3, rba), abs=0.05)
    assert printed["droop_pct"] == max(printed["droop_a1b0_pct"], printed["droop_a0b1_pct"])


def test_droop_just_above_the_limit(tmp_path):
    most = ROWS["dand2_keeper_droop"]["max"]
    rleak = 25e3 * (100 / (most + 0.1) - 1)
    printed = keeper(tmp_path, rstack=10e3, rkeep=25e3, rab=rleak)
    assert most < printed["droop_pct"] < most + 0.2


def test_missing_dynamic_node_fails(tmp_path):
    with pytest.raises(DeckError, match="failed"):
        figures("keeper.sp", STAND_INS / "ibd_dand2_1_no_dyn.spice", tmp_path, period=SHORT)


# Y AFTER AN INPUT FALLS
def test_held_output_stays_high(tmp_path):
    printed = figures("dand2_hold_data.sp", STAND_IN, tmp_path, period=SHORT, rstack=10e3, rkeep=25e3,
                      rab=NO_LEAK, rba=NO_LEAK)
    assert printed["y_held_pct"] > 99


def test_recomputed_output_is_caught(tmp_path):
    printed = figures("dand2_hold_data.sp", STAND_INS / "ibd_dand2_1_recomputed.spice", tmp_path,
                      period=SHORT)
    assert printed["y_held_pct"] < 1
