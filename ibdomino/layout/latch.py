"""Pulsed latch: the flip-flop's master stage and its local clock inverter, open while the pulse is high."""

from dataclasses import dataclass

from ibdomino.layout import devices
from ibdomino.layout.flop import (_up, band, channel, common_finger, data_height, data_landing, landing,
                                  landing_tracks, offset_pad, output_strip, pin_box, split_finger)
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError

PULSE_N = "pn"   # the local inverter's output
NODE = "x"       # the latch node, which the output inverter turns into Q


@dataclass(frozen=True)
class Sizes:
    n: float                 # every NMOS of the strip: pulse inverter, input stage and feedback
    p: float
    output_n: float          # output inverter
    output_p: float


def columns(rules, template):
    """Gate and diffusion positions, in um from the left edge.

    Rightwards: the link that joins the two pn tracks, then one strip that holds the pulse inverter's
    drain (pn), its finger, a supply contact, the data finger, the input stage's clocked finger ('enter'),
    the node x, the feedback's clocked finger ('hold'), the feedback finger on Q ('keep') and a supply
    contact. The output inverter has Activ of its own beyond it: supply, finger, Q."""
    lane = channel(rules)
    beside = devices.contact_to_gate(rules)
    split = devices.finger_pitch(rules, "split")
    half_end = round(rules.rule("Cnt.a") / 2 + rules.rule("Cnt.c"), 6)  # contact centre to the Activ end
    x = {"link": round(rules.half("M1.b") + lane.strip / 2, 6)}
    x["pn"] = max(round(x["link"] + lane.metal_pitch, 6), round(template.device_inset + half_end, 6))
    x["strip_left"] = round(x["pn"] - half_end, 6)
    x["pulse"] = round(x["pn"] + beside, 6)
    x["supply"] = round(x["pulse"] + beside, 6)
    x["data"] = round(x["supply"] + beside, 6)
    x["enter"] = round(x["data"] + split, 6)
    x["x"] = round(x["enter"] + beside, 6)
    x["hold"] = round(x["x"] + beside, 6)
    x["keep"] = round(x["hold"] + split, 6)
    x["supply_end"] = round(x["keep"] + beside, 6)
    x["strip_end"] = round(x["supply_end"] + half_end, 6)
    x["out_left"] = round(x["strip_end"] + rules.rule("Act.b"), 6)
    x["out_supply"] = round(x["out_left"] + half_end, 6)
    x["out"] = round(x["out_supply"] + beside, 6)
    x["q"] = round(x["out"] + beside, 6)
    x["right"] = round(x["q"] + half_end, 6)
    return x


def latch(name, rules, template, sites, sizes, data="D", pulse="P", output="Q"):
    """Q follows the data pin while the pulse pin is high and holds while it is low."""
    if len({data, pulse, output, PULSE_N, NODE, "VDD", "VSS"}) != 7:
        raise LayoutError(f"{name}: pins {data}, {pulse} and {output} must differ from each other and from "
                          f"{PULSE_N}, {NODE}, VDD and VSS")
    cell = new_cell(name, sites, rules, template)
    column = columns(rules, template)
    if round(column["right"] + template.device_inset, 6) > cell.width:
        raise LayoutError(f"{name}: the latch needs more than {sites} sites")
    lane = channel(rules)
    strip, pad_end = lane.strip, lane.pad_end
    space = rules.rule("M1.b")
    pin_space = rules.spacing("m1_pin_space")
    pad = devices.gate_pad(rules)
    length = rules.rule("Gat.a")

    # NETS: the data pin drives the data finger alone, the pulse pin the local inverter and one part of
    # each clocked finger
    d_net = data
    p_net = pulse

    # DEVICE BANDS: NMOS at the bottom of its band, PMOS at the top
    nmos, pmos = band(name, template, sizes.n, "n"), band(name, template, sizes.p, "p")
    out_n, out_p = band(name, template, sizes.output_n, "n"), band(name, template, sizes.output_p, "p")

    # ACTIV
    for bottom, top in (nmos, pmos):
        cell.rect("Activ", column["strip_left"], bottom, column["strip_end"], top)
    for bottom, top in (out_n, out_p):
        cell.rect("Activ", column["out_left"], bottom, column["right"], top)

    # SUPPLY CONTACTS
    supply = {}
    for key, n_band, p_band in (("supply", nmos, pmos), ("supply_end", nmos, pmos), ("out_supply", out_n, out_p)):
        x0, _, x1, top = devices.contact_column(cell, rules, column[key], *n_band, net="VSS")
        vss = cell.rect("Metal1", x0, 0, x1, top, net="VSS")
        x0, bottom, x1, _ = devices.contact_column(cell, rules, column[key], *p_band, net="VDD")
        vdd = cell.rect("Metal1", x0, bottom, x1, cell.height, net="VDD")
        supply[key] = (vss, vdd)

    # NODE CONTACTS
    lower, upper = {}, {}
    for net, key, n_band, p_band in ((PULSE_N, "pn", nmos, pmos), (NODE, "x", nmos, pmos),
                                     (output, "q", out_n, out_p)):
        lower[net] = devices.contact_column(cell, rules, column[key], *n_band, net=net)
        upper[net] = devices.contact_column(cell, rules, column[key], *p_band, net=net)

    # CHANNEL LEVELS over the strip, upwards: the data pad and x's lower run (L), the pn track (K1), the P
    # track (K2), the pn track (K3) and x's upper run (U). The data landing keeps the pin space from the
    # strips below it and from the pn track above it.
    tracks = landing_tracks(cell, rules, template)
    d_track = min(tracks, key=lambda t: (abs(t - column["data"]), t))
    d_height = data_height(rules, d_track, column["data"])
    strips_top = max(lower[PULSE_N][3], lower[NODE][3], supply["supply"][0].y1, supply["supply_end"][0].y1)
    strips_bottom = min(upper[PULSE_N][1], upper[NODE][1], supply["supply"][1].y0, supply["supply_end"][1].y0)
    level = {"L": _up(max(nmos[1] + lane.near_activ, strips_top + space + strip / 2,
                          strips_top + pin_space + d_height / 2))}
    level["K1"] = round(level["L"] + max(lane.metal_pitch, _up(d_height / 2 + pin_space + strip / 2)), 6)
    level["K2"] = round(level["K1"] + lane.pad_pitch, 6)
    level["K3"] = round(level["K2"] + lane.pad_pitch, 6)
    level["U"] = round(level["K3"] + lane.metal_pitch, 6)
    if (level["U"] > round(pmos[0] - lane.near_activ, 6)
            or round(level["U"] + strip / 2 + space, 6) > strips_bottom):
        raise LayoutError(f"{name}: the channel between the strip's bands is too short for five levels "
                          f"with NMOS of {sizes.n} um and PMOS of {sizes.p} um")

    # GATES: the input stage opens while P is high (P on its NMOS part, pn on its PMOS part), the feedback
    # closes while P is low (pn on its NMOS part, P on its PMOS part)
    common_finger(cell, rules, column["pulse"], p_net, nmos, pmos)
    devices.poly_contact(cell, rules, column["pulse"], level["K2"], p_net)
    common_finger(cell, rules, column["data"], d_net, nmos, pmos)
    devices.poly_contact(cell, rules, column["data"], level["L"], d_net)
    split_finger(cell, rules, column["enter"], nmos, pmos, p_net, level["K2"], PULSE_N, level["K3"])
    split_finger(cell, rules, column["hold"], nmos, pmos, PULSE_N, level["K1"], p_net, level["K2"])
    common_finger(cell, rules, column["keep"], output, nmos, pmos)
    common_finger(cell, rules, column["out"], NODE, out_n, out_p)

    # Q's pad on the feedback finger sits on the P level, a pin space beyond the end of the P track
    p_end = round(column["hold"] + pad_end, 6)
    keep_pad_x = max(column["keep"], round(p_end + pin_space + pad_end, 6))
    if keep_pad_x == column["keep"]:
        devices.poly_contact(cell, rules, keep_pad_x, level["K2"], output)
    else:
        offset_pad(cell, rules, column["keep"], keep_pad_x, level["K2"], output)

    # PULSE TRACKS: P in the middle, pn below and above it. The pulse inverter's NMOS drain feeds the
    # lower pn track and its PMOS drain the upper one; the two are joined left of that drain, beyond the
    # start of the P track.
    left = round(column["link"] - strip / 2, 6)
    cell.rect("Metal1", left, level["K1"] - strip / 2, p_end, level["K1"] + strip / 2, net=PULSE_N)
    cell.rect("Metal1", left, level["K3"] - strip / 2, column["enter"] + pad_end, level["K3"] + strip / 2,
              net=PULSE_N)
    cell.rect("Metal1", left, level["K1"] - strip / 2, column["link"] + strip / 2, level["K3"] + strip / 2,
              net=PULSE_N)
    n_box, p_box = lower[PULSE_N], upper[PULSE_N]
    cell.rect("Metal1", n_box[0], n_box[1], n_box[2], level["K1"] + strip / 2, net=PULSE_N)
    cell.rect("Metal1", p_box[0], level["K3"] - strip / 2, p_box[2], p_box[3], net=PULSE_N)
    pin_box(cell, p_net, (column["pulse"] - pad_end, level["K2"] - strip / 2, p_end, level["K2"] + strip / 2))

    # OUTPUT: Q's drains joined by one strip with its landing on the track nearest them, and Q's run on the
    # P level to the feedback pad
    q_track = min(tracks, key=lambda t: (abs(t - column["q"]), t))
    q_strip, q_box = output_strip(cell, rules, output, lower[output], upper[output], q_track, level["K2"])
    pin_box(cell, output, (keep_pad_x - pad_end, level["K2"] - strip / 2, q_strip[0], level["K2"] + strip / 2))

    # NODE x: its NMOS drain rises to L and its PMOS drain falls to U, and each runs to a pad on the output
    # inverter's finger, whose poly joins them. The pads sit left of that finger, a pin space from Q's
    # metal, on levels that keep clear of the output inverter's Activ and supply strips and a pin space
    # from Q's run; a run steps to its pad's level left of the output inverter's supply strip.
    pad_x = min(column["out"], round(min(q_box[0], q_strip[0]) - pin_space - pad_end, 6))
    if round(pad_x - pad / 2, 6) < round(keep_pad_x + pad / 2 + rules.rule("Gat.b"), 6):
        raise LayoutError(f"{name}: no room for the x pads between the feedback finger and Q")
    vss, vdd = supply["out_supply"]
    low = max(level["L"], _up(max(out_n[1] + lane.near_activ, vss.y1 + space + strip / 2)))
    high = min(level["U"], devices.snap_down(min(out_p[0] - lane.near_activ, vdd.y0 - space - strip / 2)))
    if round(low + strip + pin_space, 6) > level["K2"]:
        raise LayoutError(f"{name}: the output NMOS of {sizes.output_n} um leaves no room for the lower x pad "
                          f"below Q's run at {level['K2']} um")
    if round(high - strip - pin_space, 6) < level["K2"]:
        raise LayoutError(f"{name}: the output PMOS of {sizes.output_p} um leaves no room for the upper x pad "
                          f"above Q's run at {level['K2']} um")
    step_x = round(min(vss.x0, vdd.x0) - space - strip / 2, 6)
    if round(step_x - strip / 2, 6) < round(p_end + space, 6) or step_x > pad_x:
        raise LayoutError(f"{name}: no room for x to step to its pads between the pulse tracks and the output "
                          "inverter")
    for box, y, pad_y, rising in ((lower[NODE], level["L"], low, True), (upper[NODE], level["U"], high, False)):
        if rising:
            cell.rect("Metal1", box[0], box[1], box[2], y + strip / 2, net=NODE)
        else:
            cell.rect("Metal1", box[0], y - strip / 2, box[2], box[3], net=NODE)
        if pad_y == y:
            cell.rect("Metal1", box[0], y - strip / 2, pad_x + pad_end, y + strip / 2, net=NODE)
        else:
            cell.rect("Metal1", box[0], y - strip / 2, step_x + strip / 2, y + strip / 2, net=NODE)
            cell.rect("Metal1", step_x - strip / 2, min(y, pad_y) - strip / 2, step_x + strip / 2,
                      max(y, pad_y) + strip / 2, net=NODE)
            cell.rect("Metal1", step_x - strip / 2, pad_y - strip / 2, pad_x + pad_end, pad_y + strip / 2, net=NODE)
        offset_pad(cell, rules, column["out"], pad_x, pad_y, NODE)

    # PINS on Metal2 tracks: D on the track nearest its finger, P on the one nearest the pulse inverter
    # that D does not take, Q on the one nearest its drains
    data_landing(cell, rules, d_net, d_track, column["data"], level["L"], d_height)
    cell.pin(d_net, "INPUT", (d_track, level["L"]))
    reach = [t for t in tracks if column["pulse"] - pad_end <= t <= p_end and t != d_track]
    if not reach:
        raise LayoutError(f"{name}: the P track crosses no Metal2 track of its own")
    p_track = min(reach, key=lambda t: (abs(t - column["pulse"]), t))
    landing(cell, rules, p_net, p_track, level["K2"], vertical=False)
    cell.pin(p_net, "INPUT", (p_track, level["K2"]))
    cell.pin(output, "OUTPUT", (q_track, level["K2"]))
    drain = round(devices.end_extension(rules) - length / 2, 6)
    cell.diffusion[output] = round(drain * (sizes.output_n + sizes.output_p), 6)

    check_pin_space(cell, rules, [d_net, p_net, output])

    # DEVICES, as the schematic lists them
    n_model, p_model = "sg13_lv_nmos", "sg13_lv_pmos"
    for model, drain_net, gate_net, source_net, width in (
            (n_model, PULSE_N, p_net, "VSS", sizes.n), (p_model, PULSE_N, p_net, "VDD", sizes.p),
            (p_model, "t1p", d_net, "VDD", sizes.p), (p_model, NODE, PULSE_N, "t1p", sizes.p),
            (n_model, "t1n", d_net, "VSS", sizes.n), (n_model, NODE, p_net, "t1n", sizes.n),
            (p_model, NODE, p_net, "t2p", sizes.p), (p_model, "t2p", output, "VDD", sizes.p),
            (n_model, NODE, PULSE_N, "t2n", sizes.n), (n_model, "t2n", output, "VSS", sizes.n),
            (n_model, output, NODE, "VSS", sizes.output_n), (p_model, output, NODE, "VDD", sizes.output_p)):
        bulk = "VSS" if model == n_model else "VDD"
        cell.device(model, drain_net, gate_net, source_net, bulk, width, length)
    return cell
