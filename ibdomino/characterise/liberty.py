"""Liberty text of one corner, with the header of the kit's libraries (ns, pF, pW, 50 % delay, 20 to 80 % slew)."""

from ibdomino.characterise.cells import SLEW_HIGH, SLEW_LOW, Table
from ibdomino.characterise.runner import CharacteriseError

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
CONSTRAINT_TEMPLATE = "constraint_3x3"
PIN_ENERGY_TEMPLATE = "pin_energy_5"


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _table(kind, template, table, indent):
    pad = " " * indent
    rows = (",  \\\n" + pad + "  ").join(row(values) for values in table.values)
    return (f"{pad}{kind} ({template}) {{\n"
            f"{pad}  index_1 ({row(table.slews)});\n"
            f"{pad}  index_2 ({row(table.loads)});\n"
            f"{pad}  values ( \\\n{pad}  {rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def _curve(kind, template, curve, indent):
    pad = " " * indent
    return (f"{pad}{kind} ({template}) {{\n"
            f"{pad}  index_1 ({row(curve.slews)});\n"
            f"{pad}  values ({row(curve.values)});\n"
            f"{pad}}}\n")


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state)


def header(name, corner, slews, loads, constraint_slews=None, pin_energy=False):
    grid = (f"    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 ({row(slews)});\n    index_2 ({row(loads)});\n")
    power_grid = grid.replace("input_net_transition", "input_transition_time")
    lines = [
        f"library ({name}) {{",
        '  comment : "Written by ibdomino.characterise from the netlists of signoff extract.";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {number(slews[-1])};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {number(SLEW_LOW * 100)};",
        f"  slew_lower_threshold_pct_rise : {number(SLEW_LOW * 100)};",
        f"  slew_upper_threshold_pct_fall : {number(SLEW_HIGH * 100)};",
        f"  slew_upper_threshold_pct_rise : {number(SLEW_HIGH * 100)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{\n{grid}  }}",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{\n{power_grid}  }}",
    ]
    if constraint_slews:
        lines.append(f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{\n"
                     "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
                     f"    index_1 ({row(constraint_slews)});\n    index_2 ({row(constraint_slews)});\n  }}")
    if pin_energy:
        lines.append(f"  power_lut_template ({PIN_ENERGY_TEMPLATE}) {{\n    variable_1 : input_transition_time;\n"
                     f"    index_1 ({row(slews)});\n  }}")
    return "\n".join(lines) + "\n"


def cell(data, max_transition):
    text = f"  cell ({data.name}) {{\n    area : {number(data.area)};\n"
    if data.kind == "fill":
        text += '    cell_footprint : "fill";\n'
    elif data.kind == "tap":
        text += '    cell_footprint : "tap";\n'
    leakage = sorted(data.leakage.items())
    text += f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};\n"
    if data.kind in ("fill", "tap"):
        text += "    dont_touch : true;\n    dont_use : true;\n"
        if data.kind == "fill":
            text += "    is_filler_cell : true;\n"
    if data.inputs:
        for state, value in leakage:
            text += f'    leakage_power () {{\n      value : {number(value)};\n      when : "{when(state)}";\n    }}\n'
    for state, inverted, clocked_on, next_state in data.registers:
        text += (f'    ff ({state}, {inverted}) {{\n      clocked_on : "{clocked_on}";\n'
                 f'      next_state : "{next_state}";\n    }}\n')
    for state, inverted, enable, data_in in data.latches:
        text += (f'    latch ({state}, {inverted}) {{\n      data_in : "{data_in}";\n'
                 f'      enable : "{enable}";\n    }}\n')

    for output, function in data.outputs.items():
        text += (f'    pin ({output}) {{\n      direction : "output";\n      function : "{function}";\n'
                 f"      max_capacitance : {number(data.max_capacitance)};\n")
        for arc in (arc for arc in data.arcs if arc.output == output):
            text += (f"      timing () {{\n        related_pin : \"{arc.pin}\";\n"
                     f"        timing_sense : {arc.sense};\n        timing_type : {arc.kind};\n")
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in arc.tables:
                    text += _table(kind, DELAY_TEMPLATE, arc.tables[kind], 8)
            text += "      }\n"
        for arc in (arc for arc in data.arcs if arc.output == output):
            text += f'      internal_power () {{\n        related_pin : "{arc.pin}";\n'
            for kind in ("rise_power", "fall_power"):
                if kind in arc.tables:
                    text += _table(kind, ENERGY_TEMPLATE, arc.tables[kind], 8)
            text += "      }\n"
        text += "    }\n"

    for pin in data.inputs:
        rise, fall = data.capacitance[pin]
        text += (f'    pin ({pin}) {{\n      direction : "input";\n      max_transition : {number(max_transition)};\n'
                 f"      capacitance : {number((rise + fall) / 2)};\n      rise_capacitance : {number(rise)};\n"
                 f"      fall_capacitance : {number(fall)};\n")
        if pin == data.clock and data.kind in ("flop", "latch"):
            text += "      clock : true;\n"
        if pin == data.clock and data.pulse_widths:
            # a latch's enable has a least high width only; every other clock needs both
            for pulse in ("high",) if data.kind == "latch" else ("high", "low"):
                text += f"      min_pulse_width_{pulse} : {number(data.pulse_widths[pulse])};\n"
        if pin in data.pin_energy:
            text += "      internal_power () {\n"
            if pin in data.energy_when:
                text += f'        when : "{data.energy_when[pin]}";\n'
            for kind in ("rise_power", "fall_power"):
                text += _curve(kind, PIN_ENERGY_TEMPLATE, data.pin_energy[pin][kind], 8)
            text += "      }\n"
        # the tables of one timing type share its group
        types = {}
        for constraint in (entry for entry in data.constraints if entry.pin == pin):
            types.setdefault(constraint.timing_type, []).append(constraint)
        for timing_type, tables in types.items():
            text += (f'      timing () {{\n        related_pin : "{data.clock}";\n'
                     f"        timing_type : {timing_type};\n")
            for constraint in tables:
                grid = Table(constraint.slews, constraint.slews, constraint.values)
                text += _table(constraint.table, CONSTRAINT_TEMPLATE, grid, 8)
            text += "      }\n"
        text += "    }\n"
    return text + "  }\n"


def library(name, corner, spec, cells):
    loads = next((entry.loads for entry in spec.cells.values() if entry.loads), None)
    if loads is None:
        raise CharacteriseError(f"{name}: no cell has a load grid for the table templates")
    grids = {tuple(entry.slews) for data in cells for entry in data.constraints}
    if len(grids) > 1:
        raise CharacteriseError(f"{name}: the constraint tables use {len(grids)} different slew grids")
    text = header(name, corner, spec.slews, loads, next(iter(grids), None), any(data.pin_energy for data in cells))
    for data in cells:
        text += cell(data, spec.max_transition)
    return text + "}\n"
