"""Footed domino gate: NMOS branches over a foot on CLK, precharge and full keeper, high-skew output inverter."""

import math
from dataclasses import dataclass

from ibdomino.layout import devices
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import GRID_NM

DYNAMIC = "dyn"
FOOT = "foot"                # a contact of the foot's drain in the column sequence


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


@dataclass(frozen=True)
class Finger:
    net: str
    row: str                 # of its gate pad: "lower" below the dynamic bar, "upper" above it
    x: float = 0.0
    pad_x: float = 0.0


def nodes(branches):
    """The foot's drain and, for each branch, its inner nodes from the foot upwards."""
    depth = max(len(branch) for branch in branches)
    inner = []
    for index, branch in enumerate(branches):
        suffix = "" if len(branches) == 1 else f"_{index}"
        inner.append([f"n{depth - 1 - level}{suffix}" for level in range(len(branch) - 1)])
    return f"n{depth}", inner


def sequence(branches, output):
    """Pull-down fingers right of the foot, each as (gate net, contact after it or None).

    Branches run alternately up (foot to dynamic node) and down, so that two branches share each
    contact. The NMOS keeper is the last branch.
    """
    order = []
    for index, branch in enumerate([*branches, (output,)]):
        upwards = index % 2 == 0
        nets = list(branch) if upwards else list(reversed(branch))
        order += [(net, None) for net in nets[:-1]]
        order.append((nets[-1], DYNAMIC if upwards else FOOT))
    return order


def domino(name, rules, template, sites, branches, sizes, clock="CLK", output="Y"):
    """OR of the branches, each the AND of its inputs listed from the foot upwards.

    NMOS Activ sits at the bottom of its band and PMOS Activ at the top, so that the space between
    them holds the gate pads in two rows and the Metal1 that joins the halves. An input beside a
    contact of the dynamic node has its pad in the upper row, because the node's strip rises there,
    and the clock and the other inputs in the lower row. The foot's drain contacts sit in one row
    at the bottom of the band, joined by a Metal1 jumper, and the dynamic contacts start above it.
    The NMOS keeper closes the stack on Activ of its own width. When it ends on the foot, its pad
    takes the lower row and a bar there joins it to the output; when it ends on the dynamic node,
    whose strip then blocks that bar, the pad takes the upper row and rises to the output bar.
    """
    branches = tuple(tuple(branch) for branch in branches)
    inputs = [net for branch in branches for net in branch]
    if not branches or not all(branches):
        raise LayoutError(f"{name}: a domino gate needs at least one input in each branch")
    if len(set(inputs)) != len(inputs) or {clock, output, DYNAMIC} & set(inputs):
        raise LayoutError(f"{name}: inputs {inputs} must differ from each other and from {clock} and {output}")
    cell = new_cell(name, sites, rules, template)
    gate = rules.rule("Gat.a")
    pad = devices.gate_pad(rules)
    contact = rules.rule("Cnt.a")
    strip = max(contact + 2 * rules.rule("M1.c"), rules.rule("M1.a"))
    endcap = rules.rule("M1.c1")
    pin_space = rules.spacing("m1_pin_space")
    activ_space = rules.rule("Act.b")
    across, along = devices.via_landing(rules)
    half_landing = round(across / 2, 6)
    # twice the grid, so that the pad centred on a landing stays on the grid
    landing_height = _up(max(along, rules.rule("M1.d") / across), 2 * GRID_NM)
    tracks = template.metal2_tracks(cell.width)
    foot, inner = nodes(branches)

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

    # COLUMNS: each input's pad on a Metal2 track, its finger on the track or up to the pad's reach
    # right of it. The foot sits a contacted pitch left of the first input, so that its drain takes a
    # contact, and its pad stays on the track a split pitch left.
    beside = devices.contact_to_gate(rules)
    end = devices.end_extension(rules)
    split = devices.finger_pitch(rules, "split")
    contacted = devices.finger_pitch(rules, "contacted")
    reach = round((pad - gate) / 2, 6)
    if contacted - split > reach:
        raise LayoutError(f"{name}: the clock pad cannot reach its track from the foot")
    starts = [t for t in tracks if t - contacted - end >= template.device_inset]
    if not starts:
        raise LayoutError(f"{name}: {sites} sites hold no stack")
    first_x = starts[0]
    clock_x = round(first_x - contacted, 6)
    clock_pad_x = round(first_x - split, 6)
    rail_x = round(clock_x - beside, 6)
    foot_x = round(clock_x + beside, 6)
    left = round(clock_x - end, 6)

    order = sequence(branches, output)
    fingers = []
    contact_x = {foot_x: FOOT}
    x = first_x
    for index, (net, after) in enumerate(order[:-1]):
        before = order[index - 1][1] if index else FOOT
        if index:
            x = round(x + (split if before is None else contacted), 6)
        track = min((t for t in tracks if t >= round(x - reach, 6)), default=None)
        if track is None:
            raise LayoutError(f"{name}: the gate needs more than {sites} sites")
        x = max(x, track)
        fingers.append(Finger(net, "upper" if DYNAMIC in (before, after) else "lower", x, track))
        if after is not None:
            contact_x[round(x + beside, 6)] = after
    uppers = [f for f in fingers if f.row == "upper"]

    # NMOS KEEPER: its finger keeps Gat.d from the step down from the stack's Activ, and its pad the
    # pin space from the dynamic strip beside it or from the upper pad before it
    last = round(fingers[-1].x + beside, 6)
    full_right = round(last + contact / 2 + rules.rule("Cnt.c"), 6)
    keeper_n_x = max(round(last + beside, 6), round(full_right + rules.rule("Gat.d") + gate / 2, 6))
    keeper_n_upper = order[-1][1] == DYNAMIC
    if keeper_n_upper:
        keeper_n_pad_x = max(keeper_n_x, round(uppers[-1].pad_x + half_landing + pin_space + strip / 2, 6))
    else:
        keeper_n_pad_x = round(last + strip / 2 + pin_space + contact / 2 + endcap, 6)
    keeper_n_x = max(keeper_n_x, round(keeper_n_pad_x - reach, 6))
    keeper_n_end = round(keeper_n_x + beside, 6)
    contact_x[keeper_n_end] = order[-1][1]
    stack_right = round(keeper_n_end + contact / 2 + rules.rule("Cnt.c"), 6)

    # precharge on the clock finger, its drain on the side away from an upper pad of the first input;
    # the keeper has Activ of its own, since it is narrower
    precharge_x, precharge_supply = (rail_x, foot_x) if fingers[0].row == "upper" else (foot_x, rail_x)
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
    cell.rect("Activ", last, keeper_n[0], stack_right, keeper_n[1])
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
    to_vdd(precharge_supply, precharge)
    to_vdd(keeper_source, keeper)
    supply_p = to_vdd(supply_x, inverter_p)

    # FOOT JUMPER: one contact row at the bottom of the band
    jumper_bottom = round(stack[0] + rules.rule("Cnt.c"), 6)
    jumper_top = round(jumper_bottom + contact, 6)
    feet = sorted(x for x, net in contact_x.items() if net == FOOT)
    for x in feet:
        cell.rect("Cont", x - contact / 2, jumper_bottom, x + contact / 2, jumper_top, net=foot)
    cell.rect("Metal1", feet[0] - contact / 2 - endcap, jumper_bottom, feet[-1] + contact / 2 + endcap,
              jumper_top, net=foot)

    # dynamic contacts over the jumper start above it
    above_jumper = round(jumper_top + rules.rule("M1.b") + endcap - rules.rule("Cnt.c"), 6)
    dynamic_drains = []
    for x, net in sorted(contact_x.items()):
        if net == DYNAMIC:
            band = keeper_n if x == keeper_n_end else stack
            bottom = above_jumper if feet[0] < x < feet[-1] else band[0]
            dynamic_drains.append(devices.contact_column(cell, rules, x, bottom, band[1], net=DYNAMIC))
    precharge_drain = devices.contact_column(cell, rules, precharge_x, *precharge, net=DYNAMIC)
    keeper_drain_metal = devices.contact_column(cell, rules, keeper_drain, *keeper, net=DYNAMIC)
    output_n = devices.contact_column(cell, rules, output_x, *inverter_n, net=output)
    output_p = devices.contact_column(cell, rules, output_x, *inverter_p, net=output)

    # CHANNEL LEVELS, upwards from the stack: lower pads, dynamic bar, upper pads, output bar
    sideways = round(clock_pad_x - half_landing - foot_source.x1, 6)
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
    row_y = {"lower": lower_y, "upper": upper_y}

    # GATE FINGERS AND PADS
    def finger(x, bottom, top, net, length=gate):
        half = length / 2
        cell.rect("GatPoly", x - half, bottom, x + half, top, net=net)

    def pad_at(x, y, net):
        devices.poly_contact(cell, rules, x, y, net=net)

    cap = rules.rule("Gat.c")
    finger(clock_x, stack[0] - cap, precharge[1] + cap, clock)
    pad_at(clock_pad_x, lower_y, clock)
    for item in fingers:
        finger(item.x, stack[0] - cap, row_y[item.row] + pad / 2, item.net)
        pad_at(item.pad_x, row_y[item.row], item.net)

    keeper_n_y = upper_y if keeper_n_upper else lower_y
    finger(keeper_n_x, keeper_n[0] - cap, keeper_n_y, output)
    pad_at(keeper_n_pad_x, keeper_n_y, output)

    # the keeper's pad moves right of its finger to keep the pin space from the dynamic strip
    keeper_pad_x = max(keeper_x, round(keeper_drain_metal[2] + pin_space + strip / 2, 6))
    finger(keeper_x, output_y - pad / 2, keeper[1] + cap, output, sizes.keeper_length)
    pad_at(keeper_pad_x, output_y, output)

    # the inverter's pad moves left of its finger to keep the pin space from the output strip
    inverter_pad_x = min(inverter_x, round(output_n[0] - pin_space - strip / 2, 6))
    finger(inverter_x, inverter_n[0] - cap, inverter_p[1] + cap, DYNAMIC)
    pad_at(inverter_pad_x, bar_y, DYNAMIC)

    # PINS: the pads of the clock and the inputs are their own landings on Metal2 tracks
    landings = [(clock, clock_pad_x, lower_y)] + [(f.net, f.pad_x, row_y[f.row]) for f in fingers]
    for net, x, y in landings:
        box = (x - half_landing, y - landing_height / 2, x + half_landing, y + landing_height / 2)
        cell.rect("Metal1", *box, net=net)
        cell.rect("Metal1", *box, purpose="pin", net=net)
    for net, x, y in sorted(landings[1:]) + landings[:1]:
        cell.pin(net, "INPUT", (x, y))

    # DYNAMIC NODE: stack contacts and precharge drain join in the bar, the keeper drain above it
    for x0, y0, x1, _ in dynamic_drains:
        cell.rect("Metal1", x0, y0, x1, bar_bottom + strip, net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], bar_bottom, precharge_drain[2], precharge_drain[3], net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], bar_bottom, inverter_pad_x + contact / 2, bar_bottom + strip,
              net=DYNAMIC)
    cell.rect("Metal1", inverter_pad_x - strip / 2, bar_y - contact / 2 - endcap,
              inverter_pad_x + strip / 2, bar_y + contact / 2 + endcap, net=DYNAMIC)
    cell.rect("Metal1", keeper_drain_metal[0], output_bottom, keeper_drain_metal[2], keeper_drain_metal[3],
              net=DYNAMIC)
    cell.rect("Metal1", precharge_drain[0], output_bottom, keeper_drain_metal[2], output_bottom + strip,
              net=DYNAMIC)

    # OUTPUT: both drains, the keepers' pads and a landing on the track right of the drains
    output_track = min((t for t in tracks if t >= output_x), default=None)
    if output_track is None or output_track + half_landing > cell.width - rules.half("M1.b"):
        raise LayoutError(f"{name}: no Metal2 track beside the output")
    bar_left = keeper_pad_x - contact / 2
    if keeper_n_upper:
        bar_left = min(bar_left, keeper_n_pad_x - strip / 2)
        keeper_n_metal = (keeper_n_pad_x - strip / 2, upper_y - contact / 2 - endcap, keeper_n_pad_x + strip / 2,
                          output_bottom + along)
    else:
        keeper_n_metal = (keeper_n_pad_x - contact / 2 - endcap, lower_y - contact / 2, output_n[2],
                          lower_y + contact / 2)
    shapes = [(output_n[0], output_n[1], output_n[2], output_p[3]),
              (bar_left, output_bottom, output_track + half_landing, output_bottom + along),
              keeper_n_metal]
    for box in shapes:
        cell.rect("Metal1", *box, net=output)
        cell.rect("Metal1", *box, purpose="pin", net=output)
    cell.pin(output, "OUTPUT", (output_track, output_y))
    drain = round(right - inverter_x - gate / 2, 6)
    cell.diffusion[output] = round(drain * (sizes.inverter_n + sizes.inverter_p), 6)

    check_pin_space(cell, rules, [clock, *inputs, output])

    # DEVICES, foot first, then each branch from the foot upwards
    cell.device("sg13_lv_nmos", foot, clock, "VSS", "VSS", sizes.stack, gate)
    for branch, nets in zip(branches, inner):
        below = foot
        for net, above in zip(branch, [*nets, DYNAMIC]):
            cell.device("sg13_lv_nmos", above, net, below, "VSS", sizes.stack, gate)
            below = above
    cell.device("sg13_lv_pmos", DYNAMIC, clock, "VDD", "VDD", sizes.precharge, gate)
    cell.device("sg13_lv_pmos", DYNAMIC, output, "VDD", "VDD", sizes.keeper, sizes.keeper_length)
    cell.device("sg13_lv_nmos", DYNAMIC, output, foot, "VSS", sizes.keeper_n, gate)
    cell.device("sg13_lv_nmos", output, DYNAMIC, "VSS", "VSS", sizes.inverter_n, gate)
    cell.device("sg13_lv_pmos", output, DYNAMIC, "VDD", "VDD", sizes.inverter_p, gate)
    return cell
