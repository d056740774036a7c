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


def build(sites=PARAMETERS["sites"], inputs=PARAMETERS["branches"][0], branches=None, **sizes):
    branches = (inputs,) if branches is None else branches
    return domino("test_domino", TABLE, ROW, sites, branches, dataclasses.replace(SIZES, **sizes))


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


# PARALLEL BRANCHES
OR2 = layout.CELLS["ibd_dor2_1"][1]
WIDER = {
    "and4": ((("D", "C", "B", "A"),), 10),
    "or3": ((("A",), ("B",), ("C",)), 10),
    "or4": ((("A",), ("B",), ("C",), ("D",)), 11),
    "and_or": ((("B", "A"), ("C",)), 9),
}


def or2():
    return build(sites=OR2["sites"], branches=OR2["branches"])


def bottom_fingers(cell):
    """Gate fingers that reach below the NMOS band, by net, left to right."""
    found = [r for r in cell.on("GatPoly") if r.y0 < ROW.nmos_bottom and r.net != DYNAMIC]
    return sorted(found, key=lambda r: r.x0)


def contact_columns(cell, net):
    return sorted({round((c.x0 + c.x1) / 2, 6) for c in cell.on("Cont") if c.net == net and c.y1 < ROW.nmos_top})


def test_or2_branches_share_the_dynamic_contact_and_the_foot():
    cell = or2()
    fingers = [(r.net, round((r.x0 + r.x1) / 2, 6)) for r in bottom_fingers(cell)]
    assert [net for net, _ in fingers] == ["CLK", "A", "B", "Y"]
    x = dict(fingers)
    dynamic = contact_columns(cell, DYNAMIC)
    feet = contact_columns(cell, "n1")
    assert [d for d in dynamic if x["A"] < d < x["B"]] and [f for f in feet if x["B"] < f < x["Y"]]
    assert [f for f in feet if x["CLK"] < f < x["A"]] and dynamic[-1] > x["Y"]
    gates = sorted((d.model, d.gate, d.drain, d.source) for d in cell.devices)
    assert gates == sorted([
        ("sg13_lv_nmos", "CLK", "n1", "VSS"), ("sg13_lv_nmos", "A", DYNAMIC, "n1"), ("sg13_lv_nmos", "B", DYNAMIC, "n1"),
        ("sg13_lv_pmos", "CLK", DYNAMIC, "VDD"), ("sg13_lv_pmos", "Y", DYNAMIC, "VDD"),
        ("sg13_lv_nmos", "Y", DYNAMIC, "n1"),
        ("sg13_lv_nmos", DYNAMIC, "Y", "VSS"), ("sg13_lv_pmos", DYNAMIC, "Y", "VDD")])


def test_or2_input_pads_sit_above_the_dynamic_bar_and_the_and2_lower_one_below():
    for cell, above, below in ((or2(), {"A", "B"}, {"CLK"}), (build(), {"A"}, {"CLK", "B"})):
        bar = max((r for r in cell.net_metal(DYNAMIC) if r.width > 1), key=lambda r: r.width)
        labels = {name: pin.label[1] for name, pin in cell.pins.items() if name in above | below}
        assert {name for name, y in labels.items() if y > bar.y1} == above
        assert {name for name, y in labels.items() if y < bar.y0} == below


def test_or2_keeper_pad_rises_to_the_output_bar_and_the_and2_keeper_bar_runs_below():
    for cell, upwards in ((or2(), True), (build(), False)):
        finger = next(r for r in bottom_fingers(cell) if r.net == "Y")
        contact = next(c for c in cell.on("Cont") if c.net == "Y" and nm((c.y0 + c.y1) / 2) == nm(finger.y1))
        bar = max((r for r in cell.net_metal(DYNAMIC) if r.width > 1), key=lambda r: r.width)
        assert (contact.y0 > bar.y1) == upwards and (contact.y1 < bar.y0) != upwards
        holding = [r for r in cell.net_metal("Y") if r.contains(contact.x0, contact.y0, contact.x1, contact.y1)]
        output_bar = max((r for r in cell.net_metal("Y") if r.y0 > bar.y1), key=lambda r: r.width)
        assert any(r.y1 >= output_bar.y0 for r in holding) == upwards


def test_precharge_drain_moves_away_from_an_upper_first_pad():
    for cell, side in ((or2(), "rail"), (build(), "foot")):
        clock = bottom_fingers(cell)[0]
        drains = [c for c in cell.on("Cont") if c.net == DYNAMIC and c.y0 > ROW.pmos_bottom and c.x1 < clock.x1 + 0.5]
        assert drains
        assert all((c.x1 < clock.x0) == (side == "rail") for c in drains), (side, drains)


def test_dynamic_contacts_over_the_jumper_keep_m1_b_from_it():
    cell = or2()
    jumper = next(r for r in cell.net_metal("n1"))
    assert len([c for c in cell.on("Cont") if c.net == "n1"]) == 2
    for strip in cell.net_metal(DYNAMIC):
        assert gap(jumper, strip) >= nm(TABLE.rule("M1.b"))


@pytest.mark.parametrize("name", list(WIDER))
def test_wider_gates_follow_from_the_branch_list(name):
    branches, sites = WIDER[name]
    cell = build(sites=sites, branches=branches)
    inputs = [net for branch in branches for net in branch]
    tracks = {nm(t) for t in ROW.metal2_tracks(cell.width)}
    reach = nm((devices.gate_pad(TABLE) - TABLE.rule("Gat.a")) / 2)
    fingers = {r.net: nm((r.x0 + r.x1) / 2) for r in bottom_fingers(cell)}
    for net in inputs:
        label = nm(cell.pins[net].label[0])
        assert label in tracks and 0 <= fingers[net] - label <= reach, (net, label, fingers[net])
    for pad, other in itertools.product(pads(cell), cell.on("GatPoly")):
        if other.net != pad.net:
            assert gap(pad, other) >= nm(TABLE.rule("Gat.b")), (pad, other)

    # each branch is a series stack from the foot's drain to the dynamic node
    foot = f"n{max(len(branch) for branch in branches)}"
    nmos = [d for d in cell.devices if d.model == "sg13_lv_nmos"]
    for branch in branches:
        node = foot
        for net in branch:
            device = next(d for d in nmos if d.gate == net)
            assert device.source == node
            node = device.drain
        assert node == DYNAMIC
    assert any(d.gate == "Y" and d.source == foot and d.drain == DYNAMIC for d in nmos)
    with pytest.raises(LayoutError, match="sites"):
        build(sites=sites - 1, branches=branches)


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
    with pytest.raises(LayoutError, match="input"):
        build(branches=(("A",), ()))
    with pytest.raises(LayoutError, match="input"):
        build(branches=())


@pytest.mark.parametrize("branches", [(("A",), ("A",)), (("A", "CLK"),), (("Y",), ("B",))])
def test_repeated_or_reserved_input_fails(branches):
    with pytest.raises(LayoutError, match="differ"):
        build(branches=branches)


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
    cell = domino("test_domino", table, ROW, PARAMETERS["sites"], PARAMETERS["branches"], SIZES)
    assert cell.pins
