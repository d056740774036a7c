import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from ibdomino import skew
from ibdomino.skew import Budget, Waveform

ROOT = Path(__file__).resolve().parent.parent
STEP = Fraction("0.01")

# ADDER WAVEFORM (section IX)
ADDER_PHASES, ADDER_TP, ADDER_TE = 4, Fraction("5.2"), Fraction("6.7")
ADDER_PERIOD = Fraction("11.9")
ADDER_PRECH, ADDER_LOCAL = Fraction("4.2"), Fraction(1)
ADDER_TOTAL = Fraction("3.725")  # 3/4 x 11.9 - 0 - 4.2 - 1

# FIG. 7 AND FIG. 10 (T = 16, t_prech = 4, t_hold = 0)
PERIOD, PRECH = 16, 4
FIG7_OURS = {2: Fraction(2), 3: Fraction(10, 3), 4: Fraction(4), 6: Fraction(14, 3), 8: Fraction(5)}
FIG7_PRINTED = {2: (2, 6), 3: (3.33, 7.33), 4: (4, 8), 6: (4.66, 8.66), 8: (5, 9)}
PRINTED_DIGIT = 0.01  # the paper prints 4.66 for 14/3, so one unit in its last place
FIG10_OURS = {2: Fraction(1), 3: Fraction(11, 3), 4: Fraction(5), 6: Fraction(19, 3), 8: Fraction(7)}

# Made up for the generator checks, negative as the paper expects
GENERATOR_HOLD = Fraction("-0.35")


def adder(t_p=ADDER_TP, t_e=ADDER_TE):
    return Waveform(phases=ADDER_PHASES, t_p=t_p, t_e=t_e)


def adder_budget(local=ADDER_LOCAL, global_=0, t_cd=0, t_hold=0):
    return Budget(t_prech=ADDER_PRECH, t_hold=t_hold, t_skew_local=local, t_skew_global=global_, t_cd=t_cd)


def equations(flags):
    return [flag.equation for flag in flags]


def run(*args):
    return subprocess.run([sys.executable, "-m", "ibdomino.skew", *map(str, args)], cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def adder_arguments(**changes):
    values = {"--phases": 4, "--tp": "5.2", "--te": "6.7", "--tprech": "4.2", "--thold": "0",
              "--local-skew": "1", "--global-skew": "0"}
    values.update(changes)
    return ["check"] + [text for pair in values.items() for text in map(str, pair)]


# ADDER WAVEFORM

def test_adder_period_and_overlap():
    waveform = adder()
    assert waveform.period == ADDER_PERIOD
    assert waveform.overlap == Fraction("6.7") - Fraction("2.975")


def test_adder_skew_plus_borrow_is_3_725():
    total = skew.skew_plus_borrow(ADDER_PERIOD, ADDER_PHASES, 0, ADDER_PRECH, ADDER_LOCAL)
    assert total == ADDER_TOTAL
    assert f"{float(total):.1f}" == "3.7"


def test_adder_meets_precharge_with_equality_and_passes():
    assert skew.precharge_needed(ADDER_PRECH, ADDER_LOCAL) == ADDER_TP
    assert skew.check_precharge(ADDER_TP, ADDER_PRECH, ADDER_LOCAL) is None
    assert skew.check_waveform(adder(), adder_budget()) == []


def test_adder_equality_holds_for_float_inputs():
    assert skew.check_precharge(5.2, 4.2, 1) is None


def test_adder_precharge_one_step_short_is_flagged():
    flags = skew.check_waveform(adder(t_p=ADDER_TP - STEP), adder_budget())
    assert equations(flags) == ["(1)"]
    assert "1.000" in flags[0].text and "5.200" in flags[0].text


def test_adder_borrow_window_with_global_skew():
    window = skew.borrow(ADDER_PERIOD, ADDER_PHASES, 0, ADDER_PRECH, ADDER_LOCAL, 1)
    assert window == ADDER_TOTAL - 1


# FIG. 7

@pytest.mark.parametrize("phases", sorted(FIG7_OURS))
def test_fig7_skew_max_from_one_skew_in_1_and_2(phases):
    skew_max = skew.skew_max(PERIOD, phases, 0, PRECH)
    assert skew_max == FIG7_OURS[phases]
    assert skew.precharge_needed(PRECH, skew_max) == PRECH + FIG7_OURS[phases]


@pytest.mark.parametrize("phases", sorted(FIG7_PRINTED))
def test_fig7_within_the_paper_rounding(phases):
    printed_skew, printed_tp = FIG7_PRINTED[phases]
    skew_max = skew.skew_max(PERIOD, phases, 0, PRECH)
    assert float(skew_max) == pytest.approx(printed_skew, abs=PRINTED_DIGIT)
    assert float(skew.precharge_needed(PRECH, skew_max)) == pytest.approx(printed_tp, abs=PRINTED_DIGIT)


def test_fig7_skew_max_meets_1_and_2_together():
    for phases, skew_max in FIG7_OURS.items():
        t_p = skew.precharge_needed(PRECH, skew_max)
        t_e = skew.evaluation_needed(PERIOD, phases, skew_max, 0)
        assert t_p + t_e == PERIOD


def test_fig7_rows():
    rows = {phases: (skew_max, t_p) for phases, skew_max, t_p, _, _ in skew.fig7_rows()}
    assert rows == {phases: (value, PRECH + value) for phases, value in FIG7_OURS.items()}


# FIG. 10

@pytest.mark.parametrize("phases", sorted(FIG10_OURS))
def test_fig10_borrow_window(phases):
    assert skew.borrow(PERIOD, phases, 0, PRECH, 1, 2) == FIG10_OURS[phases]


def test_fig10_four_phases_borrow_more_than_a_phase():
    assert skew.borrow(PERIOD, 4, 0, PRECH, 1, 2) > Fraction(PERIOD, 4)


def test_fig10_rows():
    assert {phases: window for phases, window, _ in skew.fig10_rows()} == FIG10_OURS


def test_fig10_waveform_is_the_same_for_every_phase_count():
    for phases, window in FIG10_OURS.items():
        t_e = skew.evaluation_needed(PERIOD, phases, 2, 0) + window
        assert (PERIOD - t_e, t_e) == (5, 11)


# BOUNDS

def test_precharge_at_the_bound_passes_and_one_step_short_is_flagged():
    assert skew.check_precharge("6", "4", "2") is None
    flag = skew.check_precharge("5.99", "4", "2")
    assert flag.equation == "(1)"


def test_overlap_without_skew_at_the_bound():
    assert skew.check_overlap("-0.4", "-0.4", 0) is None
    assert skew.check_overlap("-0.41", "-0.4", 0).equation == "(2)"


def test_overlap_with_skew_review_case():
    flag = skew.check_overlap("-1", "-2", "2")
    assert flag.equation == "(2)"
    assert "t_skew" in flag.text and "2.000" in flag.text and "-2.000" in flag.text
    assert skew.check_overlap("0", "-2", "2") is None
    assert skew.check_overlap("-0.01", "-2", "2") is not None


def test_waveform_overlap_uses_the_global_skew():
    waveform = Waveform(phases=4, t_p=10, t_e=6)
    budget = Budget(t_prech=4, t_hold=0, t_skew_local=1, t_skew_global=2, t_cd=10)
    assert skew.check_waveform(waveform, budget) == []
    tight = Budget(t_prech=4, t_hold=0, t_skew_local=1, t_skew_global="2.01", t_cd=10)
    assert equations(skew.check_waveform(waveform, tight)) == ["(2)"]


def test_evaluation_needed():
    assert skew.evaluation_needed(PERIOD, 4, 2, "-0.5") == Fraction("5.5")


def test_generator_overlap_at_t_hold_passes():
    assert skew.check_overlaps([4, 4, 4, GENERATOR_HOLD], GENERATOR_HOLD, 0) == []


def test_generator_fourth_overlap_one_step_short_is_flagged_by_name():
    flags = skew.check_overlaps([4, 4, 4, GENERATOR_HOLD - STEP], GENERATOR_HOLD, 0)
    assert len(flags) == 1
    assert "phase 4 and phase 1" in flags[0].text


def test_generator_first_overlap_short_is_flagged_by_name():
    flags = skew.check_overlaps([GENERATOR_HOLD - STEP, 4, 4, 4], GENERATOR_HOLD, 0)
    assert len(flags) == 1
    assert "phase 1 and phase 2" in flags[0].text


def test_generator_overlaps_with_skew():
    limit = GENERATOR_HOLD + Fraction("0.5")
    assert skew.check_overlaps([4, limit, 4, 4], GENERATOR_HOLD, "0.5") == []
    flags = skew.check_overlaps([4, limit - STEP, 4, 4], GENERATOR_HOLD, "0.5")
    assert len(flags) == 1
    assert "phase 2 and phase 3" in flags[0].text and "0.500" in flags[0].text


def test_race_bound_at_the_bound_is_flagged():
    assert skew.race_bound(PERIOD, 4, 11, 1) == 2
    assert skew.check_race("2", PERIOD, 4, "11", "1").equation == "(7)"
    assert skew.check_race("1.99", PERIOD, 4, "11", "1") is None


def test_race_through_in_the_waveform_check():
    waveform = Waveform(phases=4, t_p=5, t_e=11)
    budget = Budget(t_prech=4, t_hold=0, t_skew_local=1, t_skew_global=2, t_cd=1)
    assert equations(skew.check_waveform(waveform, budget)) == ["(7)"]
    short = Budget(t_prech=4, t_hold=0, t_skew_local=1, t_skew_global="1.99", t_cd=1)
    assert skew.check_waveform(waveform, short) == []


# SWAPPED ARGUMENTS

def test_hold_and_precharge_not_swapped_in_the_waveform_check():
    # Swapped, the adder's overlap of 3.725 would fall below a t_hold of 4.2
    assert skew.check_waveform(adder(), adder_budget()) == []
    assert equations(skew.check_waveform(adder(), adder_budget(t_hold="3.8"))) == ["(2)"]


def test_hold_and_precharge_not_swapped_on_the_command_line():
    result = run(*adder_arguments(**{"--thold": "-0.5"}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "t_prech = 4.200, t_hold = -0.500" in result.stdout


def test_local_skew_guards_precharge_and_global_skew_guards_overlap():
    assert equations(skew.check_waveform(adder(), adder_budget(local=1, global_="3.8", t_cd=2))) == ["(2)"]
    assert equations(skew.check_waveform(adder(), adder_budget(local="1.5", global_="0.5", t_cd=2))) == ["(1)"]


def test_local_and_global_skew_not_swapped_on_the_command_line():
    result = run(*adder_arguments(**{"--global-skew": "3.8", "--tcd": "2"}))
    assert result.returncode == 1
    assert [line.split()[1] for line in result.stdout.splitlines() if line.startswith("FLAG")] == ["(2)"]


def test_phase_fraction_is_n_minus_one_over_n():
    assert skew.skew_max(PERIOD, 4, 0, PRECH) == 4
    assert skew.skew_plus_borrow(PERIOD, 4, 0, PRECH, 1) == 7
    assert skew.race_bound(PERIOD, 4, 5, 0) == 7
    assert Waveform(phases=4, t_p=4, t_e=12).overlap == 8


def test_skew_max_is_halved():
    assert skew.skew_max(PERIOD, 2, 0, PRECH) == 2
    assert skew.skew_max(PERIOD, 8, "-1", PRECH) == Fraction("5.5")


# WORST CORNER

def test_worst_corner_in_both_orders():
    assert skew.worst_corner({"fast": Fraction("0.2"), "slow": Fraction("0.3")}, ["fast", "slow"]) == \
        ("slow", Fraction("0.3"))
    assert skew.worst_corner({"fast": Fraction("0.3"), "slow": Fraction("0.2")}, ["fast", "slow"]) == \
        ("fast", Fraction("0.3"))


def test_worst_corner_missing_value_fails():
    with pytest.raises(skew.StudyInputError):
        skew.worst_corner({"fast": 1}, ["fast", "slow"])


# GARBLED INPUT

@pytest.mark.parametrize("text", ["5.2x", "", "nan", "inf", "1/0", True])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        skew.number(text)


def test_garbled_waveform_and_budget_fail():
    with pytest.raises(ValueError):
        Waveform(phases=1, t_p=5, t_e=5)
    with pytest.raises(ValueError):
        Waveform(phases=4, t_p=0, t_e=5)
    with pytest.raises(ValueError):
        Budget(t_prech=4, t_hold=0, t_skew_local="-1", t_skew_global=0)
    with pytest.raises(ValueError):
        skew.check_overlaps([4], 0, 0)
    with pytest.raises(ValueError):
        skew.check_overlaps([4, "four"], 0, 0)


def test_negative_skew_in_the_overlap_checks_fails():
    with pytest.raises(ValueError):
        skew.check_overlaps([4, 4, 4, "-0.5"], 0, "-1")


def test_negative_prech_and_contamination_delay_and_too_few_phases_fail():
    with pytest.raises(ValueError):
        Budget(t_prech="-0.01", t_hold=0, t_skew_local=1, t_skew_global=0)
    with pytest.raises(ValueError):
        skew.check_race(0, 16, 4, 8, "-0.01")
    with pytest.raises(ValueError):
        skew.check_precharge(5, 4, "-0.01")
    for function in (skew.skew_max, skew.race_bound):
        with pytest.raises(ValueError):
            function(16, 0, 0, 4)
    with pytest.raises(ValueError):
        skew.evaluation_needed(16, 1, 0, 0)


def test_borrow_printed_for_a_waveform_is_its_own_window():
    waveform = Waveform(phases=4, t_p=8, t_e=8)
    budget = Budget(t_prech=4, t_hold=0, t_skew_local=1, t_skew_global=2)
    line = next(line for line in skew.waveform_lines(waveform, budget) if line.startswith("(6)"))
    assert line.rsplit("borrow = ", 1)[1] == "2.000"


# COMMAND LINE

def test_paper_command_prints_3_7():
    result = run("paper")
    assert result.returncode == 0, result.stderr
    assert "printed 3.7" in result.stdout
    assert "no flag" in result.stdout


def test_check_command_flags_a_short_precharge():
    result = run(*adder_arguments(**{"--tp": "5.19"}))
    assert result.returncode == 1
    assert "FLAG (1)" in result.stdout


def test_check_command_passes_the_adder():
    result = run(*adder_arguments())
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("arguments", [
    adder_arguments(**{"--tp": "5.2x"}),
    adder_arguments(**{"--thold": "zero"}),
    adder_arguments(**{"--phases": "four"}),
    ["overlaps", "--thold", "0", "--skew", "0", "4", "four"],
])
def test_garbled_number_on_the_command_line_exits_2(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
