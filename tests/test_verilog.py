import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ibdomino import verilog
from ibdomino.liberty_reader import LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = ROOT / "verilog" / "model"
CELLS = CASES / "verilog_cells.lib"
FAULTS = CASES / "verilog_faults.lib"
CASE_MODELS = CASES / "verilog_model"
PATH_DELAY = re.compile(r"^    \((\w+) => (\w+)\) = \((\d+\.\d{3}), (\d+\.\d{3})\);$", re.M)
EDGE_DELAY = re.compile(r"^    \((posedge|negedge) (\w+) => \((\w+) ([+-]): (\w+)\)\) = (\d+\.\d{3});$", re.M)
BLOCK = re.compile(r"\n  specify\n(?:.*\n)*?  endspecify\n")


def run(*args):
    return subprocess.run([sys.executable, "-m", "ibdomino.verilog", *map(str, args)], cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def positions(arc, text):
    """Every (table, row, column) of an arc whose entry prints as text at three decimals."""
    return [(kind, row, column) for kind, table in arc.tables.items()
            for row, entries in enumerate(table.values) for column, value in enumerate(entries)
            if f"{value:.3f}" == text]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    paths = verilog.write(CELLS, out)
    assert sorted(path.name for path in out.iterdir()) == sorted(path.name for path in paths)
    return {path.stem: path.read_text() for path in paths}


# ROW CELLS
def test_case_library_holds_every_model():
    assert sorted(read(CELLS).cells) == sorted(path.stem for path in MODELS.glob("*.v"))


def test_case_tables_are_all_different():
    (arc,) = read(CELLS).cells["ibd_inv_4"].pins["Y"].timing
    entries = [f"{value:.3f}" for table in arc.tables.values() for row in table.values for value in row]
    assert len(entries) == 4 * 3 * 4 and len(set(entries)) == len(entries)


def test_delay_is_taken_at_second_slew_and_third_load(written):
    (arc,) = read(CELLS).cells["ibd_inv_4"].pins["Y"].timing
    ((related, pin, rise, fall),) = PATH_DELAY.findall(written["ibd_inv_4"])
    assert (related, pin) == ("A", "Y")
    assert positions(arc, rise) == [("cell_rise", 1, 2)]
    assert positions(arc, fall) == [("cell_fall", 1, 2)]


def test_inverter_specify_block(written):
    assert "\n  specify\n    (A => Y) = (0.114, 0.315);\n  endspecify\nendmodule\n" in written["ibd_inv_4"]


@pytest.mark.parametrize("name", ["ibd_dand2_1", "ibd_dor2_1"])
def test_domino_clock_path_has_both_edges_and_data_paths_only_the_rise(written, name):
    timing = {arc.related_pins[0]: arc for arc in read(CELLS).cells[name].pins["Y"].timing}
    ((related, pin, rise, fall),) = PATH_DELAY.findall(written[name])
    assert (related, pin) == ("CLK", "Y")
    assert positions(timing["CLK"], rise) == [("cell_rise", 1, 2)]
    assert positions(timing["CLK"], fall) == [("cell_fall", 1, 2)]
    edges = EDGE_DELAY.findall(written[name])
    assert [edge[:5] for edge in edges] == [("posedge", "A", "Y", "+", "A"), ("posedge", "B", "Y", "+", "B")]
    for edge, related, pin, sign, source, delay in edges:
        assert positions(timing[related], delay) == [("cell_rise", 1, 2)]
    assert written[name].count("=>") == 3


DOMINO_CHECK = re.compile(r"^    \$setuphold\((posedge|negedge) CLK, (posedge|negedge) (\w+), (-?\d+\.\d{3}), "
                          r"(-?\d+\.\d{3})\);$", re.M)


def test_dual_rail_specify_holds_both_rails_and_every_check(written):
    """Each rail has its clock path and a rise-only path from each input, and each input a setup and hold to
    each clock edge, all traced to their own tables."""
    cell = read(CELLS).cells["ibd_dxor2_1"]
    text = written["ibd_dxor2_1"]
    paths = PATH_DELAY.findall(text)
    assert [path[:2] for path in paths] == [("CLK", "Y"), ("CLK", "Y_N")]
    for _, output, rise, fall in paths:
        timing = {arc.related_pins[0]: arc for arc in cell.pins[output].timing}
        assert positions(timing["CLK"], rise) == [("cell_rise", 1, 2)]
        assert positions(timing["CLK"], fall) == [("cell_fall", 1, 2)]
    edges = EDGE_DELAY.findall(text)
    assert [edge[:5] for edge in edges] == [("posedge", pin, output, "+", pin) for output in ("Y", "Y_N")
                                            for pin in ("A", "A_N", "B", "B_N")]
    for _, related, output, _, _, delay in edges:
        timing = {arc.related_pins[0]: arc for arc in cell.pins[output].timing}
        assert positions(timing[related], delay) == [("cell_rise", 1, 2)]
    assert text.count("=>") == 10

    checks = DOMINO_CHECK.findall(text)
    assert [check[:3] for check in checks] == [(clock, data, pin) for pin in ("A", "A_N", "B", "B_N")
                                               for clock, data in (("posedge", "negedge"), ("negedge", "posedge"))]
    for clock, data, pin, setup, hold in checks:
        edge = "rising" if clock == "posedge" else "falling"
        table = "fall_constraint" if data == "negedge" else "rise_constraint"
        timing = {arc.timing_type: arc.tables[table].values for arc in cell.pins[pin].timing if table in arc.tables}
        assert (f"{timing[f'setup_{edge}'][1][1]:.3f}", f"{timing[f'hold_{edge}'][1][1]:.3f}") == (setup, hold)
    assert "    $width(posedge CLK, 0.312);\n    $width(negedge CLK, 0.457);\n" in text


CLOCKED_DELAY = re.compile(r"^    \(posedge (\w+) => \((\w+) : (\w+)\)\) = \((\d+\.\d{3}), (\d+\.\d{3})\);$", re.M)
SETUPHOLD = re.compile(r"^    \$setuphold\(posedge CLK, (posedge|negedge) (\w+), (-?\d+\.\d{3}), (-?\d+\.\d{3})\);$", re.M)


def test_flop_clock_paths_take_the_typical_entry_of_their_own_bit(written):
    cell = read(CELLS).cells["ibd_dff2_1"]
    paths = CLOCKED_DELAY.findall(written["ibd_dff2_1"])
    assert [path[:3] for path in paths] == [("CLK", "Q0", "D0"), ("CLK", "Q1", "D1")]
    for _, output, _, rise, fall in paths:
        (arc,) = cell.pins[output].timing
        assert positions(arc, rise) == [("cell_rise", 1, 2)]
        assert positions(arc, fall) == [("cell_fall", 1, 2)]
    assert written["ibd_dff2_1"].count("=>") == 2


def test_flop_checks_take_the_middle_entry_of_each_bit_and_edge(written):
    cell = read(CELLS).cells["ibd_dff2_1"]
    checks = SETUPHOLD.findall(written["ibd_dff2_1"])
    assert [check[:2] for check in checks] == [("posedge", "D0"), ("negedge", "D0"), ("posedge", "D1"), ("negedge", "D1")]
    for edge, pin, setup, hold in checks:
        table = "rise_constraint" if edge == "posedge" else "fall_constraint"
        timing = {arc.timing_type: arc.tables[table].values for arc in cell.pins[pin].timing}
        assert (f"{timing['setup_rising'][1][1]:.3f}", f"{timing['hold_rising'][1][1]:.3f}") == (setup, hold)
    assert "    $width(posedge CLK, 0.153);\n    $width(negedge CLK, 0.170);\n" in written["ibd_dff2_1"]


LATCH_CHECK = re.compile(r"^    \$setuphold\(negedge P, (posedge|negedge) D, (-?\d+\.\d{3}), (-?\d+\.\d{3})\);$", re.M)


def test_latch_paths_and_checks_take_their_own_entries(written):
    """The open latch's path from D, the edge path from P's rising edge with D as its data source, and
    the setup and hold of each D edge to the falling P."""
    cell = read(CELLS).cells["ibd_plat_1"]
    text = written["ibd_plat_1"]
    timing = {arc.related_pins[0]: arc for arc in cell.pins["Q"].timing}
    ((related, pin, rise, fall),) = PATH_DELAY.findall(text)
    assert (related, pin) == ("D", "Q")
    assert positions(timing["D"], rise) == [("cell_rise", 1, 2)]
    assert positions(timing["D"], fall) == [("cell_fall", 1, 2)]
    ((related, pin, source, rise, fall),) = CLOCKED_DELAY.findall(text)
    assert (related, pin, source) == ("P", "Q", "D")
    assert positions(timing["P"], rise) == [("cell_rise", 1, 2)]
    assert positions(timing["P"], fall) == [("cell_fall", 1, 2)]
    assert text.count("=>") == 2

    checks = LATCH_CHECK.findall(text)
    assert [edge for edge, _, _ in checks] == ["posedge", "negedge"]
    for edge, setup, hold in checks:
        table = "rise_constraint" if edge == "posedge" else "fall_constraint"
        found = {arc.timing_type: arc.tables[table].values for arc in cell.pins["D"].timing}
        assert (f"{found['setup_falling'][1][1]:.3f}", f"{found['hold_falling'][1][1]:.3f}") == (setup, hold)
    assert "    $width(posedge P, 0.253);\n  endspecify\n" in text
    assert "$width(negedge P" not in text


LATCH_GROUP = '''    latch (IQ, IQN) {
      data_in : "D";
      enable : "P";
    }
'''


@pytest.mark.parametrize("group, message", [
    (LATCH_GROUP.replace('"P"', '"!P"'), "ibd_plat_1: latch (IQ, IQN) is enabled by '!P', whose opening edge is not "
                                         "the posedge of P that the rising_edge arc of Q gives"),
    (LATCH_GROUP.replace('"D"', '"D & P"'), "ibd_plat_1: the data_in 'D & P' of latch (IQ, IQN) is not one pin"),
    (LATCH_GROUP.replace('"D"', '"E"'), "ibd_plat_1: the model has no port E, which the path of P to Q needs"),
    (LATCH_GROUP + LATCH_GROUP, "ibd_plat_1: the function 'IQ' of pin Q names 0 ff groups and 2 latch groups"),
    (LATCH_GROUP + LATCH_GROUP.replace("latch", "ff").replace("data_in", "next_state").replace("enable", "clocked_on"),
     "ibd_plat_1: the function 'IQ' of pin Q names 1 ff groups and 1 latch groups"),
    ("", "ibd_plat_1: the function 'IQ' of pin Q names 0 ff groups, and a rising_edge arc needs one"),
], ids=["inverted_enable", "data_expression", "unknown_data", "two_latches", "latch_and_ff", "no_group"])
def test_a_latch_that_gives_no_edge_path_is_refused(tmp_path, group, message):
    liberty = tmp_path / "verilog_cells.lib"
    text = CELLS.read_text()
    assert text.count(LATCH_GROUP) == 1
    liberty.write_text(text.replace(LATCH_GROUP, group))
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(liberty, tmp_path / "out", ["ibd_plat_1"])
    assert str(caught.value).startswith(message)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", ["ibd_tap_1", "ibd_fill_1"])
def test_cell_without_arcs_has_no_specify(written, name):
    assert "specify" not in written[name]
    assert written[name].splitlines()[1:] == (MODELS / f"{name}.v").read_text().splitlines()[1:]


@pytest.mark.parametrize("name", sorted(path.stem for path in MODELS.glob("*.v")))
def test_first_line_keeps_the_model_sentence(written, name):
    sentence = (MODELS / f"{name}.v").read_text().splitlines()[0]
    assert sentence.startswith("// ") and sentence.endswith(".")
    added = ("specify delays written by" if name in ("ibd_inv_4", "ibd_dand2_1", "ibd_dor2_1", "ibd_dxor2_1", "ibd_dff2_1",
                                                     "ibd_plat_1")
             else "written by")
    assert written[name].splitlines()[0] == f"{sentence[:-1]}; {added} ibdomino.verilog from verilog_cells.lib."


@pytest.mark.parametrize("name", sorted(path.stem for path in MODELS.glob("*.v")))
def test_model_source_is_copied_unchanged(written, name):
    model = (MODELS / f"{name}.v").read_text()
    assert "`timescale 1ns/1ps\n" in model
    assert BLOCK.sub("", written[name]).split("\n", 1)[1] == model.split("\n", 1)[1]


def test_output_is_repeatable(written, tmp_path):
    verilog.write(CELLS, tmp_path / "again")
    result = run(CELLS, "--out", tmp_path / "command")
    assert result.returncode == 0, result.stderr
    for name, text in written.items():
        assert (tmp_path / "again" / f"{name}.v").read_bytes() == text.encode()
        assert (tmp_path / "command" / f"{name}.v").read_bytes() == text.encode()


def test_only_the_named_cells_are_written(tmp_path):
    result = run(CELLS, "--out", tmp_path, "ibd_inv_4")
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["ibd_inv_4.v"]


# TWO-INPUT CELL
def test_one_path_per_input_in_liberty_order(tmp_path):
    (path,) = verilog.write(FAULTS, tmp_path, ["ibd_case_nand2"], CASE_MODELS)
    text = path.read_text()
    assert PATH_DELAY.findall(text) == [("A", "Y", "0.114", "0.314"), ("B", "Y", "0.514", "0.714")]
    assert text.count("=>") == 2


def test_one_edge_arcs_take_their_input_edge(tmp_path):
    (path,) = verilog.write(FAULTS, tmp_path, ["ibd_case_edges"], CASE_MODELS)
    assert EDGE_DELAY.findall(path.read_text()) == [
        ("posedge", "A", "Y", "-", "A", "0.314"), ("negedge", "A", "Y", "-", "A", "0.414"),
        ("negedge", "B", "Y", "+", "B", "0.514")]
    assert "    (" + "A => Y" not in path.read_text()


# REFUSED CELLS
REFUSED = [
    ("ibd_case_orphan", "no model source"),
    ("ibd_case_noend", "exactly one endmodule"),
    ("ibd_case_noport", "the model has no port B"),
    ("ibd_case_nofall", "cell_fall of A to Y is missing"),
    ("ibd_case_narrow", "cell_rise of A to Y is 3 x 2, too small"),
    ("ibd_case_short", "cell_rise of A to Y is 1 x 4, too small"),
    ("ibd_case_swapped", "must be indexed by input_net_transition and total_output_net_capacitance"),
    ("ibd_case_whenonly", "has 0 arcs without a when condition"),
    ("ibd_case_twice", "has 2 arcs without a when condition"),
    ("ibd_case_edge", "the function '' of pin Y names 0 ff groups"),
    ("ibd_case_timescale", "must set `timescale 1ns/1ps"),
    ("ibd_case_negative", "cell_fall of A to Y is negative"),
    ("ibd_case_nonunate", "combinational_rise arc of A to Y is non_unate"),
    ("ibd_case_mixed", "A to Y has 2 arcs without a when condition (combinational, combinational_rise)"),
    ("ibd_case_risetwice", "A to Y has 2 arcs without a when condition (combinational_rise, combinational_rise)"),
    ("ibd_case_norise", "cell_rise of A to Y is missing"),
]


def test_every_fault_cell_is_tested():
    assert sorted(read(FAULTS).cells) == sorted(["ibd_case_nand2", "ibd_case_edges", *[name for name, _ in REFUSED]])


@pytest.mark.parametrize("name, message", REFUSED, ids=[name for name, _ in REFUSED])
def test_refused_cell_is_named(tmp_path, name, message):
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(FAULTS, tmp_path / "out", ["ibd_case_nand2", name], CASE_MODELS)
    assert str(caught.value).startswith(f"{name}: ")
    assert message in str(caught.value)
    assert not (tmp_path / "out").exists()


def test_command_fails_on_a_refused_cell(tmp_path):
    result = run(FAULTS, "--models", CASE_MODELS, "--out", tmp_path, "ibd_case_orphan")
    assert result.returncode == 1
    assert "ibd_case_orphan: no model source" in result.stderr
    assert not list(tmp_path.iterdir())


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(verilog.VerilogError, match="ibd_nand2_1: no such cell"):
        verilog.write(CELLS, tmp_path, ["ibd_nand2_1"])


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        verilog.write(tmp_path / "absent.lib", tmp_path)
    result = run(tmp_path / "absent.lib", "--out", tmp_path / "out")
    assert result.returncode == 1 and "no such Liberty file" in result.stderr


def test_time_unit_other_than_ns_is_refused(tmp_path):
    liberty = tmp_path / "verilog_cells.lib"
    text = CELLS.read_text()
    assert text.count('time_unit : "1ns";') == 1
    liberty.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(verilog.VerilogError, match="time_unit must be 1ns"):
        verilog.write(liberty, tmp_path / "out")


# EDITED MODEL SOURCES
def edited_models(folder, old, new):
    shutil.copytree(MODELS, folder)
    path = folder / "ibd_inv_4.v"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("old, new, message", [
    ("// Inverter at four times the unit drive.\n", "", "must begin with a one-sentence"),
    ("module ibd_inv_4 (Y, A);", "module ibd_inv_8 (Y, A);", "must hold the one module ibd_inv_4"),
    ("  not (Y, A);\n", "  not (Y, A);\n  specify\n  endspecify\n", "has its own specify block"),
    ("endmodule\n", "endmodule\nendmodule\n", "exactly one endmodule"),
    ("  not (Y, A);\nendmodule", "  not (Y, A); endmodule", "exactly one endmodule"),
], ids=["no_title", "other_module", "own_specify", "two_endmodule", "endmodule_inline"])
def test_edited_model_is_refused(tmp_path, old, new, message):
    models = edited_models(tmp_path / "model", old, new)
    with pytest.raises(verilog.VerilogError, match=re.escape(message)) as caught:
        verilog.write(CELLS, tmp_path / "out", ["ibd_inv_4"], models)
    assert str(caught.value).startswith("ibd_inv_4: ")
