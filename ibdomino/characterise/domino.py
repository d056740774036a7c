"""Decks and tables of footed domino cells: clock and data arcs, pin capacitance, energy and held-state leakage."""

import itertools

from ibdomino.characterise.cells import (SETTLED, SLEW_HIGH, SLEW_LOW, START_NS, SUPPLIES, TAIL_NS, TYPICAL_POINT, ArcData,
                                         CellData, _edges, _instance, _key, _result, _state_tag, arc_run, fill, ports,
                                         ramp_ns, signal_inputs, window_ns)
from ibdomino.characterise.logic import Arc, Function, arcs
from ibdomino.characterise.runner import CharacteriseError, Run

CLOCK_RAMP_NS = 0.1                  # clock edge of the data and leakage runs
CLOCK_SETTLE_NS = 0.5                # clock steady before a data pin moves

# The stack node under a data input that is on settles over microseconds once the clock has risen,
# so held-state leakage is averaged over the last microsecond of a 20 us clock phase.
HELD_NS = 20000.0
HELD_STEP_NS = 2.0
HELD_AVERAGE_NS = 1000.0


# LEGAL STATES
def legal_function(spec, inputs):
    """The cell's legal-state expression as a Function over its data inputs, or None if every state is legal."""
    if not spec.legal:
        return None
    function = Function(spec.legal)
    data = [name for name in inputs if name != spec.clock]
    unknown = sorted(set(function.inputs) - set(data))
    if unknown:
        raise CharacteriseError(f"cell {spec.name}: the legal expression '{spec.legal}' names "
                                f"{', '.join(unknown)}, not a data input")
    return function


def legal_states(spec, inputs):
    """Every legal state of the inputs, each a tuple of (pin, level) in the order of the inputs."""
    legal = legal_function(spec, inputs)
    found = [tuple(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    found = [state for state in found if legal is None or legal(dict(state))]
    if not found:
        raise CharacteriseError(f"cell {spec.name}: the legal expression '{spec.legal}' admits no state of "
                                f"{', '.join(inputs)}")
    return found


# ARCS
def domino_arcs(spec, inputs):
    """The clock arc of each output, with every legal data state that evaluates, and its data arcs."""
    data = [name for name in inputs if name != spec.clock]
    legal = legal_function(spec, inputs)
    found = []
    for output, text in spec.outputs.items():
        function = Function(text)
        unknown = set(function.inputs) - set(data)
        if unknown:
            raise CharacteriseError(f"cell {spec.name}: output {output} evaluates '{text}', which names "
                                    f"{', '.join(sorted(unknown))}, not a data input")
        evaluating = [state for state in legal_states(spec, data) if function(dict(state))]
        if not evaluating:
            raise CharacteriseError(f"cell {spec.name}: output {output} never evaluates")
        found.append(Arc(spec.clock, output, "positive_unate", tuple(evaluating)))
        for arc in arcs(data, {output: text}, legal):
            if arc.sense != "positive_unate":
                raise CharacteriseError(f"cell {spec.name}: {arc.pin} to {output} is {arc.sense}, and a domino "
                                        "stage evaluates only a positive function")
            found.append(arc)
    return found


def plan(spec, corner, netlist, slews):
    """Every run that a domino cell needs at a corner."""
    order = ports(netlist, spec.name)
    missing = [name for name in (*SUPPLIES, spec.clock, *spec.outputs) if name not in order]
    if missing:
        raise CharacteriseError(f"cell {spec.name}: {netlist} has no port {', '.join(missing)}")
    inputs = signal_inputs(spec, order)
    runs = [leakage_run(spec, order, inputs, dict(state), corner, netlist) for state in legal_states(spec, inputs)]
    for arc in domino_arcs(spec, inputs):
        make = clock_run if arc.pin == spec.clock else data_run
        for state in arc.side_states:
            for slew_index, load_index in itertools.product(range(len(slews)), range(len(spec.loads))):
                runs.append(make(spec, order, arc, state, slew_index, load_index, corner, netlist, slews))
    return runs


# DECKS
def clock_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews):
    """Evaluation on the rising clock and precharge on the falling clock, with the data held from the
    precharged operating point."""
    run = arc_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews)
    held = f".meas tran held FIND v({arc.output.lower()}) AT={START_NS}n"
    return Run(run.name, f"{run.body}\n{held}", run.netlists, (*run.measures, "held"), corner)


def data_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews):
    """The pin rises once the clock is high and settled, and falls again once the clock has fallen."""
    slew, load = slews[slew_index], spec.loads[load_index]
    ramp, window = ramp_ns(slew), window_ns(slew, load, spec.settle_ns_per_pf)
    rise = START_NS + CLOCK_RAMP_NS + CLOCK_SETTLE_NS
    precharge = rise + window
    fall = precharge + CLOCK_RAMP_NS + CLOCK_SETTLE_NS
    stop = fall + window
    pin, out, clock = arc.pin.lower(), arc.output.lower(), spec.clock.lower()

    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VCLK {clock} 0 PWL(0 0 {START_NS}n 0 {START_NS + CLOCK_RAMP_NS:.6g}n {{vdd}} {precharge:.6g}n {{vdd}} "
             f"{precharge + CLOCK_RAMP_NS:.6g}n 0)",
             f"VIN {pin} 0 PWL(0 0 {rise:.6g}n 0 {rise + ramp:.6g}n {{vdd}} {fall:.6g}n {{vdd}} {fall + ramp:.6g}n 0)"]
    for name, value in state:
        lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if value else 0}")
    lines += [f"CLOAD {out} 0 {load}p", _instance(order) + spec.name, f".tran 1p {stop + TAIL_NS:.6g}n"]

    low, high = "VAL={%g*vdd}" % SLEW_LOW, "VAL={%g*vdd}" % SLEW_HIGH
    lines += [f".meas tran held FIND v({out}) AT={rise:.6g}n",
              f".meas tran delay_a TRIG v({pin}) VAL={{vdd/2}} RISE=1 TARG v({out}) VAL={{vdd/2}} RISE=1",
              f".meas tran slew_a TRIG v({out}) {low} RISE=1 TARG v({out}) {high} RISE=1",
              f".meas tran qdd_a INTEG i(VDD) FROM={rise:.6g}n TO={precharge:.6g}n",
              f".meas tran qin_a INTEG i(VIN) FROM={rise:.6g}n TO={precharge:.6g}n",
              f".meas tran end_a FIND v({out}) AT={precharge:.6g}n",
              f".meas tran qin_b INTEG i(VIN) FROM={fall:.6g}n TO={stop:.6g}n",
              f".meas tran end_b FIND v({out}) AT={stop:.6g}n"]
    name = f"{corner.name}/{spec.name}/{arc.pin}_{arc.output}/{_state_tag(state)}/s{slew_index}_l{load_index}"
    measures = ("held", "delay_a", "slew_a", "qdd_a", "qin_a", "end_a", "qin_b", "end_b")
    return Run(name, "\n".join(lines), (netlist,), measures, corner)


def leakage_run(spec, order, inputs, state, corner, netlist):
    """Currents late in a long clock phase. A high clock rises from the precharged operating point, because
    with the clock high the dynamic node has two DC solutions."""
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for name in inputs:
        if name == spec.clock and state[name]:
            lines.append(f"V{name} {name.lower()} 0 PWL(0 0 {START_NS}n 0 {START_NS + CLOCK_RAMP_NS:.6g}n {{vdd}})")
        else:
            lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if state[name] else 0}")
    start = HELD_NS - HELD_AVERAGE_NS
    lines += [_instance(order) + spec.name, f".tran {HELD_STEP_NS:g}n {HELD_NS:g}n",
              f".meas tran idd AVG i(VDD) FROM={start:g}n TO={HELD_NS:g}n"]
    # an input held high feeds gate leakage, which counts as the cell's
    high = [name for name in inputs if state[name]]
    lines += [f".meas tran i{name.lower()} AVG i(V{name}) FROM={start:g}n TO={HELD_NS:g}n" for name in high]
    lines += [f".meas tran level_{output.lower()} FIND v({output.lower()}) AT={start:g}n" for output in spec.outputs]
    name = f"{corner.name}/{spec.name}/leakage/{_state_tag(tuple(state.items()))}"
    measures = ("idd", *(f"i{name.lower()}" for name in high), *(f"level_{output.lower()}" for output in spec.outputs))
    return Run(name, "\n".join(lines), (netlist,), measures, corner)


# TABLES
def collect(spec, corner, netlist, slews, results, cell_area):
    """Turns the values of a domino cell's runs into its Liberty data."""
    order = ports(netlist, spec.name)
    inputs = signal_inputs(spec, order)
    vdd = corner.vdd
    if TYPICAL_POINT[0] >= len(slews) or TYPICAL_POINT[1] >= len(spec.loads):
        raise CharacteriseError(f"cell {spec.name}: the grid has no entry {TYPICAL_POINT} for the pin capacitance")

    leakage = {}
    for state in map(dict, legal_states(spec, inputs)):
        run = leakage_run(spec, order, inputs, state, corner, netlist)
        leakage[_key(state)] = _held_leakage(spec, run, _result(results, run), state, vdd)
    functions = {output: f"({text}) & {spec.clock}" for output, text in spec.outputs.items()}
    data = CellData(spec.name, spec.kind, cell_area, functions, inputs, leakage, max_capacitance=spec.loads[-1])

    for arc in domino_arcs(spec, inputs):
        if arc.pin == spec.clock:
            def measure(state, slew_index, load_index, arc=arc):
                run = clock_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews)
                values = _result(results, run)
                _precharged(run, values, arc.output, arc.pin, vdd)
                load = spec.loads[load_index]
                window = window_ns(slews[slew_index], load, spec.settle_ns_per_pf)
                return _edges(run, values, arc, vdd, load, window, leakage, dict(state))
        else:
            def measure(state, slew_index, load_index, arc=arc):
                run = data_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews)
                load = spec.loads[load_index]
                window = window_ns(slews[slew_index], load, spec.settle_ns_per_pf)
                return _evaluation(run, _result(results, run), arc, spec.clock, vdd, load, window, leakage,
                                   dict(state))

        tables, picked, typical = fill(arc, slews, spec.loads, measure)
        kind = "combinational" if arc.pin == spec.clock else "combinational_rise"
        data.arcs.append(ArcData(arc.pin, arc.output, arc.sense, tables, picked, kind))
        if arc.pin == spec.clock:
            found = (typical["rise"]["pin_charge"] / vdd, -typical["fall"]["pin_charge"] / vdd)
        else:
            found = (typical["rise"]["pin_charge"] / vdd, -typical["rise"]["fall_charge"] / vdd)
        # a pin that evaluates several outputs takes the greatest charge of each edge over them
        known = data.capacitance.get(arc.pin, found)
        data.capacitance[arc.pin] = tuple(max(old, new) for old, new in zip(known, found))
    return data


def _precharged(run, values, output, pin, vdd):
    if abs(values["held"]) > SETTLED * vdd:
        raise CharacteriseError(f"run {run.name}: output {output} stands at {values['held']:.3g} V before {pin} "
                                "rises, so the cell was not precharged")


def _evaluation(run, values, arc, clock, vdd, load, window, leakage, side):
    """Delay, slew and internal energy of the evaluation through a data pin, and the pin's charge in pC on its
    rise and on its later fall. The energy is that of the rising output alone, because the output falls
    only through the clock."""
    _precharged(run, values, arc.output, arc.pin, vdd)
    if abs(values["end_a"] - vdd) > SETTLED * vdd:
        raise CharacteriseError(f"run {run.name}: output {arc.output} ends at {values['end_a']:.3g} V, "
                                f"not settled within the window")
    if abs(values["end_b"]) > SETTLED * vdd:
        raise CharacteriseError(f"run {run.name}: output {arc.output} ends at {values['end_b']:.3g} V after "
                                f"{clock} falls, so the cell did not precharge again")
    for key in ("delay_a", "slew_a"):
        if not values[key] > 0:
            raise CharacteriseError(f"run {run.name}: {key} is {values[key]}, not a positive time")

    low = {**side, clock: 1, arc.pin: 0}
    high = {**side, clock: 1, arc.pin: 1}
    mean_leak = (leakage[_key(low)] + leakage[_key(high)]) / 2 * 1e-12
    energy = -values["qdd_a"] * vdd - mean_leak * window * 1e-9 - load * 1e-12 * vdd * vdd
    return {"rise": {"delay": values["delay_a"] * 1e9, "slew": values["slew_a"] * 1e9, "energy": energy * 1e12,
                     "pin_charge": -values["qin_a"] * 1e12, "fall_charge": -values["qin_b"] * 1e12}}


def _held_leakage(spec, run, values, state, vdd):
    """Leakage in pW, once the output stands where the state leaves it."""
    evaluated = bool(state[spec.clock])
    for output, text in spec.outputs.items():
        level = values[f"level_{output.lower()}"]
        expected = vdd if evaluated and Function(text)(state) else 0.0
        if abs(level - expected) > SETTLED * vdd:
            raise CharacteriseError(f"run {run.name}: output {output} stands at {level:.3g} V, not at the "
                                    f"{expected:g} V that the state holds")
    return -sum(value for name, value in values.items() if not name.startswith("level_")) * vdd * 1e12
