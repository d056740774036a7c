"""Dual-rail (DCVS) domino XOR2: one foot, a shared tree, and a precharge, keeper and inverter per rail."""

from dataclasses import dataclass

from ibdomino.layout import devices
from ibdomino.layout.domino import _up
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import GRID_NM

FOOT = "n2"


@dataclass(frozen=True)
class Rail:
    output: str              # pin of the output inverter
    dynamic: str             # its dynamic node
    inverter_x: float = 0.0
    keeper_x: float = 0.0
    precharge_x: float = 0.0
    sign: int = 1            # +1 on the left side of the cell, -1 on the right


def dxor2(name, rules, template, sites, sizes, inputs=("A", "A_N", "B", "B_N"), clock="CLK", outputs=("Y", "Y_N")):
    """Y = (A & B_N) | (A_N & B) and Y_N = (A & B) | (A_N & B_N), evaluated while the clock is high.

    The tree runs left to right in two strips of Activ:

        VSS |CLK| n2 |B| nb |A_N| dy |A| nb_n |B_N| n2      nb |A| dy_n |A_N| nb_n

    so the A and A_N fingers nest (A_N, A, A, A_N) and their joins are two poly bars over the tree.
    Three Metal1 rows inside the tree's Activ carry the nodes that appear twice: n2 in the lowest row
    out to the right keeper, nb in the middle row and nb_n in the top row, which steps down to the
    middle row beyond the second nb contact so that dy_n can leave upwards. The dynamic nodes are
    contacted in the top row only, the others under them. Each rail has its inverter at the cell's
    edge, its keepers on one vertical line of poly and its precharge inside them; the left
    precharge shares the foot's finger.
    """
    a, a_n, b, b_n = inputs
    y, y_n = outputs
    if len({*inputs, clock, *outputs}) != 7:
        raise LayoutError(f"{name}: pins {[*inputs, clock, *outputs]} must all differ")
    cell = new_cell(name, sites, rules, template)
    width = cell.width
    gate = rules.rule("Gat.a")
    pad = devices.gate_pad(rules)
    contact = rules.rule("Cnt.a")
    endcap = rules.rule("M1.c1")
    m1_space = rules.rule("M1.b")
    m1_width = rules.rule("M1.a")
    pin_space = rules.spacing("m1_pin_space")
    poly_space = rules.rule("Gat.b")
    cap = rules.rule("Gat.c")
    activ_space = rules.rule("Act.b")
    enclosure = rules.rule("Cnt.c")
    beside = devices.contact_to_gate(rules)
    end = devices.end_extension(rules)
    keeper_beside = round(sizes.keeper_length / 2 + rules.rule("Cnt.f") + contact / 2, 6)
    half_end = round(contact / 2 + enclosure, 6)              # contact centre to the Activ edge
    wide = round(contact / 2 + endcap, 6)                     # half width of a row contact's Metal1
    column = round(max(contact, m1_width) / 2, 6)             # half width of a vertical strip
    across, along = devices.via_landing(rules)
    half_landing = round(across / 2, 6)
    landing_height = _up(max(along, rules.rule("M1.d") / across), 2 * GRID_NM)
    reach = round((pad - gate) / 2, 6)
    tracks = template.metal2_tracks(width)

    def band(bottom, size, top, what):
        if bottom + size > top + 1e-9:
            raise LayoutError(f"{name}: {what} of {size} um does not fit its band")
        return bottom, round(bottom + size, 6)

    stack = band(template.nmos_bottom, sizes.stack, template.nmos_top, "the tree")
    keeper_n = band(template.nmos_bottom, sizes.keeper_n, template.nmos_top, "the NMOS keeper")
    inverter_n = band(template.nmos_bottom, sizes.inverter_n, template.nmos_top, "the inverter NMOS")
    precharge = (round(template.pmos_top - sizes.precharge, 6), template.pmos_top)
    keeper = (round(template.pmos_top - sizes.keeper, 6), template.pmos_top)
    inverter_p = (round(template.pmos_top - sizes.inverter_p, 6), template.pmos_top)

    # ROWS OF CONTACTS INSIDE THE TREE
    pitch = round(contact + m1_space, 6)
    rows = [round(stack[0] + enclosure + k * pitch, 6) for k in range(3)]
    if rows[2] + contact + enclosure > stack[1] + 1e-9:
        raise LayoutError(f"{name}: a tree of {sizes.stack} um cannot hold three rows of contacts")
    if keeper_n[0] != stack[0] or keeper_n[1] < rows[0] + contact + enclosure:
        raise LayoutError(f"{name}: the NMOS keeper must take a contact in the lowest row")

    # COLUMNS, left side from the cell's left edge; the right side is its mirror
    inverter_x = round(template.device_inset + end, 6)
    keeper_x = round(inverter_x + end + activ_space + half_end + max(beside, keeper_beside), 6)
    least_clock = round(max(keeper_x + beside + half_end + activ_space + half_end + beside,
                            keeper_x + keeper_beside + half_end + activ_space + half_end + beside), 6)

    # the clock, B and B_N pads sit on Metal2 tracks within a pad's reach of their fingers
    contacted = devices.finger_pitch(rules, "contacted")
    offsets = (0, contacted, round(4 * contacted, 6))

    def track_near(x):
        return min(tracks, key=lambda t: abs(t - x), default=None)

    clock_x = least_clock
    while not all(abs(track_near(clock_x + o) - (clock_x + o)) <= reach + 1e-9 for o in offsets):
        clock_x = round(clock_x + GRID_NM / 1000, 6)
        if clock_x > least_clock + template.metal2_pitch:
            raise LayoutError(f"{name}: no clock position puts the lower pads on tracks")

    # TREE COLUMNS: c are contact centres, the fingers between them
    c = [round(clock_x - beside, 6)]
    fingers = [(clock, clock_x)]
    for net in (b, a_n, a, b_n):
        c.append(round(fingers[-1][1] + beside, 6))
        fingers.append((net, round(c[-1] + beside, 6)))
    c.append(round(fingers[-1][1] + beside, 6))
    first_right = round(c[5] + half_end, 6)
    c.append(round(first_right + activ_space + half_end, 6))
    fingers.append((a, round(c[6] + beside, 6)))
    # nb_n steps down from the top row to the middle row between c6 and c7
    step_left = round(c[6] + wide + m1_space, 6)
    step_right = round(step_left + m1_width, 6)
    c.append(round(step_right + m1_space + wide, 6))
    fingers.append((a_n, round(c[7] + beside, 6)))
    c.append(round(fingers[-1][1] + beside, 6))
    second_right = round(c[8] + half_end, 6)
    nets = ["VSS", FOOT, "nb", "dy", "nb_n", FOOT, "nb", "dy_n", "nb_n"]

    # the left precharge sits on the clock finger, the right one as near its keeper as the left could
    left = Rail(y, "dy", inverter_x, keeper_x, clock_x, 1)
    right = Rail(y_n, "dy_n", round(width - inverter_x, 6), round(width - keeper_x, 6), round(width - least_clock, 6), -1)
    keeper_n_left = round(right.keeper_x - beside - half_end, 6)
    if second_right + activ_space > keeper_n_left + 1e-9:
        raise LayoutError(f"{name}: the tree needs more than {sites} sites")

    # CHANNEL LEVELS, upwards from the tree: lower pads, A bar, A_N bar, clock bar; dynamic lanes
    # above the lower landings and output bars above those
    top_row = round(rows[2] + contact, 6)
    lower_y = _up(max(top_row + pin_space + landing_height / 2, stack[1] + rules.rule("Cnt.e") + contact / 2))
    a_y = round(lower_y + pad + poly_space, 6)
    a_n_y = round(a_y + pad + poly_space, 6)
    clock_bar_y = round(a_n_y + pad / 2 + poly_space + gate / 2, 6)
    lane_bottom = round(lower_y + landing_height / 2 + pin_space, 6)
    lane_top = round(lane_bottom + m1_width, 6)
    lane_y = round((lane_bottom + lane_top) / 2, 6)
    output_bottom = round(lane_top + pin_space, 6)
    output_y = round(output_bottom + m1_width / 2, 6)
    if clock_bar_y + gate / 2 + rules.rule("Gat.d") > precharge[0] + 1e-9:
        raise LayoutError(f"{name}: the channel cannot hold the clock bar")
    if output_bottom + m1_width + pin_space > inverter_p[0] + 1e-9:
        raise LayoutError(f"{name}: the channel is too short for the output bars")

    # ACTIV
    cell.rect("Activ", round(c[0] - half_end, 6), stack[0], first_right, stack[1])
    cell.rect("Activ", round(c[6] - half_end, 6), stack[0], second_right, stack[1])
    for rail in (left, right):
        x = rail.inverter_x
        cell.rect("Activ", x - end, inverter_n[0], x + end, inverter_n[1])
        cell.rect("Activ", x - end, inverter_p[0], x + end, inverter_p[1])
        cell.rect("Activ", rail.keeper_x - beside - half_end, keeper_n[0], rail.keeper_x + beside + half_end,
                  keeper_n[1])
        cell.rect("Activ", rail.keeper_x - keeper_beside - half_end, keeper[0],
                  rail.keeper_x + keeper_beside + half_end, keeper[1])
        cell.rect("Activ", rail.precharge_x - end, precharge[0], rail.precharge_x + end, precharge[1])

    # ROW CONTACTS
    def row_contact(x, k, net):
        y0 = rows[k]
        cell.rect("Cont", x - contact / 2, y0, x + contact / 2, y0 + contact, net=net)

    def row_metal(x0, x1, k0, k1, net):
        return cell.rect("Metal1", x0, rows[k0], x1, rows[k1] + contact, net=net)

    def contacts(x, ks, net):
        for k in ks:
            row_contact(x, k, net)
        return row_metal(x - wide, x + wide, min(ks), max(ks), net)

    # foot source: lowest row, down to the rail
    contacts(c[0], [0], "VSS")
    cell.rect("Metal1", c[0] - column, 0, c[0] + column, rows[0], net="VSS")
    # n2: all rows at c1, the lowest row out to the right keeper
    contacts(c[1], [0, 1, 2], FOOT)
    contacts(c[5], [0], FOOT)
    # nb: middle and top rows at c2, a middle-row lane to c6
    contacts(c[2], [1, 2], "nb")
    contacts(c[6], [1], "nb")
    row_metal(c[2] - wide, c[6] + wide, 1, 1, "nb")
    # nb_n: top row from c4, down to the middle row at the step, on to c8
    contacts(c[4], [2], "nb_n")
    contacts(c[8], [1, 2], "nb_n")
    row_metal(c[4] - wide, step_right, 2, 2, "nb_n")
    row_metal(step_left, step_right, 1, 2, "nb_n")
    row_metal(step_left, c[8] + wide, 1, 1, "nb_n")
    # dynamic nodes: top row, then up to their lanes
    for x, net in ((c[3], "dy"), (c[7], "dy_n")):
        contacts(x, [2], net)
        cell.rect("Metal1", x - column, rows[2] + contact, x + column, lane_top, net=net)

    # KEEPER NMOS: the dynamic node outside, n2 inside; the left n2 joins the middle row over the foot
    # source, the right n2 ends the lowest row
    for rail in (left, right):
        outer = round(rail.keeper_x - rail.sign * beside, 6)
        inner = round(rail.keeper_x + rail.sign * beside, 6)
        contacts(outer, [0], rail.dynamic)
        cell.rect("Metal1", outer - column, rows[0] + contact, outer + column, lane_top, net=rail.dynamic)
        contacts(inner, [0], FOOT)
        if rail.sign > 0:
            cell.rect("Metal1", inner - column, rows[0], inner + column, rows[1] + contact, net=FOOT)
            row_metal(inner - wide, c[1], 1, 1, FOOT)
        else:
            row_metal(c[1], inner + wide, 0, 0, FOOT)

    # INVERTERS: supply inside, output outside, one finger over both bands
    def to_vss(x, band_):
        x0, _, x1, top = devices.contact_column(cell, rules, x, *band_, net="VSS")
        cell.rect("Metal1", x0, 0, x1, top, net="VSS")

    def to_vdd(x, band_):
        x0, bottom, x1, _ = devices.contact_column(cell, rules, x, *band_, net="VDD")
        cell.rect("Metal1", x0, bottom, x1, cell.height, net="VDD")

    output_columns = {}
    for rail in (left, right):
        supply = round(rail.inverter_x + rail.sign * beside, 6)
        drain = round(rail.inverter_x - rail.sign * beside, 6)
        to_vss(supply, inverter_n)
        to_vdd(supply, inverter_p)
        low = devices.contact_column(cell, rules, drain, *inverter_n, net=rail.output)
        high = devices.contact_column(cell, rules, drain, *inverter_p, net=rail.output)
        output_columns[rail.output] = (low[0], low[1], low[2], high[3])

    # PMOS KEEPER AND PRECHARGE: the keeper's drain faces the precharge's, joined in the PMOS band, and
    # the precharge drain drops to the dynamic lane
    for rail in (left, right):
        keeper_drain = round(rail.keeper_x + rail.sign * keeper_beside, 6)
        to_vdd(round(rail.keeper_x - rail.sign * keeper_beside, 6), keeper)
        to_vdd(round(rail.precharge_x + rail.sign * beside, 6), precharge)
        precharge_drain = round(rail.precharge_x - rail.sign * beside, 6)
        k = devices.contact_column(cell, rules, keeper_drain, *keeper, net=rail.dynamic)
        p = devices.contact_column(cell, rules, precharge_drain, *precharge, net=rail.dynamic)
        cell.rect("Metal1", min(k[0], p[0]), k[1], max(k[2], p[2]), k[3], net=rail.dynamic)
        cell.rect("Metal1", p[0], lane_bottom, p[2], max(p[3], k[3]), net=rail.dynamic)

    # GATE FINGERS, PADS AND BARS
    def finger(x, bottom, top, net, length=gate):
        cell.rect("GatPoly", x - length / 2, bottom, x + length / 2, top, net=net)

    def pad_at(x, y_, net):
        devices.poly_contact(cell, rules, x, y_, net=net)

    def bar(x0, x1, y_, net):
        cell.rect("GatPoly", x0 - gate / 2, y_ - gate / 2, x1 + gate / 2, y_ + gate / 2, net=net)

    x_of = dict()
    for net, x in fingers:
        x_of.setdefault(net, []).append(x)
    bottom = round(stack[0] - cap, 6)

    # clock: foot and left precharge on one finger, the clock bar out to the right precharge
    finger(clock_x, bottom, round(precharge[1] + cap, 6), clock)
    bar(clock_x, right.precharge_x, clock_bar_y, clock)
    finger(right.precharge_x, clock_bar_y, round(precharge[1] + cap, 6), clock)
    for net, y_ in ((b, lower_y), (b_n, lower_y)):
        finger(x_of[net][0], bottom, y_, net)
    for net, y_ in ((a, a_y), (a_n, a_n_y)):
        for x in x_of[net]:
            finger(x, bottom, y_, net)
        bar(x_of[net][0], x_of[net][-1], y_, net)

    # inverter fingers, each with its dynamic node's pad off the output's side at the lane
    inverter_pad = {}
    for rail in (left, right):
        finger(rail.inverter_x, round(inverter_n[0] - cap, 6), round(inverter_p[1] + cap, 6), rail.dynamic)
        output_edge = output_columns[rail.output][2] if rail.sign > 0 else output_columns[rail.output][0]
        x = round(output_edge + rail.sign * (pin_space + wide), 6)
        pad_at(x, lane_y, rail.dynamic)
        inverter_pad[rail.dynamic] = x

    # keeper line: NMOS finger up to the output's pad, PMOS finger from there
    for rail in (left, right):
        finger(rail.keeper_x, round(keeper_n[0] - cap, 6), output_y, rail.output)
        finger(rail.keeper_x, output_y, round(keeper[1] + cap, 6), rail.output, sizes.keeper_length)
        pad_at(rail.keeper_x, output_y, rail.output)

    # DYNAMIC LANES from each inverter pad across the keeper to the tree's dynamic contact
    for rail, tree_x in ((left, c[3]), (right, c[7])):
        ends = sorted((inverter_pad[rail.dynamic], tree_x))
        cell.rect("Metal1", ends[0] - wide, lane_bottom, ends[1] + wide, lane_top, net=rail.dynamic)

    # PINS: input pads are their own landings on Metal2 tracks
    landings = [(clock, track_near(clock_x), lower_y), (b, track_near(x_of[b][0]), lower_y),
                (b_n, track_near(x_of[b_n][0]), lower_y)]
    for net, y_ in ((a, a_y), (a_n, a_n_y)):
        low, high = x_of[net][0], x_of[net][-1]
        taken = {x for _, x, _ in landings}
        free = [t for t in tracks if low <= t <= high and t not in taken
                and t + half_landing + pin_space <= c[7] - wide - 1e-9
                and t - half_landing - pin_space >= c[3] + wide - 1e-9]
        if not free:
            raise LayoutError(f"{name}: no free track over the {net} bar")
        landings.append((net, free[-1] if net == a_n else free[0], y_))
    for net, x, y_ in landings:
        pad_at(x, y_, net)
        box = (x - half_landing, y_ - landing_height / 2, x + half_landing, y_ + landing_height / 2)
        cell.rect("Metal1", *box, net=net)
        cell.rect("Metal1", *box, purpose="pin", net=net)
    for net, x, y_ in sorted(landings, key=lambda item: inputs.index(item[0]) if item[0] in inputs else 9):
        cell.pin(net, "INPUT", (x, y_))

    # OUTPUTS: drain column, bar to the keeper pad, landing on the track beside the column
    for rail in (left, right):
        x0, y0, x1, y1 = output_columns[rail.output]
        ends = sorted((x0 if rail.sign > 0 else x1, rail.keeper_x + (wide if rail.sign > 0 else -wide)))
        track = track_near((x0 + x1) / 2)
        if track is None or abs(track - (x0 + x1) / 2) > half_landing:
            raise LayoutError(f"{name}: no Metal2 track over the {rail.output} column")
        landing = (track - half_landing, lower_y - landing_height / 2, track + half_landing,
                   lower_y + landing_height / 2)
        for box in ((x0, y0, x1, y1), (ends[0], output_bottom, ends[1], output_bottom + m1_width), landing):
            cell.rect("Metal1", *box, net=rail.output)
            cell.rect("Metal1", *box, purpose="pin", net=rail.output)
        cell.pin(rail.output, "OUTPUT", (track, lower_y))
        drain = round(end - gate / 2, 6)
        cell.diffusion[rail.output] = round(drain * (sizes.inverter_n + sizes.inverter_p), 6)

    check_pin_space(cell, rules, [clock, *inputs, *outputs])

    # DEVICES: foot, tree from the foot upwards, then each rail
    w, length = sizes.stack, gate
    cell.device("sg13_lv_nmos", FOOT, clock, "VSS", "VSS", w, length)
    cell.device("sg13_lv_nmos", "nb", b, FOOT, "VSS", w, length)
    cell.device("sg13_lv_nmos", "nb_n", b_n, FOOT, "VSS", w, length)
    cell.device("sg13_lv_nmos", "dy", a_n, "nb", "VSS", w, length)
    cell.device("sg13_lv_nmos", "dy_n", a, "nb", "VSS", w, length)
    cell.device("sg13_lv_nmos", "dy", a, "nb_n", "VSS", w, length)
    cell.device("sg13_lv_nmos", "dy_n", a_n, "nb_n", "VSS", w, length)
    for rail in (left, right):
        cell.device("sg13_lv_pmos", rail.dynamic, clock, "VDD", "VDD", sizes.precharge, gate)
        cell.device("sg13_lv_pmos", rail.dynamic, rail.output, "VDD", "VDD", sizes.keeper, sizes.keeper_length)
        cell.device("sg13_lv_nmos", rail.dynamic, rail.output, FOOT, "VSS", sizes.keeper_n, gate)
    for rail in (left, right):
        cell.device("sg13_lv_nmos", rail.output, rail.dynamic, "VSS", "VSS", sizes.inverter_n, gate)
        cell.device("sg13_lv_pmos", rail.output, rail.dynamic, "VDD", "VDD", sizes.inverter_p, gate)
    return cell
