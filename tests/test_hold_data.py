import re
import subprocess
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hold_data"
MODELS = ROOT / "verilog" / "model"
TESTBENCHES = {"ibd_dand2_1": CASES / "dand2_hold_data_tb.v", "ibd_dor2_1": CASES / "dor2_hold_data_tb.v"}
STEPS = {"ibd_dand2_1": ("precharge", "evaluated", "a_fallen", "precharged"),
         "ibd_dor2_1": ("precharge", "idle", "evaluated", "a_fallen", "precharged", "b_evaluated")}
LINE = re.compile(r"^(\w+) Y=(\S+)$")
TIMEOUT = 60  # s for one tool run


class SequenceError(Exception):
    pass


def levels(model, folder, cell="ibd_dand2_1"):
    """Y after each step of the cell's sequence, as the model gives it."""
    steps = STEPS[cell]
    compiled = folder / "hold_data.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(TESTBENCHES[cell]), str(model)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise SequenceError(f"iverilog refuses {model.name}: {build.stdout}{build.stderr}".strip())
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != 0:
        raise SequenceError(f"vvp exit {run.returncode} on {model.name}: {run.stderr.strip()}")

    found = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        if match is None or match.group(1) not in steps:
            continue
        step, level = match.groups()
        if level not in ("0", "1"):
            raise SequenceError(f"{model.name}: Y is {level} after {step}")
        found[step] = int(level)
    if tuple(found) != steps:
        raise SequenceError(f"{model.name}: steps {', '.join(found) or 'none'} printed, not {', '.join(steps)}")
    return found


def test_model_holds_y_until_clk_falls(tmp_path):
    assert levels(MODELS / "ibd_dand2_1.v", tmp_path) == {"precharge": 0, "evaluated": 1, "a_fallen": 1,
                                                          "precharged": 0}


def test_recomputing_model_drops_y(tmp_path):
    assert levels(CASES / "ibd_dand2_1_recomputed.v", tmp_path) == {
        "precharge": 0, "evaluated": 1, "a_fallen": 0, "precharged": 0}


# OR2
def test_or2_model_evaluates_either_input_and_holds_y_until_clk_falls(tmp_path):
    assert levels(MODELS / "ibd_dor2_1.v", tmp_path, "ibd_dor2_1") == {
        "precharge": 0, "idle": 0, "evaluated": 1, "a_fallen": 1, "precharged": 0, "b_evaluated": 1}


def test_recomputing_or2_model_drops_y(tmp_path):
    assert levels(CASES / "ibd_dor2_1_recomputed.v", tmp_path, "ibd_dor2_1") == {
        "precharge": 0, "idle": 0, "evaluated": 1, "a_fallen": 0, "precharged": 0, "b_evaluated": 1}


def test_or2_model_of_the_and_function_misses_the_single_input(tmp_path):
    assert levels(CASES / "ibd_dor2_1_and.v", tmp_path, "ibd_dor2_1") == {
        "precharge": 0, "idle": 0, "evaluated": 0, "a_fallen": 0, "precharged": 0, "b_evaluated": 0}


def test_or2_sequence_with_the_and2_model_fails(tmp_path):
    with pytest.raises(SequenceError, match="iverilog refuses ibd_dand2_1.v"):
        levels(MODELS / "ibd_dand2_1.v", tmp_path, "ibd_dor2_1")


def test_garbled_model_fails(tmp_path):
    with pytest.raises(SequenceError, match="iverilog refuses ibd_dand2_1_garbled.v"):
        levels(CASES / "ibd_dand2_1_garbled.v", tmp_path)


def test_undriven_output_fails(tmp_path):
    with pytest.raises(SequenceError, match="Y is z after precharge"):
        levels(CASES / "ibd_dand2_1_undriven.v", tmp_path)


def test_missing_steps_fail(tmp_path):
    with pytest.raises(SequenceError, match="steps precharge, evaluated printed"):
        levels(CASES / "ibd_dand2_1_stops.v", tmp_path)
