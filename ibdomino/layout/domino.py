"""Footed domino gate: series NMOS stack on CLK, precharge and keeper PMOS, high-skew output inverter."""

import math
from dataclasses import dataclass

from ibdomino.layout import devices
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import GRID_NM

DYNAMIC = "dyn"


@dataclass(frozen=True)
class Sizes:
    stack: float             # foot and every input
    precharge: float
    keeper: float
    keeper_length: float
    keeper_n: float          # NMOS half of the keeper, from the dynamic node to the foot's drain
    inverter_n: float
    inverter_p: float


def _up(value, step=GRID_NM):
    # to the next step above the exact value; rounding to whole nm first would lose up to half a nm
    return math.ceil(round(value * 1000 / step, 9)) * step / 1000


def _clearance(space, sideways):
    """Vertical distance that keeps two corners space apart when they are sideways apart."""
    if sideways >= space:
        return 0.0
    return _up((space * space - sideways * sideways) ** 0.5)


def domino(name, rules, template, sites, inputs, sizes, clock="CLK", output="Y"):
    """AND of the inputs, listed from the foot upwards.

    NMOS Activ sits at the bottom of its band and PMOS Activ at the top, so that the space between
    them holds the gate pads in two rows and the Metal1 that joins the halves. The pads of the clock
    and of the lower inputs are the lower row, the top input's pad is the upper row, because the
    dynamic node's strip rises beside it. The NMOS keeper continues the stack's Activ past the
    dynamic node's contact, and a Metal1 jumper along the bottom of the band joins its source to the
    foot's drain.
    """
    if not inputs:
        raise LayoutError(f"{name}: a domino gate needs at least one input")
    cell = new_cell(name, sites, rules, template)
    gate = rules.rule("Gat.a")
    pad = devices.gate_pad(rules)
    contact = rules.rule("Cnt.a")
    strip = max(contact + 2 * rules.rule("M1.c"), rules.rule("M1.a"))
    endcap = rules.rule("M1.c1")
    pin_space = rules.spacing("m1_pin_space")
    activ_space = rules.rule("Act.b")
    across, along = devices.via_landing(rules)
    # twice the grid, so that the pad centred on a landing stays on the grid
    landing_height = _up(max(along, rules.rule("M1.d") / across), 2 * GRID_NM)
    tracks = template.metal2_tracks(cell.width)

    # DEVICE HEIGHTS: NMOS up from the bottom of its band, PMOS down from the top of its band
    def nmos(width):
        if template.nmos_bottom + width > template.nmos_top:
            raise LayoutError(f"{name}: NMOS of {width} um does not fit its band")
        return template.nmos_bottom, round(template.nmos_bottom + width, 6)

    def pmos(width):
        if template.pmos_top - width < template.pmos_bottom:
            raise LayoutError(f"{name}: PMOS of {width} um does not fit its band")
        return round(template.pmos_top - width, 6), template.pmos_top

    stack, inverter_n, keeper_n = nmos(sizes.stack), nmos(sizes.inverter_n), nmos(sizes.keeper_n)
    precharge, keeper, inverter_p = pmos(sizes.precharge), pmos(sizes.keeper), pmos(sizes.inverter_p)

    # COLUMNS: input fingers on Metal2 tracks at the split pitch. The foot sits a contacted pitch below
    # the first input, so that its drain takes a contact for the NMOS keeper, and its pad stays on the
    # track a split pitch below.
    beside = devices.contact_to_gate(rules)
    end = devices.end_extension(rules)
    split = devices.finger_pitch(rules, "split")
    contacted = devices.finger_pitch(rules, "contacted")
    if contacted - split > (pad - gate) / 2:
        raise LayoutError(f"{name}: the clock pad cannot reach its track from the foot")
    starts = [t for t in tracks if t - contacted - end >= template.device_inset]
    if not starts:
        raise LayoutError(f"{name}: {sites} sites hold no stack")
    first_x = starts[0]
    clock_x = round(first_x - contacted, 6)
    stack_x = [clock_x] + [round(first_x + k * split, 6) for k in range(len(inputs))]
    pad_x = [round(first_x - split, 6)] + stack_x[1:]
    rail_x = round(clock_x - beside, 6)
    foot_x = round(clock_x + beside, 6)
    top_x = round(stack_x[-1] + beside, 6)
    left = round(clock_x - end, 6)
    full_right = round(top_x + contact / 2 + rules.rule("Cnt.c"), 6)

    # the NMOS keeper's pad keeps the pin space from the dynamic strip, and its finger the Activ space
    # from the stack's full-height Activ
    keeper_n_pad_x = round(top_x + strip / 2 + pin_space + contact / 2 + endcap, 6)
    keeper_n_x = round(max(top_x + beside, full_right + rules.rule("Gat.d") + gate / 2,
                           keeper_n_pad_x - (pad - gate) / 2), 6)
    keeper_n_source = round(keeper_n_x + beside, 6)
    stack_right = round(keeper_n_source + contact / 2 + rules.rule("Cnt.c"), 6)

    # precharge on the clock finger; the keeper has Activ of its own, since it is narrower
    precharge_x = round(clock_x + beside, 6)
    precharge_right = round(clock_x + end, 6)
    keeper_beside = round(sizes.keeper_length / 2 + rules.rule("Cnt.f") + contact / 2, 6)
    keeper_left = round(precharge_right + activ_space, 6)
    keeper_drain = round(keeper_left + rules.rule("Cnt.c") + contact / 2, 6)
    keeper_x = round(keeper_drain + keeper_beside, 6)
    keeper_source = round(keeper_x + keeper_beside, 6)
    keeper_right = round(keeper_source + contact / 2 + rules.rule("Cnt.c"), 6)

    # output inverter, one finger over both bands
    inverter_left = round(max(stack_right, keeper_right) + activ_space, 6)
    inverter_x = round(inverter_left + end, 6)
    supply_x = round(inverter_x - beside, 6)
    output_x = round(inverter_x + beside, 6)
    right = round(inverter_x + end, 6)
    if right > round(cell.width - template.device_inset, 6):
        raise LayoutError(f"{name}: the gate needs more than {sites} sites")

    # ACTIV
    cell.rect("Activ", left, stack[0], full_right, stack[1])
    cell.rect("Activ", top_x, keeper_n[0], stack_right, keeper_n[1])
    cell.rect("Activ", left, precharge[0], precharge_right, precharge[1])
    cell.rect("Activ", keeper_left, keeper[0], keeper_right, keeper[1])
    cell.rect("Activ", inverter_left, inverter_n[0], right, inverter_n[1])
    cell.rect("Activ", inverter_left, inverter_p[0], right, inverter_p[1])

    # DIFFUSION CONTACTS AND SUPPLY STRIPS
    def to_vss(x, band):
        x0, _, x1, top = devices.contact_column(cell, rules, x, *band, net="VSS")
        return cell.rect("Metal1", x0, 0, x1, top, net="VSS")

    def to_vdd(x, band):
        x0, bottom, x1, _ = devices.contact_column(cell, rules, x, *band, net="VDD")
        return cell.rect("Metal1", x0, bottom, x1, cell.height, net="VDD")

    foot_source = to_vss(rail_x, stack)
    to_vss(supply_x, inverter_n)
    to_vdd(rail_x, precharge)
    to_vdd(keeper_source, keeper)
    supply_p = to_vdd(supply_x, inverter_p)
    # FOOT JUMPER: one contact row at the bottom of the band, from the foot's drain to the keeper's source
    foot = f"n{len(inputs)}"
    jumper_bottom = round(stack[0] + rules.rule("Cnt.c"), 6)
    jumper_top = round(jumper_bottom + contact, 6)
    for x in (foot_x, keeper_n_source):
        cell.rect("Cont", x - contact / 2, jumper_bottom, x + contact / 2, jumper_top, net=foot)
    cell.rect("Metal1", foot_x - contact / 2 - endcap, jumper_bottom, keeper_n_source + contact / 2 + endcap,
              jumper_top, net=foot)

    # the dynamic node's contacts start above the jumper
    above_jumper = round(jumper_top + rules.rule("M1.b") + endcap - rules.rule("Cnt.c"), 6)
    stack_drain = devices.contact_column(cell, rules, top_x, above_jumper, stack[1], net=DYNAMIC)
    precharge_drain = devices.contact_column(cell, rules, precharge_x, *precharge, net=DYNAMIC)
    keeper_drain_metal = devices.contact_column(cell, rules, keeper_drain, *keeper, net=DYNAMIC)
    output_n = devices.contact_column(cell, rules, output_x, *inverter_n, net=output)
    output_p = devices.contact_column(cell, rules, output_x, *inverter_p, net=output)

    # CHANNEL LEVELS, upwards from the stack: lower pads, dynamic bar, upper pad, output bar
    half_landing = round(across / 2, 6)
    sideways = round(pad_x[0] - half_landing - foot_source.x1, 6)
    lower_bottom = max(round(foot_source.y1 + _clearance(pin_space, sideways), 6),
                       round(stack[1] + rules.rule("Cnt.e") + contact / 2 - landing_height / 2, 6),
                       round(stack[1] + rules.rule("Gat.d") + pad / 2 - landing_height / 2, 6))
    lower_y = round(lower_bottom + landing_height / 2, 6)
    bar_bottom = round(lower_bottom + landing_height + pin_space, 6)
    bar_y = round(bar_bottom + strip / 2, 6)
    upper_bottom = round(bar_bottom + strip + pin_space, 6)
    upper_y = round(upper_bottom + landing_height / 2, 6)
    output_bottom = round(upper_bottom + landing_height + pin_space, 6)
    output_y = round(output_bottom + along / 2, 6)
    if output_bottom + along + pin_space > supply_p.y0:
        raise LayoutError(f"{name}: the channel between the bands is too short for the output bar")

    # GATE FINGERS AND PADS
    def finger(x, bottom, top, net, length=gate):
        half = length / 2
        cell.rect("GatPoly", x - half, bottom, x + half, top, net=net)

    def pad_at(x, y, net):
        devices.poly_contact(cell, rules, x, y, net=net)

    cap = rules.rule("Gat.c")
    finger(clock_x, stack[0] - cap, precharge[1] + cap, clock)
    pad_at(pad_x[0], lower_y, clock)
    rows = [lower_y] * (len(inputs) - 1) + [upper_y]
    for x, net, y in zip(stack_x[1:], inputs, rows):
        finger(x, stack[0] - cap, y + pad / 2, net)
        pad_at(x, y, net)

    # NMOS keeper: its pad in the lower row, joined to the output's drains by a bar
    finger(keeper_n_x, keeper_n[0] - cap, lower_y, output)
    pad_at(keeper_n_pad_x, lower_y, output)

    # the keeper's pad moves right of its finger to keep the pin space from the dynamic strip
    keeper_pad_x = max(keeper_x, round(keeper_drain_metal[2] + pin_space + strip / 2, 6))
    finger(keeper_x, output_y - pad / 2, keeper[1] + cap, output, sizes.keeper_length)
    pad_at(keeper_pad_x, output_y, output)

    # the inverter's pad moves left of its finger to keep the pin space from the output strip
    inverter_pad_x = min(inverter_x, round(output_n[0] - pin_space - strip / 2, 6))
    finger(inverter_x, inverter_n[0] - cap, inverter_p[1] + cap, DYNAMIC)
    pad_at(inverter_pad_x, bar_y, DYNAMIC)

    # PINS: the stack's pads are their own landings on Metal2 tracks
    for x, net, y in zip(pad_x, [clock, *inputs], [lower_y, *rows]):
        box = (x - half_landing, y - landing_height / 2, x + half_landing, y + landing_height / 2)
        cell.rect("Metal1", *box, net=net)
        cell.rect("Metal1", *box, purpose="pin", net=net)
    for net in (*sorted(inputs), clock):
        x = pad_x[[clock, *inputs].index(net)]
        y = lower_y if net == clock else rows[inputs.index(net)]
        cell.pin(net, "INPUT", (x, y))

    # DYNAMIC NODE: stack top and precharge drain join in the bar, the keeper drain above it
    cell.rect("Metal1", stack_drain[0], stack_drain[1], stack_drain[2], bar_bottom + strip, net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], bar_bottom, precharge_drain[2], precharge_drain[3], net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], bar_bottom, inverter_pad_x + contact / 2, bar_bottom + strip,
              net=DYNAMIC)
    cell.rect("Metal1", inverter_pad_x - strip / 2, bar_y - contact / 2 - endcap,
              inverter_pad_x + strip / 2, bar_y + contact / 2 + endcap, net=DYNAMIC)
    cell.rect("Metal1", keeper_drain_metal[0], output_bottom, keeper_drain_metal[2], keeper_drain_metal[3],
              net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], output_bottom, keeper_drain_metal[2], output_bottom + strip,
              net=DYNAMIC)

    # OUTPUT: both drains, the keeper's pad and a landing on the track right of the drains
    output_track = min((t for t in tracks if t >= output_x), default=None)
    if output_track is None or output_track + half_landing > cell.width - rules.half("M1.b"):
        raise LayoutError(f"{name}: no Metal2 track beside the output")
    shapes = [(output_n[0], output_n[1], output_n[2], output_p[3]),
              (keeper_pad_x - contact / 2, output_bottom, output_track + half_landing, output_bottom + along),
              (keeper_n_pad_x - contact / 2 - endcap, lower_y - contact / 2, output_n[2], lower_y + contact / 2)]
    for box in shapes:
        cell.rect("Metal1", *box, net=output)
        cell.rect("Metal1", *box, purpose="pin", net=output)
    cell.pin(output, "OUTPUT", (output_track, output_y))
    drain = round(right - inverter_x - gate / 2, 6)
    cell.diffusion[output] = round(drain * (sizes.inverter_n + sizes.inverter_p), 6)

    check_pin_space(cell, rules, [clock, *inputs, output])

    # DEVICES, foot first
    below = "VSS"
    for index, net in enumerate([clock, *inputs]):
        above = DYNAMIC if index == len(inputs) else f"n{len(inputs) - index}"
        cell.device("sg13_lv_nmos", above, net, below, "VSS", sizes.stack, gate)
        below = above
    cell.device("sg13_lv_pmos", DYNAMIC, clock, "VDD", "VDD", sizes.precharge, gate)
    cell.device("sg13_lv_pmos", DYNAMIC, output, "VDD", "VDD", sizes.keeper, sizes.keeper_length)
    cell.device("sg13_lv_nmos", DYNAMIC, output, foot, "VSS", sizes.keeper_n, gate)
    cell.device("sg13_lv_nmos", output, DYNAMIC, "VSS", "VSS", sizes.inverter_n, gate)
    cell.device("sg13_lv_pmos", output, DYNAMIC, "VDD", "VDD", sizes.inverter_p, gate)
    return cell
