"""Decks and tables of each cell: combinational arcs on 5 x 5 grids, pin capacitance, energy and leakage."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ibdomino.characterise.logic import Function, arcs, slowest
from ibdomino.characterise.runner import ROOT, CharacteriseError, Run

DEFAULT_TABLE = ROOT / "lib" / "cells.toml"
SUPPLIES = ("VDD", "VSS")
KINDS = ("combinational", "domino", "flop", "latch", "tap", "fill")
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.1                       # first input edge
SETTLE_NS = 0.5                      # window after a ramp, plus a cell's settle time per pF of load
SETTLE_NS_PER_PF = 10.0
SETTLED = 0.02                       # output within 2 % of its rail when the window closes
TAIL_NS = 0.01                       # ngspice cannot FIND at the very last time point


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    outputs: dict                    # a domino cell's give the function that it evaluates while its clock is high
    loads: tuple = ()
    clock: str = ""                  # a latch's enable pin
    settle_ns_per_pf: float = SETTLE_NS_PER_PF
    bits: tuple = ()                 # a flop's (data pin, output pin) of each bit in order, a latch's one pair
    legal: str = ""                  # a domino cell's legal input states, empty when every state is legal


@dataclass(frozen=True)
class LibrarySpec:
    slews: tuple
    max_transition: float
    cells: dict


def _grid(values, limit, label):
    if not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) for v in values):
        raise CharacteriseError(f"{label}: needs a list of at least two numbers")
    values = tuple(float(v) for v in values)
    if any(v <= 0 for v in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{label}: values must be positive and rising, got {list(values)}")
    if values[-1] > limit:
        raise CharacteriseError(f"{label}: {values[-1]} lies past the limit {limit}")
    if values[-1] < limit:
        raise CharacteriseError(f"{label}: ends at {values[-1]}, short of the limit {limit}")
    return values


def load_table(path=DEFAULT_TABLE):
    """The characterisation table: the slew grid and its limit, and each cell's kind, functions and load grid."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read: {error}") from error
    unknown = set(data) - {"slew_ns", "max_transition_ns", "cell"}
    if unknown:
        raise CharacteriseError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    try:
        slews = _grid(data["slew_ns"], data["max_transition_ns"], f"{path}: slew_ns")
    except KeyError as error:
        raise CharacteriseError(f"{path}: missing {error}") from None

    cells = {}
    for entry in data.get("cell", []):
        label = f"{path}: cell {entry.get('name')}"
        unknown = set(entry) - {"name", "kind", "outputs", "clock", "bits", "legal", "enable", "data", "output",
                                "load_pf", "max_capacitance_pf", "settle_ns_per_pf"}
        if unknown:
            raise CharacteriseError(f"{label}: unknown key(s) {', '.join(sorted(unknown))}")
        kind = entry.get("kind", "combinational")
        if kind not in KINDS:
            raise CharacteriseError(f"{label}: kind {kind} is none of {', '.join(KINDS)}")
        if entry.get("name") in cells:
            raise CharacteriseError(f"{label}: listed twice")
        if kind in ("tap", "fill"):
            if set(entry) - {"name", "kind"}:
                raise CharacteriseError(f"{label}: a {kind} cell has no outputs or loads")
            cells[entry["name"]] = CellSpec(entry["name"], kind, {})
            continue

        latch_keys = sorted({"enable", "data", "output"} & set(entry))
        if latch_keys and kind != "latch":
            raise CharacteriseError(f"{label}: only a latch has {', '.join(latch_keys)}")
        if kind == "latch" and "clock" in entry:
            raise CharacteriseError(f"{label}: a latch names its enable pin, not a clock")
        clock = entry.get("enable", "") if kind == "latch" else entry.get("clock", "")
        if kind == "latch" and (not isinstance(clock, str) or not clock):
            raise CharacteriseError(f"{label}: a latch needs the name of its enable pin")
        if kind in ("domino", "flop") and (not isinstance(clock, str) or not clock):
            raise CharacteriseError(f"{label}: a {kind} cell needs the name of its clock pin")
        if kind == "combinational" and "clock" in entry:
            raise CharacteriseError(f"{label}: only a domino cell or a flop has a clock")
        if "bits" in entry and kind != "flop":
            raise CharacteriseError(f"{label}: only a flop has bits")
        if "legal" in entry and kind != "domino":
            raise CharacteriseError(f"{label}: only a domino cell has a legal expression")
        bits = ()
        if kind == "latch":
            if "outputs" in entry:
                raise CharacteriseError(f"{label}: a latch's output follows from its data and output pins")
            bits = _bits([{"d": entry.get("data"), "q": entry.get("output")}], clock, label, "latch")
            outputs = {bits[0][1]: "IQ"}
        elif kind == "flop":
            if "outputs" in entry:
                raise CharacteriseError(f"{label}: a flop's outputs follow from its bits")
            bits = _bits(entry.get("bits"), clock, label)
            outputs = {output: f"IQ{index}" for index, (_, output) in enumerate(bits)}
        else:
            if not entry.get("outputs"):
                raise CharacteriseError(f"{label}: a {kind} cell needs outputs")
            outputs = dict(entry["outputs"])
            functions = [Function(text) for text in outputs.values()]
            named = [function.text for function in functions if clock and clock in function.inputs]
            if named:
                raise CharacteriseError(f"{label}: the evaluation function '{named[0]}' names the clock {clock}")
        legal = _legal(entry, clock, outputs, label) if kind == "domino" else ""
        if "max_capacitance_pf" not in entry:
            raise CharacteriseError(f"{label}: missing max_capacitance_pf")
        loads = _grid(entry.get("load_pf"), entry["max_capacitance_pf"], f"{label}: load_pf")
        settle = entry.get("settle_ns_per_pf", SETTLE_NS_PER_PF)
        if isinstance(settle, bool) or not isinstance(settle, (int, float)) or settle <= 0:
            raise CharacteriseError(f"{label}: settle_ns_per_pf must be a positive number, got {settle!r}")
        cells[entry["name"]] = CellSpec(entry["name"], kind, outputs, loads, clock, float(settle), bits, legal)
    if not cells:
        raise CharacteriseError(f"{path}: no [[cell]]")
    return LibrarySpec(slews, float(data["max_transition_ns"]), cells)


def _legal(entry, clock, outputs, label):
    """A domino cell's legal-state expression, checked against its clock and outputs. A cell whose functions
    name both rails of a pair (A and A_N) must give one, because a state with both rails high is never data."""
    inputs = {name for text in outputs.values() for name in Function(text).inputs}
    pairs = sorted(name for name in inputs if f"{name}_N" in inputs)
    if "legal" not in entry:
        if pairs:
            raise CharacteriseError(f"{label}: the outputs name both rails of {', '.join(pairs)}, so the cell "
                                    "needs a legal expression")
        return ""
    text = entry["legal"]
    if not isinstance(text, str) or not text.strip():
        raise CharacteriseError(f"{label}: legal must be a logic expression, got {text!r}")
    function = Function(text)
    named = sorted(set(function.inputs) & ({clock} | set(outputs)))
    if named:
        raise CharacteriseError(f"{label}: the legal expression '{text}' names {', '.join(named)}, and it may "
                                "name data inputs only")
    if not any(function(dict(zip(function.inputs, bits)))
               for bits in itertools.product((0, 1), repeat=len(function.inputs))):
        raise CharacteriseError(f"{label}: the legal expression '{text}' admits no input state")
    return text


def _bits(entries, clock, label, kind="flop"):
    """The (data, output) pin pair of each bit of a flop, from a list of {d, q} tables."""
    if not isinstance(entries, list) or not entries:
        raise CharacteriseError(f"{label}: a flop needs bits, a list of {{d, q}} tables")
    bits = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"d", "q"} or not all(
                isinstance(value, str) and value for value in entry.values()):
            if kind == "latch":
                raise CharacteriseError(f"{label}: a latch needs the names of its data and output pins, got "
                                        f"data {entry.get('d')!r} and output {entry.get('q')!r}")
            raise CharacteriseError(f"{label}: each bit is a table of exactly d and q pin names, got {entry!r}")
        bits.append((entry["d"], entry["q"]))
    names = [name for bit in bits for name in bit] + [clock]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice and kind == "latch":
        raise CharacteriseError(f"{label}: pin {', '.join(twice)} is named twice among the enable, data and output")
    if twice:
        raise CharacteriseError(f"{label}: pin {', '.join(twice)} is named twice among the bits and the clock")
    return tuple(bits)


# NETLIST AND LEF
def ports(netlist, cell):
    """The port order of a cell's .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"cell {cell}: netlist {path} is missing")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", path.read_text())
    if not match:
        raise CharacteriseError(f"cell {cell}: {path} has no .subckt {cell}")
    return match[1].split()


def area(lef, cell):
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"cell {cell}: LEF {path} is missing")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"cell {cell}: {path} has no SIZE")
    return float(match[1]) * float(match[2])


# DECKS
def ramp_ns(slew):
    """Full-swing time of the straight ramp whose 20 to 80 % time is the given slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window_ns(slew, load, settle_ns_per_pf=SETTLE_NS_PER_PF):
    return round(ramp_ns(slew) + SETTLE_NS + settle_ns_per_pf * load, 4)


def _instance(order):
    return "XDUT " + " ".join(name.lower() for name in order) + " "


def arc_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews):
    """One transient: the pin ramps up, then down, with the side state held and the output loaded."""
    slew, load = slews[slew_index], spec.loads[load_index]
    ramp, window = ramp_ns(slew), window_ns(slew, load, spec.settle_ns_per_pf)
    first, second = START_NS, START_NS + window
    stop = second + window
    pin, out = arc.pin.lower(), arc.output.lower()
    falls_first = arc.sense == "negative_unate"
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VIN {pin} 0 PWL(0 0 {first}n 0 {first + ramp:.6g}n {{vdd}} {second}n {{vdd}} {second + ramp:.6g}n 0)"]
    for name, value in state:
        lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if value else 0}")
    lines += [f"CLOAD {out} 0 {load}p", _instance(order) + spec.name, f".tran 1p {stop + TAIL_NS:.6g}n"]
    half = "VAL={vdd/2}"
    for tag, in_edge, out_edge, start, end in (("a", "RISE", "FALL" if falls_first else "RISE", first, second),
                                               ("b", "FALL", "RISE" if falls_first else "FALL", second, stop)):
        low, high = "VAL={%g*vdd}" % SLEW_LOW, "VAL={%g*vdd}" % SLEW_HIGH
        edges = (low, high) if out_edge == "RISE" else (high, low)
        lines += [f".meas tran delay_{tag} TRIG v({pin}) {half} {in_edge}=1 TARG v({out}) {half} {out_edge}=1",
                  f".meas tran slew_{tag} TRIG v({out}) {edges[0]} {out_edge}=1 TARG v({out}) {edges[1]} {out_edge}=1",
                  f".meas tran qdd_{tag} INTEG i(VDD) FROM={start}n TO={end:.6g}n",
                  f".meas tran qin_{tag} INTEG i(VIN) FROM={start}n TO={end:.6g}n",
                  f".meas tran end_{tag} FIND v({out}) AT={end:.6g}n"]
    name = f"{corner.name}/{spec.name}/{arc.pin}_{arc.output}/{_state_tag(state)}/s{slew_index}_l{load_index}"
    measures = tuple(f"{kind}_{tag}" for tag in "ab" for kind in ("delay", "slew", "qdd", "qin", "end"))
    return Run(name, "\n".join(lines), (netlist,), measures, corner)


def leakage_run(spec, order, inputs, state, corner, netlist):
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for name in inputs:
        lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if state[name] else 0}")
    # the sweep of an unconnected source only gives the DC solution two points to measure between
    lines += ["VSWEEP sweep 0 0", "RSWEEP sweep 0 1k", _instance(order) + spec.name, ".dc VSWEEP 0 1 1",
              ".meas dc idd AVG i(VDD) FROM=0 TO=1"]
    # an input held high feeds gate leakage, which counts as the cell's
    high = [name for name in inputs if state[name]]
    lines += [f".meas dc i{name.lower()} AVG i(V{name}) FROM=0 TO=1" for name in high]
    name = f"{corner.name}/{spec.name}/leakage/{_state_tag(tuple(state.items()))}"
    return Run(name, "\n".join(lines), (netlist,), ("idd", *(f"i{name.lower()}" for name in high)), corner)


def _state_tag(state):
    return "_".join(f"{name}{int(value)}" for name, value in state) or "none"


def signal_inputs(spec, order):
    return [name for name in order if name not in SUPPLIES and name not in spec.outputs]


def plan(spec, corner, netlist, slews):
    """Every run that a cell needs at a corner."""
    order = ports(netlist, spec.name)
    missing = [name for name in (*SUPPLIES, *spec.outputs) if name not in order]
    if missing:
        raise CharacteriseError(f"cell {spec.name}: {netlist} has no port {', '.join(missing)}")
    inputs = signal_inputs(spec, order)
    runs = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        runs.append(leakage_run(spec, order, inputs, dict(zip(inputs, bits)), corner, netlist))
    if spec.kind != "combinational":
        return runs
    for arc in arcs(inputs, spec.outputs):
        for state in arc.side_states:
            for slew_index, load_index in itertools.product(range(len(slews)), range(len(spec.loads))):
                runs.append(arc_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews))
    return runs


# TABLES
@dataclass
class Table:
    slews: tuple
    loads: tuple
    values: list

    def at(self, slew_index, load_index):
        if not (0 <= slew_index < len(self.slews) and 0 <= load_index < len(self.loads)):
            raise CharacteriseError(f"no entry ({slew_index}, {load_index}) in a {len(self.slews)} x {len(self.loads)} table")
        return self.values[slew_index][load_index]


@dataclass
class Curve:
    """A one-dimensional table by input slew, such as an input pin's own energy."""
    slews: tuple
    values: list


@dataclass
class ArcData:
    pin: str
    output: str
    sense: str
    tables: dict                     # cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power
    states: dict                     # (output edge, slew index, load index) -> side state picked
    kind: str = "combinational"      # Liberty timing_type


@dataclass
class CellData:
    name: str
    kind: str
    area: float
    outputs: dict
    inputs: list
    leakage: dict                    # input state tuple -> pW
    capacitance: dict = field(default_factory=dict)   # pin -> (rise pF, fall pF)
    arcs: list = field(default_factory=list)
    max_capacitance: float = 0.0
    constraints: list = field(default_factory=list)
    pulse_widths: dict = field(default_factory=dict)   # high, low -> ns, either one where only it is searched
    clock: str = ""
    registers: list = field(default_factory=list)      # (state, inverted state, clocked_on, next_state) of each bit
    pin_energy: dict = field(default_factory=dict)     # input pin -> {rise_power, fall_power: Curve}, in pJ
    energy_when: dict = field(default_factory=dict)    # input pin -> condition of its own energy
    latches: list = field(default_factory=list)        # (state, inverted state, enable, data_in) of each latch


# Slew and load index of the typical grid point, where the pin capacitance is taken and ibdomino.verilog
# reads the specify delays
TYPICAL_POINT = (1, 2)


def collect(spec, corner, netlist, slews, results, cell_area):
    """Turns the values of a cell's runs into its Liberty data."""
    order = ports(netlist, spec.name)
    inputs = signal_inputs(spec, order)
    vdd = corner.vdd
    if spec.kind == "combinational" and (TYPICAL_POINT[0] >= len(slews) or TYPICAL_POINT[1] >= len(spec.loads)):
        raise CharacteriseError(f"cell {spec.name}: the grid has no entry {TYPICAL_POINT} for the pin capacitance")
    leakage = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, bits))
        run = leakage_run(spec, order, inputs, state, corner, netlist)
        leakage[_key(state)] = -sum(_result(results, run).values()) * vdd * 1e12
    data = CellData(spec.name, spec.kind, cell_area, dict(spec.outputs), inputs, leakage)
    if spec.kind != "combinational":
        return data
    data.max_capacitance = spec.loads[-1]

    for arc in arcs(inputs, spec.outputs):
        def measure(state, slew_index, load_index, arc=arc):
            run = arc_run(spec, order, arc, state, slew_index, load_index, corner, netlist, slews)
            load = spec.loads[load_index]
            window = window_ns(slews[slew_index], load, spec.settle_ns_per_pf)
            return _edges(run, _result(results, run), arc, vdd, load, window, leakage, dict(state))

        tables, picked, typical = fill(arc, slews, spec.loads, measure)
        data.arcs.append(ArcData(arc.pin, arc.output, arc.sense, tables, picked))
        if arc.pin not in data.capacitance:
            # the input rises when the output rises for a positive unate arc
            rising_input = "rise" if arc.sense == "positive_unate" else "fall"
            falling_input = "fall" if rising_input == "rise" else "rise"
            data.capacitance[arc.pin] = (typical[rising_input]["pin_charge"] / vdd,
                                         -typical[falling_input]["pin_charge"] / vdd)
    return data


def fill(arc, slews, loads, measure):
    """An arc's tables from measure(side state, slew index, load index), which gives figures by output edge.
    Each entry comes from the slowest side state of its edge. Also returns the states picked and, by edge,
    the figures picked at the typical point."""
    tables, picked, typical = {}, {}, {}
    for slew_index, load_index in itertools.product(range(len(slews)), range(len(loads))):
        values = {state: measure(state, slew_index, load_index) for state in arc.side_states}
        for edge in ("rise", "fall"):
            if edge not in values[arc.side_states[0]]:
                continue
            state = slowest({state: edges[edge]["delay"] for state, edges in values.items()})
            picked[(edge, slew_index, load_index)] = state
            chosen = values[state][edge]
            for kind, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew"), (f"{edge}_power", "energy")):
                tables.setdefault(kind, [[None] * len(loads) for _ in slews])[slew_index][load_index] = chosen[figure]
            if (slew_index, load_index) == TYPICAL_POINT:
                typical[edge] = chosen
    return {kind: Table(slews, loads, rows) for kind, rows in tables.items()}, picked, typical


def _edges(run, values, arc, vdd, load, window, leakage, side):
    """Per output edge: delay and slew in ns, internal energy in pJ and the pin's charge in pC."""
    low = {**side, arc.pin: 0}
    high = {**side, arc.pin: 1}
    mean_leak = (leakage[_key(low)] + leakage[_key(high)]) / 2 * 1e-12
    falls_first = arc.sense == "negative_unate"
    edges = {}
    for tag, out_edge in (("a", "fall" if falls_first else "rise"), ("b", "rise" if falls_first else "fall")):
        target = vdd if out_edge == "rise" else 0.0
        if abs(values[f"end_{tag}"] - target) > SETTLED * vdd:
            raise CharacteriseError(f"run {run.name}: output {arc.output} ends at {values[f'end_{tag}']:.3g} V, "
                                    f"not settled within the window")
        for key in (f"delay_{tag}", f"slew_{tag}"):
            if not values[key] > 0:
                raise CharacteriseError(f"run {run.name}: {key} is {values[key]}, not a positive time")
        supplied = -values[f"qdd_{tag}"] * vdd
        energy = supplied - mean_leak * window * 1e-9 - (load * 1e-12 * vdd * vdd if out_edge == "rise" else 0.0)
        edges[out_edge] = {"delay": values[f"delay_{tag}"] * 1e9, "slew": values[f"slew_{tag}"] * 1e9,
                           "energy": energy * 1e12, "pin_charge": -values[f"qin_{tag}"] * 1e12}
    return edges


def _result(results, run):
    if run.name not in results:
        raise CharacteriseError(f"run {run.name}: no result")
    return results[run.name]


def _key(state):
    return tuple(sorted(state.items()))
