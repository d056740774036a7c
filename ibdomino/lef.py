"""LEF abstracts of the row cells, written from the generators' own shapes."""

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect_line(shape):
    return f"        RECT {number(shape.x0)} {number(shape.y0)} {number(shape.x1)} {number(shape.y1)} ;\n"


def site(template):
    return (HEADER + f"\nSITE {template.site}\n  CLASS {template.site_class} ;\n  SYMMETRY {template.site_symmetry} ;\n"
            f"  SIZE {number(template.site_width)} BY {number(template.row_height)} ;\nEND {template.site}\n\n"
            "END LIBRARY\n")


def macro(cell, template):
    text = HEADER + f"\nMACRO {cell.name}\n  CLASS {cell.kind} ;\n  ORIGIN 0 0 ;\n  FOREIGN {cell.name} 0 0 ;\n"
    text += f"  SIZE {number(cell.width)} BY {number(cell.height)} ;\n  SYMMETRY X Y ;\n  SITE {template.site} ;\n"
    metal = cell.on("Metal1")
    for pin in sorted(cell.pins.values(), key=_pin_order):
        text += f"  PIN {pin.name}\n    DIRECTION {pin.direction} ;\n    USE {pin.use} ;\n"
        if pin.use in ("POWER", "GROUND"):
            text += "    SHAPE ABUTMENT ;\n"
        elif cell.gate_area(pin.name):
            text += f"    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA {number(cell.gate_area(pin.name))} LAYER Metal1 ;\n"
        if pin.use == "SIGNAL" and cell.diffusion.get(pin.name):
            text += f"    ANTENNADIFFAREA {number(cell.diffusion[pin.name])} LAYER Metal1 ;\n"
        text += "    PORT\n      LAYER Metal1 ;\n"
        for shape in sorted({m for m in metal if m.net == pin.name}, key=_order):
            text += rect_line(shape)
        text += f"    END\n  END {pin.name}\n"
    loose = sorted({m for m in metal if m.net not in cell.pins}, key=_order)
    if loose:
        text += "  OBS\n    LAYER Metal1 ;\n" + "".join(rect_line(m) for m in loose) + "  END\n"
    return text + f"END {cell.name}\n\nEND LIBRARY\n"


def _order(shape):
    return (shape.y0, shape.x0, shape.y1, shape.x1)


def _pin_order(pin):
    # signals in drawing order, then VDD and VSS, as in the schematic's port list
    return (pin.use in ("POWER", "GROUND"), pin.use == "GROUND")
