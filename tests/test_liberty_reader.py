import os
import re
from pathlib import Path

import pytest

from ibdomino.liberty_reader import LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GARBLED = CASES / "liberty_garbled"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def tables_of(library):
    return [table for cell in library.cells.values() for pin in cell.pins.values()
            for arc in pin.timing + pin.internal_power for table in arc.tables.values()]


# KIT LIBERTY
@pytest.fixture(scope="module")
def kit_path():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="module")
def kit(kit_path):
    return read(kit_path)


def test_kit_library_header(kit):
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert kit.attributes["time_unit"] == "1ns"
    assert kit.attributes["nom_voltage"] == "1.2"
    assert kit.group.complex["capacitive_load_unit"][0].values == ["1", "pf"]
    assert sorted(kit.templates) == ["CONSTRAINT_4x4", "POWER_7x7ds1", "TIMING_DELAY_7x7ds1",
                                     "mpw_CONSTRAINT_4x4", "passive_POWER_7x1ds1"]
    assert kit.templates["TIMING_DELAY_7x7ds1"].variables == ["input_net_transition", "total_output_net_capacitance"]


def test_kit_cells_and_tables_are_all_read(kit, kit_path):
    text = re.sub(r"/\*.*?\*/", "", kit_path.read_text(), flags=re.S)
    cells = re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)", text, re.M)
    assert list(kit.cells) == cells and len(cells) == 84
    assert len(tables_of(kit)) == len(re.findall(r"\bvalues\s*\(", text))


def test_kit_inverter_table_by_position(kit):
    pin = kit.cells["sg13g2_inv_1"].pins["Y"]
    assert pin.attributes["function"] == "!(A)"
    (arc,) = pin.timing
    assert arc.related_pins == ["A"] and arc.timing_type == "combinational"
    assert list(arc.tables) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]

    rise = arc.tables["cell_rise"]
    assert rise.index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert rise.index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert (rise.values[0][0], rise.values[1][2], rise.values[2][1], rise.values[6][6]) == \
        (0.0205647, 0.172342, 0.16103, 2.05537)
    assert arc.tables["cell_fall"].values[1][2] == 0.155482


def test_kit_one_dimensional_and_scalar_tables(kit):
    tables = tables_of(kit)
    scalar = [table for table in tables if table.template == "scalar"]
    assert len(scalar) == 46
    assert all(len(table.values) == 1 and len(table.values[0]) == 1 and not table.index_1 for table in scalar)
    pulse = [table for table in tables if table.template == "mpw_CONSTRAINT_4x4"]
    assert pulse and all(len(table.values) == 1 and len(table.values[0]) == 4 and not table.index_2 for table in pulse)


def test_kit_string_continued_over_lines(kit):
    (table,) = kit.cells["sg13g2_lgcp_1"].group.children("statetable")
    assert table.args == ["CLK GATE", "int_GATE"]
    rows = [row.strip() for row in table.attributes["table"].split(",")]
    assert rows == ["L L : - : L", "L H : - : H", "H - : - : N"]


# SMALL LIBERTY
@pytest.fixture(scope="module")
def small():
    return read(CASES / "liberty_small.lib")


def test_small_library_structure(small):
    assert small.name == "ibdomino_case"
    assert small.attributes == {"delay_model": "table_lookup", "time_unit": "1ns", "nom_voltage": "1.2"}
    assert list(small.cells) == ["case_inv", "case_tie"]
    assert list(small.cells["case_inv"].pins) == ["A", "Y"]
    assert small.cells["case_inv"].attributes == {"area": "9.6768", "cell_footprint": "inv"}
    assert small.cells["case_inv"].pins["A"].attributes["direction"] == "input"
    assert small.cells["case_inv"].pins["Y"].attributes["direction"] == "output"


def test_small_pin_group_with_two_names(small):
    pins = small.cells["case_tie"].pins
    assert list(pins) == ["B", "C"]
    assert pins["B"].attributes == pins["C"].attributes == {"direction": "inout"}


def test_small_repeated_complex_attribute(small):
    (selection,) = small.group.children("wire_load_selection")
    assert [entry.values for entry in selection.complex["wire_load_from_area"]] == \
        [["0", "635", "small"], ["635", "1.27008e+06", "large"]]


def test_small_templates(small):
    delay = small.templates["delay_3x4"]
    assert delay.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert delay.indices == {"index_1": [0.02, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05, 0.2]}
    assert small.templates["passive_3"].kind == "power_lut_template"


def test_small_table_with_own_index(small):
    (arc,) = small.cells["case_inv"].pins["Y"].timing
    rise = arc.tables["cell_rise"]
    assert rise.index_1 == [0.03, 0.2, 0.9]
    assert rise.index_2 == [0.002, 0.02, 0.08, 0.3]
    assert rise.values == [[0.101, 0.102, 0.103, 0.104],
                           [0.111, 0.112, 0.113, 0.114],
                           [0.121, 0.122, 0.123, 0.124]]
    assert rise.values[1][2] == 0.113


def test_small_table_takes_index_from_template(small):
    (arc,) = small.cells["case_inv"].pins["Y"].timing
    fall = arc.tables["cell_fall"]
    assert (fall.index_1, fall.index_2) == ([0.02, 0.1, 0.5], [0.001, 0.01, 0.05, 0.2])
    assert fall.values == [[0.201, 0.202, 0.203, 0.204],
                           [0.211, 0.212, 0.213, 0.214],
                           [0.221, 0.222, 0.223, 0.224]]


def test_small_scalar_and_one_dimensional_tables(small):
    (arc,) = small.cells["case_inv"].pins["Y"].timing
    scalar = arc.tables["fall_transition"]
    assert (scalar.index_1, scalar.index_2, scalar.values) == ([], [], [[0.05]])

    (power,) = small.cells["case_inv"].pins["A"].internal_power
    assert power.related_pins == []
    table = power.tables["rise_power"]
    assert (table.index_1, table.index_2, table.values) == ([0.02, 0.1, 0.5], [], [[0.0011, 0.0012, 0.0013]])


def test_small_string_continued_over_lines(small):
    (table,) = small.cells["case_tie"].group.children("statetable")
    assert "\\" not in table.attributes["table"]
    assert [row.strip() for row in table.attributes["table"].split(",")] == ["L : - : L", "H : - : H"]


# GARBLED LIBERTY
GARBLED_CASES = [
    ("unclosed_group", 1, "library (garbled) is never closed"),
    ("extra_brace", 26, "'}' closes no group"),
    ("no_colon", 11, "area is neither"),
    ("no_semicolon", 11, "attribute area must end with ';'"),
    ("comma_missing", 3, "must be separated by commas"),
    ("short_row", 19, "values row of cell_rise has 2 entries, expected 3"),
    ("missing_row", 17, "table cell_rise has 1 values rows, expected 2"),
    ("bad_number", 18, "is not a list of numbers"),
    ("open_comment", 11, "comment is never closed"),
    ("open_string", 11, "string is never closed"),
    ("stray_backslash", 11, "backslash is not at the end of a line"),
    ("unknown_template", 16, "template delay_3x3, which the library does not define"),
    ("outside_library", 1, "attribute outside the library group"),
    ("two_libraries", 26, "exactly one library group"),
    ("falling_index", 8, "index_2 does not rise strictly"),
    ("attribute_twice", 12, "attribute area is given twice"),
    ("truncated", 11, "file ends inside area"),
]


def test_every_garbled_case_is_tested():
    assert sorted(path.stem for path in GARBLED.glob("*.lib")) == sorted(name for name, _, _ in GARBLED_CASES)


@pytest.mark.parametrize("name, line, message", GARBLED_CASES, ids=[name for name, _, _ in GARBLED_CASES])
def test_garbled_liberty_fails_at_its_line(name, line, message):
    path = GARBLED / f"{name}.lib"
    with pytest.raises(LibertyError) as caught:
        read(path)
    assert (caught.value.path, caught.value.line) == (path, line)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="no such Liberty file") as caught:
        read(path)
    assert str(path) in str(caught.value)
