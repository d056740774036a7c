import re
import subprocess
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hold_data"
TESTBENCH = CASES / "dand2_hold_data_tb.v"
MODEL = ROOT / "verilog" / "model" / "ibd_dand2_1.v"
STEPS = ("precharge", "evaluated", "a_fallen", "precharged")
LINE = re.compile(r"^(\w+) Y=(\S+)$")
TIMEOUT = 60  # s for one tool run


class SequenceError(Exception):
    pass


def levels(model, folder):
    """Y after each step of the sequence, as the model gives it."""
    compiled = folder / "hold_data.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(TESTBENCH), str(model)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise SequenceError(f"iverilog refuses {model.name}: {build.stdout}{build.stderr}".strip())
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != 0:
        raise SequenceError(f"vvp exit {run.returncode} on {model.name}: {run.stderr.strip()}")

    found = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        if match is None or match.group(1) not in STEPS:
            continue
        step, level = match.groups()
        if level not in ("0", "1"):
            raise SequenceError(f"{model.name}: Y is {level} after {step}")
        found[step] = int(level)
    if tuple(found) != STEPS:
        raise SequenceError(f"{model.name}: steps {', '.join(found) or 'none'} printed, not {', '.join(STEPS)}")
    return found


def test_model_holds_y_until_clk_falls(tmp_path):
    assert levels(MODEL, tmp_path) == {"precharge": 0, "evaluated": 1, "a_fallen": 1, "precharged": 0}


def test_recomputing_model_drops_y(tmp_path):
    assert levels(CASES / "ibd_dand2_1_recomputed.v", tmp_path) == {
        "precharge": 0, "evaluated": 1, "a_fallen": 0, "precharged": 0}


def test_garbled_model_fails(tmp_path):
    with pytest.raises(SequenceError, match="iverilog refuses ibd_dand2_1_garbled.v"):
        levels(CASES / "ibd_dand2_1_garbled.v", tmp_path)


def test_undriven_output_fails(tmp_path):
    with pytest.raises(SequenceError, match="Y is z after precharge"):
        levels(CASES / "ibd_dand2_1_undriven.v", tmp_path)


def test_missing_steps_fail(tmp_path):
    with pytest.raises(SequenceError, match="steps precharge, evaluated printed"):
        levels(CASES / "ibd_dand2_1_stops.v", tmp_path)
