import dataclasses
import itertools
from collections import Counter
from pathlib import Path

import pytest

from ibdomino import layout, pin_tracks, rules, template
from ibdomino.layout.latch import NODE, PULSE_N, latch
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import to_nm as nm
from expected import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, NWELL, PSD
from readback import gap, pieces, read_gds, schematic, touching

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()
ROW = template.load(rules=TABLE)
NAME = "ibd_plat_1"
GENERATOR, PARAMETERS = layout.CELLS[NAME]
SIZES = PARAMETERS["sizes"]
PINS = ("D", "P", "Q")
LANDING = pin_tracks.landing_from_tables(1000)  # database units of 1 nm


def build(sites=PARAMETERS["sites"], name="test_latch", data="D", pulse="P", **sizes):
    return latch(name, TABLE, ROW, sites, dataclasses.replace(SIZES, **sizes), data=data, pulse=pulse)


# READBACK: transistors and the nets of their terminals, from the written GDS alone
def _joined(a, b):
    """Boxes (x0, y0, x1, y1) that share area or an edge, not just a corner."""
    wide = min(a[2], b[2]) - max(a[0], b[0])
    tall = min(a[3], b[3]) - max(a[1], b[1])
    return wide >= 0 and tall >= 0 and (wide > 0 or tall > 0)


def _overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def read_devices(path, name):
    """(model, w_nm, l_nm, drain, gate, source) of each transistor drawn in the GDS.

    Metal1, GatPoly and the diffusion between gates are joined where they touch or a contact joins them; a
    net takes the name of its Metal1 label, and an unlabelled one a name 'n<k>' of its own."""
    drawing = read_gds(path, name)
    height = nm(ROW.row_height)
    metal, poly, contacts = drawing.on(*METAL1), drawing.on(*GATPOLY), drawing.on(*CONT)
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    # diffusion: each transistor Activ cut by the gates that cross it; taps are wires
    transistors, segments = [], []
    for index, activ in enumerate(drawing.on(*ACTIV)):
        if activ[1] < 0 < activ[3] or activ[1] < height < activ[3]:
            segments.append((("tap", index), activ))
            continue
        pmos = any(_inside(activ, well) for well in drawing.on(*NWELL)) and \
            any(_inside(activ, implant) for implant in drawing.on(*PSD))
        gates = sorted((g, k) for k, g in enumerate(poly) if g[0] < activ[2] and activ[0] < g[2]
                       and g[1] < activ[3] and activ[1] < g[3])
        edges = [activ[0]] + [x for g, _ in gates for x in (g[0], g[2])] + [activ[2]]
        for cut in range(len(gates) + 1):
            segments.append((("diff", index, cut), (edges[2 * cut], activ[1], edges[2 * cut + 1], activ[3])))
        for cut, (g, k) in enumerate(gates):
            assert g[1] < activ[1] and g[3] > activ[3], f"GatPoly {g} stops inside Activ {activ}"
            model = "sg13_lv_pmos" if pmos else "sg13_lv_nmos"
            transistors.append((model, activ[3] - activ[1], g[2] - g[0], ("diff", index, cut), ("poly", k),
                                ("diff", index, cut + 1)))
    for layer, boxes in (("metal", metal), ("poly", poly)):
        for (i, a), (j, b) in itertools.combinations(enumerate(boxes), 2):
            if _joined(a, b):
                join((layer, i), (layer, j))
    for contact in contacts:
        below = [node for node, box in segments if _inside(contact, box)]
        below += [("poly", k) for k, box in enumerate(poly) if _inside(contact, box)]
        above = [("metal", i) for i, box in enumerate(metal) if _overlap(contact, box)]
        assert len(below) == 1 and above, f"contact {contact} joins {below} to {above}"
        for node in above:
            join(node, below[0])

    names = {}
    for text, layer, texttype, x, y in drawing.labels:
        if (layer, texttype) != METAL1_TEXT:
            continue
        under = [i for i, box in enumerate(metal) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        assert under, f"label {text} lies on no Metal1"
        root = find(("metal", under[0]))
        assert names.get(root, text) == text, f"{text} and {names[root]} are one net"
        names[root] = text
    unnamed = {}

    def net(node):
        root = find(node)
        return names.get(root) or unnamed.setdefault(root, f"n{len(unnamed)}")

    return [(model, w, l, net(drain), net(gate), net(source)) for model, w, l, drain, gate, source in transistors]


def signature(device, rename):
    model, w, l, drain, gate, source = device
    return model, w, l, rename(gate), frozenset((rename(drain), rename(source)))


def matches_schematic(found):
    """True when some naming of the unlabelled nets makes the devices those of the schematic."""
    ports, listed = schematic(ROOT / "schematic" / f"{NAME}.spice", NAME)
    wanted = Counter(signature((model, w, l, d, g, s), str) for model, w, l, d, g, s, _ in listed)
    inner = sorted({net for *_, d, g, s, _ in listed for net in (d, g, s)} - set(ports))
    drawn = sorted({net for *_, d, g, s in found for net in (d, g, s)} - set(ports))
    if len(drawn) != len(inner):
        return False
    for order in itertools.permutations(inner):
        rename = dict(zip(drawn, order))
        if Counter(signature(device, lambda net: rename.get(net, net)) for device in found) == wanted:
            return True
    return False


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = layout.build(NAME, TABLE, ROW).write_gds(TABLE, tmp_path_factory.mktemp("latch") / f"{NAME}.gds")
    return read_devices(path, NAME)


CELL = layout.build(NAME, TABLE, ROW)


# DEVICES
def test_twelve_devices_read_back_from_the_gds_match_the_schematic(drawn):
    assert len(drawn) == 12
    assert matches_schematic(drawn)


def test_data_and_pulse_drive_the_gates_the_schematic_gives_them(drawn):
    # D: the data fingers of both stacks; P: the local inverter, the input's NMOS, the feedback's PMOS
    gates = Counter((model, gate) for model, _, _, _, gate, _ in drawn)
    assert gates["sg13_lv_nmos", "D"] == gates["sg13_lv_pmos", "D"] == 1
    assert gates["sg13_lv_nmos", "P"] == gates["sg13_lv_pmos", "P"] == 2
    assert gates["sg13_lv_nmos", "Q"] == gates["sg13_lv_pmos", "Q"] == 1


def test_a_data_and_pulse_swap_no_longer_matches_the_schematic(tmp_path):
    swapped = latch(NAME, TABLE, ROW, PARAMETERS["sites"], SIZES, data="P", pulse="D")
    assert not matches_schematic(read_devices(swapped.write_gds(TABLE, tmp_path / f"{NAME}.gds"), NAME))


def test_generator_device_list_is_the_schematic():
    spice = ROOT / "schematic" / f"{NAME}.spice"
    _, listed = schematic(spice, NAME)
    names = [line.split()[0][1:] for line in spice.read_text().splitlines() if line.startswith("X")]
    assert [(d.name, d.model, nm(d.w), nm(d.l), d.drain, d.gate, d.source, d.bulk) for d in CELL.devices] == \
        [(name, *device) for name, device in zip(names, listed)]


# TRACKS
def test_pulse_metal_is_one_piece_between_the_two_pn_tracks():
    assert len(pieces(CELL.net_metal("P"))) == 1
    pn = CELL.net_metal(PULSE_N)
    assert len(pieces(pn)) == 1
    p_track = max(CELL.net_metal("P"), key=lambda r: r.width)
    tracks = sorted({(nm(r.y0), nm(r.y1)) for r in pn if nm(r.width) > nm(p_track.width / 2)})
    assert len(tracks) == 2 and tracks[0][1] < nm(p_track.y0) and nm(p_track.y1) < tracks[1][0]


def test_x_joins_its_drains_only_through_the_output_inverters_poly():
    # the NMOS and PMOS drains of x each reach a pad of their own
    assert len(pieces(CELL.net_metal(NODE))) == 2


# PINS
def test_every_pin_lands_on_a_metal2_track_of_its_own():
    tracks = {nm(t) for t in ROW.metal2_tracks(CELL.width)}
    outline = [0, 0, nm(CELL.width), nm(ROW.row_height)]
    found = set()
    for name in PINS:
        x = nm(CELL.pins[name].label[0])
        shapes = [("Metal1", nm(s.x0), nm(s.y0), nm(s.x1), nm(s.y1)) for s in CELL.net_metal(name)]
        assert x in tracks and x in pin_tracks.pin_landings(outline, shapes, LANDING), name
        found.add(x)
    assert len(found) == len(PINS)
    assert list(CELL.pins)[2:] == list(PINS)


def test_pin_metal_keeps_the_pin_space_from_other_nets():
    space = nm(TABLE.spacing("m1_pin_space"))
    for name in PINS:
        for mine, other in itertools.product(CELL.net_metal(name), CELL.on("Metal1")):
            if other.net != name:
                assert gap(mine, other) >= space, (mine, other)


def test_pin_metal_is_all_pin_shapes():
    for name in PINS:
        drawn = {(r.x0, r.y0, r.x1, r.y1) for r in CELL.net_metal(name)}
        assert drawn == {(r.x0, r.y0, r.x1, r.y1) for r in CELL.on("Metal1", "pin") if r.net == name}


# LIMITS
def test_too_few_sites_are_refused():
    build(sites=PARAMETERS["sites"])
    with pytest.raises(LayoutError, match=f"more than {PARAMETERS['sites'] - 1} sites"):
        build(sites=PARAMETERS["sites"] - 1)


@pytest.mark.parametrize("n, p, output_n, output_p",
                         list(itertools.product((0.3, 0.6), (0.45, 0.9), (0.3, 1.0), (0.45, 1.5))))
def test_the_sizing_band_closes(n, p, output_n, output_p):
    cell = build(n=n, p=p, output_n=output_n, output_p=output_p)
    strip = [("sg13_lv_nmos", n)] * 5 + [("sg13_lv_pmos", p)] * 5
    assert Counter((d.model, d.w) for d in cell.devices) == Counter(
        strip + [("sg13_lv_nmos", output_n), ("sg13_lv_pmos", output_p)])


def test_the_band_corner_reads_back_as_the_schematic_sizes(tmp_path):
    cell = build(name=NAME, n=0.6, p=0.9, output_n=1.0, output_p=1.5)
    found = read_devices(cell.write_gds(TABLE, tmp_path / f"{NAME}.gds"), NAME)
    assert Counter((model, w) for model, w, *_ in found) == Counter(
        {("sg13_lv_nmos", 600): 5, ("sg13_lv_pmos", 900): 5, ("sg13_lv_nmos", 1000): 1, ("sg13_lv_pmos", 1500): 1})


# Beyond the band, at the band's other corner values: the P track sits 0.96 um above the lower data level;
# the x pads keep the pin space (0.38 um between centres) from Q's run on that level and near_activ
# (0.22 um) from the output inverter's Activ or a space from its supply strips, and the five strip levels
# span 1.78 um between near_activ from both strips.
@pytest.mark.parametrize("field, fits, refused, words", [
    ("n", 0.645, 0.65, "output PMOS of 1.5 um"),
    ("p", 1.25, 1.255, "too short for five levels"),
    ("output_n", 1.19, 1.195, "output NMOS of 1.195 um"),
    ("output_p", 1.68, 1.685, "output PMOS of 1.685 um"),
])
def test_sizes_past_the_band_are_refused(field, fits, refused, words):
    corner = {"n": 0.6, "p": 0.9, "output_n": 1.0, "output_p": 1.5}
    build(**{**corner, field: fits})
    with pytest.raises(LayoutError, match=words):
        build(**{**corner, field: refused})


def test_nmos_wider_than_its_band_is_refused():
    with pytest.raises(LayoutError, match="does not fit its band"):
        build(n=round(ROW.nmos_top - ROW.nmos_bottom + 0.005, 6))
