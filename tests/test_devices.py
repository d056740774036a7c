import dataclasses
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from ibdomino import layout, rules, template
from ibdomino.layout import devices
from expected import ACTIV, CONT, DEVICE_CELLS, GATPOLY, METAL1, NWELL, PSD
from readback import nm, read_gds, schematic

ROOT = Path(__file__).resolve().parent.parent
ROW = template.load()
TABLES = {
    "kit": rules.load(),
    "distinct": rules.load(ROOT / "tests" / "cases" / "sg13g2_distinct.toml"),
}


def build(name, table):
    """A cell drawn with the table.

    The domino keepers and output NMOS are drawn at the kit's least contacted width, which the distinct
    table's Cnt.c widens, and the distinct table's larger Metal1 spaces need 0.3 um more of the channel,
    which the output inverter's PMOS gives up there, and one more site. The flip-flop's seven channel
    levels grow with the distinct table's spaces, and its output PMOS gives up 0.3 um. The XOR2's tree
    grows to hold its three rows of contacts, and the cell takes two more sites. The latch's pn link keeps
    half of the distinct table's wider Metal1 space from the side edge and a whole one from the pulse
    inverter's drain, which moves the latch's strip 0.075 um right, and the latch takes one more site.
    """
    generator, parameters = layout.CELLS[name]
    sizes = parameters.get("sizes")
    if isinstance(sizes, layout.FlopSizes) and table is not TABLES["kit"]:
        sizes = dataclasses.replace(sizes, output_p=round(sizes.output_p - 0.3, 6))
        parameters = {**parameters, "sizes": sizes}
    elif isinstance(sizes, layout.LatchSizes) and table is not TABLES["kit"]:
        parameters = {**parameters, "sites": parameters["sites"] + 1}
    elif sizes is not None and table is not TABLES["kit"]:
        least = round(table.rule("Cnt.a") + 2 * table.rule("Cnt.c"), 6)
        sizes = dataclasses.replace(sizes, keeper=max(sizes.keeper, least), keeper_n=max(sizes.keeper_n, least),
                                    inverter_n=max(sizes.inverter_n, least), inverter_p=round(sizes.inverter_p - 0.3, 6))
        extra = 1
        if generator is layout.dxor2:
            rows = round(3 * table.rule("Cnt.a") + 2 * table.rule("M1.b") + 2 * table.rule("Cnt.c"), 6)
            sizes = dataclasses.replace(sizes, stack=max(sizes.stack, rows))
            extra = 2
        parameters = {**parameters, "sizes": sizes, "sites": parameters["sites"] + extra}
    return generator(name, table, ROW, **parameters)


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    found = {}
    for kind, table in TABLES.items():
        for name in layout.CELLS:
            path = build(name, table).write_gds(table, folder / kind / f"{name}.gds")
            found[kind, name] = read_gds(path, name)
    return found


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def transistor_activ(drawing):
    """Activ of transistors: every Activ that does not cross a cell edge as a tap does."""
    height = nm(ROW.row_height)
    return [box for box in drawing.on(*ACTIV) if not (box[1] < 0 < box[3] or box[1] < height < box[3])]


def gates_over(drawing, activ):
    gates = []
    for poly in drawing.on(*GATPOLY):
        if overlap(poly, activ):
            assert poly[1] < activ[1] and poly[3] > activ[3], f"GatPoly {poly} stops inside Activ {activ}"
            gates.append(poly)
    return sorted(gates)


def drawn_devices(drawing):
    found = []
    for activ in transistor_activ(drawing):
        in_nwell = any(inside(activ, well) for well in drawing.on(*NWELL))
        in_psd = any(inside(activ, implant) for implant in drawing.on(*PSD))
        assert in_nwell == in_psd, f"Activ {activ} is in NWell or pSD alone"
        model = "sg13_lv_pmos" if in_psd else "sg13_lv_nmos"
        for gate in gates_over(drawing, activ):
            found.append((model, activ[3] - activ[1], min(gate[2], activ[2]) - max(gate[0], activ[0])))
    return found


# DEVICE LIST
def test_some_cells_hold_devices():
    assert "ibd_inv_4" in DEVICE_CELLS


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_drawn_gates_match_the_schematic(drawings, name):
    drawn = drawn_devices(drawings["kit", name])
    _, listed = schematic(ROOT / "schematic" / f"{name}.spice", name)
    assert drawn
    assert Counter(drawn) == Counter((model, w, l) for model, w, l, *_ in listed)


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_generator_device_list_matches_the_drawn_gates(drawings, name):
    cell = layout.build(name, TABLES["kit"], ROW)
    assert Counter(drawn_devices(drawings["kit", name])) == Counter((d.model, nm(d.w), nm(d.l)) for d in cell.devices)


@pytest.mark.parametrize("name", sorted(set(layout.CELLS) - set(DEVICE_CELLS)))
def test_cells_without_devices_draw_no_gate(drawings, name):
    assert not drawn_devices(drawings["kit", name]) and not drawings["kit", name].on(*GATPOLY)


# CONTACTED DIFFUSION
@pytest.mark.parametrize("kind", sorted(TABLES))
@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_diffusion_contacts_sit_cnt_f_from_the_gates_beside_them(drawings, kind, name):
    drawing, table = drawings[kind, name], TABLES[kind]
    spacing = nm(table.rule("Cnt.f"))
    wider = []
    checked = 0
    for activ in transistor_activ(drawing):
        gates = gates_over(drawing, activ)
        for contact in (c for c in drawing.on(*CONT) if inside(c, activ)):
            left = [contact[0] - gate[2] for gate in gates if gate[2] <= contact[0]]
            right = [gate[0] - contact[2] for gate in gates if gate[0] >= contact[2]]
            gaps = ([min(left)] if left else []) + ([min(right)] if right else [])
            assert gaps, f"contact {contact} has no gate beside it"
            if gaps != [spacing] * len(gaps):
                wider.append(gaps)
            checked += 1
    assert checked
    assert wider == STEPPED.get(name, lambda _: [])(table), f"contacts sit {wider} nm from their gates"


def step_room(table):
    """The XOR2's dy_n contact moves right of its A finger by what the nb_n step between them needs.

    The step is a Metal1 strip a space clear of the nb lane's end and of dy_n's contact, both of which
    end a contact and an endcap beyond their contact centres.
    """
    contact, endcap = table.rule("Cnt.a"), table.rule("M1.c1")
    step = 2 * (contact / 2 + endcap) + 2 * table.rule("M1.b") + table.rule("M1.a")
    pitch = table.rule("Gat.a") + 2 * table.rule("Cnt.f") + contact
    return [[nm(table.rule("Cnt.f") + step - pitch), nm(table.rule("Cnt.f"))]]


STEPPED = {"ibd_dxor2_1": step_room}


@pytest.mark.parametrize("kind", sorted(TABLES))
@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_activ_ends_cnt_c_beyond_the_end_contacts(drawings, kind, name):
    drawing, table = drawings[kind, name], TABLES[kind]
    enclosure = nm(table.rule("Cnt.c"))
    # an Activ drawn as two boxes, as under the domino's NMOS keeper, is judged as one piece
    boxes = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in transistor_activ(drawing)]
    bands = [tuple(round(v) for v in (*low, *high)) for low, high in
             (piece.bounding_box() for piece in gdstk.boolean(boxes, [], "or"))]
    assert bands
    for activ in bands:
        contacts = [c for c in drawing.on(*CONT) if inside(c, activ)]
        assert contacts
        assert min(c[0] for c in contacts) - activ[0] == enclosure
        assert activ[2] - max(c[2] for c in contacts) == enclosure


# METAL1
@pytest.mark.parametrize("kind", sorted(TABLES))
@pytest.mark.parametrize("name", sorted(layout.CELLS))
def test_every_metal1_piece_has_m1_d(drawings, kind, name):
    drawing, table = drawings[kind, name], TABLES[kind]
    boxes = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in drawing.on(*METAL1)]
    pieces = gdstk.boolean(boxes, [], "or")
    assert pieces
    for piece in pieces:
        assert round(piece.area(), 6) >= table.rule("M1.d"), f"Metal1 at {piece.bounding_box()} is {piece.area()} um2"


# PITCHES, from the plan's pitch table by rule name
@pytest.mark.parametrize("kind", sorted(TABLES))
def test_pitches_follow_their_rules(kind):
    table = TABLES[kind]
    rule = table.rule
    expected = {
        ("finger_pitch", "shared"): rule("Gat.a") + rule("Gat.b"),
        ("finger_pitch", "split"): rule("Cnt.a") + 2 * rule("Cnt.d") + rule("Gat.b"),
        ("finger_pitch", "contacted"): rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a"),
        ("end_extension",): rule("Gat.a") / 2 + rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c"),
        ("contact_to_gate",): rule("Gat.a") / 2 + rule("Cnt.f") + rule("Cnt.a") / 2,
        ("gate_pad",): rule("Cnt.a") + 2 * rule("Cnt.d"),
    }
    for (function, *between), value in expected.items():
        assert nm(getattr(devices, function)(table, *between)) == nm(value), (function, *between)
    across, along = devices.via_landing(table)
    assert (nm(across), nm(along)) == (nm(rule("V1.a") + 2 * rule("V1.c")), nm(rule("V1.a") + 2 * rule("V1.c1")))


def test_distinct_table_gives_every_rule_its_own_value():
    table = TABLES["distinct"]
    values = [entry.value for entry in table.rules.values()] + [entry.value for entry in table.spacings.values()]
    assert len(values) == len(set(values))
    assert sorted(table.rules) == sorted(TABLES["kit"].rules)
    assert sorted(table.spacings) == sorted(TABLES["kit"].spacings)
    assert table.layers == TABLES["kit"].layers
