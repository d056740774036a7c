import tomllib
from pathlib import Path

import pytest

from ibdomino.characterise import cells, liberty, runner
from ibdomino.characterise.runner import CharacteriseError, Corner
from ibdomino.liberty_reader import read

ROOT = Path(__file__).resolve().parent.parent
SS = Corner("ss", "ss", 1.08, 125, "wcs", "wcs")
SLEWS = (0.02, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.1)


def distinct(offset):
    return [[offset + 10 * row + column + 0.5 for column in range(len(LOADS))] for row in range(len(SLEWS))]


def inverter():
    tables = {kind: cells.Table(SLEWS, LOADS, distinct(100 * number)) for number, kind in enumerate(
        ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"))}
    arc = cells.ArcData("A", "Y", "negative_unate", tables, {})
    data = cells.CellData("ibd_inv_9", "combinational", 3.5, {"Y": "!A"}, ["A"],
                          {(("A", 0),): 10.0, (("A", 1),): 30.0}, {"A": (0.004, 0.006)}, [arc], 0.1)
    return data


def written(tmp_path, *extra):
    spec = cells.LibrarySpec(SLEWS, 0.5, {"ibd_inv_9": cells.CellSpec("ibd_inv_9", "combinational", {"Y": "!A"}, LOADS)})
    tap = cells.CellData("ibd_tap_9", "tap", 1.2, {}, [], {(): 0.0})
    fill = cells.CellData("ibd_fill_9", "fill", 0.6, {}, [], {(): 0.0})
    path = tmp_path / "ibdomino_ss_1p08V_125C.lib"
    path.write_text(liberty.library("ibdomino_ss_1p08V_125C", SS, spec, [inverter(), tap, fill, *extra]))
    return read(path)


def test_header_follows_the_kit(tmp_path):
    attributes = written(tmp_path).attributes
    expected = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V", "current_unit": "1uA",
                "nom_voltage": "1.08", "nom_temperature": "125", "delay_model": "table_lookup",
                "input_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
                "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_fall": "80"}
    for name, value in expected.items():
        assert str(attributes[name]).strip('"') == value, name


def test_tables_read_back_in_place(tmp_path):
    cell = written(tmp_path).cells["ibd_inv_9"]
    timing = cell.pins["Y"].timing[0]
    assert timing.related_pins == ["A"]
    assert timing.attributes["timing_sense"] == "negative_unate"
    for number, kind in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
        table = timing.tables[kind]
        assert table.index_1 == list(SLEWS) and table.index_2 == list(LOADS)
        assert table.values == distinct(100 * number), kind
    power = cell.pins["Y"].internal_power[0]
    assert power.tables["rise_power"].values == distinct(400)
    assert power.tables["fall_power"].values == distinct(500)


def test_pins_leakage_and_area(tmp_path):
    cell = written(tmp_path).cells["ibd_inv_9"]
    assert float(cell.attributes["area"]) == 3.5
    assert float(cell.attributes["cell_leakage_power"]) == 20.0
    assert float(cell.pins["A"].attributes["rise_capacitance"]) == 0.004
    assert float(cell.pins["A"].attributes["fall_capacitance"]) == 0.006
    assert float(cell.pins["A"].attributes["capacitance"]) == 0.005
    assert float(cell.pins["A"].attributes["max_transition"]) == 0.5
    assert float(cell.pins["Y"].attributes["max_capacitance"]) == 0.1
    leakage = [child for child in cell.group.children("leakage_power")]
    whens = sorted(child.attributes["when"].strip('"') for child in leakage)
    assert whens == ["!A", "A"]


def test_tap_and_fill_are_physical_only(tmp_path):
    library = written(tmp_path)
    for name in ("ibd_tap_9", "ibd_fill_9"):
        attributes = library.cells[name].attributes
        assert attributes["dont_use"] == "true" and attributes["dont_touch"] == "true"
        assert not library.cells[name].pins
    assert library.cells["ibd_fill_9"].attributes["is_filler_cell"] == "true"
    assert "is_filler_cell" not in library.cells["ibd_tap_9"].attributes


def test_a_library_without_a_load_grid_fails():
    spec = cells.LibrarySpec(SLEWS, 0.5, {"ibd_tap_9": cells.CellSpec("ibd_tap_9", "tap", {})})
    with pytest.raises(CharacteriseError, match="no cell has a load grid"):
        liberty.library("ibdomino_ss_1p08V_125C", SS, spec, [])


# COMMITTED LIBRARIES
CONFIG = tomllib.loads((ROOT / "signoff" / "ibdomino.toml").read_text())


@pytest.mark.parametrize("name", sorted(runner.corners()))
def test_committed_liberty_holds_every_cell_at_its_corner(name):
    corner, path = runner.corners()[name]
    library = read(ROOT / path)
    assert library.name == Path(path).stem
    assert list(library.cells) == CONFIG["library"]["cells"]
    assert float(library.attributes["nom_voltage"]) == corner.vdd
    assert float(library.attributes["nom_temperature"]) == corner.temp


def test_characterisation_table_lists_the_library():
    assert list(cells.load_table().cells) == CONFIG["library"]["cells"]
