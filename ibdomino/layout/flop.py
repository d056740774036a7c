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


# SHARED WITH THE LATCH: device bands, channel pitches, fingers and pins

def band(name, template, width, kind):
    """Bottom and top of a device: NMOS at the bottom of its band, PMOS at the top."""
    if kind == "n":
        bottom, top = template.nmos_bottom, round(template.nmos_bottom + width, 6)
        if top > template.nmos_top:
            raise LayoutError(f"{name}: NMOS of {width} um does not fit its band")
    else:
        bottom, top = round(template.pmos_top - width, 6), template.pmos_top
        if bottom < template.pmos_bottom:
            raise LayoutError(f"{name}: PMOS of {width} um does not fit its band")
    return bottom, top


@dataclass(frozen=True)
class Channel:
    """Pitches of the levels in the channel between the bands."""
    strip: float          # width of a Metal1 track
    metal_pitch: float    # between two tracks
    pad_pitch: float      # between two gate pads stacked on one column
    near_activ: float     # least distance from a pad's centre to Activ
    pad_end: float        # reach of a track beyond the centre of the pad contact it ends on


def channel(rules):
    contact = rules.rule("Cnt.a")
    pad = devices.gate_pad(rules)
    strip = max(contact + 2 * rules.rule("M1.c"), rules.rule("M1.a"))
    return Channel(strip=strip, metal_pitch=round(strip + rules.rule("M1.b"), 6),
                   pad_pitch=round(pad + rules.rule("Gat.b"), 6),
                   near_activ=max(rules.rule("Cnt.e") + contact / 2, rules.rule("Gat.d") + pad / 2),
                   pad_end=contact / 2 + rules.rule("M1.c1"))


def finger(cell, rules, x, bottom, top, net):
    gate_length = rules.rule("Gat.a")
    cell.rect("GatPoly", x - gate_length / 2, bottom, x + gate_length / 2, top, net=net)


def common_finger(cell, rules, x, net, n_band, p_band):
    """One finger over both bands, its end caps beyond them."""
    cap = rules.rule("Gat.c")
    finger(cell, rules, x, n_band[0] - cap, p_band[1] + cap, net)


def split_finger(cell, rules, x, n_band, p_band, n_net, n_y, p_net, p_y):
    """A finger cut between its pads: the NMOS part up to its pad at n_y, the PMOS part down to p_y."""
    cap = rules.rule("Gat.c")
    finger(cell, rules, x, n_band[0] - cap, n_y, n_net)
    devices.poly_contact(cell, rules, x, n_y, n_net)
    finger(cell, rules, x, p_y, p_band[1] + cap, p_net)
    devices.poly_contact(cell, rules, x, p_y, p_net)


def pin_box(cell, net, box):
    """Metal1 that is part of a pin: drawn and pin purpose alike."""
    cell.rect("Metal1", *box, net=net)
    cell.rect("Metal1", *box, purpose="pin", net=net)


def landing(cell, rules, net, x, y, vertical=True):
    """The Metal1 a Via1 needs, centred at (x, y), as a pin shape."""
    across, along = devices.via_landing(rules)
    wide, tall = (across, along) if vertical else (along, across)
    box = (x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
    pin_box(cell, net, box)
    return box


def data_height(rules, track_x, pad_x):
    """Height of a data landing at track_x that, with the bar to its pad at pad_x, meets the Metal1 area rule."""
    across, along = devices.via_landing(rules)
    lane = channel(rules)
    height = along
    bar = abs(track_x - pad_x) + lane.pad_end - across / 2
    while across * height + bar * lane.strip < rules.rule("M1.d"):
        height = round(height + 2 * GRID_NM / 1000, 6)
    return height


def data_landing(cell, rules, net, track_x, pad_x, y, height):
    """A data pin: the landing on the track at track_x and the bar to the far side of the pad at pad_x."""
    across = devices.via_landing(rules)[0]
    lane = channel(rules)
    pin_box(cell, net, (track_x - across / 2, y - height / 2, track_x + across / 2, y + height / 2))
    if track_x != pad_x:
        side = 1 if track_x > pad_x else -1
        pin_box(cell, net, (pad_x - side * lane.pad_end, y - lane.strip / 2, track_x, y + lane.strip / 2))


def landing_tracks(cell, rules, template):
    """Metal2 tracks whose landing keeps half a Metal1 space from both side edges."""
    across = devices.via_landing(rules)[0]
    edge = rules.half("M1.b")
    return [t for t in template.metal2_tracks(cell.width)
            if t - across / 2 >= edge and t + across / 2 <= cell.width - edge]


def output_strip(cell, rules, net, lower, upper, track, y):
    """The output's drains joined by one strip, with a landing on the track at height y; returns both boxes."""
    across, along = devices.via_landing(rules)
    strip_box = (lower[0], lower[1], lower[2], upper[3])
    pin_box(cell, net, strip_box)
    box = (min(track - across / 2, strip_box[0]), y - along / 2, max(track + across / 2, strip_box[2]),
           y + along / 2)
    pin_box(cell, net, box)
    return strip_box, box


def offset_pad(cell, rules, gate_x, pad_x, y, net):
    """A gate pad beside its finger, joined to it by a GatPoly bar at height y."""
    gate_length = rules.rule("Gat.a")
    cell.rect("GatPoly", min(pad_x, gate_x) - gate_length / 2, y - gate_length / 2,
              max(pad_x, gate_x) + gate_length / 2, y + gate_length / 2, net=net)
    devices.poly_contact(cell, rules, pad_x, y, net)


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

    lane = channel(rules)
    strip = lane.strip
    pin_space = rules.spacing("m1_pin_space")
    gate, node, supply, strip_end, outer = columns(rules, track)
    if outer + template.device_inset > centre:
        raise LayoutError(f"{name}: two bits need more than {sites} sites")

    def at(side, x):
        return round(centre + side * x, 6)

    # DEVICE BANDS: NMOS at the bottom of its band, PMOS at the top
    nmos, pmos = band(name, template, sizes.n, "n"), band(name, template, sizes.p, "p")
    out_n, out_p = band(name, template, sizes.output_n, "n"), band(name, template, sizes.output_p, "p")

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
    metal_pitch = lane.metal_pitch
    pad_pitch = lane.pad_pitch
    near_activ = lane.near_activ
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
    def common(x, net, n_band=nmos, p_band=pmos):
        common_finger(cell, rules, x, net, n_band, p_band)

    def split(x, n_net, n_level, p_net, p_level):
        split_finger(cell, rules, x, nmos, pmos, n_net, level[n_level], p_net, level[p_level])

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
    pad_end = lane.pad_end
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
    # the D landing and the bar to its pad together meet the Metal1 area rule
    d_height = data_height(rules, node["d"], gate["data"])
    y = level["L0"]
    for side, names in zip((-1, 1), nets):
        x = at(side, node["d"])
        data_landing(cell, rules, names["d"], x, at(side, gate["data"]), y, d_height)
        cell.pin(names["d"], "INPUT", (x, y))
    landing(cell, rules, CLOCK, centre, level["K2"], vertical=False)
    cell.pin(CLOCK, "INPUT", (centre, level["K2"]))

    # the output pin lands on the track nearest the drain, and the slave node reaches the output
    # inverter's gate through a pad left of it that keeps the pin space from that landing
    tracks = landing_tracks(cell, rules, template)
    for side, names in zip((-1, 1), nets):
        q_net, sn_net = names["q"], names["sn"]
        drain_x = at(side, node["q"])
        q_track = min(tracks, key=lambda t: (abs(t - drain_x), t))
        strip_box, box = output_strip(cell, rules, q_net, lower[q_net], upper[q_net], q_track, level["K2"])
        inner = max(box[2], strip_box[2]) if side < 0 else min(box[0], strip_box[0])
        pad_x = at(side, gate["out"])
        limit = round(inner - side * (pin_space + pad_end), 6)
        pad_x = max(pad_x, limit) if side < 0 else min(pad_x, limit)
        y = level["L0"]
        offset_pad(cell, rules, at(side, gate["out"]), pad_x, y, sn_net)
        low, high = sorted((at(side, node["sn"]), pad_x))
        cell.rect("Metal1", low - (strip / 2 if side > 0 else pad_end), y - strip / 2,
                  high + (pad_end if side > 0 else strip / 2), y + strip / 2, net=sn_net)
        cell.pin(q_net, "OUTPUT", (q_track, level["K2"]))
        drain = round(devices.end_extension(rules) - rules.rule("Gat.a") / 2, 6)
        cell.diffusion[q_net] = round(drain * (sizes.output_n + sizes.output_p), 6)

    check_pin_space(cell, rules, [CLOCK] + [names[key] for names in nets for key in ("d", "q")])

    # DEVICES, as the schematic lists them
    length = rules.rule("Gat.a")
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
