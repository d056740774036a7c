"""Static inverter: parallel fingers between contacted diffusions, input pad in the N/P gap."""

from ibdomino.layout import devices
from ibdomino.layout.row import check_pin_space, new_cell
from ibdomino.layout.shapes import LayoutError


def inverter(name, rules, template, sites, fingers, wn, wp):
    # More fingers would need a Metal1 bar joining the drains in the gap, which no cell draws yet
    if fingers not in (1, 2):
        raise LayoutError(f"{name}: the inverter generator draws one or two fingers, not {fingers}")
    cell = new_cell(name, sites, rules, template)
    width = cell.width
    gap_y = round((template.nmos_top + template.pmos_bottom) / 2, 6)

    # DEVICE BANDS
    nmos = (round(template.nmos_top - wn, 6), template.nmos_top)
    pmos = (template.pmos_bottom, round(template.pmos_bottom + wp, 6))
    if nmos[0] < template.nmos_bottom or pmos[1] > template.pmos_top:
        raise LayoutError(f"{name}: wn {wn} or wp {wp} does not fit its device band")

    # COLUMNS, from the right edge leftwards
    pitch = devices.finger_pitch(rules, "contacted")
    beside = devices.contact_to_gate(rules)
    right = round(width - template.device_inset, 6)
    last_gate = right - devices.end_extension(rules)
    gates = [round(last_gate - (fingers - 1 - k) * pitch, 6) for k in range(fingers)]
    diffusions = [round(gates[0] - beside, 6)] + [round(g + beside, 6) for g in gates]
    left = round(gates[0] - devices.end_extension(rules), 6)
    if left < template.device_inset:
        raise LayoutError(f"{name}: {fingers} fingers need more than {sites} sites")
    for bottom, top in (nmos, pmos):
        cell.rect("Activ", left, bottom, right, top)

    # DIFFUSION CONTACTS: even columns to the rails, odd columns to Y
    for index, x in enumerate(diffusions):
        if index % 2 == 0:
            x0, _, x1, top = devices.contact_column(cell, rules, x, *nmos, net="VSS")
            cell.rect("Metal1", x0, 0, x1, top, net="VSS")
            x0, bottom, x1, _ = devices.contact_column(cell, rules, x, *pmos, net="VDD")
            cell.rect("Metal1", x0, bottom, x1, cell.height, net="VDD")
        else:
            x0, bottom, x1, _ = devices.contact_column(cell, rules, x, *nmos, net="Y")
            top = devices.contact_column(cell, rules, x, *pmos, net="Y")[3]
            cell.rect("Metal1", x0, bottom, x1, top, net="Y")
            cell.rect("Metal1", x0, bottom, x1, top, purpose="pin", net="Y")
    drains = diffusions[1::2]
    gate_edge = rules.rule("Gat.a") / 2
    widths = [pitch - 2 * gate_edge if x < gates[-1] else right - gates[-1] - gate_edge for x in drains]
    cell.diffusion["Y"] = round(sum(widths) * (wn + wp), 6)

    # GATES, joined by a poly bar in the N/P gap
    tracks = template.metal2_tracks(width)
    pad_x = tracks[0]
    pad = devices.gate_pad(rules)
    if pad_x - pad / 2 < rules.half("Gat.b"):
        raise LayoutError(f"{name}: gate pad at x = {pad_x} is closer than Gat.b/2 to the side edge")
    for x in gates:
        devices.gate_finger(cell, rules, x, nmos[0], pmos[1], net="A")
    cell.rect("GatPoly", pad_x, gap_y - pad / 2, gates[-1] + rules.rule("Gat.a") / 2, gap_y + pad / 2, net="A")
    devices.poly_contact(cell, rules, pad_x, gap_y, net="A")

    # PIN LANDINGS on Metal2 tracks
    across, along = devices.via_landing(rules)
    edge = rules.half("M1.b")
    area = rules.rule("M1.d")
    a_left = edge
    a_right = round(pad_x + across / 2, 6)
    a_height = along
    while (a_right - a_left) * a_height < area:
        a_height = round(a_height + 0.01, 6)
    a_pin = cell.rect("Metal1", a_left, gap_y - a_height / 2, a_right, gap_y + a_height / 2, net="A")
    cell.rect("Metal1", a_left, gap_y - a_height / 2, a_right, gap_y + a_height / 2, purpose="pin", net="A")
    cell.pin("A", "INPUT", (pad_x, gap_y))

    y_track = min(tracks, key=lambda t: (abs(t - drains[0]), t))
    landing = (y_track - across / 2, gap_y - along / 2, y_track + across / 2, gap_y + along / 2)
    cell.rect("Metal1", *landing, net="Y")
    cell.rect("Metal1", *landing, purpose="pin", net="Y")
    cell.pin("Y", "OUTPUT", (y_track, gap_y))

    check_pin_space(cell, rules, ("A", "Y"))

    # DEVICES
    for index in range(fingers):
        cell.device("sg13_lv_nmos", "Y", "A", "VSS", "VSS", wn, rules.rule("Gat.a"))
    for index in range(fingers):
        cell.device("sg13_lv_pmos", "Y", "A", "VDD", "VDD", wp, rules.rule("Gat.a"))
    return cell
