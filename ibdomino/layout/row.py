"""Row frame shared by every row cell: outline, rails, wells, implants and taps."""

from ibdomino.layout.shapes import Layout, LayoutError


def new_cell(name, sites, rules, template, kind="CORE", tapped=True):
    if tapped and sites < template.tapped_min_sites:
        raise LayoutError(f"{name}: a tapped cell needs at least {template.tapped_min_sites} sites, got {sites}")
    width = round(sites * template.site_width, 6)
    height = template.row_height
    cell = Layout(name, width, height, kind)
    cell.rect("prBoundary", 0, 0, width, height, purpose="boundary")

    # RAILS
    half = template.rail_width / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        cell.rect("Metal1", 0, y - half, width, y + half, net=net)
        cell.rect("Metal1", 0, y - half, width, y + half, purpose="pin", net=net)
        use = "GROUND" if net == "VSS" else "POWER"
        cell.pin(net, "INOUT", (round(width / 2, 6), y), use=use)

    # WELL AND IMPLANT BANDS
    nwell_bottom, nwell_top = template.nwell_band(rules)
    cell.rect("NWell", -template.nwell_side, nwell_bottom, width + template.nwell_side, nwell_top)
    for bottom, top in (template.tap_band(rules), template.pmos_band(rules)):
        cell.rect("pSD", -template.psd_side, bottom, width + template.psd_side, top)

    # TAPS
    if tapped:
        contact = rules.rule("Cnt.a") / 2
        for net, bottom, top, y in (("VSS", template.ptap_bottom, template.ptap_top, 0.0),
                                    ("VDD", template.ntap_bottom, template.ntap_top, height)):
            cell.rect("Activ", 0, bottom, width, top, net=net)
            for x in template.tap_contacts(width):
                cell.rect("Cont", x - contact, y - contact, x + contact, y + contact, net=net)
    return cell


def rect_distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return round((dx * dx + dy * dy) ** 0.5, 6)


def check_pin_space(cell, rules, nets):
    """Pin metal keeps m1_pin_space from other nets, so that a router can widen it."""
    space = rules.spacing("m1_pin_space")
    for net in nets:
        for mine in cell.net_metal(net):
            for other in cell.on("Metal1"):
                if other.net != net and rect_distance(mine, other) < space:
                    raise LayoutError(f"{cell.name}: {net} metal is {rect_distance(mine, other)} um from "
                                      f"{other.net}, under m1_pin_space {space}")
