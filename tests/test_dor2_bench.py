import re

import pytest

import standin
from expected import DOR2
from ibdomino import hand
from test_dand2_bench import (CASE_KNOBS, GREATEST_RATIO, LEAST_RATIO, QUARTER_PS, assert_greatest_named,
                              assert_no_hold, assert_within_offset, case_table, decisive_measure, figures,
                              garbled_decisive_measure, simulate, without_decisive_measure)

DECK = standin.DOR2

# CASES OF THE DECK
SHARP_S = 20e-12
SLOW_S = 100e-12


def job(hold_ps, deck_text=None, **options):
    return standin.Job(hold_ps, deck_text, deck=DECK, standin=standin.DOR2_STANDIN, **options)


def with_driven_b_high(deck):
    """The deck with B of every driven gate tied high, so that they evaluate whatever y1 does."""
    return re.sub(r"^(X[23]\w* y[12]) vss ", r"\1 vdd ", deck, flags=re.M)


# SEARCH ON STAND-IN CELLS
# The OR2 stand-in's t_hold came out 6.4 to 12.4 ps above standin_hold in every case, for holds from
# -490 ps to 470 ps, within the offsets of the AND2 tests.
#
# X1's inputs move together, so the stand-in's stack delay acts on the held and the early history as it does
# on the AND2's, and the knobs of the AND2 tests single out the same cases.
@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Every stand-in run of this module, run at once: {name: (exit code, log)}."""
    deck = DECK.read_text()
    jobs = {f"search_{hold_ps}": job(hold_ps) for hold_ps in (-150.0, 100.0, -490.0, 470.0, -540.0, 500.0)}
    jobs["no_measure"] = job(-150.0, without_decisive_measure(deck)[0])
    jobs["garbled"] = job(-150.0, garbled_decisive_measure(deck))
    jobs["no_fo4"] = job(-150.0, deck.replace("TARG v(f3)", "TARG v(f9)"))
    jobs["no_cells"] = job(-150.0, include=False)
    jobs["driven_b_high"] = job(-150.0, with_driven_b_high(deck))
    jobs.update({name: job(-150.0, knobs=knobs) for name, (knobs, _, _) in CASE_KNOBS.items()})
    return standin.run_all(tmp_path_factory.mktemp("dor2_standin"), jobs)


def test_cases_cover_both_histories_at_both_edges():
    deck = DECK.read_text()
    cases = case_table(deck)
    settings = sorted((values["slew"], values["early"]) for values in cases.values())
    assert settings == [(SHARP_S, 0), (SHARP_S, 1), (SLOW_S, 0), (SLOW_S, 1)], cases
    first = re.search(r"^X1 (\S+) (\S+) clk1 y1 ", deck, re.M)
    assert first and first[1] == first[2], "A and B of X1 should share one input history"


@pytest.mark.parametrize("hold_ps", [-150.0, 100.0])
def test_search_finds_the_standin_hold_in_every_case(logs, hold_ps):
    code, text = logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    holds = {name: printed[f"t_hold_{name}_ps"] for name in case_table(DECK.read_text())}
    for name, found in holds.items():
        assert_within_offset(found, hold_ps, f"t_hold of case {name}")
    assert printed["t_hold_ps"] == max(holds.values()), (printed["t_hold_ps"], holds)
    assert printed["t_hold_fo4"] == pytest.approx(printed["t_hold_ps"] / printed["fo4_ps"], rel=1e-5)


@pytest.mark.parametrize("hold_ps", [-490.0, 470.0])
def test_hold_just_inside_each_end_is_found(logs, hold_ps):
    code, text = logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    for name in case_table(DECK.read_text()):
        found = printed[f"t_hold_{name}_ps"]
        assert -QUARTER_PS < found < QUARTER_PS
        assert_within_offset(found, hold_ps, f"t_hold of case {name}")


def test_range_whose_ends_both_pass_fails(logs):
    first = next(iter(case_table(DECK.read_text())))
    code, text = logs["search_-540.0"]
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(logs):
    first = next(iter(case_table(DECK.read_text())))
    code, text = logs["search_500.0"]
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the high end fails")


def test_driven_gates_with_b_high_fail(logs):
    deck = DECK.read_text()
    assert with_driven_b_high(deck).count(" vdd clk2 ") == 8
    first = next(iter(case_table(deck)))
    code, text = logs["driven_b_high"]
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the low end passes")


def test_deck_without_its_decisive_measure_fails(logs):
    _, removed = without_decisive_measure(DECK.read_text())
    assert removed == 3, ("the deck should measure the bisection's peak in the reference run, at the low end and "
                          "per step")
    code, text = logs["no_measure"]
    assert_no_hold(code, text, "undecided")


def test_garbled_decisive_measure_fails(logs):
    deck = DECK.read_text()
    assert decisive_measure(deck)[1] == "y2"
    assert "nowhere" not in deck
    code, text = logs["garbled"]
    assert_no_hold(code, text, "undecided")


def test_unmeasured_fo4_chain_fails(logs):
    assert DECK.read_text().count("TARG v(f3)") == 2
    code, text = logs["no_fo4"]
    assert code != 0
    assert "FO4 chain not measured" in text
    assert not figures(text), f"figures were printed without an FO4: {figures(text)}"


def test_missing_cells_fail(logs):
    code, text = logs["no_cells"]
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# WORST CASE ON STAND-IN CELLS
@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_hold_is_the_greatest_over_the_cases(logs, knobs_name):
    code, text = logs[knobs_name]
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert_greatest_named(figures(text), text, "t_hold", CASE_KNOBS[knobs_name][1], deck=DECK)


@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_prech_is_the_greatest_over_the_cases(logs, knobs_name):
    code, text = logs[knobs_name]
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert_greatest_named(figures(text), text, "t_prech", CASE_KNOBS[knobs_name][2], deck=DECK)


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
