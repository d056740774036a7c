"""Decks and tables of rising-edge flip-flops whose bits share one clock, every bit measured in the same transient."""

import itertools
from dataclasses import dataclass

from ibdomino.characterise.cells import (SETTLED, SLEW_HIGH, SLEW_LOW, START_NS, SUPPLIES, TAIL_NS, TYPICAL_POINT,
                                         ArcData, CellData, Curve, Table, _instance, _key, _result, ports, ramp_ns,
                                         window_ns)
from ibdomino.characterise.constraints import (FIRST_BRACKET_NS, GRID, HIGH_LEVEL, LOW_LEVEL, MIDDLE,
                                               ConstraintData, bracket_around, constraint_slews, greatest)
from ibdomino.characterise.domino import CLOCK_RAMP_NS, HELD_AVERAGE_NS, HELD_NS, HELD_STEP_NS
from ibdomino.characterise.runner import CharacteriseError, Run

CONDITION_NS = 0.5                   # clock high while the first edge stores the starting state
PREPARE_NS = 0.1                     # from the end of that pulse to a data pin's preparing edge
# A preparing edge ends this long before the measured clock edge, well past any setup time of the grid.
DATA_LEAD_NS = 1.5
STEP_PS = 5                          # clock-to-Q runs
# At 5 ps the constraint tables of ibd_dff2_1 at tt moved by 3.9 ps at most, one halving, and the pulse
# widths not at all, for 1.6 times the run time.
PROBE_STEP_PS = 10
# Eight halvings resolve about 4 ps at the middle grid point, which is near ngspice's own scatter at the
# default reltol; each more halving costs one transient of every search.
STEPS = 8

# A probe passes when each of its outputs stands beyond 90 % of its expected level (above 90 % of VDD, or
# below 10 %) at its deadline and stays there to the end of the run. The deadline lies PUSH_OUT past the
# output's delay to that level in a reference probe, whose offset is REFERENCE_NS beyond the high end of
# the search, so that a constraint is where the delay has grown by PUSH_OUT.
PUSH_OUT = 0.1
REFERENCE_NS = 0.5


@dataclass(frozen=True)
class Kind:
    """One constraint of a data edge to the rising clock. The offset runs from the first named edge to the
    second at their 50 % points, and a larger offset always passes more easily."""
    name: str
    timing_type: str
    table: str
    first: str                       # data (setup) or clock (hold)
    rises: bool                      # the data edge


# Setup: the data takes its new level before CLK rises, and Q must take it.
# Hold: the data leaves the level that Q must take after CLK rises.
KINDS = (
    Kind("setup_rise", "setup_rising", "rise_constraint", "data", True),
    Kind("setup_fall", "setup_rising", "fall_constraint", "data", False),
    Kind("hold_rise", "hold_rising", "rise_constraint", "clock", True),
    Kind("hold_fall", "hold_rising", "fall_constraint", "clock", False),
)
PULSES = ("high", "low")


def expected_level(kind):
    """The level that Q must take at the measured edge: the new data level for a setup, the old one for a hold."""
    return kind.rises if kind.first == "data" else not kind.rises


def condition(expected, at, after):
    """The pass rule of one output in one probe, as an ngspice control expression on its voltage at its deadline
    and on its least (expected high) or greatest (expected low) voltage from there to the end of the run. The
    second alone would start at the first time point past the deadline."""
    if expected:
        return f"({at} ge high_level) and ({after} ge high_level)"
    return f"({at} le low_level) and ({after} le low_level)"


def _extreme(expected):
    return "MIN" if expected else "MAX"


# CELL
def _check_ports(spec, netlist):
    order = ports(netlist, spec.name)
    pins = [pin for bit in spec.bits for pin in bit]
    missing = [name for name in (*SUPPLIES, spec.clock, *pins) if name not in order]
    if missing:
        raise CharacteriseError(f"cell {spec.name}: {netlist} has no port {', '.join(missing)}")
    extra = [name for name in order if name not in (*SUPPLIES, spec.clock, *pins)]
    if extra:
        raise CharacteriseError(f"cell {spec.name}: {netlist} has port {', '.join(extra)}, which no bit names")
    return order


def _inputs(spec):
    return [spec.clock, *(data for data, _ in spec.bits)]


def _head(spec, order, load):
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    lines += [f"C{output} {output.lower()} 0 {load}p" for _, output in spec.bits]
    return lines + [_instance(order) + spec.name]


def _pwl(points):
    """A PWL source text from (time in ns, level 0 or 1) points, starting at time 0."""
    text = [f"0 {'{vdd}' if points[0][1] else 0}"]
    for time, level in points[1:]:
        text.append(f"{time:.6g}n {'{vdd}' if level else 0}")
    return "PWL(" + " ".join(text) + ")"


def _condition_clock(start=START_NS):
    """Points of the clock pulse that stores the starting state, and the time at which it is low again."""
    rise = start + CLOCK_RAMP_NS
    fall = rise + CONDITION_NS
    return [(0, 0), (start, 0), (rise, 1), (fall, 1), (fall + CLOCK_RAMP_NS, 0)], fall + CLOCK_RAMP_NS


# CLOCK TO Q
def clock_run(spec, order, slew_index, load_index, corner, netlist, slews):
    """Every bit in one transient, after a pulse that stores 0: each data pin rises in its own window while
    CLK is low, CLK rises (Q rises) and falls, each data pin falls, CLK rises (Q falls) and falls, and CLK
    rises once more with the data unchanged. Clock and data edges take the slew of the grid point."""
    slew, load = slews[slew_index], spec.loads[load_index]
    ramp = ramp_ns(slew)
    window, data_window = window_ns(slew, load, spec.settle_ns_per_pf), window_ns(slew, 0.0)
    clock_points, low = _condition_clock()
    times = {}
    time = low + PREPARE_NS
    for phase in ("data_rise", "toggle_rise", "first_fall", "data_fall", "toggle_fall", "idle_fall", "idle_rise"):
        times[phase] = time
        if phase.startswith("data"):
            time += data_window * len(spec.bits)
        else:
            time += window
    stop = time

    for phase, level in (("toggle_rise", 1), ("first_fall", 0), ("toggle_fall", 1), ("idle_fall", 0),
                         ("idle_rise", 1)):
        clock_points += [(times[phase], 1 - level), (times[phase] + ramp, level)]
    lines = _head(spec, order, load)
    lines.append(f"VCLK {spec.clock.lower()} 0 {_pwl(clock_points)}")
    for index, (data, _) in enumerate(spec.bits):
        rise = times["data_rise"] + index * data_window
        fall = times["data_fall"] + index * data_window
        points = [(0, 0), (rise, 0), (rise + ramp, 1), (fall, 1), (fall + ramp, 0)]
        lines.append(f"V{data} {data.lower()} 0 {_pwl(points)}")
    lines.append(f".tran {STEP_PS}p {stop + TAIL_NS:.6g}n")

    clock = spec.clock.lower()
    low_level, high_level = "VAL={%g*vdd}" % SLEW_LOW, "VAL={%g*vdd}" % SLEW_HIGH
    measures = []

    def measure(name, text):
        lines.append(f".meas tran {name} {text}")
        measures.append(name)

    for index, (data, output) in enumerate(spec.bits):
        out = output.lower()
        measure(f"held_{index}", f"FIND v({out}) AT={times['toggle_rise']:.6g}n")
        for edge, phase in (("rise", "toggle_rise"), ("fall", "toggle_fall")):
            start, end = times[phase], times[phase] + window
            word = edge.upper()
            edges = (low_level, high_level) if edge == "rise" else (high_level, low_level)
            measure(f"delay_{edge}_{index}", f"TRIG v({clock}) VAL={{vdd/2}} RISE=1 TD={start:.6g}n "
                                             f"TARG v({out}) VAL={{vdd/2}} {word}=1 TD={start:.6g}n")
            measure(f"slew_{edge}_{index}", f"TRIG v({out}) {edges[0]} {word}=1 TD={start:.6g}n "
                                            f"TARG v({out}) {edges[1]} {word}=1 TD={start:.6g}n")
            measure(f"end_{edge}_{index}", f"FIND v({out}) AT={end:.6g}n")
        measure(f"end_idle_{index}", f"FIND v({out}) AT={stop:.6g}n")
        for edge in ("rise", "fall"):
            start = times[f"data_{edge}"] + index * data_window
            measure(f"qdd_data_{edge}_{index}", f"INTEG i(VDD) FROM={start:.6g}n TO={start + data_window:.6g}n")
            measure(f"qin_data_{edge}_{index}", f"INTEG i(V{data}) FROM={start:.6g}n TO={start + data_window:.6g}n")
    for phase in ("toggle_rise", "toggle_fall", "idle_fall", "idle_rise"):
        start = times[phase]
        measure(f"qdd_{phase}", f"INTEG i(VDD) FROM={start:.6g}n TO={start + window:.6g}n")
    for phase in ("idle_fall", "idle_rise"):
        start = times[phase]
        measure(f"qin_{phase}", f"INTEG i(VCLK) FROM={start:.6g}n TO={start + window:.6g}n")
    name = f"{corner.name}/{spec.name}/{spec.clock}_Q/s{slew_index}_l{load_index}"
    return Run(name, "\n".join(lines), (netlist,), tuple(measures), corner)


# LEAKAGE
def leakage_states(spec):
    """Each state as (clock level, ((data level, stored level) of each bit)): with the clock low and high,
    each bit once holding its data and once holding the other level, the bits alternating."""
    states = []
    for clock in (0, 1):
        for differs in (0, 1):
            states.append((clock, tuple(((index + differs) % 2, index % 2) for index in range(len(spec.bits)))))
    return states


def state_key(spec, state):
    """The leakage key of a state: the level of every input and output pin."""
    clock, bits = state
    levels = {spec.clock: clock}
    for (data, output), (level, stored) in zip(spec.bits, bits):
        levels[data], levels[output] = level, stored
    return _key(levels)


def _state_tag(spec, state):
    return "_".join(f"{name}{value}" for name, value in state_key(spec, state))


def leakage_run(spec, order, state, corner, netlist):
    """Currents late in a long hold, once a clock pulse has stored each bit's level and the data and the
    clock have moved to the state."""
    clock, bits = state
    clock_points, low = _condition_clock()
    move = low + PREPARE_NS
    if clock:
        clock_points = clock_points[:4]
        move = clock_points[-1][0] + PREPARE_NS
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", _instance(order) + spec.name]
    lines.append(f"VCLK {spec.clock.lower()} 0 {_pwl(clock_points)}")
    for (data, _), (level, stored) in zip(spec.bits, bits):
        points = [(0, stored), (move, stored), (move + CLOCK_RAMP_NS, level)]
        lines.append(f"V{data} {data.lower()} 0 {_pwl(points)}")
    start = HELD_NS - HELD_AVERAGE_NS
    lines += [f".tran {HELD_STEP_NS:g}n {HELD_NS:g}n", f".meas tran idd AVG i(VDD) FROM={start:g}n TO={HELD_NS:g}n"]
    # an input held high feeds gate leakage, which counts as the cell's
    high = ([spec.clock] if clock else []) + [data for (data, _), (level, _) in zip(spec.bits, bits) if level]
    lines += [f".meas tran i{name.lower()} AVG i(V{name}) FROM={start:g}n TO={HELD_NS:g}n" for name in high]
    lines += [f".meas tran level_{index} FIND v({output.lower()}) AT={start:g}n"
              for index, (_, output) in enumerate(spec.bits)]
    measures = ("idd", *(f"i{name.lower()}" for name in high), *(f"level_{index}" for index in range(len(spec.bits))))
    name = f"{corner.name}/{spec.name}/leakage/{_state_tag(spec, state)}"
    return Run(name, "\n".join(lines), (netlist,), measures, corner)


# SEARCH DECK
@dataclass(frozen=True)
class Search:
    """One bisected parameter of a constraint run, with the outputs that decide it."""
    parameter: str                   # a .param of the deck, in s
    bracket: tuple                   # (low, high) in ns
    outputs: tuple                   # indices of the bits whose outputs must all pass


@dataclass(frozen=True)
class Watch:
    """How one output is judged: its node, its expected level, the start of the measured clock edge in ns,
    and the 50 % time of its capturing clock edge as an expression of the search's trial value in s."""
    node: str
    expected: bool
    edge_start: float
    capture: str                     # holds {trial}


def search_control(searches, watches, stop_ns, step_ps=PROBE_STEP_PS):
    """The control block that bisects each search over the same transients. A reference probe comes first,
    then both ends of every bracket: a low end that passes or a high end that fails stops the run."""
    lines = [f".csparam stop = {round(stop_ns, 3):.3f}e-9", ".control"]
    for number, search in enumerate(searches):
        low, high = search.bracket
        lines += [f"let low_{number} = {low:.6g}e-9", f"let high_{number} = {high:.6g}e-9",
                  f"let trial_{number} = high_{number}", f"let pass_{number} = -1"]
    for index in range(len(watches)):
        lines += [f"let delay_{index} = -1", f"let deadline_{index} = -1", f"let decision_{index} = -1"]
    owner = {index: number for number, search in enumerate(searches) for index in search.outputs}

    def capture(index):
        return watches[index].capture.format(trial=f"trial_{owner[index]}")

    def simulate():
        return ([f"alterparam {search.parameter} = $&trial_{number}" for number, search in enumerate(searches)]
                + ["reset", f"tran {step_ps}p $&stop"])

    # the reference delay of each output, from its capturing edge to its expected level
    lines += [f"let trial_{number} = high_{number} + {REFERENCE_NS}e-9" for number in range(len(searches))]
    lines += simulate()
    for index, watch in enumerate(watches):
        level, word = ("high_level", "RISE") if watch.expected else ("low_level", "FALL")
        lines += [f"meas tran crossing_{index} WHEN v({watch.node})=$&{level} {word}=1 TD={watch.edge_start:.6g}e-9",
                  f"let delay_{index} = crossing_{index} - ({capture(index)})"]
    lines.append("destroy all")
    for index, watch in enumerate(watches):
        lines += [f"if delay_{index} le 0", f'  echo "error: {watch.node} takes no expected level in the reference probe"',
                  "  quit 1", "end"]

    probe = [f"let decision_{index} = -1" for index in range(len(watches))] + simulate()
    for index, watch in enumerate(watches):
        probe += [f"let deadline_{index} = {capture(index)} + {1 + PUSH_OUT:g} * delay_{index}",
                  f"meas tran at_{index} FIND v({watch.node}) AT=$&deadline_{index}",
                  f"meas tran after_{index} {_extreme(watch.expected)} v({watch.node}) FROM=$&deadline_{index} TO=$&stop",
                  f"let decision_{index} = {condition(watch.expected, f'at_{index}', f'after_{index}')}"]
    probe.append("destroy all")
    for index, watch in enumerate(watches):
        probe += [f"if decision_{index} lt 0", f'  echo "error: a probe of {watch.node} was not decided"', "  quit 1",
                  "end"]
    for number, search in enumerate(searches):
        probe.append(f"let pass_{number} = " + " and ".join(f"decision_{index}" for index in search.outputs))

    for end, outcome, text in (("high", 0, "fails"), ("low", 1, "passes")):
        lines += [f"let trial_{number} = {end}_{number}" for number in range(len(searches))] + probe
        for number, search in enumerate(searches):
            nodes = ", ".join(watches[index].node for index in search.outputs)
            lines += [f"if pass_{number} eq {outcome}",
                      f'  echo "error: not bracketed, the {end} end of {nodes} {text}"', "  quit 1", "end"]
    lines.append(f"repeat {STEPS}")
    lines += [f"  let trial_{number} = (low_{number} + high_{number}) / 2" for number in range(len(searches))]
    lines += ["  " + line for line in probe]
    for number in range(len(searches)):
        lines += [f"  if pass_{number} eq 1", f"    let high_{number} = trial_{number}", "  else",
                  f"    let low_{number} = trial_{number}", "  end"]
    lines.append("end")
    for number in range(len(searches)):
        lines += [f"let step_{number} = high_{number} - low_{number}", f'echo "constraint_{number} = $&high_{number}"',
                  f'echo "step_{number} = $&step_{number}"']
    return lines + ["quit 0", ".endc"]


def search_measures(count):
    return tuple(f"{name}_{number}" for number in range(count) for name in ("constraint", "step"))


# CONSTRAINT DECKS
def data_run(spec, order, kind, slews, data_index, clock_index, brackets, corner, netlist):
    """Every bit's data edge set apart from the rising clock by its own offset, after a pulse that stores the
    level opposite to the one that Q must take. A hold run first moves the data to that level while CLK is low."""
    data_slew, clock_slew = slews[data_index], slews[clock_index]
    data, clock = ramp_ns(data_slew), ramp_ns(clock_slew)
    load = spec.loads[TYPICAL_POINT[1]]
    expected = expected_level(kind)
    settle = window_ns(max(data_slew, clock_slew), load, spec.settle_ns_per_pf)

    # the data moves between these offsets from the edge, the reference probe's included
    least = min(low for low, _ in brackets)
    most = max(high for _, high in brackets) + REFERENCE_NS
    if kind.first == "data":
        earliest, latest = -most - data / 2, -least + data / 2
    else:
        earliest, latest = least - data / 2, most + data / 2
    clock_points, low = _condition_clock()
    prepare = low + PREPARE_NS
    edge = prepare + CLOCK_RAMP_NS + PREPARE_NS + max(clock / 2, -earliest)
    if kind.first == "clock":
        edge = max(edge, prepare + CLOCK_RAMP_NS + DATA_LEAD_NS)
    stop = edge + max(clock / 2, latest) + settle
    clock_points += [(edge - clock / 2, 0), (edge + clock / 2, 1)]

    lines = _head(spec, order, load)
    lines.append(f"VCLK {spec.clock.lower()} 0 {_pwl(clock_points)}")
    before = int(not expected) if kind.first == "data" else int(expected)
    after = 1 - before
    sign = "-" if kind.first == "data" else "+"
    for index, (pin, _) in enumerate(spec.bits):
        parameter = f"offset_{index}"
        lines.append(f".param {parameter} = {brackets[index][1]:.6g}e-9")
        middle = f"{edge:.6g}e-9 {sign} {parameter}"
        points = [f"0 {_level(int(not expected))}"]
        if kind.first == "clock":
            points += [f"{prepare:.6g}n {_level(int(not expected))}", f"{prepare + CLOCK_RAMP_NS:.6g}n {_level(before)}"]
        points += [f"{{{middle} - {data / 2:.6g}e-9}} {_level(before)}", f"{{{middle} + {data / 2:.6g}e-9}} {_level(after)}"]
        lines.append(f"V{pin} {pin.lower()} 0 PWL({' '.join(points)})")
    lines += _levels()

    searches = [Search(f"offset_{index}", brackets[index], (index,)) for index in range(len(spec.bits))]
    watches = [Watch(output.lower(), expected, edge - clock / 2, f"{edge:.6g}e-9") for _, output in spec.bits]
    lines += search_control(searches, watches, stop)
    name = f"{corner.name}/{spec.name}/{kind.name}/{spec.clock}/d{data_index}_c{clock_index}"
    return Run(name, "\n".join(lines), (netlist,), search_measures(len(searches)), corner)


def _level(level):
    return "{vdd}" if level else "0"


def _levels():
    return [f".csparam low_level = {{{LOW_LEVEL}*vdd}}", f".csparam high_level = {{{HIGH_LEVEL}*vdd}}"]


def stored_levels(spec, variant):
    """The level that each bit stores in a pulse run: the bits alternate, and variant 1 swaps them all."""
    return tuple(1 - (index + variant) % 2 for index in range(len(spec.bits)))


def pulse_run(spec, order, pulse, variant, slews, clock_index, bracket, corner, netlist):
    """A high pulse of CLK that must pass the master's level to Q, or a low pulse that must let the master
    take new data before CLK rises again. A pulse shorter than its edges is a triangle with the same slopes,
    so that its width stays the time between its 50 % points. Every bit must pass."""
    clock_slew = slews[clock_index]
    clock = ramp_ns(clock_slew)
    load = spec.loads[TYPICAL_POINT[1]]
    settle = window_ns(clock_slew, load, spec.settle_ns_per_pf)
    levels = stored_levels(spec, variant)
    reach = bracket[1] + REFERENCE_NS + clock

    lines = _head(spec, order, load) + [f".param offset = {bracket[1]:.6g}e-9",
                                         f".param knee = {{min({clock:.6g}e-9, offset) / 2}}"]
    peak = f"{{vdd*(0.5 + knee/{clock:.6g}e-9)}}"
    trough = f"{{vdd*(0.5 - knee/{clock:.6g}e-9)}}"
    if pulse == "high":
        # the conditioning pulse stores the old level, and the data moves to the new one while CLK is low
        points, low = _condition_clock()
        prepare = low + PREPARE_NS
        edge = prepare + CLOCK_RAMP_NS + DATA_LEAD_NS
        wave = " ".join([f"{time:.6g}n {_level(level)}" if time else f"0 {_level(level)}" for time, level in points]
                        + [f"{edge - clock / 2:.6g}n 0", f"{{{edge:.6g}e-9 + knee}} {peak}",
                           f"{{{edge:.6g}e-9 + offset - knee + 1e-13}} {peak}",
                           f"{{{edge:.6g}e-9 + offset + {clock / 2:.6g}e-9}} 0"])
        capture, start = f"{edge:.6g}e-9", edge - clock / 2
    else:
        # CLK rises to store the old level and stays high while the data moves
        rise = START_NS + CLOCK_RAMP_NS
        prepare = rise + CONDITION_NS
        edge = prepare + CLOCK_RAMP_NS + PREPARE_NS + clock / 2
        wave = " ".join([f"0 0 {START_NS}n 0 {rise:.6g}n {{vdd}} {edge - clock / 2:.6g}n {{vdd}}",
                         f"{{{edge:.6g}e-9 + knee}} {trough}", f"{{{edge:.6g}e-9 + offset - knee + 1e-13}} {trough}",
                         f"{{{edge:.6g}e-9 + offset + {clock / 2:.6g}e-9}} {{vdd}}"])
        capture, start = f"{edge:.6g}e-9 + {{trial}}", edge - clock / 2
    stop = edge + reach + settle

    lines.append(f"VCLK {spec.clock.lower()} 0 PWL({wave})")
    for (pin, _), level in zip(spec.bits, levels):
        lines.append(f"V{pin} {pin.lower()} 0 {_pwl([(0, 1 - level), (prepare, 1 - level), (prepare + CLOCK_RAMP_NS, level)])}")
    lines += _levels()
    search = Search("offset", bracket, tuple(range(len(spec.bits))))
    watches = [Watch(output.lower(), bool(level), start, capture) for (_, output), level in zip(spec.bits, levels)]
    lines += search_control([search], watches, stop)
    tag = "store" + "".join(str(level) for level in levels)
    name = f"{corner.name}/{spec.name}/pulse_{pulse}/{spec.clock}/{tag}/c{clock_index}"
    return Run(name, "\n".join(lines), (netlist,), search_measures(1), corner)


# PLAN
def _constraint(results, run, number):
    if run.name not in results:
        raise CharacteriseError(f"run {run.name}: no result")
    if f"constraint_{number}" not in results[run.name]:
        raise CharacteriseError(f"run {run.name}: no constraint_{number}")
    return results[run.name][f"constraint_{number}"] * 1e9


def _data_runs(spec, order, kind, grid, corner, netlist, results, points):
    """The runs of one constraint kind at the grid points given, each bit bracketed from its own result at
    the middle point (from the fixed bracket when results is None)."""
    first = [FIRST_BRACKET_NS["data"]] * len(spec.bits)
    middle = data_run(spec, order, kind, grid, MIDDLE, MIDDLE, first, corner, netlist)
    runs = []
    for data_index, clock_index in points:
        if (data_index, clock_index) == (MIDDLE, MIDDLE):
            brackets = first
        else:
            brackets = [bracket_around(_constraint(results, middle, number), grid, data_index, clock_index)
                        for number in range(len(spec.bits))]
        runs.append(data_run(spec, order, kind, grid, data_index, clock_index, brackets, corner, netlist))
    return runs


def _pulse_runs(spec, order, pulse, variant, grid, corner, netlist, results, indices):
    first = FIRST_BRACKET_NS["pulse"]
    middle = pulse_run(spec, order, pulse, variant, grid, MIDDLE, first, corner, netlist)
    runs = []
    for clock_index in indices:
        bracket = first if clock_index == MIDDLE else bracket_around(_constraint(results, middle, 0), grid, MIDDLE,
                                                                clock_index, floor=0.0)
        runs.append(pulse_run(spec, order, pulse, variant, grid, clock_index, bracket, corner, netlist))
    return runs


def plan(spec, corner, netlist, slews):
    """The first runs of a flop at a corner: leakage, clock to Q, and each constraint at its middle grid point."""
    order = _check_ports(spec, netlist)
    grid = constraint_slews(slews)
    runs = [leakage_run(spec, order, state, corner, netlist) for state in leakage_states(spec)]
    runs += [clock_run(spec, order, slew_index, load_index, corner, netlist, slews)
             for slew_index, load_index in itertools.product(range(len(slews)), range(len(spec.loads)))]
    for kind in KINDS:
        runs += _data_runs(spec, order, kind, grid, corner, netlist, None, [(MIDDLE, MIDDLE)])
    for pulse, variant in itertools.product(PULSES, (0, 1)):
        runs += _pulse_runs(spec, order, pulse, variant, grid, corner, netlist, None, [MIDDLE])
    return runs


def _others():
    return [point for point in itertools.product(range(len(GRID)), repeat=2) if point != (MIDDLE, MIDDLE)]


def neighbours(spec, corner, netlist, slews, results):
    """The constraint runs at the other grid points, each bracketed from the middle point's result."""
    order = _check_ports(spec, netlist)
    grid = constraint_slews(slews)
    runs = []
    for kind in KINDS:
        runs += _data_runs(spec, order, kind, grid, corner, netlist, results, _others())
    for pulse, variant in itertools.product(PULSES, (0, 1)):
        runs += _pulse_runs(spec, order, pulse, variant, grid, corner, netlist, results,
                            [index for index in range(len(GRID)) if index != MIDDLE])
    return runs


# TABLES
def collect(spec, corner, netlist, slews, results, cell_area):
    """Turns the values of a flop's runs into its Liberty data."""
    order = _check_ports(spec, netlist)
    vdd = corner.vdd
    if TYPICAL_POINT[0] >= len(slews) or TYPICAL_POINT[1] >= len(spec.loads):
        raise CharacteriseError(f"cell {spec.name}: the grid has no entry {TYPICAL_POINT} for the pin capacitance")

    leakage = {}
    for state in leakage_states(spec):
        run = leakage_run(spec, order, state, corner, netlist)
        leakage[state_key(spec, state)] = _held_leakage(spec, run, _result(results, run), state, vdd)
    mean_leak = sum(leakage.values()) / len(leakage) * 1e-12

    data = CellData(spec.name, spec.kind, cell_area, dict(spec.outputs), _inputs(spec), leakage,
                    max_capacitance=spec.loads[-1], clock=spec.clock)
    data.registers = [(f"IQ{index}", f"IQN{index}", spec.clock, pin) for index, (pin, _) in enumerate(spec.bits)]

    figures = {}
    for slew_index, load_index in itertools.product(range(len(slews)), range(len(spec.loads))):
        run = clock_run(spec, order, slew_index, load_index, corner, netlist, slews)
        window = window_ns(slews[slew_index], spec.loads[load_index], spec.settle_ns_per_pf)
        figures[slew_index, load_index] = _clock_figures(spec, run, _result(results, run), vdd,
                                                         spec.loads[load_index], window, window_ns(slews[slew_index], 0.0),
                                                         mean_leak)
    for index, (_, output) in enumerate(spec.bits):
        tables = {}
        for kind in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"):
            rows = [[figures[slew_index, load_index]["bits"][index][kind] for load_index in range(len(spec.loads))]
                    for slew_index in range(len(slews))]
            tables[kind] = Table(tuple(slews), spec.loads, rows)
        data.arcs.append(ArcData(spec.clock, output, "non_unate", tables, {}, "rising_edge"))

    typical = figures[TYPICAL_POINT]
    data.capacitance[spec.clock] = (typical["clock_charge"]["rise"] / vdd, -typical["clock_charge"]["fall"] / vdd)
    for index, (pin, _) in enumerate(spec.bits):
        charge = typical["bits"][index]["data_charge"]
        data.capacitance[pin] = (charge["rise"] / vdd, -charge["fall"] / vdd)

    # the energy of an input pin does not depend on the load, so it comes from the typical load's runs
    load_index = TYPICAL_POINT[1]
    data.pin_energy[spec.clock] = {
        f"{edge}_power": Curve(tuple(slews), [figures[slew_index, load_index]["clock_energy"][edge]
                                              for slew_index in range(len(slews))]) for edge in ("rise", "fall")}
    for index, (pin, _) in enumerate(spec.bits):
        data.pin_energy[pin] = {
            f"{edge}_power": Curve(tuple(slews), [figures[slew_index, load_index]["bits"][index]["data_energy"][edge]
                                                  for slew_index in range(len(slews))]) for edge in ("rise", "fall")}

    data.constraints, data.pulse_widths = constraints(spec, corner, netlist, slews, results)
    return data


def _clock_figures(spec, run, values, vdd, load, window, data_window, mean_leak):
    """Delays and slews in ns, energies in pJ and pin charges in pC of one clock-to-Q run. A bit's internal
    energy on an edge that moves its Q is its share of the supply's energy beyond that of the edge that moves
    no Q, less its load's C VDD^2 on a rising Q."""
    bits = []
    for index, (pin, output) in enumerate(spec.bits):
        for key, target in ((f"held_{index}", 0.0), (f"end_rise_{index}", vdd), (f"end_fall_{index}", 0.0),
                            (f"end_idle_{index}", 0.0)):
            if abs(values[key] - target) > SETTLED * vdd:
                raise CharacteriseError(f"run {run.name}: {output} stands at {values[key]:.3g} V at {key}, not at "
                                        f"the {target:g} V that the run stores")
        for key in (f"delay_rise_{index}", f"slew_rise_{index}", f"delay_fall_{index}", f"slew_fall_{index}"):
            if not values[key] > 0:
                raise CharacteriseError(f"run {run.name}: {key} is {values[key]}, not a positive time")
        idle = -values["qdd_idle_rise"] * vdd
        share = len(spec.bits)
        bits.append({
            "cell_rise": values[f"delay_rise_{index}"] * 1e9, "rise_transition": values[f"slew_rise_{index}"] * 1e9,
            "cell_fall": values[f"delay_fall_{index}"] * 1e9, "fall_transition": values[f"slew_fall_{index}"] * 1e9,
            "rise_power": ((-values["qdd_toggle_rise"] * vdd - idle) / share - load * 1e-12 * vdd * vdd) * 1e12,
            "fall_power": (-values["qdd_toggle_fall"] * vdd - idle) / share * 1e12,
            "data_energy": {edge: (-values[f"qdd_data_{edge}_{index}"] * vdd - mean_leak * data_window * 1e-9) * 1e12
                            for edge in ("rise", "fall")},
            "data_charge": {edge: -values[f"qin_data_{edge}_{index}"] * 1e12 for edge in ("rise", "fall")},
        })
    return {"bits": bits,
            "clock_energy": {edge: (-values[f"qdd_idle_{edge}"] * vdd - mean_leak * window * 1e-9) * 1e12
                             for edge in ("rise", "fall")},
            "clock_charge": {edge: -values[f"qin_idle_{edge}"] * 1e12 for edge in ("rise", "fall")}}


def _held_leakage(spec, run, values, state, vdd):
    """Leakage in pW, once each output stands at the level that the state stores."""
    for index, ((_, output), (_, stored)) in enumerate(zip(spec.bits, state[1])):
        level = values[f"level_{index}"]
        if abs(level - stored * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"run {run.name}: output {output} stands at {level:.3g} V, not at the "
                                    f"{stored * vdd:g} V that the state stores")
    return -sum(value for name, value in values.items() if not name.startswith("level_")) * vdd * 1e12


def constraints(spec, corner, netlist, slews, results):
    """Each bit's setup and hold tables, and the least high and low CLK pulse widths in ns, the greatest over
    the clock slews of the grid and both stored levels (every bit passes in each run)."""
    order = _check_ports(spec, netlist)
    grid = constraint_slews(slews)
    points = list(itertools.product(range(len(GRID)), repeat=2))
    by_kind = {kind.name: {(run_index[0], run_index[1]): run for run_index, run in
                           zip(points, _data_runs(spec, order, kind, grid, corner, netlist, results, points))}
               for kind in KINDS}
    tables = []
    for index, (pin, _) in enumerate(spec.bits):
        for kind in KINDS:
            rows = [[_constraint(results, by_kind[kind.name][data_index, clock_index], index)
                     for clock_index in range(len(GRID))] for data_index in range(len(GRID))]
            tables.append(ConstraintData(pin, kind.timing_type, kind.table, grid, rows))

    widths = {}
    for pulse in PULSES:
        found = {}
        for variant in (0, 1):
            for run in _pulse_runs(spec, order, pulse, variant, grid, corner, netlist, results, range(len(GRID))):
                found[run.name] = _constraint(results, run, 0)
        widths[pulse] = greatest(found)
    return tables, widths
