from pathlib import Path

import pytest

import standin
from test_dand2_bench import (assert_within_offset, case_table, decisive_measure, figures, garbled_decisive_measure,
                              named_worst, without_decisive_measure)

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "benches" / "dand2_chain.sp"

# SEARCH OF THE DECK
EIGHTH_PS = 500.0                    # T/8 with T = 4 ns
STEP_PS = 2 * EIGHTH_PS / 2**10      # ten halvings of T/4

WORST = "chain overlap"


def edges():
    return list(case_table(CHAIN.read_text()))


def assert_no_overlap(code, text, message):
    assert code != 0, f"the deck exited with 0:\n{text[-2000:]}"
    assert message in text, f"'{message}' is not in the log:\n{text[-2000:]}"
    printed = figures(text)
    assert "overlap_ps" not in printed, f"an overlap was printed: {printed}"
    assert named_worst(text, WORST) is None, "a worst edge was named"


# SEARCH ON STAND-IN CELLS
# A late evaluation level costs hold time on the slow edge, and a late precharge level saves it there.
EDGE_KNOBS = {
    "late_evaluation": ({"standin_eval_level": 0.8}, "slow"),
    "late_precharge": ({"standin_prech_level": 0.2}, "sharp"),
}


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Every stand-in run of this module, run at once: {name: (exit code, log)}."""
    deck = CHAIN.read_text()
    jobs = {f"search_{hold_ps}": standin.Job(hold_ps, deck=CHAIN) for hold_ps in (-150.0, 100.0, -490.0, 470.0, -540.0, 500.0)}
    jobs["no_measure"] = standin.Job(-150.0, without_decisive_measure(deck)[0], deck=CHAIN)
    jobs["garbled"] = standin.Job(-150.0, garbled_decisive_measure(deck), deck=CHAIN)
    jobs["no_cells"] = standin.Job(-150.0, include=False, deck=CHAIN)
    jobs.update({name: standin.Job(-150.0, deck=CHAIN, knobs=knobs) for name, (knobs, _) in EDGE_KNOBS.items()})
    return standin.run_all(tmp_path_factory.mktemp("chain_standin"), jobs)


@pytest.mark.parametrize("hold_ps", [-150.0, 100.0])
def test_search_finds_the_standin_hold_at_each_edge(logs, hold_ps):
    code, text = logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    overlaps = {edge: printed[f"overlap_{edge}_ps"] for edge in edges()}
    for edge, found in overlaps.items():
        assert_within_offset(found, hold_ps, f"the chain overlap of the {edge} edge")
    assert printed["overlap_ps"] == max(overlaps.values()), (printed["overlap_ps"], overlaps)


@pytest.mark.parametrize("hold_ps", [-490.0, 470.0])
def test_hold_just_inside_each_end_is_found(logs, hold_ps):
    code, text = logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    for edge in edges():
        found = printed[f"overlap_{edge}_ps"]
        assert -EIGHTH_PS < found < EIGHTH_PS
        assert_within_offset(found, hold_ps, f"the chain overlap of the {edge} edge")


def test_range_whose_ends_both_pass_fails(logs):
    code, text = logs["search_-540.0"]
    assert_no_overlap(code, text, f"chain overlap of the {edges()[0]} edge not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(logs):
    code, text = logs["search_500.0"]
    assert_no_overlap(code, text, f"chain overlap of the {edges()[0]} edge not bracketed: the high end fails")


def test_deck_without_its_decisive_measure_fails(logs):
    _, removed = without_decisive_measure(CHAIN.read_text())
    assert removed == 3, "the deck should measure the bisection's peak at the high end, at the low end and per step"
    code, text = logs["no_measure"]
    assert_no_overlap(code, text, "undecided")


def test_garbled_decisive_measure_fails(logs):
    assert "nowhere" not in CHAIN.read_text()
    code, text = logs["garbled"]
    assert_no_overlap(code, text, "undecided")


def test_missing_cells_fail(logs):
    code, text = logs["no_cells"]
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# WORST EDGE ON STAND-IN CELLS
@pytest.mark.parametrize("knobs_name", list(EDGE_KNOBS))
def test_overlap_is_the_greatest_over_the_edges(logs, knobs_name):
    _, expected = EDGE_KNOBS[knobs_name]
    code, text = logs[knobs_name]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    overlaps = {edge: printed[f"overlap_{edge}_ps"] for edge in edges()}
    assert named_worst(text, WORST) == expected, f"the deck named {named_worst(text, WORST)}: {overlaps}"
    assert printed["overlap_ps"] == overlaps[expected], overlaps
    runner_up = max(value for edge, value in overlaps.items() if edge != expected)
    assert overlaps[expected] >= runner_up + 10 * STEP_PS, f"the stand-in did not single out {expected}: {overlaps}"
