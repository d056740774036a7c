import argparse
import re
import sys
from pathlib import Path

from ibdomino.characterise.cells import TYPICAL_POINT
from ibdomino.liberty_reader import LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "verilog" / "model"

SLEW, LOAD = TYPICAL_POINT
VARIABLES = ["input_net_transition", "total_output_net_capacitance"]

# Checks, not paths, so they get no delay in the specify block
CONSTRAINTS = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "skew_rising", "skew_falling", "nochange_high_high", "nochange_high_low",
    "nochange_low_high", "nochange_low_low", "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling", "min_pulse_width", "minimum_period",
}

# Arcs of one output edge, such as the evaluation through a domino data input, whose output cannot
# take the other edge through that pin
ONE_EDGE = {"combinational_rise": "rise", "combinational_fall": "fall"}

# Arcs of a register's output from its clock edge
CLOCKED = {"rising_edge": "posedge", "falling_edge": "negedge"}


class VerilogError(ValueError):
    pass


# MODEL SOURCE
def _model(cell, path):
    if not path.is_file():
        raise VerilogError(f"{cell}: no model source {path}")
    text = path.read_text()
    lines = text.splitlines(keepends=True)

    title = re.fullmatch(r"// (.+)\.\n", lines[0]) if lines else None
    if not title:
        raise VerilogError(f"{cell}: {path} must begin with a one-sentence '// ... .' line")
    if not re.search(r"^`timescale 1ns/1ps$", text, re.M):
        raise VerilogError(f"{cell}: {path} must set `timescale 1ns/1ps, because the delays are written in ns")

    code = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", text), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*(?:\(([^)]*)\))?\s*;", code)
    if [name for name, _ in modules] != [cell]:
        raise VerilogError(f"{cell}: {path} must hold the one module {cell}, found {[name for name, _ in modules]}")
    if re.search(r"\bspecify\b", code):
        raise VerilogError(f"{cell}: {path} has its own specify block")
    ends = [number for number, line in enumerate(lines) if re.fullmatch(r"\s*endmodule\s*(//.*)?\n?", line)]
    if len(ends) != 1 or len(re.findall(r"\bendmodule\b", code)) != 1:
        raise VerilogError(f"{cell}: {path} must have exactly one endmodule, on a line of its own")

    # ANSI and plain port lists both end each entry in the port name
    ports = [entry.split()[-1] for entry in modules[0][1].split(",") if entry.strip()]
    return title.group(1), lines, ends[0], set(ports)


# DELAYS
def _entry(cell, arc, kind, pin, related, library):
    table = arc.tables.get(kind)
    where = f"{cell.name}: {kind} of {related} to {pin}"
    if table is None:
        raise VerilogError(f"{where} is missing ({library.path}:{arc.line})")
    template = library.templates.get(table.template)
    if template is None or template.variables != VARIABLES:
        raise VerilogError(f"{where} must be indexed by {' and '.join(VARIABLES)} ({library.path}:{table.line})")
    if len(table.index_1) <= SLEW or len(table.index_2) <= LOAD:
        raise VerilogError(f"{where} is {len(table.index_1)} x {len(table.index_2)}, too small for entry "
                           f"[{SLEW}][{LOAD}] ({library.path}:{table.line})")
    value = table.values[SLEW][LOAD]
    if value < 0:
        raise VerilogError(f"{where} is negative at entry [{SLEW}][{LOAD}], which a path delay cannot be "
                           f"({library.path}:{table.line})")
    return value


def _ns(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _paths(cell, library, ports):
    found, clocked = {}, {}
    for pin in cell.pins.values():
        for arc in pin.timing:
            if arc.timing_type in CONSTRAINTS:
                continue
            if arc.timing_type in CLOCKED:
                if len(arc.related_pins) != 1:
                    raise VerilogError(f"{cell.name}: {arc.timing_type} arc of pin {pin.name} needs one related_pin "
                                       f"({library.path}:{arc.line})")
                clocked.setdefault((arc.related_pins[0], pin.name), []).append(arc)
                continue
            if arc.timing_type != "combinational" and arc.timing_type not in ONE_EDGE:
                raise VerilogError(f"{cell.name}: timing type {arc.timing_type} of pin {pin.name} "
                                   f"has no path delay here ({library.path}:{arc.line})")
            if not arc.related_pins:
                raise VerilogError(f"{cell.name}: timing arc of pin {pin.name} has no related_pin ({library.path}:{arc.line})")
            for related in arc.related_pins:
                for name in (related, pin.name):
                    if name not in ports:
                        raise VerilogError(f"{cell.name}: the model has no port {name}, "
                                           f"which the arc {related} to {pin.name} needs")
                found.setdefault((related, pin.name), []).append(arc)

    # The unconditional arc carries the delay. A state-dependent arc beside it is left out, because
    # its when condition would have to be translated into a Verilog if.
    lines = []
    for (related, pin), arcs in found.items():
        plain = [arc for arc in arcs if "when" not in arc.attributes]
        both = [arc for arc in plain if arc.timing_type == "combinational"]
        if both and len(plain) == 1:
            rise = _entry(cell, both[0], "cell_rise", pin, related, library)
            fall = _entry(cell, both[0], "cell_fall", pin, related, library)
            lines.append(f"    ({related} => {pin}) = ({_ns(rise)}, {_ns(fall)});\n")
        elif plain and not both and len({arc.timing_type for arc in plain}) == len(plain):
            lines += [_edge_path(cell, arc, pin, related, library) for arc in plain]
        else:
            raise VerilogError(f"{cell.name}: {related} to {pin} has {len(plain)} arcs without a when condition "
                               f"({', '.join(arc.timing_type for arc in plain) or 'none'}), the specify block takes "
                               "one combinational arc or one arc of each output edge")
    for (related, pin), arcs in clocked.items():
        plain = [arc for arc in arcs if "when" not in arc.attributes]
        if len(plain) != 1:
            raise VerilogError(f"{cell.name}: {related} to {pin} has {len(plain)} clock edge arcs without a when "
                               "condition, the specify block takes one")
        lines.append(_clocked_path(cell, plain[0], pin, related, library, ports))
    return lines


def _clocked_path(cell, arc, pin, related, library, ports):
    """An edge-sensitive path from the clock to a register's output, whose data source is the register's
    next state, or from a latch's enable to its output, whose data source is the latch's data_in."""
    edge = CLOCKED[arc.timing_type]
    for name in (related, pin):
        if name not in ports:
            raise VerilogError(f"{cell.name}: the model has no port {name}, which the arc {related} to {pin} needs")
    function = cell.pins[pin].attributes.get("function", "")
    registers = [group for group in cell.group.children("ff") if function in group.args]
    latches = [group for group in cell.group.children("latch") if function in group.args]
    if latches:
        if len(latches) != 1 or registers:
            raise VerilogError(f"{cell.name}: the function '{function}' of pin {pin} names {len(registers)} ff groups "
                               f"and {len(latches)} latch groups, and a {arc.timing_type} arc needs one "
                               f"({library.path}:{arc.line})")
        register, group, control, source = latches[0], "latch", "enable", "data_in"
    elif len(registers) != 1:
        raise VerilogError(f"{cell.name}: the function '{function}' of pin {pin} names {len(registers)} ff groups, "
                           f"and a {arc.timing_type} arc needs one ({library.path}:{arc.line})")
    else:
        register, group, control, source = registers[0], "ff", "clocked_on", "next_state"
    condition = register.attributes.get(control, "").replace(" ", "")
    if condition != (related if edge == "posedge" else f"!{related}"):
        if group == "latch":
            raise VerilogError(f"{cell.name}: latch ({', '.join(register.args)}) is enabled by '{condition}', whose "
                               f"opening edge is not the {edge} of {related} that the {arc.timing_type} arc of {pin} "
                               f"gives ({library.path}:{register.line})")
        raise VerilogError(f"{cell.name}: ff ({', '.join(register.args)}) is clocked on '{condition}', which is not "
                           f"the {edge} of {related} that the {arc.timing_type} arc of {pin} gives ({library.path}:{register.line})")
    data = register.attributes.get(source, "").strip()
    if not re.fullmatch(r"[A-Za-z_]\w*", data):
        raise VerilogError(f"{cell.name}: the {source} '{data}' of {group} ({', '.join(register.args)}) is not one pin, "
                           f"which the data source of a Verilog edge path must be ({library.path}:{register.line})")
    if data not in ports:
        raise VerilogError(f"{cell.name}: the model has no port {data}, which the path of {related} to {pin} needs")
    rise = _entry(cell, arc, "cell_rise", pin, related, library)
    fall = _entry(cell, arc, "cell_fall", pin, related, library)
    return f"    ({edge} {related} => ({pin} : {data})) = ({_ns(rise)}, {_ns(fall)});\n"


def _edge_path(cell, arc, pin, related, library):
    """An edge-sensitive path that holds the delay of the one output edge that the arc makes."""
    edge = ONE_EDGE[arc.timing_type]
    sense = arc.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise VerilogError(f"{cell.name}: {arc.timing_type} arc of {related} to {pin} is {sense or 'without a sense'}, "
                           f"and only a unate arc has one input edge ({library.path}:{arc.line})")
    delay = _entry(cell, arc, f"cell_{edge}", pin, related, library)
    positive = sense == "positive_unate"
    trigger = "posedge" if positive == (edge == "rise") else "negedge"
    return f"    ({trigger} {related} => ({pin} {'+' if positive else '-'}: {related})) = {_ns(delay)};\n"


# TIMING CHECKS
EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}


def _middle(cell, arc, kind, pin, library):
    """The entry at the middle of a constraint table, which lies within the table's range."""
    table = arc.tables[kind]
    if len(table.values) < 1 or not table.values[0]:
        raise VerilogError(f"{cell.name}: {kind} of {pin} is empty ({library.path}:{table.line})")
    return table.values[len(table.values) // 2][len(table.values[0]) // 2]


def _checks(cell, library, ports):
    """$setuphold for each data edge and clock edge that has a setup and a hold, $setup or $hold for one
    alone, and $width for the clock pulse widths."""
    found = {}
    for pin in cell.pins.values():
        for arc in pin.timing:
            match = re.fullmatch(r"(setup|hold)_(rising|falling)", arc.timing_type)
            if not match:
                continue
            if len(arc.related_pins) != 1:
                raise VerilogError(f"{cell.name}: {arc.timing_type} of pin {pin.name} needs one related_pin "
                                   f"({library.path}:{arc.line})")
            related = arc.related_pins[0]
            for name in (related, pin.name):
                if name not in ports:
                    raise VerilogError(f"{cell.name}: the model has no port {name}, which the "
                                       f"{arc.timing_type} of {pin.name} needs")
            kinds = [kind for kind in EDGES if kind in arc.tables]
            if not kinds:
                raise VerilogError(f"{cell.name}: {arc.timing_type} of pin {pin.name} has no rise_constraint or "
                                   f"fall_constraint ({library.path}:{arc.line})")
            for kind in kinds:
                key = (CLOCK_EDGES[match[2]], related, EDGES[kind], pin.name)
                if match[1] in found.setdefault(key, {}):
                    raise VerilogError(f"{cell.name}: {arc.timing_type} {kind} of pin {pin.name} is given twice")
                found[key][match[1]] = _middle(cell, arc, kind, pin.name, library)

    lines = []
    for (clock_edge, related, data_edge, pin), values in found.items():
        reference, data = f"{clock_edge} {related}", f"{data_edge} {pin}"
        if len(values) == 2:
            if values["setup"] + values["hold"] <= 0:
                raise VerilogError(f"{cell.name}: setup and hold of {data} to {reference} leave no window")
            lines.append(f"    $setuphold({reference}, {data}, {_ns(values['setup'])}, {_ns(values['hold'])});\n")
            continue
        (check, value), = values.items()
        if value < 0:
            raise VerilogError(f"{cell.name}: a lone {check} of {data} to {reference} is negative")
        if check == "setup":
            lines.append(f"    $setup({data}, {reference}, {_ns(value)});\n")
        else:
            lines.append(f"    $hold({reference}, {data}, {_ns(value)});\n")

    for pin in cell.pins.values():
        for attribute, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            if attribute not in pin.attributes:
                continue
            try:
                value = float(pin.attributes[attribute])
            except ValueError:
                raise VerilogError(f"{cell.name}: {attribute} of pin {pin.name} is not a number") from None
            if pin.name not in ports:
                raise VerilogError(f"{cell.name}: the model has no port {pin.name}, which {attribute} needs")
            lines.append(f"    $width({edge} {pin.name}, {_ns(value)});\n")
    return lines


def model(cell, library, models=MODELS):
    if any(cell.group.children(kind) for kind in ("bus", "bundle")):
        raise VerilogError(f"{cell.name}: bus and bundle pins are not modelled")
    title, lines, end, ports = _model(cell.name, Path(models) / f"{cell.name}.v")
    paths = _paths(cell, library, ports) + _checks(cell, library, ports)
    source = library.path.name

    if paths:
        head = f"// {title}; specify delays written by ibdomino.verilog from {source}.\n"
        block = ["\n", "  specify\n", *paths, "  endspecify\n"]
    else:
        head = f"// {title}; written by ibdomino.verilog from {source}.\n"
        block = []
    return "".join([head, *lines[1:end], *block, *lines[end:]])


def write(liberty, out, cells=None, models=MODELS):
    library = read(liberty)
    if library.attributes.get("time_unit") != "1ns":
        raise VerilogError(f"{liberty}: time_unit must be 1ns, found {library.attributes.get('time_unit')}")
    if not library.cells:
        raise VerilogError(f"{liberty}: holds no cell")
    names = list(cells) if cells else list(library.cells)
    for name in names:
        if name not in library.cells:
            raise VerilogError(f"{name}: no such cell in {liberty}")

    # Every model is built before anything is written, so that an error leaves no half set.
    texts = {name: model(library.cells[name], library, models) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdomino.verilog")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("cells", nargs="*", help="default: every cell of the Liberty file")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    parser.add_argument("--models", type=Path, default=MODELS)
    args = parser.parse_intermixed_args(argv)

    try:
        written = write(args.liberty, args.out, args.cells, args.models)
    except (LibertyError, VerilogError) as error:
        print(f"ibdomino.verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
