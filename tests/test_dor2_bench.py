import re

import pytest

import standin
from expected import DOR2
from ibdomino import hand
from test_dand2_bench import (GREATEST_RATIO, LEAST_RATIO, assert_decision_changes_within_one_step, assert_no_hold,
                              case_table, simulate)

# The stand-in cases that the AND2 bench also runs are in test_dand2_bench.py, which runs them on both benches.
DECK = standin.DOR2

# CASES OF THE DECK
SHARP_S = 20e-12
SLOW_S = 100e-12


def with_driven_b_high(deck):
    """The deck with B of every driven gate tied high, so that they evaluate whatever y1 does."""
    return re.sub(r"^(X[23]\w* y[12]) vss ", r"\1 vdd ", deck, flags=re.M)


def test_cases_cover_both_histories_at_both_edges():
    deck = DECK.read_text()
    cases = case_table(deck)
    settings = sorted((values["slew"], values["early"]) for values in cases.values())
    assert settings == [(SHARP_S, 0), (SHARP_S, 1), (SLOW_S, 0), (SLOW_S, 1)], cases
    first = re.search(r"^X1 (\S+) (\S+) clk1 y1 ", deck, re.M)
    assert first and first[1] == first[2], "A and B of X1 should share one input history"


def test_deck_is_the_and2_deck_with_or2_cells():
    """Apart from comments, the OR2 deck is the AND2's with the cell renamed and the driven gates' B tied low,
    so that a fix to the measurement of one deck cannot miss the other."""
    def lines(deck):
        return [line for line in deck.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]

    expected = []
    for line in lines(standin.DAND2):
        line = line.replace("ibd_dand2_1", "ibd_dor2_1")
        expected.append(re.sub(r"^(X[23]\w* y[12]) vdd ", r"\1 vss ", line))
    assert lines(DECK) == expected


def test_driven_gates_with_b_high_fail(tmp_path):
    deck = DECK.read_text()
    assert with_driven_b_high(deck).count(" vdd clk2 ") == 8
    first = next(iter(case_table(deck)))
    job = standin.Job(-150.0, with_driven_b_high(deck), deck=DECK, standin=standin.DOR2_STANDIN)
    code, text = standin.run(tmp_path, job)
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the low end passes")


# T_PRECH BESIDE THE HAND ESTIMATE
# The estimate holds A and B high and has no clock edge, which is the case held_sharp. It needs the bench
# dor2 in signoff/ibdomino.toml and a drawn ibd_dor2_1 to extract.
LOW_LEVEL_V = float(re.search(r"^\.param low_level = (\S+)", DECK.read_text(), re.M)[1])


@pytest.fixture(scope="module")
def dor2_tt():
    return simulate("dor2")


def test_t_prech_is_near_the_hand_estimate(dor2_tt):
    estimate = hand.precharge_ps(DOR2, LOW_LEVEL_V)
    measured = dor2_tt.figures["t_prech_held_sharp_ps"]
    ratio = measured / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"t_prech of case held_sharp is {measured} ps at tt, {ratio:.2f} of the estimate {estimate:.1f} ps")


def test_hold_decision_changes_within_one_step_of_the_search(dor2_tt, tmp_path):
    assert_decision_changes_within_one_step(dor2_tt, DECK, "ibd_dor2_1", tmp_path / "sweep")
