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
