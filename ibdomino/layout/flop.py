"""Flip-flop bank: master-slave bits on both sides of one local clock inverter."""

import math
from dataclasses import dataclass

from ibdomino.layout import devices
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError
from ibdomino.rules import GRID_NM

CLOCK = "CLK"
CLOCK_N = "clkn"


@dataclass(frozen=True)
class Sizes:
    n: float                 # every NMOS of the shared strip, clock inverter included
    p: float
    output_n: float          # output inverter of each bit
    output_p: float


def _up(value, step=GRID_NM):
    return math.ceil(round(value * 1000 / step, 9)) * step / 1000


def columns(rules, track):
    """Gate and diffusion positions of one bit, in um outward from the clock inverter's drain.

    The shared strip holds, outward: the clock inverter finger, the data input, the master's clocked
    devices, the master loop, the pass gate, the slave's clocked device and the slave loop. The output
    inverter has Activ of its own beyond it."""
    beside = devices.contact_to_gate(rules)
    end = devices.end_extension(rules)
    split = devices.finger_pitch(rules, "split")
    contacted = devices.finger_pitch(rules, "contacted")
    gate = {"clock": beside}
    supply = [round(2 * beside, 6)]
    gate["data"] = round(supply[0] + beside, 6)
    gate["enter"] = round(gate["data"] + split, 6)
    gate["hold"] = round(gate["enter"] + contacted, 6)
    gate["master"] = round(gate["hold"] + split, 6)
    gate["master_n"] = round(gate["master"] + contacted, 6)
    gate["pass"] = round(gate["master_n"] + contacted, 6)
    gate["keep"] = round(gate["pass"] + contacted, 6)
    gate["slave_n"] = round(gate["keep"] + split, 6)
    gate["slave"] = round(gate["slave_n"] + contacted, 6)
    strip_end = round(gate["slave"] + end, 6)
    gate["out"] = round(strip_end + rules.rule("Act.b") + end, 6)
    node = {"mn": round(gate["enter"] + beside, 6), "m": round(gate["master_n"] + beside, 6),
            "s": round(gate["pass"] + beside, 6), "sn": round(gate["slave"] + beside, 6),
            "q": round(gate["out"] + beside, 6)}
    supply += [round(gate["master"] + beside, 6), round(gate["slave_n"] + beside, 6), round(gate["out"] - beside, 6)]
    # the D pin lands on the first Metal2 track beyond its finger
    node["d"] = round(math.ceil(round(gate["data"] / track, 9)) * track, 6)
    return gate, node, supply, strip_end, round(gate["out"] + end, 6)


def flop(name, rules, template, sites, bits, sizes):
    """Two bits, given as (D, Q) pin names: the first is drawn mirrored left of the clock inverter."""
    if len(bits) != 2:
        raise LayoutError(f"{name}: the flop generator draws one bit on each side of the clock inverter, "
                          f"not {len(bits)} bits")
    cell = new_cell(name, sites, rules, template)
    track = template.metal2_pitch
    centre = round(cell.width / 2, 6)
    if round((centre - template.metal2_offset) / track, 6) % 1:
        raise LayoutError(f"{name}: the centre of {sites} sites is off the Metal2 tracks, so the CLK and D "
                          "landings cannot both sit on tracks")

    gate_length = rules.rule("Gat.a")
    contact = rules.rule("Cnt.a")
    pad = devices.gate_pad(rules)
    strip = max(contact + 2 * rules.rule("M1.c"), rules.rule("M1.a"))
    endcap = rules.rule("M1.c1")
    cap = rules.rule("Gat.c")
    pin_space = rules.spacing("m1_pin_space")
    across, along = devices.via_landing(rules)
    gate, node, supply, strip_end, outer = columns(rules, track)
    if outer + template.device_inset > centre:
        raise LayoutError(f"{name}: two bits need more than {sites} sites")

    def at(side, x):
        return round(centre + side * x, 6)

    # DEVICE BANDS: NMOS at the bottom of its band, PMOS at the top
    def band(width, kind):
        if kind == "n":
            bottom, top = template.nmos_bottom, round(template.nmos_bottom + width, 6)
            if top > template.nmos_top:
                raise LayoutError(f"{name}: NMOS of {width} um does not fit its band")
        else:
            bottom, top = round(template.pmos_top - width, 6), template.pmos_top
            if bottom < template.pmos_bottom:
                raise LayoutError(f"{name}: PMOS of {width} um does not fit its band")
        return bottom, top

    nmos, pmos = band(sizes.n, "n"), band(sizes.p, "p")
    out_n, out_p = band(sizes.output_n, "n"), band(sizes.output_p, "p")

    # ACTIV
    for bottom, top in (nmos, pmos):
        cell.rect("Activ", at(-1, strip_end), bottom, at(1, strip_end), top)
    for side in (-1, 1):
        for bottom, top in (out_n, out_p):
            cell.rect("Activ", at(side, gate["out"] - devices.end_extension(rules)), bottom, at(side, outer), top)

    # SUPPLY CONTACTS
    for side in (-1, 1):
        for index, x in enumerate(supply):
            n_band, p_band = (out_n, out_p) if index == len(supply) - 1 else (nmos, pmos)
            x0, _, x1, top = devices.contact_column(cell, rules, at(side, x), *n_band, net="VSS")
            cell.rect("Metal1", x0, 0, x1, top, net="VSS")
            x0, bottom, x1, _ = devices.contact_column(cell, rules, at(side, x), *p_band, net="VDD")
            cell.rect("Metal1", x0, bottom, x1, cell.height, net="VDD")

    # NODE CONTACTS: the clock inverter's drain, then each bit's nodes
    lower, upper = {}, {}
    lower[CLOCK_N] = devices.contact_column(cell, rules, centre, *nmos, net=CLOCK_N)
    upper[CLOCK_N] = devices.contact_column(cell, rules, centre, *pmos, net=CLOCK_N)
    nets = []
    for index, (side, (d_pin, q_pin)) in enumerate(zip((-1, 1), bits)):
        names = {"mn": f"mn{index}", "m": f"m{index}", "s": f"s{index}", "sn": f"sn{index}", "q": q_pin,
                 "d": d_pin}
        nets.append(names)
        for key in ("mn", "m", "s", "sn"):
            lower[names[key]] = devices.contact_column(cell, rules, at(side, node[key]), *nmos, net=names[key])
            upper[names[key]] = devices.contact_column(cell, rules, at(side, node[key]), *pmos, net=names[key])
        lower[q_pin] = devices.contact_column(cell, rules, at(side, node["q"]), *out_n, net=q_pin)
        upper[q_pin] = devices.contact_column(cell, rules, at(side, node["q"]), *out_p, net=q_pin)

    # CHANNEL LEVELS, upwards: two data levels, three clock tracks, two data levels
    metal_pitch = round(strip + rules.rule("M1.b"), 6)
    pad_pitch = round(pad + rules.rule("Gat.b"), 6)
    near_activ = max(rules.rule("Cnt.e") + contact / 2, rules.rule("Gat.d") + pad / 2)
    n_top = max(nmos[1], out_n[1])
    p_bottom = min(pmos[0], out_p[0])
    strips_top = max([box[3] for box in lower.values()] +
                     [box.y1 for box in cell.on("Metal1") if box.net == "VSS" and box.y0 >= 0])
    strips_bottom = min([box[1] for box in upper.values()] +
                        [box.y0 for box in cell.on("Metal1") if box.net == "VDD" and box.y1 <= cell.height])
    level = {"L0": _up(max(n_top + near_activ, strips_top + rules.rule("M1.b") + strip / 2))}
    level["L1"] = round(level["L0"] + metal_pitch, 6)
    level["K1"] = round(level["L1"] + metal_pitch, 6)
    level["K2"] = round(level["K1"] + pad_pitch, 6)
    level["K3"] = round(level["K2"] + pad_pitch, 6)
    level["U1"] = round(level["K3"] + metal_pitch, 6)
    level["U0"] = round(level["U1"] + metal_pitch, 6)
    if level["U0"] > p_bottom - near_activ or level["U0"] + strip / 2 + rules.rule("M1.b") > strips_bottom:
        raise LayoutError(f"{name}: the channel between the bands is too short for seven levels")

    # GATES
    def finger(x, bottom, top, net):
        cell.rect("GatPoly", x - gate_length / 2, bottom, x + gate_length / 2, top, net=net)

    def common(x, net, n_band=nmos, p_band=pmos):
        finger(x, n_band[0] - cap, p_band[1] + cap, net)

    def split(x, n_net, n_level, p_net, p_level):
        finger(x, nmos[0] - cap, level[n_level], n_net)
        devices.poly_contact(cell, rules, x, level[n_level], n_net)
        finger(x, level[p_level], pmos[1] + cap, p_net)
        devices.poly_contact(cell, rules, x, level[p_level], p_net)

    for side, names in zip((-1, 1), nets):
        common(at(side, gate["clock"]), CLOCK)
        devices.poly_contact(cell, rules, at(side, gate["clock"]), level["K2"], CLOCK)
        common(at(side, gate["data"]), names["d"])
        devices.poly_contact(cell, rules, at(side, gate["data"]), level["L0"], names["d"])
        split(at(side, gate["enter"]), CLOCK_N, "K1", CLOCK, "K2")
        split(at(side, gate["hold"]), CLOCK, "K2", CLOCK_N, "K3")
        split(at(side, gate["pass"]), CLOCK, "K2", CLOCK_N, "K3")
        split(at(side, gate["keep"]), CLOCK_N, "K1", CLOCK, "K2")
        for key, net in (("master", "m"), ("master_n", "mn"), ("slave_n", "sn"), ("slave", "s")):
            common(at(side, gate[key]), names[net])
        common(at(side, gate["out"]), names["sn"], out_n, out_p)

    # CLOCK TRACKS: clkn below and above CLK, so that no clocked finger crosses its partner's pad
    def track_run(net, y, reach):
        cell.rect("Metal1", at(-1, reach), y - strip / 2, at(1, reach), y + strip / 2, net=net)
        if net == CLOCK:
            cell.rect("Metal1", at(-1, reach), y - strip / 2, at(1, reach), y + strip / 2, purpose="pin", net=net)

    # The clock inverter's NMOS drain feeds the lower clkn track and its PMOS drain the upper one.
    # The two are joined beyond the end of the CLK track on each side, where no CLK metal lies between.
    pad_end = contact / 2 + endcap
    clock_end = round(gate["keep"] + pad_end, 6)
    link = round(clock_end + pin_space + strip / 2, 6)
    if link + strip / 2 + rules.rule("M1.b") > node["sn"] - strip / 2:
        raise LayoutError(f"{name}: no room for the clkn link between the clock tracks and the slave node")
    track_run(CLOCK_N, level["K1"], link + strip / 2)
    track_run(CLOCK, level["K2"], clock_end)
    track_run(CLOCK_N, level["K3"], link + strip / 2)
    for side in (-1, 1):
        cell.rect("Metal1", at(side, link) - strip / 2, level["K1"], at(side, link) + strip / 2, level["K3"],
                  net=CLOCK_N)
    n_box, p_box = lower[CLOCK_N], upper[CLOCK_N]
    cell.rect("Metal1", n_box[0], n_box[1], n_box[2], level["K1"] + strip / 2, net=CLOCK_N)
    cell.rect("Metal1", p_box[0], level["K3"] - strip / 2, p_box[2], p_box[3], net=CLOCK_N)

    # DATA RUNS: each node rises from its NMOS and falls from its PMOS to pads on the gate it drives.
    # The node right of the other's gate takes the outer level, so its riser stops short of that pad.
    def riser(box, y, net, below):
        if below:
            cell.rect("Metal1", box[0], box[1], box[2], y + strip / 2, net=net)
        else:
            cell.rect("Metal1", box[0], y - strip / 2, box[2], box[3], net=net)

    def run(side, net, from_x, to_x, y):
        low, high = sorted((at(side, from_x), at(side, to_x)))
        reach_low = strip / 2 if low == at(side, from_x) else pad_end
        reach_high = strip / 2 if high == at(side, from_x) else pad_end
        cell.rect("Metal1", low - reach_low, y - strip / 2, high + reach_high, y + strip / 2, net=net)
        devices.poly_contact(cell, rules, at(side, to_x), y, net)

    for side, names in zip((-1, 1), nets):
        for key, target, n_level, p_level in (("m", "master", "L0", "U0"), ("mn", "master_n", "L1", "U1"),
                                              ("s", "slave", "L1", "U1"), ("sn", "slave_n", "L0", "U0")):
            net = names[key]
            riser(lower[net], level[n_level], net, True)
            riser(upper[net], level[p_level], net, False)
            run(side, net, node[key], gate[target], level[n_level])
            run(side, net, node[key], gate[target], level[p_level])

    # PINS
    def landing(net, x, y, vertical=True):
        wide, tall = (across, along) if vertical else (along, across)
        box = (x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        cell.rect("Metal1", *box, net=net)
        cell.rect("Metal1", *box, purpose="pin", net=net)
        return box

    # the D landing and the bar to its pad together meet the Metal1 area rule
    d_height = along
    bar = abs(node["d"] - gate["data"]) + pad_end - across / 2
    while across * d_height + bar * strip < rules.rule("M1.d"):
        d_height = round(d_height + 2 * GRID_NM / 1000, 6)
    y = level["L0"]
    for side, names in zip((-1, 1), nets):
        x = at(side, node["d"])
        box = (x - across / 2, y - d_height / 2, x + across / 2, y + d_height / 2)
        cell.rect("Metal1", *box, net=names["d"])
        cell.rect("Metal1", *box, purpose="pin", net=names["d"])
        if node["d"] != gate["data"]:
            pad_x = at(side, gate["data"])
            joint = (pad_x - side * pad_end, y - strip / 2, x, y + strip / 2)
            cell.rect("Metal1", *joint, net=names["d"])
            cell.rect("Metal1", *joint, purpose="pin", net=names["d"])
        cell.pin(names["d"], "INPUT", (x, y))
    landing(CLOCK, centre, level["K2"], vertical=False)
    cell.pin(CLOCK, "INPUT", (centre, level["K2"]))

    # the output pin lands on the track nearest the drain, and the slave node reaches the output
    # inverter's gate through a pad left of it that keeps the pin space from that landing
    edge = rules.half("M1.b")
    tracks = [t for t in template.metal2_tracks(cell.width)
              if t - across / 2 >= edge and t + across / 2 <= cell.width - edge]
    for side, names in zip((-1, 1), nets):
        q_net, sn_net = names["q"], names["sn"]
        drain_x = at(side, node["q"])
        q_track = min(tracks, key=lambda t: (abs(t - drain_x), t))
        strip_box = (lower[q_net][0], lower[q_net][1], lower[q_net][2], upper[q_net][3])
        cell.rect("Metal1", *strip_box, net=q_net)
        cell.rect("Metal1", *strip_box, purpose="pin", net=q_net)
        y = level["K2"]
        box = (min(q_track - across / 2, strip_box[0]), y - along / 2, max(q_track + across / 2, strip_box[2]),
               y + along / 2)
        cell.rect("Metal1", *box, net=q_net)
        cell.rect("Metal1", *box, purpose="pin", net=q_net)
        inner = max(box[2], strip_box[2]) if side < 0 else min(box[0], strip_box[0])
        pad_x = at(side, gate["out"])
        limit = round(inner - side * (pin_space + pad_end), 6)
        pad_x = max(pad_x, limit) if side < 0 else min(pad_x, limit)
        y = level["L0"]
        cell.rect("GatPoly", min(pad_x, at(side, gate["out"])) - gate_length / 2, y - gate_length / 2,
                  max(pad_x, at(side, gate["out"])) + gate_length / 2, y + gate_length / 2, net=sn_net)
        devices.poly_contact(cell, rules, pad_x, y, sn_net)
        low, high = sorted((at(side, node["sn"]), pad_x))
        cell.rect("Metal1", low - (strip / 2 if side > 0 else pad_end), y - strip / 2,
                  high + (pad_end if side > 0 else strip / 2), y + strip / 2, net=sn_net)
        cell.pin(q_net, "OUTPUT", (q_track, level["K2"]))
        drain = round(devices.end_extension(rules) - gate_length / 2, 6)
        cell.diffusion[q_net] = round(drain * (sizes.output_n + sizes.output_p), 6)

    check_pin_space(cell, rules, [CLOCK] + [names[key] for names in nets for key in ("d", "q")])

    # DEVICES, as the schematic lists them
    length = gate_length
    for _ in range(2):
        cell.device("sg13_lv_nmos", CLOCK_N, CLOCK, "VSS", "VSS", sizes.n, length)
    for _ in range(2):
        cell.device("sg13_lv_pmos", CLOCK_N, CLOCK, "VDD", "VDD", sizes.p, length)
    for index, names in enumerate(nets):
        d, mn, m, s, sn, q = (names[key] for key in ("d", "mn", "m", "s", "sn", "q"))
        n_list = [(f"t1n{index}", d, "VSS"), (mn, CLOCK_N, f"t1n{index}"), (m, mn, "VSS"),
                  (mn, CLOCK, f"t2n{index}"), (f"t2n{index}", m, "VSS"), (s, CLOCK, m), (sn, s, "VSS"),
                  (s, CLOCK_N, f"t4n{index}"), (f"t4n{index}", sn, "VSS")]
        p_list = [(f"t1p{index}", d, "VDD"), (mn, CLOCK, f"t1p{index}"), (m, mn, "VDD"),
                  (mn, CLOCK_N, f"t2p{index}"), (f"t2p{index}", m, "VDD"), (s, CLOCK_N, m), (sn, s, "VDD"),
                  (s, CLOCK, f"t4p{index}"), (f"t4p{index}", sn, "VDD")]
        for drain_net, gate_net, source_net in n_list:
            cell.device("sg13_lv_nmos", drain_net, gate_net, source_net, "VSS", sizes.n, length)
        for drain_net, gate_net, source_net in p_list:
            cell.device("sg13_lv_pmos", drain_net, gate_net, source_net, "VDD", sizes.p, length)
        cell.device("sg13_lv_nmos", q, sn, "VSS", "VSS", sizes.output_n, length)
        cell.device("sg13_lv_pmos", q, sn, "VDD", "VDD", sizes.output_p, length)
    return cell
