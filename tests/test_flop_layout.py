import dataclasses
import itertools

import pytest

from ibdomino import layout, rules, template
from ibdomino.layout import devices
from ibdomino.layout.flop import CLOCK, CLOCK_N, columns, flop
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import to_nm as nm
from readback import gap, pieces, touching

TABLE = rules.load()
ROW = template.load(rules=TABLE)
GENERATOR, PARAMETERS = layout.CELLS["ibd_dff2_1"]
SIZES = PARAMETERS["sizes"]
BITS = PARAMETERS["bits"]


def build(sites=PARAMETERS["sites"], bits=BITS, **sizes):
    return flop("test_flop", TABLE, ROW, sites, bits, dataclasses.replace(SIZES, **sizes))


def pads(cell, net=None):
    side = nm(devices.gate_pad(TABLE))
    return [r for r in cell.on("GatPoly")
            if nm(r.width) == side and nm(r.height) == side and (net is None or r.net == net)]


CELL = build()
CENTRE = CELL.width / 2


# CLOCK TRACKS
def test_clock_metal_is_one_piece_and_clkn_joins_its_two_tracks():
    assert len(pieces(CELL.net_metal(CLOCK))) == 1
    clkn = CELL.net_metal(CLOCK_N)
    assert len(pieces(clkn)) == 1
    tracks = sorted({(nm(r.y0), nm(r.y1)) for r in clkn if nm(r.width) > nm(CELL.width / 2)})
    clock_track, = [r for r in CELL.net_metal(CLOCK) if nm(r.width) > nm(CELL.width / 2)]
    assert len(tracks) == 2
    assert tracks[0][1] < nm(clock_track.y0) and nm(clock_track.y1) < tracks[1][0]


def test_clkn_links_keep_the_pin_space_from_the_clock_track():
    clock_track, = [r for r in CELL.net_metal(CLOCK) if nm(r.width) > nm(CELL.width / 2)]
    links = [r for r in CELL.net_metal(CLOCK_N) if r.y0 < clock_track.y0 and r.y1 > clock_track.y1]
    assert len(links) == 2
    for link in links:
        assert gap(link, clock_track) >= nm(TABLE.spacing("m1_pin_space"))


def test_split_clock_fingers_stack_their_pads_exactly_gat_b_apart():
    found = 0
    for upper, lower in itertools.permutations(pads(CELL), 2):
        same_column = nm(upper.x0) == nm(lower.x0) and upper.y0 > lower.y1
        if same_column and {upper.net, lower.net} == {CLOCK, CLOCK_N}:
            assert nm(upper.y0 - lower.y1) == nm(TABLE.rule("Gat.b"))
            found += 1
    assert found == 8  # four split fingers a bit


def test_pads_keep_gat_b_from_poly_of_other_nets():
    for pad, other in itertools.product(pads(CELL), CELL.on("GatPoly")):
        if other.net != pad.net:
            assert gap(pad, other) >= nm(TABLE.rule("Gat.b")), (pad, other)


def test_pad_contacts_keep_cnt_e_from_activ():
    transistors = [r for r in CELL.on("Activ") if r.net is None]
    on_poly = [c for c in CELL.on("Cont") if any(p.contains(c.x0, c.y0, c.x1, c.y1) for p in pads(CELL))]
    assert len(on_poly) == len(pads(CELL))
    for contact, activ in itertools.product(on_poly, transistors):
        assert gap(contact, activ) >= nm(TABLE.rule("Cnt.e"))


# BITS
def test_bits_mirror_about_the_clock_inverter():
    drawn = {(nm(r.x0), nm(r.y0), nm(r.x1), nm(r.y1)) for r in CELL.on("GatPoly")}
    mirrored = {(nm(2 * CENTRE - r.x1), nm(r.y0), nm(2 * CENTRE - r.x0), nm(r.y1)) for r in CELL.on("GatPoly")}
    assert drawn == mirrored


def test_every_pin_lands_on_a_metal2_track():
    tracks = {nm(t) for t in ROW.metal2_tracks(CELL.width)}
    for name in ("D0", "D1", "CLK", "Q0", "Q1"):
        assert nm(CELL.pins[name].label[0]) in tracks, name


def test_data_finger_sits_cnt_f_from_the_shared_supply_contact():
    gate, _, supply, _, _ = columns(TABLE, ROW.metal2_pitch)
    assert nm(gate["data"] - supply[0]) == nm(devices.contact_to_gate(TABLE))


# LIMITS
def test_the_output_pmos_fits_up_to_the_pad_clearance_and_no_further():
    # the upper data level sits 2.32 um above the lower one, which sits Cnt.e and half a contact
    # above the output NMOS (0.98 um), so the PMOS Activ may start at 3.74 um: 0.82 um wide at most
    build(output_p=0.82)
    with pytest.raises(LayoutError, match="too short for seven levels"):
        build(output_p=0.825)


def test_too_few_sites_are_refused():
    with pytest.raises(LayoutError, match="more than 25 sites"):
        build(sites=25)


def test_an_even_site_count_puts_the_centre_off_the_tracks():
    with pytest.raises(LayoutError, match="off the Metal2 tracks"):
        build(sites=28)


@pytest.mark.parametrize("bits", [(("D0", "Q0"),), (("D0", "Q0"), ("D1", "Q1"), ("D2", "Q2"))])
def test_only_two_bits_are_drawn(bits):
    with pytest.raises(LayoutError, match="one bit on each side"):
        build(bits=bits)


def test_nmos_wider_than_its_band_is_refused():
    with pytest.raises(LayoutError, match="does not fit its band"):
        build(n=round(ROW.nmos_top - ROW.nmos_bottom + 0.005, 6))
