import os
import re
import subprocess
from pathlib import Path

import pytest

from expected import DAND2
from ibdomino import hand
from ibdomino.characterise import runner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dand2.sp"
CONFIG = "signoff/ibdomino.toml"
CASES = ROOT / "tests" / "cases" / "dand2"
STANDIN = CASES / "standin.spice"
# The sweep reads the netlists that make library extracts, and signoff sim extracts its own.
EXTRACTED = [ROOT / "build" / "extracted" / "ibd_dand2_1.spice", ROOT / "build" / "extracted" / "ibd_inv_4.spice"]

# SEARCH OF THE DECK
QUARTER_PS = 500.0                   # T/4 with T = 2 ns
STEP_PS = 2 * QUARTER_PS / 2**10     # ten halvings of T/2

# The stand-in's output RC puts its t_hold 15 to 20 ps above standin_hold.
STANDIN_OFFSET_PS = 25.0

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SUMMARY = re.compile(r"(\w+)=([^,\s]+)")


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def run_standin(folder, hold_ps, deck_text=None, include=True):
    """Runs the deck on the stand-in cells; returns the exit code and the log."""
    body = (deck_text or DECK.read_text()).split("\n", 1)[1]
    head = ["* dand2 bench on stand-in cells", ".param vdd=1.2", f".param standin_hold={hold_ps}p"]
    if include:
        head.append(f".include {STANDIN}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def assert_no_hold(code, text, message):
    assert code != 0, f"the deck exited with 0:\n{text[-2000:]}"
    assert message in text, f"'{message}' is not in the log:\n{text[-2000:]}"
    printed = figures(text)
    assert "t_hold_ps" not in printed and "t_hold_fo4" not in printed, f"a t_hold was printed: {printed}"


# SEARCH ON STAND-IN CELLS
@pytest.mark.parametrize("hold_ps", [-150.0, 100.0])
def test_search_finds_the_standin_hold(tmp_path, hold_ps):
    code, text = run_standin(tmp_path, hold_ps)
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert hold_ps <= printed["t_hold_ps"] <= hold_ps + STANDIN_OFFSET_PS, printed
    assert printed["t_hold_fo4"] == pytest.approx(printed["t_hold_ps"] / printed["fo4_ps"], rel=1e-5)


@pytest.mark.parametrize("hold_ps", [-490.0, 470.0])
def test_hold_just_inside_each_end_is_found(tmp_path, hold_ps):
    code, text = run_standin(tmp_path, hold_ps)
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert -QUARTER_PS < printed["t_hold_ps"] < QUARTER_PS
    assert hold_ps <= printed["t_hold_ps"] <= hold_ps + STANDIN_OFFSET_PS, printed


def test_range_whose_ends_both_pass_fails(tmp_path):
    code, text = run_standin(tmp_path, -540.0)
    assert_no_hold(code, text, "not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(tmp_path):
    code, text = run_standin(tmp_path, 500.0)
    assert_no_hold(code, text, "not bracketed: the high end fails")


def test_deck_without_its_decisive_measure_fails(tmp_path):
    lines = DECK.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith("meas tran y2_max")]
    assert len(lines) - len(kept) == 3, "the deck should measure y2_max in the reference run, at the low end and per step"
    code, text = run_standin(tmp_path, -150.0, "".join(kept))
    assert_no_hold(code, text, "undecided")


def test_garbled_decisive_measure_fails(tmp_path):
    deck = DECK.read_text()
    assert "MAX v(y2)" in deck
    code, text = run_standin(tmp_path, -150.0, deck.replace("MAX v(y2)", "MAX v(y9)"))
    assert_no_hold(code, text, "undecided")


def test_unmeasured_fo4_chain_fails(tmp_path):
    deck = DECK.read_text()
    assert deck.count("TARG v(f3)") == 2
    code, text = run_standin(tmp_path, -150.0, deck.replace("TARG v(f3)", "TARG v(f9)"))
    assert code != 0
    assert "FO4 chain not measured" in text
    assert not figures(text), f"figures were printed without an FO4: {figures(text)}"


def test_missing_cells_fail(tmp_path):
    code, text = run_standin(tmp_path, -150.0, include=False)
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# REAL CELLS AT TT
def simulate(bench):
    """Figures that 'signoff sim' prints for one bench at tt; signoff exits 1 when a row is missed."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    line = next((line for line in text.splitlines() if line.startswith(f"{bench} tt:")), None)
    assert line is not None, f"signoff sim printed no figures for {bench}:\n{text[-2000:]}"
    found = {}
    for name, value in SUMMARY.findall(line.split(":", 1)[1]):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    assert found, f"signoff sim gave no figure for {bench} (are the netlists extracted?):\n{text[-2000:]}"
    return found


@pytest.fixture(scope="module")
def dand2_tt():
    return simulate("dand2")


def test_fo4_agrees_with_the_fo4_bench(dand2_tt):
    fo4 = simulate("fo4")
    assert dand2_tt["fo4_ps"] == pytest.approx(fo4["fo4_ps"], rel=0.01), (dand2_tt["fo4_ps"], fo4["fo4_ps"])


def sweep_body(overlaps_ps):
    """The deck's circuit with the bisection's own probe lines run at fixed overlaps."""
    circuit, control = DECK.read_text().split("\n", 1)[1].split(".control", 1)
    bisection = control.split("* BISECTION", 1)[1]
    tran = next(line.strip() for line in bisection.splitlines() if line.strip().startswith("tran "))
    measure = next(line.strip() for line in bisection.splitlines() if line.strip().startswith("meas tran y2_max"))
    lines = [".control", 'echo "high_level = $&high_level"']
    for index, overlap in enumerate(overlaps_ps):
        lines += [f"alterparam overlap = {overlap * 1e-12:.6e}", "reset", tran, measure,
                  f'echo "peak_{index} = $&y2_max"', "destroy all"]
    return circuit + "\n".join(lines + ["quit 0", ".endc"]) + "\n"


def test_hold_decision_changes_within_one_step_of_the_search(dand2_tt, tmp_path):
    t_hold_ps = dand2_tt["t_hold_ps"]
    offsets = [-10, -1, 1, 10]
    overlaps = [t_hold_ps + offset * STEP_PS for offset in offsets]
    corner, _ = runner.corners()["tt"]
    names = ["high_level"] + [f"peak_{index}" for index in range(len(overlaps))]
    run = runner.Run("dand2_sweep", sweep_body(overlaps), tuple(EXTRACTED), tuple(names), corner)
    values = runner.execute(run, tmp_path / "sweep")
    passes = [values[f"peak_{index}"] >= values["high_level"] for index in range(len(overlaps))]
    table = ", ".join(f"{overlap:.2f} ps: {values[f'peak_{index}']:.3f} V" for index, overlap in enumerate(overlaps))
    assert passes == [False, False, True, True], f"t_hold {t_hold_ps} ps, y2 peaks {table}"


# T_PRECH BESIDE THE HAND ESTIMATE
# Set as in test_hand.py: a factor of two either way fails.
LEAST_RATIO = 0.7
GREATEST_RATIO = 1.4
LOW_LEVEL_V = 0.33


def test_t_prech_is_near_the_hand_estimate(dand2_tt):
    estimate = hand.precharge_ps(DAND2, LOW_LEVEL_V)
    ratio = dand2_tt["t_prech_ps"] / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"t_prech is {dand2_tt['t_prech_ps']} ps at tt, {ratio:.2f} of the estimate {estimate:.1f} ps")
