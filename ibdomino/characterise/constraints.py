"""Setup, hold and clock pulse width of footed domino cells, each a bisection inside one ngspice run."""

import itertools
from dataclasses import dataclass, field

from ibdomino.characterise.cells import START_NS, SUPPLIES, TYPICAL_POINT, _instance, ports, ramp_ns, window_ns
from ibdomino.characterise.domino import CLOCK_RAMP_NS, CLOCK_SETTLE_NS, domino_arcs
from ibdomino.characterise.runner import CharacteriseError, Run

# Indices into the library's slew grid of the constraint tables, by data slew and by clock slew
GRID = (0, 2, 4)
MIDDLE = 1

STEPS = 10
PROBE_STEP_PS = 10
FIRST_BRACKET_NS = {"data": (-0.5, 0.5), "pulse": (0.0, 1.0)}

# A neighbour's bracket is the middle point's result widened by half the change in both ramps and this margin
BRACKET_MARGIN_NS = 0.1

LOW_LEVEL = 0.1                      # Y stays low below 10 % of VDD
HIGH_LEVEL = 0.9                     # Y is a full high above 90 % of VDD


@dataclass(frozen=True)
class Kind:
    """One constraint. The offset is the time from the first named edge to the second, at their 50 % points,
    and a probe passes when the output reaches (high) or stays below (low) its level. A larger offset always
    passes more easily, so the constraint is the least offset that passes."""
    name: str
    timing_type: str
    table: str
    clock_edge: str                  # rise or fall
    first: str                       # data or clock: whose edge the offset starts from
    outcome: str                     # high or low


# Each constraint is the least offset that passes, with the other data inputs held where the data pin alone
# decides Y (high for an AND, low for an OR), as the function's arc gives them:
#   setup_rising, falling data: from the data to CLK rising, Y stays below 10 % of VDD while CLK is high.
#   hold_rising, falling data: from CLK rising to the data, Y reaches 90 % of VDD. This is the cell's form of
#     t_hold of equation (2) of "Skew-Tolerant Domino Circuits", since a gate's input falls when the gate
#     before it precharges. The overlap of two clocks that a chain needs is this hold less the delay from
#     the first gate's falling CLK to its falling Y.
#   setup_falling, rising data: from the data to CLK falling, Y reaches 90 % of VDD before the precharge.
#   hold_falling, rising data: from CLK falling to the data, Y stays below 10 % of VDD, so that data of the
#     next cycle is not evaluated in this one.
KINDS = (
    Kind("setup_fall", "setup_rising", "fall_constraint", "rise", "data", "low"),
    Kind("hold_fall", "hold_rising", "fall_constraint", "rise", "clock", "high"),
    Kind("setup_rise", "setup_falling", "rise_constraint", "fall", "data", "high"),
    Kind("hold_rise", "hold_falling", "rise_constraint", "fall", "clock", "low"),
)
PULSES = ("high", "low")


def condition(outcome):
    """The pass rule of one probe, as an ngspice control expression on the output's maximum (or, after a
    low clock pulse, its minimum)."""
    return "probe ge high_level" if outcome == "high" else "probe le low_level"


def constraint_slews(slews):
    if len(slews) <= max(GRID):
        raise CharacteriseError(f"the slew grid {list(slews)} has no entry {max(GRID)} for the constraint tables")
    return tuple(slews[index] for index in GRID)


def data_pins(spec, inputs):
    """Each data pin and output with the one legal side state of their arc, in which that pin alone decides the
    output."""
    found = []
    for arc in domino_arcs(spec, inputs):
        if arc.pin == spec.clock:
            continue
        if len(arc.side_states) != 1:
            raise CharacteriseError(f"cell {spec.name}: {arc.pin} evaluates {arc.output} in "
                                    f"{len(arc.side_states)} side states, and a constraint takes one")
        found.append((arc.pin, arc.output, arc.side_states[0]))
    return found


# SEARCH DECK
def _search(lines, measure, outcome, low, high, guard=()):
    """The control block of a bracketed bisection over the parameter offset, in s. Both ends are tried
    first, and a search whose low end passes or whose high end fails stops the run."""
    # decision lives in the constant plot, which destroy all keeps. The probes print every 10 ps, which bounds
    # ngspice's step. At 2 ps the tables of ibd_dand2_1 at tt moved by 1.8 ps at most, within two halvings,
    # for 2.5 times the run time, and at 1 ps ngspice-45 often failed the last step of a tran.
    probe = ["let decision = -1", f"tran {PROBE_STEP_PS}p $&stop", f"meas tran probe {measure}", *guard,
             "let decision = " + condition(outcome), "destroy all",
             "if decision lt 0", '  echo "error: a probe was not decided"', "  quit 1", "end"]
    return lines + [
        ".control",
        f"let low = {low:.6g}e-9", f"let high = {high:.6g}e-9", "let trial = high", "let decision = -1",
        "alterparam offset = $&high", "reset", *probe,
        "if decision eq 0", '  echo "error: not bracketed, the high end fails"', "  quit 1", "end",
        "alterparam offset = $&low", "reset", *probe,
        "if decision eq 1", '  echo "error: not bracketed, the low end passes"', "  quit 1", "end",
        f"repeat {STEPS}", "  let trial = (low + high) / 2", "  alterparam offset = $&trial", "  reset",
        *["  " + line for line in probe], "  if decision eq 1", "    let high = trial", "  else",
        "    let low = trial", "  end", "end",
        "let step = high - low",
        'echo "constraint = $&high"', 'echo "step = $&step"', "quit 0", ".endc"]


def _stop_time(stop_ns):
    return f"{round(stop_ns, 3):.3f}"


def _head(spec, order, side, out, load, offset_ns):
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", f".param offset = {offset_ns:.6g}e-9",
             f".csparam low_level = {{{LOW_LEVEL}*vdd}}", f".csparam high_level = {{{HIGH_LEVEL}*vdd}}"]
    for name, value in side:
        lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if value else 0}")
    return lines + [f"CLOAD {out} 0 {load}p", _instance(order) + spec.name]


def data_run(spec, order, kind, pin, output, side, slews, data_index, clock_index, bracket, corner, netlist):
    """Data and clock edges set apart by the offset, the other inputs held where the data pin evaluates."""
    low, high = bracket
    data_slew, clock_slew = slews[data_index], slews[clock_index]
    data, clock = ramp_ns(data_slew), ramp_ns(clock_slew)
    load = spec.loads[TYPICAL_POINT[1]]
    reach = max(abs(low), abs(high)) + data + clock + 0.1
    settle = window_ns(max(data_slew, clock_slew), load, spec.settle_ns_per_pf)
    sign = "-" if kind.first == "data" else "+"

    if kind.clock_edge == "rise":
        edge = START_NS + reach
        clock_wave = f"PWL(0 0 {edge - clock / 2:.6g}n 0 {edge + clock / 2:.6g}n {{vdd}})"
        before, after = "{vdd}", "0"
    else:
        edge = START_NS + CLOCK_RAMP_NS + CLOCK_SETTLE_NS + reach
        clock_wave = (f"PWL(0 0 {START_NS}n 0 {START_NS + CLOCK_RAMP_NS:.6g}n {{vdd}} {edge - clock / 2:.6g}n {{vdd}} "
                      f"{edge + clock / 2:.6g}n 0)")
        before, after = "0", "{vdd}"
    stop = edge + reach + settle
    middle = f"{edge:.6g}e-9 {sign} offset"
    data_wave = (f"PWL(0 {before} {{{middle} - {data / 2:.6g}e-9}} {before} "
                 f"{{{middle} + {data / 2:.6g}e-9}} {after})")

    out = output.lower()
    lines = _head(spec, order, side, out, load, high)
    lines += [f"VCLK {spec.clock.lower()} 0 {clock_wave}", f"VIN {pin.lower()} 0 {data_wave}",
              f".csparam stop = {_stop_time(stop)}e-9"]
    lines = _search(lines, f"MAX v({out}) FROM=0 TO=$&stop", kind.outcome, low, high)
    name = f"{corner.name}/{spec.name}/{kind.name}/{pin}_{spec.clock}{_rail(spec, output)}/d{data_index}_c{clock_index}"
    return Run(name, "\n".join(lines), (netlist,), ("constraint", "step"), corner)


def pulse_run(spec, order, pulse, state, output, slews, clock_index, bracket, corner, netlist, tagged=False):
    """A high pulse of CLK with the data evaluating, or a low pulse after a full evaluation. A pulse shorter
    than its edges is a triangle with the same slopes, so that its width stays the time between its 50 %
    points."""
    low, high = bracket
    clock_slew = slews[clock_index]
    clock = ramp_ns(clock_slew)
    load = spec.loads[TYPICAL_POINT[1]]
    settle = window_ns(clock_slew, load, spec.settle_ns_per_pf)
    out = output.lower()
    lines = _head(spec, order, state, out, load, high)
    lines.append(f".param knee = {{min({clock:.6g}e-9, offset) / 2}}")
    peak = f"{{vdd*(0.5 + knee/{clock:.6g}e-9)}}"
    trough = f"{{vdd*(0.5 - knee/{clock:.6g}e-9)}}"
    guard = ()
    if pulse == "high":
        edge = START_NS + clock
        wave = (f"PWL(0 0 {edge - clock / 2:.6g}n 0 {{{edge:.6g}e-9 + knee}} {peak} "
                f"{{{edge:.6g}e-9 + offset - knee + 1e-13}} {peak} {{{edge:.6g}e-9 + offset + {clock / 2:.6g}e-9}} 0)")
        measure = f"MAX v({out}) FROM=0 TO=$&stop"
    else:
        edge = START_NS + clock + settle
        wave = (f"PWL(0 0 {START_NS}n 0 {START_NS + clock:.6g}n {{vdd}} {edge - clock / 2:.6g}n {{vdd}} "
                f"{{{edge:.6g}e-9 + knee}} {trough} {{{edge:.6g}e-9 + offset - knee + 1e-13}} {trough} "
                f"{{{edge:.6g}e-9 + offset + {clock / 2:.6g}e-9}} {{vdd}})")
        measure = f"MIN v({out}) FROM={edge:.6g}e-9 TO=$&stop"
        # a probe whose Y never rose would pass the low pulse without any precharge
        guard = (f"meas tran evaluated FIND v({out}) AT={edge - clock / 2:.6g}e-9",
                 "if evaluated lt high_level", '  echo "error: Y is not high before the low pulse"', "  quit 1",
                 "end")
    stop = edge + high + clock + settle
    lines += [f"VCLK {spec.clock.lower()} 0 {wave}", f".csparam stop = {_stop_time(stop)}e-9"]
    lines = _search(lines, measure, "high" if pulse == "high" else "low", low, high, guard)
    tag = "/" + "_".join(f"{name}{value}" for name, value in state) if tagged else ""
    name = f"{corner.name}/{spec.name}/pulse_{pulse}/{spec.clock}{_rail(spec, output)}{tag}/c{clock_index}"
    return Run(name, "\n".join(lines), (netlist,), ("constraint", "step"), corner)


def _rail(spec, output):
    """The output's part of a run name, in a cell with more than one output."""
    return f"/{output}" if len(spec.outputs) > 1 else ""


# PLAN
def _points(results):
    """The middle grid point alone in the first pass, and every other point once the middle is known."""
    if results is None:
        return [(MIDDLE, MIDDLE)]
    return [point for point in itertools.product(range(len(GRID)), repeat=2) if point != (MIDDLE, MIDDLE)]


def _bracket(results, middle_run, slews, data_index, clock_index, floor=None):
    if results is None:
        return None
    if middle_run.name not in results:
        raise CharacteriseError(f"run {middle_run.name}: no result to bracket its neighbours from")
    return bracket_around(results[middle_run.name]["constraint"] * 1e9, slews, data_index, clock_index, floor)


def bracket_around(centre, slews, data_index, clock_index, floor=None):
    """A neighbour's bracket in ns: the middle point's result widened by half the change in both ramps and
    the margin, and kept above floor where one is given."""
    shift = (abs(ramp_ns(slews[data_index]) - ramp_ns(slews[MIDDLE])) +
             abs(ramp_ns(slews[clock_index]) - ramp_ns(slews[MIDDLE]))) / 2 + BRACKET_MARGIN_NS
    low = centre - shift if floor is None else max(floor, centre - shift)
    return (round(low, 6), round(centre + shift, 6))


def _setup(spec, netlist):
    order = ports(netlist, spec.name)
    inputs = [name for name in order if name not in SUPPLIES and name not in spec.outputs]
    clock_arcs = [arc for arc in domino_arcs(spec, inputs) if arc.pin == spec.clock]
    return order, inputs, clock_arcs


def plan(spec, corner, netlist, slews, results=None):
    """The constraint runs at the middle grid point (results None), or at the other points, each bracketed
    from the middle point's result in results."""
    order, inputs, clock_arcs = _setup(spec, netlist)
    grid = constraint_slews(slews)
    runs = []
    for pin, output, side in data_pins(spec, inputs):
        for kind in KINDS:
            middle = data_run(spec, order, kind, pin, output, side, grid, MIDDLE, MIDDLE,
                              FIRST_BRACKET_NS["data"], corner, netlist)
            for data_index, clock_index in _points(results):
                bracket = _bracket(results, middle, grid, data_index, clock_index) or FIRST_BRACKET_NS["data"]
                runs.append(data_run(spec, order, kind, pin, output, side, grid, data_index, clock_index, bracket,
                                     corner, netlist))
    for arc in clock_arcs:
        for state in arc.side_states:
            for pulse in PULSES:
                middle = pulse_run(spec, order, pulse, state, arc.output, grid, MIDDLE, FIRST_BRACKET_NS["pulse"],
                                   corner, netlist, len(arc.side_states) > 1)
                indices = [MIDDLE] if results is None else [index for index in range(len(GRID)) if index != MIDDLE]
                for clock_index in indices:
                    bracket = (_bracket(results, middle, grid, MIDDLE, clock_index, floor=0.0)
                               or FIRST_BRACKET_NS["pulse"])
                    runs.append(pulse_run(spec, order, pulse, state, arc.output, grid, clock_index, bracket, corner,
                                          netlist, len(arc.side_states) > 1))
    return runs


# TABLES
@dataclass
class ConstraintData:
    pin: str
    timing_type: str
    table: str
    slews: tuple                     # constrained (data) and related (clock) pin transitions alike
    values: list                     # ns, rows by data slew, columns by clock slew
    outputs: list = field(default_factory=list)   # output whose search gave each entry, in the rows of values


def collect(spec, corner, netlist, slews, results):
    """The constraint tables of a domino cell and its least high and low CLK pulse widths in ns. A pin that
    evaluates several outputs is searched on each, and each entry of its table is the greatest over them.
    The pulse widths are the greatest over the clock slews of the grid, the outputs and the evaluating
    data states."""
    order, inputs, clock_arcs = _setup(spec, netlist)
    grid = constraint_slews(slews)

    def value(run):
        if run.name not in results:
            raise CharacteriseError(f"run {run.name}: no result")
        return results[run.name]["constraint"] * 1e9

    searched = {}
    for pin, output, side in data_pins(spec, inputs):
        for kind in KINDS:
            middle = data_run(spec, order, kind, pin, output, side, grid, MIDDLE, MIDDLE,
                              FIRST_BRACKET_NS["data"], corner, netlist)
            rows = [[None] * len(GRID) for _ in GRID]
            for data_index, clock_index in itertools.product(range(len(GRID)), repeat=2):
                bracket = (FIRST_BRACKET_NS["data"] if (data_index, clock_index) == (MIDDLE, MIDDLE)
                           else _bracket(results, middle, grid, data_index, clock_index))
                rows[data_index][clock_index] = value(data_run(spec, order, kind, pin, output, side, grid, data_index,
                                                               clock_index, bracket, corner, netlist))
            searched.setdefault((pin, kind), []).append((output, rows))
    tables = [ConstraintData(pin, kind.timing_type, kind.table, grid, *worst(found))
              for (pin, kind), found in searched.items()]

    widths = {}
    for pulse in PULSES:
        found = {}
        for arc in clock_arcs:
            for state in arc.side_states:
                several = len(arc.side_states) > 1
                middle = pulse_run(spec, order, pulse, state, arc.output, grid, MIDDLE, FIRST_BRACKET_NS["pulse"],
                                   corner, netlist, several)
                for clock_index in range(len(GRID)):
                    bracket = (FIRST_BRACKET_NS["pulse"] if clock_index == MIDDLE
                               else _bracket(results, middle, grid, MIDDLE, clock_index, floor=0.0))
                    run = pulse_run(spec, order, pulse, state, arc.output, grid, clock_index, bracket, corner, netlist,
                                    several)
                    found[run.name] = value(run)
        if not found:
            raise CharacteriseError(f"cell {spec.name}: no evaluating state for the {pulse} pulse width")
        widths[pulse] = greatest(found)
    return tables, widths


def worst(tables):
    """From (output, rows) of each output, the greatest entry at each grid point and the output that gave it.
    A larger setup or hold is the stricter one, and the output listed first keeps a tie."""
    rows, outputs = [], []
    for row in range(len(tables[0][1])):
        rows.append([])
        outputs.append([])
        for column in range(len(tables[0][1][row])):
            output, found = max(((output, values[row][column]) for output, values in tables),
                                key=lambda pair: pair[1])
            rows[-1].append(found)
            outputs[-1].append(output)
    return rows, outputs


def greatest(values):
    """The greatest value of a dict by run name; the first run named keeps a tie."""
    name = max(values, key=lambda key: values[key])
    return values[name]
