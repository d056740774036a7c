import tomllib
from pathlib import Path

import pytest

from ibdomino import generate, layout
from expected import BOUNDARY, CLASSES, METAL1, METAL1_PIN, METAL1_TEXT
from readback import ReadError, nm, read_gds, read_lef, schematic, verilog_ports

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = {key: value for section in tomllib.loads((ROOT / "rules" / "template.toml").read_text()).values()
            for key, value in section.items()}
POWER = {"VDD": "POWER", "VSS": "GROUND"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert generate.main(["gds", "--out", str(out)]) == 0
    assert generate.main(["lef", "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def macros(built):
    found = {}
    for name in layout.CELLS:
        lef = read_lef(built / "lef" / f"{name}.lef")
        assert list(lef["macros"]) == [name] and not lef["sites"]
        found[name] = lef["macros"][name]
    return found


def expected_pins(name):
    pins = verilog_ports(ROOT / "verilog" / f"{name}.v", name)
    return {**pins, **{net: "INOUT" for net in POWER}}


def test_every_cell_has_an_expected_class():
    assert sorted(CLASSES) == sorted(layout.CELLS)


# LEF
@pytest.mark.parametrize("name", sorted(CLASSES))
def test_lef_class_follows_the_cell_kind(macros, name):
    assert " ".join(macros[name]["CLASS"]) == CLASSES[name]


@pytest.mark.parametrize("name", sorted(CLASSES))
def test_lef_pins_follow_verilog_and_schematic(macros, name):
    pins = macros[name]["pins"]
    expected = expected_pins(name)
    ports, _ = schematic(ROOT / "schematic" / f"{name}.spice", name)

    assert sorted(pins) == sorted(expected) == sorted(ports)
    for pin, direction in expected.items():
        assert pins[pin]["DIRECTION"] == [direction], pin
        assert pins[pin]["USE"] == [POWER.get(pin, "SIGNAL")], pin
        assert pins[pin]["ports"], f"{pin} has no port geometry"


@pytest.mark.parametrize("name", sorted(CLASSES))
def test_lef_size_and_site(macros, name):
    macro = macros[name]
    width, by, height = macro["SIZE"]
    assert by == "BY"
    assert nm(float(height)) == nm(TEMPLATE["row_height"])
    assert nm(float(width)) > 0 and nm(float(width)) % nm(TEMPLATE["site_width"]) == 0
    assert macro["SITE"] == [TEMPLATE["site"]]
    assert macro["ORIGIN"] == ["0", "0"]


def test_site_lef_follows_the_template(built):
    lef = read_lef(built / "lef" / f"{TEMPLATE['site']}.lef")
    assert list(lef["sites"]) == [TEMPLATE["site"]] and not lef["macros"]
    site = lef["sites"][TEMPLATE["site"]]
    width, by, height = site["SIZE"]
    assert (nm(float(width)), by, nm(float(height))) == (nm(TEMPLATE["site_width"]), "BY", nm(TEMPLATE["row_height"]))
    assert site["CLASS"] == [TEMPLATE["site_class"]]
    assert site["SYMMETRY"] == TEMPLATE["site_symmetry"].split()


# GDS
@pytest.mark.parametrize("name", sorted(CLASSES))
def test_gds_boundary_is_the_lef_size(built, macros, name):
    drawing = read_gds(built / "gds" / f"{name}.gds", name)
    width, _, height = macros[name]["SIZE"]
    assert drawing.on(*BOUNDARY) == [(0, 0, nm(float(width)), nm(float(height)))]


@pytest.mark.parametrize("name", sorted(CLASSES))
def test_gds_pins_have_shapes_and_labels_inside(built, name):
    drawing = read_gds(built / "gds" / f"{name}.gds", name)
    shapes = drawing.on(*METAL1_PIN)
    metal = drawing.on(*METAL1)
    labels = [(text, x, y) for text, layer, texttype, x, y in drawing.labels if (layer, texttype) == METAL1_TEXT]

    assert sorted(text for text, _, _ in labels) == sorted(expected_pins(name))
    for text, x, y in labels:
        under = [box for box in shapes if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        assert under, f"{name}: label {text} lies on no Metal1 pin shape"
    for box in shapes:
        assert any(m[0] <= box[0] and m[1] <= box[1] and box[2] <= m[2] and box[3] <= m[3] for m in metal), \
            f"{name}: pin shape {box} is not on drawn Metal1"


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pin_group(shapes, x, y):
    """The pin shapes joined, directly or through others, to the one under (x, y)."""
    group = [box for box in shapes if box[0] <= x <= box[2] and box[1] <= y <= box[3]][:1]
    grown = True
    while grown:
        more = [box for box in shapes if box not in group and any(touching(box, member) for member in group)]
        group += more
        grown = bool(more)
    return sorted(group)


@pytest.mark.parametrize("name", sorted(CLASSES))
def test_lef_ports_match_the_gds_pin_shapes(built, macros, name):
    drawing = read_gds(built / "gds" / f"{name}.gds", name)
    shapes = drawing.on(*METAL1_PIN)
    for text, layer, texttype, x, y in drawing.labels:
        group = pin_group(shapes, x, y)
        ports = sorted(tuple(rect[1:]) for rect in macros[name]["pins"][text]["ports"] if rect[0] == "Metal1")
        assert group
        if text in POWER:
            # the power ports add the supply straps that only the rail's pin shape names in GDS
            assert set(group) <= set(ports), text
        else:
            assert group == ports, text


# READERS
SMALL_LEF = """VERSION 5.7 ;
MACRO cell
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.2 0.2 ;
    END
  END A
END cell
END LIBRARY
"""


def test_lef_reader_reads_a_small_macro(tmp_path):
    (tmp_path / "small.lef").write_text(SMALL_LEF)
    macro = read_lef(tmp_path / "small.lef")["macros"]["cell"]
    assert macro["CLASS"] == ["CORE"]
    assert macro["pins"]["A"]["ports"] == [("Metal1", 0, 0, 200, 200)]


@pytest.mark.parametrize("old, new, words", [
    ("    DIRECTION INPUT ;\n", "    DIRECTION INPUT ;\n    WIDTH 2 ;\n", "WIDTH"),
    ("  END A\n", "  END B\n", "closes"),
    ("RECT 0 0 0.2 0.2 ;", "RECT 0 0 0.2 ;", "four numbers"),
    ("END LIBRARY\n", "", "ends inside"),
], ids=["unknown-statement", "wrong-end", "short-rect", "cut"])
def test_lef_reader_refuses_garbled_text(tmp_path, old, new, words):
    assert SMALL_LEF.count(old) == 1
    (tmp_path / "garbled.lef").write_text(SMALL_LEF.replace(old, new))
    with pytest.raises(ReadError, match=words):
        read_lef(tmp_path / "garbled.lef")


@pytest.mark.parametrize("reader", [read_lef, read_gds, lambda path: verilog_ports(path, "ibd_inv_4"),
                                    lambda path: schematic(path, "ibd_inv_4")],
                         ids=["lef", "gds", "verilog", "spice"])
def test_readers_refuse_a_missing_file(tmp_path, reader):
    with pytest.raises(ReadError, match="no such"):
        reader(tmp_path / "absent")


def test_gds_reader_refuses_a_polygon_that_is_not_a_rectangle(tmp_path):
    import gdstk

    library = gdstk.Library()
    library.new_cell("ibd_inv_4").add(gdstk.Polygon([(0, 0), (1, 0), (0, 1)], layer=8))
    library.write_gds(str(tmp_path / "triangle.gds"))
    with pytest.raises(ReadError, match="not a rectangle"):
        read_gds(tmp_path / "triangle.gds")


def test_verilog_reader_refuses_an_undeclared_port(tmp_path):
    path = tmp_path / "cell.v"
    path.write_text((ROOT / "verilog" / "ibd_inv_4.v").read_text().replace("  input A;\n", ""))
    with pytest.raises(ReadError, match="differ"):
        verilog_ports(path, "ibd_inv_4")


def test_spice_reader_refuses_a_multiplier(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text((ROOT / "schematic" / "ibd_inv_4.spice").read_text().replace("ng=1", "ng=1 m=2", 1))
    with pytest.raises(ReadError, match="parameters"):
        schematic(path, "ibd_inv_4")
