"""Decks and tables of a static latch, transparent while its enable pin is high and holding while it is low."""

import itertools
import math

from ibdomino.characterise import flop
from ibdomino.characterise.cells import (START_NS, TYPICAL_POINT, ArcData, CellData, Curve, Table, _edges, _key,
                                         arc_run, fill, ramp_ns, window_ns)
from ibdomino.characterise.constraints import (FIRST_BRACKET_NS, GRID, MIDDLE, ConstraintData, bracket_around,
                                               constraint_slews, greatest)
from ibdomino.characterise.domino import CLOCK_RAMP_NS
from ibdomino.characterise.logic import Arc
from ibdomino.characterise.runner import CharacteriseError, Run

# Setup: the enable is high from the start and D takes its new level before the enable falls, so Q must take it.
# Hold: D stands at the level that Q must keep well before the enable falls and leaves it after, so Q must keep it.
# The offset of a hold runs from the enable's edge, which flop.Kind names the clock.
KINDS = (
    flop.Kind("setup_rise", "setup_falling", "rise_constraint", "data", True),
    flop.Kind("setup_fall", "setup_falling", "fall_constraint", "data", False),
    flop.Kind("hold_rise", "hold_falling", "rise_constraint", "clock", True),
    flop.Kind("hold_fall", "hold_falling", "fall_constraint", "clock", False),
)


def _pins(spec):
    ((data, output),) = spec.bits
    return spec.clock, data, output


# RESULTS
def _values(results, run):
    """The values of a run's own measures, each present and a finite number."""
    if run.name not in results:
        raise CharacteriseError(f"run {run.name}: no result")
    found = results[run.name]
    values = {}
    for name in run.measures:
        if name not in found:
            raise CharacteriseError(f"run {run.name}: no value for {name}")
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacteriseError(f"run {run.name}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def _searched(results, run):
    return _values(results, run)["constraint_0"] * 1e9


# LEAKAGE
def leakage_states(spec):
    """The enable low, with Q holding 0 and then 1 and D at the level that Q holds."""
    return [(0, ((level, level),)) for level in (0, 1)]


def leakage(spec, order, corner, netlist, results):
    """Leakage in pW by the level of every pin in each state."""
    found = {}
    for state in leakage_states(spec):
        run = flop.leakage_run(spec, order, state, corner, netlist)
        found[flop.state_key(spec, state)] = flop._held_leakage(spec, run, _values(results, run), state, corner.vdd)
    return found


# D TO Q
def data_arc(spec):
    """The arc through the open latch, with the enable held high."""
    enable, data, output = _pins(spec)
    return Arc(data, output, "positive_unate", (((enable, 1),),))


# SETUP AND HOLD
def data_run(spec, order, kind, slews, data_index, clock_index, bracket, corner, netlist):
    """D set apart from the falling enable by the offset, with the enable high from the start. A setup's D moves
    once, to the level that Q must take. A hold's D first moves to the level that Q must keep, at least
    DATA_LEAD_NS before the enable falls and before D may leave it."""
    enable, pin, output = _pins(spec)
    data_slew, clock_slew = slews[data_index], slews[clock_index]
    data, clock = ramp_ns(data_slew), ramp_ns(clock_slew)
    load = spec.loads[TYPICAL_POINT[1]]
    expected = flop.expected_level(kind)
    settle = window_ns(max(data_slew, clock_slew), load, spec.settle_ns_per_pf)
    low, high = bracket
    most = high + flop.REFERENCE_NS

    # the data moves between these offsets from the edge, the reference probe's included
    if kind.first == "data":
        earliest, latest = -most - data / 2, -low + data / 2
        edge = START_NS + flop.PREPARE_NS + max(clock / 2, -earliest)
        watch = flop.Watch(output.lower(), expected, edge + earliest, f"{edge:.6g}e-9 - {{trial}}")
    else:
        earliest, latest = low - data / 2, most + data / 2
        prepare = START_NS
        edge = prepare + CLOCK_RAMP_NS + flop.DATA_LEAD_NS + max(clock / 2, -earliest)
        watch = flop.Watch(output.lower(), expected, prepare, f"{prepare + CLOCK_RAMP_NS / 2:.6g}e-9")
    stop = edge + max(clock / 2, latest) + settle

    lines = flop._head(spec, order, load)
    lines.append(f"V{enable} {enable.lower()} 0 {flop._pwl([(0, 1), (edge - clock / 2, 1), (edge + clock / 2, 0)])}")
    before = int(not expected) if kind.first == "data" else int(expected)
    points = [f"0 {flop._level(int(not expected))}"]
    if kind.first == "clock":
        points += [f"{prepare:.6g}n {flop._level(int(not expected))}",
                   f"{prepare + CLOCK_RAMP_NS:.6g}n {flop._level(before)}"]
    middle = f"{edge:.6g}e-9 {'-' if kind.first == 'data' else '+'} offset_0"
    points += [f"{{{middle} - {data / 2:.6g}e-9}} {flop._level(before)}",
               f"{{{middle} + {data / 2:.6g}e-9}} {flop._level(1 - before)}"]
    lines += [f".param offset_0 = {high:.6g}e-9", f"V{pin} {pin.lower()} 0 PWL({' '.join(points)})"]
    lines += flop._levels()
    lines += flop.search_control([flop.Search("offset_0", bracket, (0,))], [watch], stop)
    name = f"{corner.name}/{spec.name}/{kind.name}/{enable}/d{data_index}_c{clock_index}"
    return Run(name, "\n".join(lines), (netlist,), flop.search_measures(1), corner)


def _data_runs(spec, order, kind, grid, corner, netlist, results, points):
    """The runs of one constraint at the grid points given, bracketed from the middle point's result except at
    the middle point itself."""
    first = FIRST_BRACKET_NS["data"]
    middle = data_run(spec, order, kind, grid, MIDDLE, MIDDLE, first, corner, netlist)
    runs = []
    for data_index, clock_index in points:
        bracket = (first if (data_index, clock_index) == (MIDDLE, MIDDLE)
                   else bracket_around(_searched(results, middle), grid, data_index, clock_index))
        runs.append(data_run(spec, order, kind, grid, data_index, clock_index, bracket, corner, netlist))
    return runs


# PULSE WIDTH
def _pulse_runs(spec, order, variant, grid, corner, netlist, results, indices):
    """High enable pulses that must pass D's new level to Q, at the clock slews given."""
    first = FIRST_BRACKET_NS["pulse"]
    middle = flop.pulse_run(spec, order, "high", variant, grid, MIDDLE, first, corner, netlist)
    runs = []
    for clock_index in indices:
        bracket = (first if clock_index == MIDDLE
                   else bracket_around(_searched(results, middle), grid, MIDDLE, clock_index, floor=0.0))
        runs.append(flop.pulse_run(spec, order, "high", variant, grid, clock_index, bracket, corner, netlist))
    return runs


# PLAN
def plan(spec, corner, netlist, slews):
    """The first runs of a latch at a corner: leakage, D to Q, enable to Q, and each constraint and the pulse
    width at the middle grid point."""
    order = flop._check_ports(spec, netlist)
    grid = constraint_slews(slews)
    arc = data_arc(spec)
    points = list(itertools.product(range(len(slews)), range(len(spec.loads))))
    runs = [flop.leakage_run(spec, order, state, corner, netlist) for state in leakage_states(spec)]
    runs += [arc_run(spec, order, arc, arc.side_states[0], slew_index, load_index, corner, netlist, slews)
             for slew_index, load_index in points]
    runs += [flop.clock_run(spec, order, slew_index, load_index, corner, netlist, slews)
             for slew_index, load_index in points]
    for kind in KINDS:
        runs += _data_runs(spec, order, kind, grid, corner, netlist, None, [(MIDDLE, MIDDLE)])
    for variant in (0, 1):
        runs += _pulse_runs(spec, order, variant, grid, corner, netlist, None, [MIDDLE])
    return runs


def neighbours(spec, corner, netlist, slews, results):
    """The constraint and pulse width runs at the other grid points, each bracketed from the middle point's result."""
    order = flop._check_ports(spec, netlist)
    grid = constraint_slews(slews)
    others = [point for point in itertools.product(range(len(GRID)), repeat=2) if point != (MIDDLE, MIDDLE)]
    runs = []
    for kind in KINDS:
        runs += _data_runs(spec, order, kind, grid, corner, netlist, results, others)
    for variant in (0, 1):
        runs += _pulse_runs(spec, order, variant, grid, corner, netlist, results,
                            [index for index in range(len(GRID)) if index != MIDDLE])
    return runs


# TABLES
def collect(spec, corner, netlist, slews, results, cell_area):
    """Turns the values of a latch's runs into its Liberty data."""
    order = flop._check_ports(spec, netlist)
    enable, pin, output = _pins(spec)
    vdd = corner.vdd
    if TYPICAL_POINT[0] >= len(slews) or TYPICAL_POINT[1] >= len(spec.loads):
        raise CharacteriseError(f"cell {spec.name}: the grid has no entry {TYPICAL_POINT} for the pin capacitance")

    held = leakage(spec, order, corner, netlist, results)
    mean_leak = sum(held.values()) / len(held)
    data = CellData(spec.name, spec.kind, cell_area, dict(spec.outputs), [enable, pin], held,
                    max_capacitance=spec.loads[-1], clock=enable)
    data.latches = [("IQ", "IQN", enable, pin)]

    # the open latch's leakage is not measured, so the held states' mean stands in for it
    arc = data_arc(spec)
    side = dict(arc.side_states[0])
    open_leakage = {_key({**side, pin: level}): mean_leak for level in (0, 1)}

    def measure(state, slew_index, load_index):
        run = arc_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews)
        load = spec.loads[load_index]
        window = window_ns(slews[slew_index], load, spec.settle_ns_per_pf)
        return _edges(run, _values(results, run), arc, vdd, load, window, open_leakage, side)

    tables, picked, _ = fill(arc, slews, spec.loads, measure)
    data.arcs.append(ArcData(pin, output, arc.sense, tables, picked))

    figures = {}
    for slew_index, load_index in itertools.product(range(len(slews)), range(len(spec.loads))):
        run = flop.clock_run(spec, order, slew_index, load_index, corner, netlist, slews)
        load = spec.loads[load_index]
        figures[slew_index, load_index] = flop._clock_figures(
            spec, run, _values(results, run), vdd, load, window_ns(slews[slew_index], load, spec.settle_ns_per_pf),
            window_ns(slews[slew_index], 0.0), mean_leak * 1e-12)
    tables = {}
    for kind in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"):
        rows = [[figures[slew_index, load_index]["bits"][0][kind] for load_index in range(len(spec.loads))]
                for slew_index in range(len(slews))]
        tables[kind] = Table(tuple(slews), spec.loads, rows)
    data.arcs.append(ArcData(enable, output, "non_unate", tables, {}, "rising_edge"))

    # pin capacitance and own energy from the edges that move no Q: the enable's with D steady, and D's while
    # the enable is low, so D's energy is written for that state alone
    typical = figures[TYPICAL_POINT]
    data.capacitance[enable] = (typical["clock_charge"]["rise"] / vdd, -typical["clock_charge"]["fall"] / vdd)
    charge = typical["bits"][0]["data_charge"]
    data.capacitance[pin] = (charge["rise"] / vdd, -charge["fall"] / vdd)
    load_index = TYPICAL_POINT[1]
    energy = {enable: [figures[slew_index, load_index]["clock_energy"] for slew_index in range(len(slews))],
              pin: [figures[slew_index, load_index]["bits"][0]["data_energy"] for slew_index in range(len(slews))]}
    for name, curves in energy.items():
        data.pin_energy[name] = {f"{edge}_power": Curve(tuple(slews), [curve[edge] for curve in curves])
                                 for edge in ("rise", "fall")}
    data.energy_when[pin] = f"!{enable}"

    data.constraints, data.pulse_widths = constraints(spec, corner, netlist, slews, results)
    return data


def constraints(spec, corner, netlist, slews, results):
    """The setup and hold tables of D to the falling enable, and the least high enable pulse in ns, the greatest
    over both stored levels and the clock slews of the grid."""
    order = flop._check_ports(spec, netlist)
    _, pin, _ = _pins(spec)
    grid = constraint_slews(slews)
    points = list(itertools.product(range(len(GRID)), repeat=2))
    tables = []
    for kind in KINDS:
        runs = dict(zip(points, _data_runs(spec, order, kind, grid, corner, netlist, results, points)))
        rows = [[_searched(results, runs[data_index, clock_index]) for clock_index in range(len(GRID))]
                for data_index in range(len(GRID))]
        tables.append(ConstraintData(pin, kind.timing_type, kind.table, grid, rows))

    found = {}
    for variant in (0, 1):
        for run in _pulse_runs(spec, order, variant, grid, corner, netlist, results, range(len(GRID))):
            found[run.name] = _searched(results, run)
    return tables, {"high": greatest(found)}
