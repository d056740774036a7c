import dataclasses
import itertools
from pathlib import Path

import pytest

from ibdomino import layout, rules, template
from ibdomino.layout.dcvs import dxor2
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import to_nm as nm
from expected import ACTIV, GATPOLY
from readback import read_gds

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()
ROW = template.load(rules=TABLE)
NAME = "ibd_dxor2_1"
PARAMETERS = layout.CELLS[NAME][1]
INPUTS = ("A", "A_N", "B", "B_N", "CLK")

# Each rail's dynamic node discharges through a CLK, a B-rail and an A-rail device
PATHS = {"Y": {("A_N", "B", "CLK"), ("A", "B_N", "CLK")}, "Y_N": {("A", "B", "CLK"), ("A_N", "B_N", "CLK")}}


def build(sites=PARAMETERS["sites"], **sizes):
    return dxor2("test_dxor2", TABLE, ROW, sites, dataclasses.replace(PARAMETERS["sizes"], **sizes))


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return nm((dx * dx + dy * dy) ** 0.5)


# TREE READ BACK
def extracted_devices(path):
    """(drain, gate, source, model, w_nm) of every device of a flat extracted netlist."""
    if not path.is_file():
        raise AssertionError(f"{path} is missing: make library extracts every cell before the unit tests")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[1], words[2], words[3], words[5], nm(float(values["w"].rstrip("u")))))
    return found


def tree_paths(found, start):
    """Gate sets of every path of input-gated NMOS from a dynamic node to VSS that passes no other dynamic node."""
    tree = [(d, g, s) for d, g, s, model, _ in found if model == "sg13_lv_nmos" and g in INPUTS]
    dynamic = {g for d, g, s, model, _ in found if model == "sg13_lv_nmos" and {d, s} & set(PATHS)}
    paths = set()

    def walk(node, gates, seen):
        if node == "VSS":
            paths.add(tuple(sorted(gates)))
            return
        for d, g, s in tree:
            for here, there in ((d, s), (s, d)):
                if here == node and there not in seen and (there not in dynamic or there == start):
                    walk(there, gates + [g], seen | {there})

    walk(start, [], {start})
    return paths


def test_extracted_tree_has_seven_nmos_and_every_path_three_high():
    found = extracted_devices(ROOT / "build" / "extracted" / f"{NAME}.spice")
    tree = [device for device in found if device[3] == "sg13_lv_nmos" and device[1] in INPUTS]
    assert len(tree) == 7 and {w for *_, w in tree} == {nm(PARAMETERS["sizes"].stack)}
    for output, expected in PATHS.items():
        node = next(g for d, g, s, model, _ in found if model == "sg13_lv_nmos" and output in (d, s))
        assert tree_paths(found, node) == expected, output


def test_tree_walk_finds_a_fourth_high_path_and_a_missing_one():
    found = [("n2", "CLK", "VSS", "sg13_lv_nmos", 980), ("x", "B", "n2", "sg13_lv_nmos", 980),
             ("nb", "C", "x", "sg13_lv_nmos", 980), ("dy", "A_N", "nb", "sg13_lv_nmos", 980),
             ("Y", "dy", "VSS", "sg13_lv_nmos", 350)]
    assert tree_paths(found, "dy") == set()
    found[2] = ("nb", "B_N", "x", "sg13_lv_nmos", 980)
    assert tree_paths(found, "dy") == {("A_N", "B", "B_N", "CLK")}


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        extracted_devices(tmp_path / f"{NAME}.spice")


def test_drawn_tree_has_seven_gates_over_two_strips(tmp_path):
    drawing = read_gds(build().write_gds(TABLE, tmp_path / "x.gds"))
    height = nm(PARAMETERS["sizes"].stack)
    strips = [box for box in drawing.on(*ACTIV) if box[3] - box[1] == height]
    gates = [(poly, strip) for poly, strip in itertools.product(drawing.on(*GATPOLY), strips)
             if poly[0] < strip[2] and strip[0] < poly[2] and poly[1] < strip[1] and strip[3] < poly[3]]
    assert len(strips) == 2 and [sum(1 for _, s in gates if s == strip) for strip in sorted(strips)] == [5, 2]


def test_device_list_is_the_schematic_topology():
    gates = sorted((d.gate, d.drain, d.source) for d in build().devices if d.gate in INPUTS and d.model.endswith("nmos"))
    assert gates == sorted([("CLK", "n2", "VSS"), ("B", "nb", "n2"), ("B_N", "nb_n", "n2"), ("A_N", "dy", "nb"),
                            ("A", "dy_n", "nb"), ("A", "dy", "nb_n"), ("A_N", "dy_n", "nb_n")])


# LIMITS OF THE GENERATOR
def test_tree_holds_three_rows_at_its_width_and_not_5_nm_less():
    build(stack=0.98)
    with pytest.raises(LayoutError, match="three rows"):
        build(stack=0.975)


def test_cell_fits_its_sites_and_not_one_fewer():
    build(sites=PARAMETERS["sites"])
    with pytest.raises(LayoutError, match="more than"):
        build(sites=PARAMETERS["sites"] - 1)


def test_pins_sit_on_metal2_tracks():
    cell = build()
    tracks = {nm(t) for t in ROW.metal2_tracks(cell.width)}
    signals = [pin for pin in cell.pins.values() if pin.use == "SIGNAL"]
    assert sorted(pin.name for pin in signals) == sorted([*INPUTS, "Y", "Y_N"])
    assert {nm(pin.label[0]) for pin in signals} <= tracks
    assert len({pin.label[0] for pin in signals}) == len(signals)


def test_nb_n_step_keeps_exactly_m1_b_from_the_nb_lane_and_dy_n():
    cell = build()
    metal = cell.on("Metal1")
    step = next(r for r in metal if r.net == "nb_n" and nm(r.width) == nm(TABLE.rule("M1.a")) and r.height > r.width)
    nb = min(gap(step, r) for r in metal if r.net == "nb")
    dy_n = min(gap(step, r) for r in metal if r.net == "dy_n")
    assert nb == dy_n == nm(TABLE.rule("M1.b"))


def test_metal1_of_different_nets_keeps_m1_b():
    cell = build()
    for first, second in itertools.combinations(cell.on("Metal1"), 2):
        if first.net != second.net:
            assert gap(first, second) >= nm(TABLE.rule("M1.b")), (first, second)


def test_poly_of_different_nets_keeps_gat_b_and_the_a_bars_nest():
    cell = build()
    poly = cell.on("GatPoly")
    for first, second in itertools.combinations(poly, 2):
        if first.net != second.net:
            assert gap(first, second) >= nm(TABLE.rule("Gat.b")), (first, second)
    bars = {r.net: r for r in poly if r.width > 1.0 and r.net in ("A", "A_N", "CLK")}
    assert bars["CLK"].y0 > bars["A_N"].y1 > bars["A"].y1
    assert bars["A_N"].x0 < bars["A"].x0 and bars["A"].x1 < bars["A_N"].x1
