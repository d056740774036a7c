import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

import standin
from readback import schematic
from tools import tool
from ibdomino import hand
from ibdomino.characterise import runner
from test_dand2_bench import (GREATEST_RATIO, LEAST_RATIO, QUARTER_PS, STEP_PS, assert_no_hold, assert_within_offset,
                              case_table, figures, named_worst)
from test_prech_level import check_level, specified_level

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dxor2.sp"
CASES = ROOT / "tests" / "cases" / "dxor2"
STANDIN = CASES / "standin.spice"
STANDIN_SLOW = CASES / "standin_slow.spice"
SCHEMATICS = (ROOT / "schematic" / "ibd_dxor2_1.spice", ROOT / "schematic" / "ibd_inv_4.spice")

# KNOBS OF THE STAND-IN
# standin.py sets the AND2 and OR2 knobs; these are the XOR2's own.
PLAIN_KNOBS = {"standin_rail": "0", "standin_path": "0"}

# CASES OF THE DECK
SHARP_S = 20e-12
SLOW_S = 100e-12
SUBSET = ("y_an_b_held_slow", "yn_a_b_early_sharp")

# IBD_DXOR2_1 SCHEMATIC
# Every A and A_N pin of a driven gate is the gate of two top devices, so the four gates on each rail of
# X1 count as eight top inputs. The estimate charges one path of the tree, as in the held history.
TOP_INPUTS = 8


def dxor2_sizes():
    """hand.Domino of the dy side of ibd_dxor2_1 as its schematic sizes it, in um."""
    _, devices = schematic(SCHEMATICS[0], "ibd_dxor2_1")
    by_role = {}
    for model, width, length, drain, gate, source, _ in devices:
        if "dy" in (drain, source) or gate == "dy" or (gate == "CLK" and model.endswith("nmos")):
            by_role.setdefault((model.split("_")[-1], gate), []).append((width / 1e3, length / 1e3))
    (precharge, _), = by_role[("pmos", "CLK")]
    (keeper, keeper_length), = by_role[("pmos", "Y")]
    (keeper_nmos, _), = by_role[("nmos", "Y")]
    (foot, length), = by_role[("nmos", "CLK")]
    (inverter_nmos, _), = by_role[("nmos", "dy")]
    (inverter_pmos, _), = by_role[("pmos", "dy")]
    tree = {width for role in (("nmos", "A"), ("nmos", "A_N")) for width, _ in by_role[role]}
    assert tree == {foot}, f"the tree devices over dy are {tree} um wide and the foot {foot} um"
    return hand.Domino(precharge_width=precharge, keeper_width=keeper, keeper_length=keeper_length,
                       keeper_nmos_width=keeper_nmos, stack_width=foot, stack_height=3,
                       inverter_nmos_width=inverter_nmos, inverter_pmos_width=inverter_pmos, length=length)


def case_name(values):
    a_high, b_high = values["a_high"] == 1, values["b_high"] == 1
    rail = "yn" if a_high == b_high else "y"
    history = "early" if values["early"] == 1 else "held"
    edge = {SHARP_S: "sharp", SLOW_S: "slow"}[values["slew"]]
    return f"{rail}_{'a' if a_high else 'an'}_{'b' if b_high else 'bn'}_{history}_{edge}"


def subset(text, names):
    """The deck with its case loop cut down to the named cases, in their order of the deck."""
    every = re.search(r"^\s*foreach case (.+)$", text, re.M)[1].split()
    picks = [every.index(name) for name in names]

    def vector(match):
        values = match[2].split()
        assert len(values) == len(every), f"{match[0]} has {len(values)} values for {len(every)} cases"
        return match[1] + " ".join(values[index] for index in picks)

    text, vectors = re.subn(r"^(\s*compose \w+ values )(.+)$", vector, text, flags=re.M)
    assert vectors == 4, f"the deck composes {vectors} vectors of cases"
    return re.sub(r"^(\s*foreach case ).+$", lambda match: match[1] + " ".join(names), text, count=1, flags=re.M)


def decisive_measure(text):
    bisection = text.split("* BISECTION", 1)[1]
    match = re.search(r"^\s*meas tran (\w+) MAX v\(\$(\w+)\)", bisection, re.M)
    assert match, "the bisection has no 'meas tran NAME MAX v($RAIL)'"
    return match[1], match[2]


def without_decisive_measure(text):
    name, _ = decisive_measure(text)
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith(f"meas tran {name} ")]
    return "".join(kept), len(lines) - len(kept)


def test_cases_cover_every_input_state_in_both_histories_at_both_edges():
    cases = case_table(DECK.read_text())
    assert len(cases) == 16
    for name, values in cases.items():
        assert name == case_name(values), (name, values)
    settings = {(values["a_high"], values["b_high"], values["early"], values["slew"]) for values in cases.values()}
    assert len(settings) == 16


def test_rails_of_the_first_gate_drive_the_a_rails_of_four_gates_each():
    deck = DECK.read_text()
    assert re.search(r"^X1 in_a in_a_n in_b in_b_n clk1 y1 y1_n ", deck, re.M)
    assert len(re.findall(r"^X2\w* y1 y1_n b2 b2_n clk2 ", deck, re.M)) == 4
    assert len(re.findall(r"^X3\w* y2 y2_n b2 b2_n clk2 ", deck, re.M)) == 4
    assert re.search(r"^VB2 b2 0 \{b_high\*vdd\}$", deck, re.M)
    assert re.search(r"^VB2N b2_n 0 \{\(1 - b_high\)\*vdd\}$", deck, re.M)


def test_fo4_chain_clocks_and_search_are_the_and2_decks():
    """A fix to the FO4 chain, the clocks or the search of the AND2 deck cannot miss the XOR2 deck."""
    shared = re.compile(r"^\s*(XF|VFO4|VCLK|\.param (period|overlap|clk|stop|slew|edge|low_level|high_level)|\.csparam"
                        r"|let (half|steps|low|high|trial|fo4_s)\b|tran |meas tran (fall_s|rise_s)|repeat)")

    def lines(deck):
        return [line.strip() for line in deck.read_text().splitlines() if shared.match(line)]

    assert lines(DECK) == lines(standin.DAND2)
    assert len(lines(DECK)) > 40


def test_low_level_is_the_specified_level():
    _, level = specified_level()
    check_level(DECK.read_text(), level)


def test_prech_runs_from_clk1_to_the_evaluated_rail_at_low_level():
    deck = DECK.read_text()
    measures = [" ".join(line.split()) for line in deck.splitlines() if line.strip().startswith("meas tran prech ")]
    assert measures == ["meas tran prech TRIG v(clk1) VAL=$&half FALL=1 TARG v($first_rail) VAL=$&low_level FALL=1"]
    rails = " ".join(deck.split("* RAILS OF THE CASE", 1)[1].split("* REFERENCE RUN", 1)[0].split())
    assert rails == ("set first_rail = y1 if a_now eq b_now set first_rail = y1_n end "
                     "set second_rail = y2_n if a_now eq 1 set second_rail = y2 end")


# SEARCH ON STAND-IN CELLS
# The XOR2 stand-in's t_hold came out 7.4 to 10.4 ps above standin_hold in all sixteen cases at -150 ps,
# and 8.5 to 12.3 ps in the two cases of SUBSET at -490 ps, 100 ps and 470 ps, within the offsets that the
# AND2 and OR2 stand-ins keep.
# A late evaluation level or an early precharge level costs hold time on the slow edge, a late precharge
# level saves it there and lengthens t_prech. Each of the stack, rail and path knobs lengthens t_prech and
# saves hold time in the cases that it applies to, so one case has them all and one has none.
CASE_KNOBS = {
    "late_evaluation_y_b_held": (
        {"standin_eval_level": 0.8, "standin_prech_level": 0.8, "standin_stack": "120p", "standin_rail": "30p",
         "standin_path": "60p"}, "yn_an_bn_early_slow", "y_an_b_held_sharp"),
    "late_precharge_yn_bn_early": (
        {"standin_eval_level": 0.5, "standin_prech_level": 0.2, "standin_stack": "-120p", "standin_rail": "-30p",
         "standin_path": "-60p"}, "y_an_b_held_sharp", "yn_an_bn_early_slow"),
    "late_evaluation_y_bn_early": (
        {"standin_eval_level": 0.8, "standin_prech_level": 0.6, "standin_stack": "-120p", "standin_rail": "30p",
         "standin_path": "-60p"}, "yn_a_b_held_slow", "y_a_bn_early_sharp"),
}

# STAND-IN RC
# An evaluated rail falls as 1.2 V * exp(-t / 100 ps) from the 50 % point of clk1, 138.63 ps to 0.30 V. The
# deck's 1 ps run reads about 0.35 ps above that, as on the AND2's slow stand-in. The stand-in inverter
# gives an FO4 of 27.96 ps, so a time constant of 85.72 ps puts t_prech at 4.25 FO4, just past the locked
# 4.2 FO4, and 83.70 ps at 4.15 FO4.
TAU_PS = 100.0
STANDIN_TOLERANCE_PS = 3.0
STANDIN_FO4_PS = 27.96
PAST_PRECH_TAU_PS = 85.72
WITHIN_PRECH_TAU_PS = 83.70
PRECH_MOST_FO4 = 4.2
HELD_SHARP = ("y_a_bn_held_sharp", "y_an_b_held_sharp", "yn_a_b_held_sharp", "yn_an_bn_held_sharp")


def job(hold_ps, deck_text=None, knobs=None, cell=STANDIN, **options):
    return standin.Job(hold_ps, deck_text, deck=DECK, standin=cell, knobs={**PLAIN_KNOBS, **(knobs or {})}, **options)


@dataclass
class Bench:
    logs: dict               # {name: (exit code, log)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Every stand-in run of the deck, run at once."""
    text = DECK.read_text()
    short = subset(text, SUBSET)
    jobs = {"search_-150.0": job(-150.0)}
    jobs.update({f"search_{hold_ps}": job(hold_ps, short) for hold_ps in (100.0, -490.0, 470.0, -20.0, -5.0)})
    jobs.update({f"search_{hold_ps}": job(hold_ps) for hold_ps in (-540.0, 500.0)})
    jobs["no_measure"] = job(-150.0, without_decisive_measure(text)[0])
    jobs["garbled"] = job(-150.0, text.replace("MAX v($second_rail)", "MAX v(nowhere)"))
    jobs["garbled_prech"] = job(-150.0, text.replace("TARG v($first_rail)", "TARG v(nowhere)"))
    jobs["no_fo4"] = job(-150.0, text.replace("TARG v(f3)", "TARG v(f9)"))
    jobs["no_cells"] = job(-150.0, include=False)
    jobs.update({name: job(-150.0, knobs=knobs) for name, (knobs, _, _) in CASE_KNOBS.items()})
    jobs["slow"] = job(0.0, subset(text, HELD_SHARP), {"standin_tau": f"{TAU_PS}p"}, STANDIN_SLOW)
    jobs["slow_past"] = job(0.0, subset(text, HELD_SHARP[:1]), {"standin_tau": f"{PAST_PRECH_TAU_PS}p"}, STANDIN_SLOW)
    jobs["slow_within"] = job(0.0, subset(text, HELD_SHARP[:1]), {"standin_tau": f"{WITHIN_PRECH_TAU_PS}p"},
                              STANDIN_SLOW)
    return Bench(standin.run_all(tmp_path_factory.mktemp("dxor2_standin"), jobs))


def assert_ran(bench, name):
    code, text = bench.logs[name]
    assert code == 0, f"the deck exited with {code}:\n{text[-2000:]}"
    return figures(text), text


def test_search_finds_the_standin_hold_in_every_case(bench):
    printed, _ = assert_ran(bench, "search_-150.0")
    holds = {name: printed[f"t_hold_{name}_ps"] for name in case_table(DECK.read_text())}
    for name, found in holds.items():
        assert_within_offset(found, -150.0, f"t_hold of case {name}")
    assert printed["t_hold_ps"] == max(holds.values()), (printed["t_hold_ps"], holds)
    assert printed["t_hold_fo4"] == pytest.approx(printed["t_hold_ps"] / printed["fo4_ps"], rel=1e-5)


@pytest.mark.parametrize("hold_ps", [100.0, -490.0, 470.0])
def test_hold_is_found_up_to_each_end(bench, hold_ps):
    printed, _ = assert_ran(bench, f"search_{hold_ps}")
    for name in SUBSET:
        found = printed[f"t_hold_{name}_ps"]
        assert -QUARTER_PS < found < QUARTER_PS
        assert_within_offset(found, hold_ps, f"t_hold of case {name}")


def test_range_whose_ends_both_pass_fails(bench):
    code, text = bench.logs["search_-540.0"]
    assert_no_hold(code, text, "t_hold of case y_a_bn_held_sharp not bracketed: the low end passes")


def test_range_whose_ends_both_fail_fails(bench):
    code, text = bench.logs["search_500.0"]
    assert_no_hold(code, text, "t_hold of case y_a_bn_held_sharp not bracketed: the high end fails")


def test_hold_just_past_zero_is_positive(bench):
    """The locked row asks for t_hold at most 0 FO4: a stand-in that needs a few ps of overlap must show it."""
    for hold_ps, positive in ((-5.0, True), (-20.0, False)):
        printed, _ = assert_ran(bench, f"search_{hold_ps}")
        assert (printed["t_hold_fo4"] > 0) == positive, (hold_ps, printed["t_hold_fo4"])
        assert abs(printed["t_hold_fo4"]) < 0.5


def test_deck_without_its_decisive_measure_fails(bench):
    _, removed = without_decisive_measure(DECK.read_text())
    assert removed == 3, "the deck should measure the second gate's rail in the reference run, at the low end and per step"
    assert_no_hold(*bench.logs["no_measure"], "undecided")


def test_garbled_decisive_measure_fails(bench):
    assert decisive_measure(DECK.read_text()) == ("second_max", "second_rail")
    assert_no_hold(*bench.logs["garbled"], "undecided")


def test_garbled_prech_measure_fails(bench):
    code, text = bench.logs["garbled_prech"]
    assert code != 0
    assert "t_prech of case y_a_bn_held_sharp not measured" in text
    assert "t_prech_ps" not in figures(text)


def test_unmeasured_fo4_chain_fails(bench):
    code, text = bench.logs["no_fo4"]
    assert code != 0
    assert "FO4 chain not measured" in text
    assert not figures(text), f"figures were printed without an FO4: {figures(text)}"


def test_missing_cells_fail(bench):
    code, text = bench.logs["no_cells"]
    assert code != 0
    assert not figures(text), f"figures were printed without cells: {figures(text)}"


# WORST CASE ON STAND-IN CELLS
def assert_greatest_named(printed, text, figure, expected):
    """The deck names the expected case, prints its figure as the worst, and the others are clearly less."""
    per_case = {name: printed[f"{figure}_{name}_ps"] for name in case_table(DECK.read_text())}
    assert named_worst(text, figure) == expected, f"the deck named {named_worst(text, figure)}: {per_case}"
    assert printed[f"{figure}_ps"] == per_case[expected], per_case
    assert printed[f"{figure}_fo4"] == pytest.approx(per_case[expected] / printed["fo4_ps"], rel=1e-5)
    runner_up = max(value for name, value in per_case.items() if name != expected)
    assert per_case[expected] >= runner_up + 10 * STEP_PS, f"the stand-in did not single out {expected}: {per_case}"


@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_hold_is_the_greatest_over_the_cases(bench, knobs_name):
    printed, text = assert_ran(bench, knobs_name)
    assert_greatest_named(printed, text, "t_hold", CASE_KNOBS[knobs_name][1])


@pytest.mark.parametrize("knobs_name", list(CASE_KNOBS))
def test_t_prech_is_the_greatest_over_the_cases(bench, knobs_name):
    printed, text = assert_ran(bench, knobs_name)
    assert_greatest_named(printed, text, "t_prech", CASE_KNOBS[knobs_name][2])


# T_PRECH ON THE SLOW STAND-IN
def prech_figures(bench, name):
    """Only the reference runs matter here, so a hold search that stops later is no failure."""
    _, text = bench.logs[name]
    printed = figures(text)
    assert any(key.startswith("t_prech_") for key in printed), f"no t_prech was printed:\n{text[-2000:]}"
    return printed


def test_prech_of_every_state_crosses_the_level_on_its_own_rail(bench):
    """Each state precharges another rail of X1; a measure on the wrong rail would find no fall."""
    printed = prech_figures(bench, "slow")
    _, level = specified_level()
    expected_ps = TAU_PS * math.log(standin.SUPPLY_V / level)
    for name in HELD_SHARP:
        assert printed[f"t_prech_{name}_ps"] == pytest.approx(expected_ps, abs=STANDIN_TOLERANCE_PS), name
    assert printed["fo4_ps"] == pytest.approx(STANDIN_FO4_PS, abs=0.05)


@pytest.mark.parametrize("name, past", [("slow_past", True), ("slow_within", False)])
def test_prech_just_past_the_locked_row(bench, name, past):
    printed = prech_figures(bench, name)
    assert (printed["t_prech_fo4"] > PRECH_MOST_FO4) == past, printed["t_prech_fo4"]
    assert abs(printed["t_prech_fo4"] - PRECH_MOST_FO4) < 0.1
    assert printed["t_prech_fo4"] == pytest.approx(printed["t_prech_ps"] / printed["fo4_ps"], rel=1e-5)


# SCHEMATIC AT TT
# The schematic stands in for the drawn cell, whose figures signoff judges. The four cases of the state A,
# B_N run with the schematic inverters at tt, and the hold decision is probed again around its t_hold.
STATE = ("y_a_bn_held_sharp", "y_a_bn_held_slow", "y_a_bn_early_sharp", "y_a_bn_early_slow")


@dataclass
class Simulated:
    figures: dict
    log: str


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    corner, _ = runner.corners()["tt"]
    body = subset(DECK.read_text(), STATE).split("\n", 1)[1].replace("\n.end\n", "\n")
    names = ("fo4_ps", "t_hold_ps") + tuple(f"t_{figure}_{name}_ps" for figure in ("prech", "hold") for name in STATE)
    folder = tmp_path_factory.mktemp("dxor2_schematic")
    values = runner.execute(runner.Run("dxor2_schematic", body, SCHEMATICS, names, corner), folder)
    return Simulated(values, (folder / "run.log").read_text())


def sweep_body(overlaps_ps, settings):
    """The deck's circuit in one case, with the bisection's own probe lines run at fixed overlaps."""
    circuit, control = DECK.read_text().split("\n", 1)[1].split(".control", 1)
    bisection = control.split("* BISECTION", 1)[1]
    name, _ = decisive_measure(control)
    tran = next(line.strip() for line in bisection.splitlines() if line.strip().startswith("tran "))
    measure = next(line.strip() for line in bisection.splitlines() if line.strip().startswith(f"meas tran {name} "))
    second_rail = "y2" if settings["a_high"] == 1 else "y2_n"
    lines = [".control", 'echo "high_level = $&high_level"', f"set second_rail = {second_rail}"]
    lines += [f"alterparam {parameter} = {value:.6e}" for parameter, value in settings.items()]
    for index, overlap in enumerate(overlaps_ps):
        lines += [f"alterparam overlap = {overlap * 1e-12:.6e}", "reset", tran, measure,
                  f'echo "peak_{index} = $&{name}"', "destroy all"]
    return circuit + "\n".join(lines + ["quit 0", ".endc"]) + "\n"


def test_hold_decision_changes_within_one_step_of_the_search(schematic_tt, tmp_path):
    case = named_worst(schematic_tt.log, "t_hold")
    assert case in STATE, f"the deck's log names '{case}' as the worst case of t_hold"
    t_hold_ps = schematic_tt.figures[f"t_hold_{case}_ps"]
    assert t_hold_ps == schematic_tt.figures["t_hold_ps"]

    offsets = [-10, -1, 1, 10]
    overlaps = [t_hold_ps + offset * STEP_PS for offset in offsets]
    corner, _ = runner.corners()["tt"]
    names = ["high_level"] + [f"peak_{index}" for index in range(len(overlaps))]
    run = runner.Run("dxor2_sweep", sweep_body(overlaps, case_table(DECK.read_text())[case]), SCHEMATICS,
                     tuple(names), corner)
    values = runner.execute(run, tmp_path)
    passes = [values[f"peak_{index}"] >= values["high_level"] for index in range(len(overlaps))]
    table = ", ".join(f"{overlap:.2f} ps: {values[f'peak_{index}']:.3f} V" for index, overlap in enumerate(overlaps))
    assert passes == [False, False, True, True], f"t_hold {t_hold_ps} ps in case {case}, y2 peaks {table}"


def test_t_prech_is_near_the_hand_estimate(schematic_tt):
    """The estimate holds the inputs high and has no clock edge, which is the case y_a_bn_held_sharp."""
    _, level = specified_level()
    estimate = hand.precharge_ps(dxor2_sizes(), level, loads=TOP_INPUTS)
    measured = schematic_tt.figures["t_prech_y_a_bn_held_sharp_ps"]
    ratio = measured / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"t_prech of case y_a_bn_held_sharp is {measured} ps on the schematic at tt, {ratio:.2f} of the estimate "
        f"{estimate:.1f} ps")


# STAND-IN RUNS OF THE OTHER DECKS
FIGURES_TIMEOUT_S = 600


def run_deck(deck, cell, folder, **params):
    """Exit code, log and 'name = number' figures of a deck on stand-in cells at 1.2 V, with .param values set
    after the deck's own. cell None includes no cells."""
    title, *body = Path(deck).read_text().splitlines()
    end = body.index(".end")
    lines = [title, f".param vdd={standin.SUPPLY_V}"] + ([f".include {cell}"] if cell else [])
    lines += body[:end] + [f".param {name}={value}" for name, value in params.items()] + [".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=FIGURES_TIMEOUT_S)
    text = done.stdout + done.stderr
    return done.returncode, text, figures(text)


# CHARGE SHARING
SHARE = ROOT / "benches" / "dxor2_share.sp"
SHARE_STANDIN = CASES / "share_standin.spice"
SHARE_ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ibdomino.toml").read_text())["spec"]}
SHARE_DIPS = ("y_a", "y_an", "yn_a", "yn_an")
SHARE_PLAIN = 0.1


def share_cases(text=None):
    """{case: held node} in the order of the deck's loops."""
    text = text or SHARE.read_text()
    found = {}
    for names, node in re.findall(r"^foreach case (.+)\n.*\n\s*meas tran \w+ MIN v\(x\{\$case\}\.(\w+)\)", text, re.M):
        found.update({name: node for name in names.split()})
    return found


def expected_pins(case):
    """Sources of A, A_N, B and B_N of the instance that a case name describes."""
    held, rail, history, order = case.split("_")
    rail_pin = {"a": "A", "an": "A_N"}[rail]
    under = "B" if (held == "y") == (rail == "an") else "B_N"
    other_b = {"B": "B_N", "B_N": "B"}[under]
    first_pair = {rail_pin if history == "own" else {"A": "A_N", "A_N": "A"}[rail_pin], under}
    second = {"before": {other_b: "first", rail_pin: "second"}, "after": {rail_pin: "first", other_b: "second"},
              "low": {rail_pin: "first"}}[order]
    pins = {}
    for pin in ("A", "A_N", "B", "B_N"):
        if pin in first_pair:
            pins[pin] = f"cycle1_{second[pin]}" if pin in second else "cycle1"
        else:
            pins[pin] = second.get(pin, "low")
    return pins


def share(folder, deck=SHARE, cell=SHARE_STANDIN, **dips):
    knobs = {f"standin_share_{name}": SHARE_PLAIN for name in SHARE_DIPS}
    knobs.update({f"standin_share_{name}": value for name, value in dips.items()})
    return run_deck(deck, cell, folder, **knobs)


def test_share_candidates_cover_every_held_node_rail_history_and_order():
    cases = share_cases()
    assert len(cases) == 24
    for case, node in cases.items():
        assert node == ("dy" if case.startswith("y_") else "dy_n"), case
    names = {tuple(case.split("_")) for case in cases}
    assert names == {(held, rail, history, order) for held in ("y", "yn") for rail in ("a", "an")
                     for history in ("own", "other") for order in ("before", "after", "low")}


def test_share_instances_are_wired_as_named():
    deck = SHARE.read_text()
    for case in share_cases():
        line = re.search(rf"^X{case} (\S+) (\S+) (\S+) (\S+) clk ", deck, re.M)
        assert line, f"no instance X{case}"
        assert dict(zip(("A", "A_N", "B", "B_N"), line.groups())) == expected_pins(case), case


def test_share_level_is_the_share_of_vdd(tmp_path):
    code, text, printed = share(tmp_path)
    assert code == 0, text[-2000:]
    for case in share_cases():
        assert printed[f"low_{case}_pct"] == pytest.approx(100 * (1 - SHARE_PLAIN), abs=0.01)
    assert printed["low_v"] == pytest.approx(standin.SUPPLY_V * (1 - SHARE_PLAIN), abs=1e-4)
    assert named_worst(text, "low") == "y_an_own_before", "the first case named keeps a tie"


@pytest.mark.parametrize("dips, worst", [({"yn_an": 0.2}, "yn_an_own_before"),
                                         ({"y_a": 0.2, "yn_an": 0.15}, "y_a_own_before")],
                         ids=["worst_last", "worst_before_runner_up"])
def test_share_takes_the_lowest_case(tmp_path, dips, worst):
    code, text, printed = share(tmp_path, **dips)
    assert code == 0, text[-2000:]
    assert printed["low_pct"] == pytest.approx(80, abs=0.01)
    assert printed["low_pct"] == printed[f"low_{worst}_pct"]
    assert named_worst(text, "low") == worst


@pytest.mark.parametrize("past", [True, False])
def test_share_just_past_the_limit(tmp_path, past):
    least = SHARE_ROWS["dxor2_share_level"]["min"]
    dip = (100 - least + (0.1 if past else -0.1)) / 100
    code, text, printed = share(tmp_path, yn_a=dip)
    assert code == 0, text[-2000:]
    assert (printed["low_pct"] < least) == past
    assert abs(printed["low_pct"] - least) < 0.15


def test_garbled_share_measure_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(SHARE.read_text().replace("MIN v(x{$case}.dy_n)", "MIN v(x{$case}.dz)"))
    code, text, printed = share(tmp_path, garbled)
    assert code != 0
    assert "held node of case yn_a_own_before not measured" in text
    assert "low_pct" not in printed and named_worst(text, "low") is None


def test_missing_share_cells_fail(tmp_path):
    code, _, printed = share(tmp_path, cell=None)
    assert code != 0
    assert not printed


# CHARGE SHARING BY A SECOND METHOD
# The named worst case of the bench on the schematic at tt, run again as one instance with its own sources
# written from the timing that the deck states.
SHARE_PERIOD_PS = 2000.0
SHARE_CLOCK_RISE_PS = 150.0
SHARE_EDGE_PS = 20.0 / 0.6


def single_share_body(case, node):
    edge = SHARE_EDGE_PS
    clock2_rise = SHARE_CLOCK_RISE_PS + SHARE_PERIOD_PS
    clock2_fall = clock2_rise + SHARE_PERIOD_PS / 2
    rails_rise, rails_fall = SHARE_CLOCK_RISE_PS + 100, SHARE_CLOCK_RISE_PS + SHARE_PERIOD_PS / 4
    times = {"first": clock2_rise + 100, "second": clock2_rise + 300}

    def ramps(*edges):
        points, level = ["0 0"], 0
        for time, rising in edges:
            points += [f"{time - edge / 2:.3f}p {level}", f"{time + edge / 2:.3f}p {'{vdd}' if rising else 0}"]
            level = "{vdd}" if rising else 0
        return "PWL(" + " ".join(points) + ")"

    sources = {"low": "0"}
    sources["cycle1"] = ramps((rails_rise, True), (rails_fall, False))
    for name, time in times.items():
        sources[name] = ramps((time, True))
        sources[f"cycle1_{name}"] = ramps((rails_rise, True), (rails_fall, False), (time, True))
    pins = expected_pins(case)
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VCLK clk 0 PULSE(0 {{vdd}} {SHARE_CLOCK_RISE_PS - edge / 2:.3f}p {edge:.3f}p {edge:.3f}p "
             f"{SHARE_PERIOD_PS / 2 - edge:.3f}p {SHARE_PERIOD_PS}p)"]
    lines += [f"V{pin} pin_{pin.lower()} 0 {sources[source]}" for pin, source in pins.items()]
    lines += ["XSINGLE pin_a pin_a_n pin_b pin_b_n clk y y_n vdd vss ibd_dxor2_1",
              f".tran 1p {clock2_fall + 100:.3f}p",
              f".meas tran single_low MIN v(xsingle.{node}) FROM={clock2_rise + edge / 2:.3f}p "
              f"TO={clock2_fall - edge / 2:.3f}p"]
    return "\n".join(lines) + "\n"


def test_share_level_matches_a_single_instance(tmp_path):
    corner, _ = runner.corners()["tt"]
    body = SHARE.read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    runner.execute(runner.Run("share", body, SCHEMATICS[:1], ("low_v", "low_pct"), corner), tmp_path / "bench")
    log = (tmp_path / "bench" / "run.log").read_text()
    bench = figures(log)
    case = named_worst(log, "low")
    cases = share_cases()
    assert case in cases, f"the deck named '{case}'"
    assert bench["low_v"] == pytest.approx(min(bench[f"low_{name}_pct"] for name in cases) / 100 * corner.vdd,
                                           abs=1e-4)
    single = runner.execute(runner.Run("single", single_share_body(case, cases[case]), SCHEMATICS[:1],
                                       ("single_low",), corner), tmp_path / "single")
    assert bench["low_v"] == pytest.approx(single["single_low"], abs=2e-3), case
