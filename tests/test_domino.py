import dataclasses
import importlib
import itertools

import pytest

from ibdomino import layout, rules, template
from ibdomino.layout import devices
from ibdomino.layout.domino import DYNAMIC, Sizes, domino
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import to_nm as nm

TABLE = rules.load()
ROW = template.load(rules=TABLE)
GENERATOR, PARAMETERS = layout.CELLS["ibd_dand2_1"]
SIZES = PARAMETERS["sizes"]


def build(sites=PARAMETERS["sites"], inputs=PARAMETERS["inputs"], **sizes):
    return domino("test_domino", TABLE, ROW, sites, inputs, dataclasses.replace(SIZES, **sizes))


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return nm((dx * dx + dy * dy) ** 0.5)


def pads(cell):
    side = nm(devices.gate_pad(TABLE))
    return [r for r in cell.on("GatPoly") if nm(r.width) == side and nm(r.height) == side]


def stack_fingers(cell, inputs):
    nets = ["CLK", *inputs]
    found = {r.net: r for r in cell.on("GatPoly") if r.net in nets and nm(r.width) == nm(TABLE.rule("Gat.a"))}
    return [found[net] for net in nets]


# SERIES STACK (design review R2)
def sites_for(inputs):
    return PARAMETERS["sites"] + len(inputs) - 2


@pytest.mark.parametrize("inputs", [("B", "A"), ("C", "B", "A")])
def test_series_gates_of_different_nets_sit_at_the_split_pitch_on_tracks(inputs):
    cell = build(sites=sites_for(inputs), inputs=inputs)
    tracks = {nm(t) for t in ROW.metal2_tracks(cell.width)}
    foot, *centres = [nm((f.x0 + f.x1) / 2) for f in stack_fingers(cell, inputs)]
    assert [b - a for a, b in zip(centres, centres[1:])] == [nm(devices.finger_pitch(TABLE, "split"))] * (len(inputs) - 1)
    assert set(centres) <= tracks

    # the foot's drain takes a contact, and the clock pad stays on the track below the first input
    assert centres[0] - foot == nm(devices.finger_pitch(TABLE, "contacted"))
    clock_pad = next(p for p in pads(cell) if p.net == "CLK")
    assert nm((clock_pad.x0 + clock_pad.x1) / 2) == centres[0] - nm(devices.finger_pitch(TABLE, "split"))


@pytest.mark.parametrize("inputs", [("B", "A"), ("C", "B", "A")])
def test_pads_keep_gat_b_from_poly_of_other_nets(inputs):
    cell = build(sites=sites_for(inputs), inputs=inputs)
    poly = cell.on("GatPoly")
    assert len(pads(cell)) == len(inputs) + 4
    for pad, other in itertools.product(pads(cell), poly):
        if other.net != pad.net:
            assert gap(pad, other) >= nm(TABLE.rule("Gat.b")), (pad, other)


def test_adjacent_stack_pads_are_exactly_gat_b_apart():
    cell = build()
    lower = sorted((p for p in pads(cell) if p.net in ("CLK", "B")), key=lambda p: p.x0)
    assert gap(*lower) == nm(TABLE.rule("Gat.b"))


def test_pad_contacts_keep_cnt_e_from_activ():
    cell = build()
    side = nm(TABLE.rule("Cnt.a"))
    transistors = [r for r in cell.on("Activ") if r.net is None]
    on_poly = [c for c in cell.on("Cont") if any(p.contains(c.x0, c.y0, c.x1, c.y1) for p in pads(cell))]
    assert len(on_poly) == 6 and all(nm(c.width) == side for c in on_poly)
    for contact, activ in itertools.product(on_poly, transistors):
        assert gap(contact, activ) >= nm(TABLE.rule("Cnt.e"))


def test_each_net_of_the_gate_has_its_metal():
    cell = build()
    for net in ("A", "B", "CLK", "Y", DYNAMIC, "VDD", "VSS"):
        assert cell.net_metal(net), net
    assert {p for p in cell.pins} == {"A", "B", "CLK", "Y", "VDD", "VSS"}


def test_device_list_is_the_schematic_topology():
    cell = build()
    gates = sorted((d.model, d.gate, d.drain, d.source) for d in cell.devices)
    assert gates == sorted([
        ("sg13_lv_nmos", "CLK", "n2", "VSS"), ("sg13_lv_nmos", "B", "n1", "n2"), ("sg13_lv_nmos", "A", DYNAMIC, "n1"),
        ("sg13_lv_pmos", "CLK", DYNAMIC, "VDD"), ("sg13_lv_pmos", "Y", DYNAMIC, "VDD"),
        ("sg13_lv_nmos", "Y", DYNAMIC, "n2"),
        ("sg13_lv_nmos", DYNAMIC, "Y", "VSS"), ("sg13_lv_pmos", DYNAMIC, "Y", "VDD")])


# NMOS KEEPER
def test_keeper_source_reaches_the_foot_drain_below_the_dynamic_contacts():
    cell = build()
    foot = [r for r in cell.on("Cont") if r.net == "n2"]
    jumper = next(r for r in cell.on("Metal1") if r.net == "n2")
    assert len(foot) == 2 and all(jumper.contains(c.x0, c.y0, c.x1, c.y1) for c in foot)
    dynamic = [r for r in cell.on("Metal1") if r.net == DYNAMIC]
    assert min(gap(jumper, strip) for strip in dynamic) >= nm(TABLE.rule("M1.b"))
    fingers = {r.net: r for r in cell.on("GatPoly") if nm(r.width) == nm(TABLE.rule("Gat.a")) and r.y0 < foot[0].y0}
    assert foot[0].x1 < fingers["B"].x0 and fingers["A"].x1 < fingers["Y"].x0 < foot[1].x0


def test_keeper_activ_is_its_own_width():
    cell = build(keeper_n=0.4)
    finger = next(r for r in cell.on("GatPoly") if r.net == "Y" and r.y0 < ROW.nmos_bottom)
    under = [a for a in cell.on("Activ") if a.x0 < finger.x0 and finger.x1 < a.x1 and ROW.nmos_bottom <= a.y0 and a.y1 <= ROW.nmos_top]
    assert [nm(a.height) for a in under] == [nm(0.4)]
    assert any(d.gate == "Y" and d.model == "sg13_lv_nmos" and nm(d.w) == nm(0.4) for d in cell.devices)


# LIMITS
def test_stack_that_fills_its_band_is_drawn_and_one_step_more_fails():
    full = round(ROW.nmos_top - ROW.nmos_bottom, 6)
    with pytest.raises(LayoutError, match="channel"):
        build(stack=full)
    with pytest.raises(LayoutError, match="NMOS of .* does not fit its band"):
        build(stack=round(full + 0.005, 6))


def test_pmos_one_step_past_its_band_fails():
    with pytest.raises(LayoutError, match="PMOS of .* does not fit its band"):
        build(inverter_p=round(ROW.pmos_top - ROW.pmos_bottom + 0.005, 6))


def test_tallest_inverter_pmos_that_leaves_the_channel():
    # at 0.98 um its source takes a third contact, whose strip comes down to the output bar
    build(inverter_p=0.975)
    with pytest.raises(LayoutError, match="channel"):
        build(inverter_p=0.98)


def test_too_few_sites_fail():
    with pytest.raises(LayoutError, match="sites"):
        build(sites=PARAMETERS["sites"] - 1)
    with pytest.raises(LayoutError, match="sites"):
        build(sites=PARAMETERS["sites"], inputs=("C", "B", "A"))


def test_no_input_fails():
    with pytest.raises(LayoutError, match="input"):
        build(inputs=())


# GRID
def test_clearance_rounds_up_past_the_exact_distance():
    generator = importlib.import_module("ibdomino.layout.domino")
    # 0.22 um apart at 0.065 um sideways needs 0.21018 um, which the 5 nm grid takes to 0.215
    assert nm(generator._clearance(0.22, 0.065)) == 215
    assert nm(generator._clearance(0.22, 0.07)) == 210
    assert generator._clearance(0.22, 0.22) == 0
    assert nm(generator._up(0.43, 10)) == 430 and nm(generator._up(0.4286, 10)) == 430 and nm(generator._up(0.4301, 10)) == 440


def test_pin_space_holds_with_cnt_f_one_step_below_the_kit():
    # the planted Cnt.f fault must reach the kit's DRC, so the generator still draws the cell
    lowered = dict(TABLE.rules)
    lowered["Cnt.f"] = dataclasses.replace(TABLE.rules["Cnt.f"], value=round(TABLE.rule("Cnt.f") - 0.005, 6))
    table = rules.RuleTable(TABLE.path, TABLE.layers, lowered, TABLE.spacings)
    cell = domino("test_domino", table, ROW, PARAMETERS["sites"], PARAMETERS["inputs"], SIZES)
    assert cell.pins
