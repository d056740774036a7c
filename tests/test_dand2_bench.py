import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

import standin
from expected import DAND2
from ibdomino import hand
from ibdomino.characterise import runner

ROOT = Path(__file__).resolve().parent.parent
DECK = standin.DAND2
CONFIG = "signoff/ibdomino.toml"
# The sweep reads the netlists that make library extracts, and signoff sim extracts its own.
EXTRACTED = ROOT / "build" / "extracted"

# SEARCH OF THE DECK
QUARTER_PS = 500.0                   # T/4 with T = 2 ns
STEP_PS = 2 * QUARTER_PS / 2**10     # ten halvings of T/2

# STAND-IN CELLS
# The AND2 stand-in's t_hold came out 7.4 to 13.7 ps above standin_hold on the dand2 and chain decks, at both
# edges and with either input history, for holds from -490 ps to 470 ps (225 ps in the chain), and the OR2
# stand-in's 6.4 to 12.4 ps on the dor2 deck.
LEAST_OFFSET_PS = 5.0
GREATEST_OFFSET_PS = 15.0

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


def named_worst(text, figure):
    """The case on the deck's line 'FIGURE worst case: NAME', or None."""
    match = re.search(rf"^{figure} worst (?:case|edge): (\S+)\s*$", text, re.M)
    return match[1] if match else None


def case_table(text):
    """{case: {parameter: value}} as the deck's loop sets them by alterparam."""
    names = re.search(r"^\s*foreach case (.+)$", text, re.M)[1].split()
    vectors = {name: [float(word) for word in values.split()]
               for name, values in re.findall(r"^\s*compose (\w+) values (.+)$", text, re.M)}
    picks = dict(re.findall(r"^\s*let (\w+) = (\w+)\[index\]", text, re.M))
    parameters = {variable: parameter for parameter, variable in re.findall(r"^\s*alterparam (\w+) = \$&(\w+)", text, re.M)
                  if variable in picks}
    assert parameters, "the deck sets no parameter from its table of cases"
    for vector in map(picks.get, parameters):
        assert len(vectors[vector]) == len(names), f"{vector} has {len(vectors[vector])} values for {len(names)} cases"
    return {name: {parameter: vectors[picks[variable]][index] for variable, parameter in parameters.items()}
            for index, name in enumerate(names)}


def decisive_measure(text):
    """Name and node of the measure that decides each probe of the bisection."""
    bisection = text.split("* BISECTION", 1)[1]
    match = re.search(r"^\s*meas tran (\w+) MAX v\((\w+)\)", bisection, re.M)
    assert match, "the bisection has no 'meas tran NAME MAX v(NODE)'"
    return match[1], match[2]


def assert_within_offset(found_ps, hold_ps, what):
    assert hold_ps + LEAST_OFFSET_PS <= found_ps <= hold_ps + GREATEST_OFFSET_PS, (
        f"{what} is {found_ps} ps for a stand-in hold of {hold_ps} ps")


def assert_greatest_named(printed, text, figure, expected, deck=DECK):
    """The deck names the expected case, prints its figure as the worst, and the others are clearly less."""
    per_case = {name: printed[f"{figure}_{name}_ps"] for name in case_table(deck.read_text())}
    assert named_worst(text, figure) == expected, f"the deck named {named_worst(text, figure)}: {per_case}"
    assert printed[f"{figure}_ps"] == per_case[expected], per_case
    assert printed[f"{figure}_fo4"] == pytest.approx(per_case[expected] / printed["fo4_ps"], rel=1e-5)
    runner_up = max(value for name, value in per_case.items() if name != expected)
    assert per_case[expected] >= runner_up + 10 * STEP_PS, f"the stand-in did not single out {expected}: {per_case}"


def assert_no_hold(code, text, message):
    assert code != 0, f"the deck exited with 0:\n{text[-2000:]}"
    assert message in text, f"'{message}' is not in the log:\n{text[-2000:]}"
    printed = figures(text)
    assert "t_hold_ps" not in printed and "t_hold_fo4" not in printed, f"a t_hold was printed: {printed}"
    assert named_worst(text, "t_hold") is None, "a worst case was named"


# SEARCH ON STAND-IN CELLS
# A late evaluation level or an early precharge level costs hold time on the slow edge, a late precharge
# level saves it there and lengthens t_prech. A stack delay lengthens t_prech and saves hold time in the
# input history that it applies to.
CASE_KNOBS = {
    "late_evaluation_and_held_stack": (
        {"standin_eval_level": 0.8, "standin_prech_level": 0.8, "standin_stack": "60p"}, "early_slow", "held_sharp"),
    "late_precharge_and_early_stack": (
        {"standin_eval_level": 0.5, "standin_prech_level": 0.2, "standin_stack": "-60p"}, "held_sharp", "early_slow"),
    "late_evaluation_and_early_stack": (
        {"standin_eval_level": 0.8, "standin_prech_level": 0.6, "standin_stack": "-60p"}, "held_slow", "early_sharp"),
}


def without_decisive_measure(deck):
    name, _ = decisive_measure(deck)
    lines = deck.splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith(f"meas tran {name} ")]
    return "".join(kept), len(lines) - len(kept)


def garbled_decisive_measure(deck):
    _, node = decisive_measure(deck)
    return deck.replace(f"MAX v({node})", "MAX v(nowhere)")


@dataclass
class Bench:
    deck: Path
    logs: dict               # {name: (exit code, log)}

    def text(self):
        return self.deck.read_text()


# The OR2 bench is the AND2's with other cells, so both run every stand-in case.
BENCHES = {"dand2": (standin.DAND2, standin.STANDIN), "dor2": (standin.DOR2, standin.DOR2_STANDIN)}


@pytest.fixture(scope="module", params=list(BENCHES))
def bench(request, tmp_path_factory):
    """Every stand-in run of one bench, run at once."""
    deck, cell = BENCHES[request.param]
    text = deck.read_text()

    def job(hold_ps, deck_text=None, **options):
        return standin.Job(hold_ps, deck_text, deck=deck, standin=cell, **options)

    jobs = {f"search_{hold_ps}": job(hold_ps) for hold_ps in (-150.0, 100.0, -490.0, 470.0, -540.0, 500.0)}
    jobs["no_measure"] = job(-150.0, without_decisive_measure(text)[0])
    jobs["garbled"] = job(-150.0, garbled_decisive_measure(text))
    jobs["no_fo4"] = job(-150.0, text.replace("TARG v(f3)", "TARG v(f9)"))
    jobs["no_cells"] = job(-150.0, include=False)
    jobs.update({name: job(-150.0, knobs=knobs) for name, (knobs, _, _) in CASE_KNOBS.items()})
    return Bench(deck, standin.run_all(tmp_path_factory.mktemp(f"{request.param}_standin"), jobs))


@pytest.mark.parametrize("hold_ps", [-150.0, 100.0])
def test_search_finds_the_standin_hold_in_every_case(bench, hold_ps):
    code, text = bench.logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    holds = {name: printed[f"t_hold_{name}_ps"] for name in case_table(bench.text())}
    for name, found in holds.items():
        assert_within_offset(found, hold_ps, f"t_hold of case {name}")
    assert printed["t_hold_ps"] == max(holds.values()), (printed["t_hold_ps"], holds)
    assert printed["t_hold_fo4"] == pytest.approx(printed["t_hold_ps"] / printed["fo4_ps"], rel=1e-5)


@pytest.mark.parametrize("hold_ps", [-490.0, 470.0])
def test_hold_just_inside_each_end_is_found(bench, hold_ps):
    code, text = bench.logs[f"search_{hold_ps}"]
    printed = figures(text)
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    for name in case_table(bench.text()):
        found = printed[f"t_hold_{name}_ps"]
        assert -QUARTER_PS < found < QUARTER_PS
        assert_within_offset(found, hold_ps, f"t_hold of case {name}")


def test_range_whose_ends_both_pass_fails(bench):
    first = next(iter(case_table(bench.text())))
    code, text = bench.logs["search_-540.0"]
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(bench):
    first = next(iter(case_table(bench.text())))
    code, text = bench.logs["search_500.0"]
    assert_no_hold(code, text, f"t_hold of case {first} not bracketed: the high end fails")


def test_deck_without_its_decisive_measure_fails(bench):
    _, removed = without_decisive_measure(bench.text())
    assert removed == 3, "the deck should measure the bisection's peak in the reference run, at the low end and per step"
    code, text = bench.logs["no_measure"]
    assert_no_hold(code, text, "undecided")


def test_garbled_decisive_measure_fails(bench):
    assert decisive_measure(bench.text())[1] == "y2"
    assert "nowhere" not in bench.text()
    code, text = bench.logs["garbled"]
    assert_no_hold(code, text, "undecided")


def test_unmeasured_fo4_chain_fails(bench):
    assert bench.text().count("TARG v(f3)") == 2
    code, text = bench.logs["no_fo4"]
    assert code != 0
    assert "FO4 chain not measured" in text
    assert not figures(text), f"figures were printed without an FO4: {figures(text)}"


def test_missing_cells_fail(bench):
    code, text = bench.logs["no_cells"]
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# WORST CASE ON STAND-IN CELLS
@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_hold_is_the_greatest_over_the_cases(bench, knobs_name):
    code, text = bench.logs[knobs_name]
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert_greatest_named(figures(text), text, "t_hold", CASE_KNOBS[knobs_name][1], deck=bench.deck)


@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_prech_is_the_greatest_over_the_cases(bench, knobs_name):
    code, text = bench.logs[knobs_name]
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    assert_greatest_named(figures(text), text, "t_prech", CASE_KNOBS[knobs_name][2], deck=bench.deck)


# REAL CELLS AT TT
@dataclass
class Simulated:
    figures: dict
    log: str


def simulate(bench):
    """Figures that 'signoff sim' prints for one bench at tt, and the deck's own log; signoff exits 1 when a row is missed."""
    started = time.time()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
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

    # Each run of the deck leaves its log in the folder that signoff names last.
    folder = re.search(r"runs in (\S+)\s*$", text, re.M)
    assert folder, f"signoff sim named no folder for its runs:\n{text[-2000:]}"
    log = ROOT / folder[1] / bench / "tt" / "run.log"
    assert log.is_file(), f"there is no log {log}"
    assert log.stat().st_mtime >= started - 1, f"{log} is older than this run"
    return Simulated(found, log.read_text())


@pytest.fixture(scope="module")
def dand2_tt():
    return simulate("dand2")


def test_fo4_agrees_with_the_fo4_bench(dand2_tt):
    fo4 = simulate("fo4").figures
    assert dand2_tt.figures["fo4_ps"] == pytest.approx(fo4["fo4_ps"], rel=0.01), (dand2_tt.figures["fo4_ps"], fo4["fo4_ps"])


def sweep_body(deck, overlaps_ps, settings):
    """The deck's circuit in one of its cases, with the bisection's own probe lines run at fixed overlaps."""
    circuit, control = deck.read_text().split("\n", 1)[1].split(".control", 1)
    bisection = control.split("* BISECTION", 1)[1]
    name, _ = decisive_measure(control)
    tran = next(line.strip() for line in bisection.splitlines() if line.strip().startswith("tran "))
    measure = next(line.strip() for line in bisection.splitlines() if line.strip().startswith(f"meas tran {name} "))
    lines = [".control", 'echo "high_level = $&high_level"']
    lines += [f"alterparam {parameter} = {value:.6e}" for parameter, value in settings.items()]
    for index, overlap in enumerate(overlaps_ps):
        lines += [f"alterparam overlap = {overlap * 1e-12:.6e}", "reset", tran, measure,
                  f'echo "peak_{index} = $&{name}"', "destroy all"]
    return circuit + "\n".join(lines + ["quit 0", ".endc"]) + "\n"


def assert_decision_changes_within_one_step(simulated, deck, cell, folder):
    """Probes of the bench at tt one and ten search steps either side of its t_hold, in the case it named."""
    case = named_worst(simulated.log, "t_hold")
    settings = case_table(deck.read_text()).get(case)
    assert settings is not None, f"the deck's log names '{case}' as the worst case of t_hold"
    t_hold_ps = simulated.figures[f"t_hold_{case}_ps"]
    assert t_hold_ps == simulated.figures["t_hold_ps"]

    offsets = [-10, -1, 1, 10]
    overlaps = [t_hold_ps + offset * STEP_PS for offset in offsets]
    corner, _ = runner.corners()["tt"]
    names = ["high_level"] + [f"peak_{index}" for index in range(len(overlaps))]
    netlists = (EXTRACTED / f"{cell}.spice", EXTRACTED / "ibd_inv_4.spice")
    run = runner.Run(f"{deck.stem}_sweep", sweep_body(deck, overlaps, settings), netlists, tuple(names), corner)
    values = runner.execute(run, folder)
    passes = [values[f"peak_{index}"] >= values["high_level"] for index in range(len(overlaps))]
    table = ", ".join(f"{overlap:.2f} ps: {values[f'peak_{index}']:.3f} V" for index, overlap in enumerate(overlaps))
    assert passes == [False, False, True, True], f"t_hold {t_hold_ps} ps in case {case}, y2 peaks {table}"


def test_hold_decision_changes_within_one_step_of_the_search(dand2_tt, tmp_path):
    assert_decision_changes_within_one_step(dand2_tt, DECK, "ibd_dand2_1", tmp_path / "sweep")


# T_PRECH BESIDE THE HAND ESTIMATE
# Set as in test_hand.py: a factor of two either way fails. The hand estimate has no clock edge and its
# inputs stay high, which is the case held_sharp.
LEAST_RATIO = 0.7
GREATEST_RATIO = 1.4
LOW_LEVEL_V = float(re.search(r"^\.param low_level = (\S+)", DECK.read_text(), re.M)[1])


def test_t_prech_is_near_the_hand_estimate(dand2_tt):
    estimate = hand.precharge_ps(DAND2, LOW_LEVEL_V)
    measured = dand2_tt.figures["t_prech_held_sharp_ps"]
    ratio = measured / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"t_prech of case held_sharp is {measured} ps at tt, {ratio:.2f} of the estimate {estimate:.1f} ps")
