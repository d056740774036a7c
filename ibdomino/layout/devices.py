"""Transistor columns: finger pitches, diffusion contacts, gate fingers and gate pads."""

import math

from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import GRID_NM, to_nm

PITCH_KINDS = ("shared", "split", "contacted")


def snap_down(value):
    return math.floor(round(value * 1000, 6) / GRID_NM) * GRID_NM / 1000


def finger_pitch(rules, between):
    """Centre-to-centre distance of two gate fingers, by what lies between them."""
    gate = rules.rule("Gat.a")
    if between == "shared":
        return round(gate + rules.rule("Gat.b"), 6)
    if between == "split":
        # both gate pads sit in the one contact row between the bands
        return round(rules.rule("Cnt.a") + 2 * rules.rule("Cnt.d") + rules.rule("Gat.b"), 6)
    if between == "contacted":
        return round(gate + 2 * rules.rule("Cnt.f") + rules.rule("Cnt.a"), 6)
    raise LayoutError(f"unknown finger spacing '{between}', expected one of {', '.join(PITCH_KINDS)}")


def end_extension(rules):
    """Gate centre to Activ edge across a contacted end diffusion."""
    return round(rules.rule("Gat.a") / 2 + rules.rule("Cnt.f") + rules.rule("Cnt.a") + rules.rule("Cnt.c"), 6)


def contact_to_gate(rules):
    """Gate centre to the centre of a diffusion contact beside it."""
    return round(rules.rule("Gat.a") / 2 + rules.rule("Cnt.f") + rules.rule("Cnt.a") / 2, 6)


def gate_pad(rules):
    """Side of the square GatPoly pad around a gate contact."""
    return round(rules.rule("Cnt.a") + 2 * rules.rule("Cnt.d"), 6)


def via_landing(rules):
    """Metal1 (across, along) that a Via1 needs, endcaps along the second direction."""
    via = rules.rule("V1.a")
    return round(via + 2 * rules.rule("V1.c"), 6), round(via + 2 * rules.rule("V1.c1"), 6)


def contact_column(cell, rules, x, bottom, top, net):
    """Contacts down a diffusion at x; returns the (x0, y0, x1, y1) of the Metal1 strip that covers them."""
    size = rules.rule("Cnt.a")
    pitch = size + rules.rule("Cnt.b")
    inner = top - bottom - 2 * rules.rule("Cnt.c")
    if to_nm(inner) < to_nm(size):
        raise LayoutError(f"{cell.name}: diffusion {bottom}..{top} cannot hold a contact")
    count = int(to_nm(inner - size) // to_nm(pitch)) + 1
    span = (count - 1) * pitch + size
    first = bottom + rules.rule("Cnt.c") + snap_down((inner - span) / 2)
    for k in range(count):
        y = first + k * pitch
        cell.rect("Cont", x - size / 2, y, x + size / 2, y + size, net=net)
    endcap = rules.rule("M1.c1")
    half = max(size / 2 + rules.rule("M1.c"), rules.rule("M1.a") / 2)
    return tuple(round(v, 6) for v in (x - half, first - endcap, x + half, first + span + endcap))


def gate_finger(cell, rules, x, bottom, top, net):
    """GatPoly finger over Activ from bottom to top, with the end caps."""
    half = rules.rule("Gat.a") / 2
    cap = rules.rule("Gat.c")
    return cell.rect("GatPoly", x - half, bottom - cap, x + half, top + cap, net=net)


def poly_contact(cell, rules, x, y, net):
    """GatPoly pad and its contact, centred at (x, y)."""
    half = gate_pad(rules) / 2
    size = rules.rule("Cnt.a")
    cell.rect("GatPoly", x - half, y - half, x + half, y + half, net=net)
    cell.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net=net)
