import re
import subprocess
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
TESTBENCH = CASES / "ibd_block_tb.v"
NETLIST = ROOT / "block" / "ibd_block.v"
MODELS = [ROOT / "verilog" / f"{name}.v" for name in ("ibd_inv_4", "ibd_dand2_1", "ibd_dor2_1", "ibd_dff2_1",
                                                    "ibd_dxor2_1", "ibd_plat_1")]
LINE = re.compile(r"^edge d0=(\S) d1=(\S) y_and=(\S) y_nand=(\S) y_or=(\S) y_nor=(\S) y_xor=(\S) y_xnor=(\S) "
                  r"y_chain=(\S) a=(\S) y_fo=(\S{4})$")
EDGES = 11
TIMEOUT = 60  # s for one tool run


class BlockError(Exception):
    pass


def samples(models, folder):
    """(d0, d1, y_and, y_nand, y_or, y_nor, y_xor, y_xnor, y_chain, a, y_fo) at each rising clk, as the cell
    models give them."""
    compiled = folder / "block.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(TESTBENCH), str(NETLIST), *map(str, models)],
                           capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise BlockError(f"iverilog refuses the block: {build.stdout}{build.stderr}".strip())
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != 0:
        raise BlockError(f"vvp exit {run.returncode}: {run.stderr.strip()}")
    found = []
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match is None:
            raise BlockError(f"unparsed line '{line.strip()}'")
        found.append(match.groups())
    if len(found) != EDGES:
        raise BlockError(f"{len(found)} rising edges printed, not {EDGES}")
    return found


def misses(found):
    """Edges at which an output differs from what the path should give. A pair taken at one rising edge
    reaches y_and, y_nand, y_or, y_nor, y_xor and y_xnor at the next."""
    wrong = []
    for index, (d0, d1, y_and, y_nand, y_or, y_nor, y_xor, y_xnor, y_chain, a, y_fo) in enumerate(found):
        if y_chain != a or y_fo != "1111":
            wrong.append(f"edge {index}: y_chain={y_chain} with a={a}, y_fo={y_fo}")
        if index == 0:
            continue
        before = found[index - 1]
        both = int(before[0] == "1" and before[1] == "1")
        either = int(before[0] == "1" or before[1] == "1")
        if (y_and, y_nand) != (str(both), str(1 - both)):
            wrong.append(f"edge {index}: y_and={y_and} y_nand={y_nand} after d0={before[0]} d1={before[1]}")
        if (y_or, y_nor) != (str(either), str(1 - either)):
            wrong.append(f"edge {index}: y_or={y_or} y_nor={y_nor} after d0={before[0]} d1={before[1]}")
        differ = int(before[0] != before[1])
        if (y_xor, y_xnor) != (str(differ), str(1 - differ)):
            wrong.append(f"edge {index}: y_xor={y_xor} y_xnor={y_xnor} after d0={before[0]} d1={before[1]}")
    return wrong


def test_launch_and_capture_flops_carry_the_and_or_and_xor_of_each_pair(tmp_path):
    found = samples(MODELS, tmp_path)
    assert {(d0, d1) for d0, d1, *_ in found} == {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")}
    assert misses(found) == []


def test_a_flop_model_on_the_falling_edge_is_caught(tmp_path):
    models = MODELS[:3] + [CASES / "ibd_dff2_1_falling.v", *MODELS[4:]]
    assert misses(samples(models, tmp_path))


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(BlockError, match="iverilog refuses the block"):
        samples(MODELS[:3], tmp_path)


def test_too_few_edges_fail(tmp_path):
    with pytest.raises(BlockError, match="rising edges printed"):
        samples(MODELS[:3] + [CASES / "ibd_dff2_1_stops.v", *MODELS[4:]], tmp_path)


def test_an_or2_model_that_computes_and_is_caught(tmp_path):
    models = [MODELS[0], MODELS[1], ROOT / "tests" / "cases" / "hold_data" / "ibd_dor2_1_and.v", *MODELS[3:]]
    assert any("y_or" in miss for miss in misses(samples(models, tmp_path)))


def test_an_xor2_model_with_its_rails_swapped_is_caught(tmp_path):
    # a deliberate test bug: a copy of the model whose output buffers trade their rails
    text = MODELS[4].read_text()
    swapped = text.replace("buf (Y, evaluated);\n  buf (Y_N, evaluated_n);", "buf (Y, evaluated_n);\n  buf (Y_N, evaluated);")
    assert swapped != text, "the model's output buffers are no longer where the swap expects them"
    (tmp_path / "swapped.v").write_text(swapped)
    models = MODELS[:4] + [tmp_path / "swapped.v", *MODELS[5:]]
    assert any("y_xor" in miss for miss in misses(samples(models, tmp_path)))


def test_a_latch_model_with_its_data_and_pulse_swapped_is_caught(tmp_path):
    # a deliberate test bug: a copy of the latch model that stores P while D is high
    text = MODELS[5].read_text()
    swapped = text.replace("if (P)\n      stored <= D;", "if (D)\n      stored <= P;")
    assert swapped != text, "the latch model's store is no longer where the swap expects it"
    (tmp_path / "swapped.v").write_text(swapped)
    models = MODELS[:5] + [tmp_path / "swapped.v"]
    assert any("y_and" in miss for miss in misses(samples(models, tmp_path)))
