from pathlib import Path

import pytest

from test_dand2_bench import assert_within_offset, case_table, decisive_measure, figures, named_worst, run_standin

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "benches" / "dand2_chain.sp"

# SEARCH OF THE DECK
EIGHTH_PS = 500.0                    # T/8 with T = 4 ns
STEP_PS = 2 * EIGHTH_PS / 2**10      # ten halvings of T/4

WORST = "chain overlap"


def edges():
    return list(case_table(CHAIN.read_text()))


def run_chain(folder, hold_ps, deck_text=None, include=True, knobs=None):
    return run_standin(folder, hold_ps, deck_text, include, deck=CHAIN, knobs=knobs)


def assert_no_overlap(code, text, message):
    assert code != 0, f"the deck exited with 0:\n{text[-2000:]}"
    assert message in text, f"'{message}' is not in the log:\n{text[-2000:]}"
    printed = figures(text)
    assert "overlap_ps" not in printed, f"an overlap was printed: {printed}"
    assert named_worst(text, WORST) is None, "a worst edge was named"


# SEARCH ON STAND-IN CELLS
@pytest.mark.parametrize("hold_ps", [-150.0, 100.0])
def test_search_finds_the_standin_hold_at_each_edge(tmp_path, hold_ps):
    code, text = run_chain(tmp_path, hold_ps)
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    overlaps = {edge: printed[f"overlap_{edge}_ps"] for edge in edges()}
    for edge, found in overlaps.items():
        assert_within_offset(found, hold_ps, f"the chain overlap of the {edge} edge")
    assert printed["overlap_ps"] == max(overlaps.values()), (printed["overlap_ps"], overlaps)


@pytest.mark.parametrize("hold_ps", [-490.0, 470.0])
def test_hold_just_inside_each_end_is_found(tmp_path, hold_ps):
    code, text = run_chain(tmp_path, hold_ps)
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    for edge in edges():
        found = printed[f"overlap_{edge}_ps"]
        assert -EIGHTH_PS < found < EIGHTH_PS
        assert_within_offset(found, hold_ps, f"the chain overlap of the {edge} edge")


def test_range_whose_ends_both_pass_fails(tmp_path):
    code, text = run_chain(tmp_path, -540.0)
    assert_no_overlap(code, text, f"chain overlap of the {edges()[0]} edge not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(tmp_path):
    code, text = run_chain(tmp_path, 500.0)
    assert_no_overlap(code, text, f"chain overlap of the {edges()[0]} edge not bracketed: the high end fails")


def test_deck_without_its_decisive_measure_fails(tmp_path):
    name, _ = decisive_measure(CHAIN.read_text())
    lines = CHAIN.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith(f"meas tran {name} ")]
    assert len(lines) - len(kept) == 3, f"the deck should measure {name} at the high end, at the low end and per step"
    code, text = run_chain(tmp_path, -150.0, "".join(kept))
    assert_no_overlap(code, text, "undecided")


def test_garbled_decisive_measure_fails(tmp_path):
    deck = CHAIN.read_text()
    _, node = decisive_measure(deck)
    assert "nowhere" not in deck
    code, text = run_chain(tmp_path, -150.0, deck.replace(f"MAX v({node})", "MAX v(nowhere)"))
    assert_no_overlap(code, text, "undecided")


def test_missing_cells_fail(tmp_path):
    code, text = run_chain(tmp_path, -150.0, include=False)
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# WORST EDGE ON STAND-IN CELLS
# A late evaluation level costs hold time on the slow edge, and a late precharge level saves it there.
EDGE_KNOBS = [
    pytest.param({"standin_eval_level": 0.8}, "slow", id="late_evaluation"),
    pytest.param({"standin_prech_level": 0.2}, "sharp", id="late_precharge"),
]


@pytest.mark.parametrize("knobs, expected", EDGE_KNOBS)
def test_overlap_is_the_greatest_over_the_edges(tmp_path, knobs, expected):
    code, text = run_chain(tmp_path, -150.0, knobs=knobs)
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    overlaps = {edge: printed[f"overlap_{edge}_ps"] for edge in edges()}
    assert named_worst(text, WORST) == expected, f"the deck named {named_worst(text, WORST)}: {overlaps}"
    assert printed["overlap_ps"] == overlaps[expected], overlaps
    runner_up = max(value for edge, value in overlaps.items() if edge != expected)
    assert overlaps[expected] >= runner_up + 10 * STEP_PS, f"the stand-in did not single out {expected}: {overlaps}"
