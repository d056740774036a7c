import itertools
import re
import subprocess
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "verilog" / "model" / "ibd_dxor2_1.v"
CASES = ROOT / "tests" / "cases" / "dxor2"
INPUTS = ("A", "A_N", "B", "B_N", "CLK")
LINE = re.compile(r"^step (\w+) Y=(\S+) Y_N=(\S+)$")
TIMEOUT = 60  # s for one tool run

# The rail that each pair of rising inputs evaluates, from Y = (A & B_N) | (A_N & B) and
# Y_N = (A & B) | (A_N & B_N)
RAIL = {("A", "B"): "Y_N", ("A", "B_N"): "Y", ("A_N", "B"): "Y", ("A_N", "B_N"): "Y_N"}
LOW = ("0", "0")
UNKNOWN = ("x", "x")


class SequenceError(Exception):
    pass


def bench_source(steps):
    lines = ["`timescale 1ns/1ps", "module dxor2_tb;", *[f"  reg {name} = 1'b0;" for name in INPUTS],
             "  wire Y, Y_N;", "",
             "  ibd_dxor2_1 dut (.Y(Y), .Y_N(Y_N), " + ", ".join(f".{name}({name})" for name in INPUTS) + ");", "",
             "  initial begin"]
    for name, levels in steps:
        lines += [f"    {pin} = 1'b{level};" for pin, level in levels.items()]
        lines.append(f'    #1 $display("step {name} Y=%b Y_N=%b", Y, Y_N);')
    return "\n".join(lines + ["    $finish;", "  end", "endmodule", ""])


def levels(model, steps, folder):
    """(Y, Y_N) after each step as the model gives them. A step is (name, {pin: level}), and every input
    starts low."""
    source = folder / "dxor2_tb.v"
    source.write_text(bench_source(steps))
    compiled = folder / "dxor2.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(source), str(model)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise SequenceError(f"iverilog refuses {model.name}: {build.stdout}{build.stderr}".strip())
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != 0:
        raise SequenceError(f"vvp exit {run.returncode} on {model.name}: {run.stderr.strip()}")

    found = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match is None:
            continue
        step, *rails = match.groups()
        for output, level in zip(("Y", "Y_N"), rails):
            if level not in ("0", "1", "x"):
                raise SequenceError(f"{model.name}: {output} is {level} after {step}")
        found[step] = tuple(rails)
    names = [name for name, _ in steps]
    if list(found) != names:
        raise SequenceError(f"{model.name}: steps {', '.join(found) or 'none'} printed, not {', '.join(names)}")
    return found


def evaluated(rail):
    return ("1", "0") if rail == "Y" else ("0", "1")


# RAILS LOW
BOTH_LOW = [("start", {}), ("clock", {"CLK": 1}), ("a_alone", {"A": 1}), ("precharge", {"CLK": 0}),
            ("b_n_early", {"B_N": 1}), ("evaluate", {"CLK": 1}), ("precharge_again", {"CLK": 0}),
            ("cleared", {"A": 0, "B_N": 0}), ("b_early", {"B": 1}), ("b_alone", {"CLK": 1})]
BOTH_LOW_EXPECTED = {"start": LOW, "clock": LOW, "a_alone": LOW, "precharge": LOW, "b_n_early": LOW,
                     "evaluate": ("1", "0"), "precharge_again": LOW, "cleared": LOW, "b_early": LOW, "b_alone": LOW}


def test_both_rails_stay_low_while_a_pair_is_low_or_the_clock_is_low(tmp_path):
    """One rail of a pair alone evaluates nothing, with the clock high or low, and a pair complete before the
    clock rises evaluates only once it has."""
    assert levels(MODEL, BOTH_LOW, tmp_path) == BOTH_LOW_EXPECTED


def test_a_model_written_as_a_xor_b_evaluates_with_the_rails_low(tmp_path):
    found = levels(CASES / "ibd_dxor2_1_xor.v", BOTH_LOW, tmp_path)
    assert found["clock"] == ("0", "1") and found["a_alone"] != LOW


# RISING ORDERS
ORDERS = [(a, b, order) for a, b in RAIL for order in itertools.permutations(("CLK", a, b))]


@pytest.mark.parametrize("a, b, order", ORDERS, ids=["_".join((a, b, *order)) for a, b, order in ORDERS])
def test_each_legal_rising_order_evaluates_its_rail_once_all_have_risen(tmp_path, a, b, order):
    """The clock and one rail of each pair rise in every order. A rail rising while the clock is still low
    is legal and evaluates nothing before the clock rises. The rail then holds while its input falls and
    goes low with the clock."""
    steps = [("start", {})] + [(f"rise_{pin.lower()}", {pin: 1}) for pin in order]
    steps += [("a_fallen", {a: 0}), ("precharged", {"CLK": 0}), ("b_fallen", {b: 0})]
    expected = {"start": LOW, **{f"rise_{pin.lower()}": LOW for pin in order}}
    expected[f"rise_{order[-1].lower()}"] = evaluated(RAIL[(a, b)])
    expected.update({"a_fallen": evaluated(RAIL[(a, b)]), "precharged": LOW, "b_fallen": LOW})
    assert levels(MODEL, steps, tmp_path) == expected


def test_a_recomputing_model_drops_its_rail_when_an_input_falls(tmp_path):
    steps = [("start", {}), ("clock", {"CLK": 1}), ("a", {"A": 1}), ("b_n", {"B_N": 1}), ("a_fallen", {"A": 0})]
    found = levels(CASES / "ibd_dxor2_1_recomputed.v", steps, tmp_path)
    assert found["b_n"] == ("1", "0") and found["a_fallen"] == LOW
    assert levels(MODEL, steps, tmp_path)["a_fallen"] == ("1", "0")


# ILLEGAL PAIRS
ILLEGAL = {
    "a_pair_after_y": ([("clock", {"CLK": 1}), ("a", {"A": 1}), ("b_n", {"B_N": 1}), ("illegal", {"A_N": 1})],
                       {"clock": LOW, "a": LOW, "b_n": ("1", "0"), "illegal": UNKNOWN}),
    "b_pair_after_y_n": ([("clock", {"CLK": 1}), ("a_n", {"A_N": 1}), ("b_n", {"B_N": 1}), ("illegal", {"B": 1})],
                         {"clock": LOW, "a_n": LOW, "b_n": ("0", "1"), "illegal": UNKNOWN}),
    "a_pair_alone": ([("clock", {"CLK": 1}), ("illegal", {"A": 1, "A_N": 1})],
                     {"clock": LOW, "illegal": UNKNOWN}),
    "both_pairs": ([("clock", {"CLK": 1}), ("illegal", {"A": 1, "A_N": 1, "B": 1, "B_N": 1})],
                   {"clock": LOW, "illegal": UNKNOWN}),
    "before_the_clock": ([("early", {"B": 1, "B_N": 1, "A": 1}), ("illegal", {"CLK": 1})],
                         {"early": LOW, "illegal": UNKNOWN}),
}


@pytest.mark.parametrize("case", sorted(ILLEGAL))
def test_an_illegal_pair_is_not_taken_for_data(tmp_path, case):
    """Both rails of a pair high while the clock is high drive both outputs to x, which stays while the pair
    turns legal again and goes only with the clock. The next evaluation is read as usual."""
    steps, expected = ILLEGAL[case]
    steps = [("start", {}), *steps, ("withdrawn", {pin: 0 for pin in ("A_N", "B")}), ("precharged", {"CLK": 0}),
             ("cleared", {pin: 0 for pin in ("A", "A_N", "B", "B_N")}), ("next_a", {"A": 1}), ("next_b", {"B": 1}),
             ("next_clock", {"CLK": 1})]
    expected = {"start": LOW, **expected, "withdrawn": UNKNOWN, "precharged": LOW, "cleared": LOW, "next_a": LOW,
                "next_b": LOW, "next_clock": ("0", "1")}
    assert levels(MODEL, steps, tmp_path) == expected


def test_a_model_that_evaluates_an_illegal_pair_is_caught(tmp_path):
    steps, _ = ILLEGAL["a_pair_after_y"]
    found = levels(CASES / "ibd_dxor2_1_takes_illegal.v", [("start", {}), *steps], tmp_path)
    assert found["illegal"] == ("1", "1")


# BROKEN MODELS
def test_garbled_model_fails(tmp_path):
    with pytest.raises(SequenceError, match="iverilog refuses ibd_dxor2_1_garbled.v"):
        levels(CASES / "ibd_dxor2_1_garbled.v", BOTH_LOW, tmp_path)


def test_undriven_rail_fails(tmp_path):
    with pytest.raises(SequenceError, match="Y_N is z after start"):
        levels(CASES / "ibd_dxor2_1_undriven.v", BOTH_LOW, tmp_path)


def test_missing_steps_fail(tmp_path):
    with pytest.raises(SequenceError, match="steps start, clock printed"):
        levels(CASES / "ibd_dxor2_1_stops.v", BOTH_LOW, tmp_path)


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(SequenceError, match="iverilog refuses ibd_dxor2_1_absent.v"):
        levels(CASES / "ibd_dxor2_1_absent.v", BOTH_LOW, tmp_path)
