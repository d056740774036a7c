import math
from pathlib import Path

import pytest

from ibdomino.characterise import cells, constraints, flop, latch, liberty, runner
from ibdomino.characterise.runner import CharacteriseError, Corner, Run
from ibdomino.liberty_reader import read

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
STAND_IN = ROOT / "tests" / "cases" / "latch" / "ibd_lcase_1.spice"
SLEWS = (0.02, 0.06, 0.16, 0.4, 1.0)
GRID = constraints.constraint_slews(SLEWS)
LOADS = (0.001, 0.002, 0.005, 0.02, 0.1)
KINDS = {kind.name: kind for kind in latch.KINDS}
FIRST = constraints.FIRST_BRACKET_NS

# The stand-in's node charges through 1k into 100 fF (ibd_lcase_1) or 150 fF (ibd_lslow_1)
TAU_NS = {"ibd_lcase_1": 0.1, "ibd_lslow_1": 0.15}


def spec_of(name):
    return cells.CellSpec(name, "latch", {"Q": "IQ"}, LOADS, "P", 20.0, (("D", "Q"),))


def setup_search(kind, folder, name="ibd_lcase_1", bracket=FIRST["data"]):
    spec = spec_of(name)
    run = latch.data_run(spec, flop._check_ports(spec, STAND_IN), KINDS[kind], GRID, 1, 1, bracket, TT, STAND_IN)
    values = runner.execute(run, folder)
    return values["constraint_0"] * 1e9, values["step_0"] * 1e9


def closed_setup(tau):
    """Q freezes as P crosses 0.6 V, so the setup is the time from D's 50 % point to the node's 90 % (the
    reference delay). A ramp of r whose middle lies t before leaves the node (2 tau / r) sinh(r / 2 tau) e^(-t/tau)
    of the swing short of its level."""
    ramp = cells.ramp_ns(GRID[1])
    spread = 2 * tau / ramp * math.sinh(ramp / (2 * tau))
    return tau * math.log(spread / (1 - constraints.HIGH_LEVEL))


# SETUP ON THE STAND-IN
@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall"])
def test_setup_is_bracketed_and_bisected_to_its_closed_form(kind, tmp_path):
    found, step = {}, {}
    for name in TAU_NS:
        found[name], step[name] = setup_search(kind, tmp_path / name, name)
        assert step[name] == pytest.approx(1.0 / 2 ** flop.STEPS, rel=1e-6)
        assert found[name] == pytest.approx(closed_setup(TAU_NS[name]), abs=0.010), name
    # the closed forms lie 106 ps apart
    assert found["ibd_lslow_1"] >= found["ibd_lcase_1"] + 0.09


@pytest.mark.parametrize("bracket, message", [
    ((0.3, 0.5), "not bracketed, the low end of q passes"),
    ((-0.5, 0.2), "not bracketed, the high end of q fails"),
], ids=["both_pass", "both_fail"])
def test_an_unbracketed_setup_fails(tmp_path, bracket, message):
    with pytest.raises(CharacteriseError, match=message):
        setup_search("setup_rise", tmp_path, bracket=bracket)


def test_hold_deck_sets_data_at_the_kept_level_well_before_the_enable_falls():
    spec = spec_of("ibd_lcase_1")
    run = latch.data_run(spec, flop._check_ports(spec, STAND_IN), KINDS["hold_rise"], GRID, 1, 1, FIRST["data"], TT,
                         STAND_IN)
    sources = {line.split()[0]: line.split("PWL(")[1].rstrip(")").split() for line in run.body.splitlines()
               if line.startswith("V") and "PWL(" in line}
    assert sources["VP"][:2] == ["0", "{vdd}"] and sources["VP"][-1] == "0"
    # D starts high, is low by 0.2 ns and rises at the offset from P's 50 % point
    assert sources["VD"][:6] == ["0", "{vdd}", "0.1n", "{vdd}", "0.2n", "0"]
    ramp = cells.ramp_ns(GRID[1])
    middle = float(sources["VP"][2].rstrip("n")) + ramp / 2
    earliest = middle + FIRST["data"][0] - ramp / 2
    assert min(middle - ramp / 2, earliest) - 0.2 >= flop.DATA_LEAD_NS - 1e-9


# MISSING AND GARBLED RESULTS
def test_a_q_that_never_moves_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="measure crossing_0"):
        setup_search("setup_rise", tmp_path, "ibd_lstuck_1")


@pytest.mark.parametrize("old, new", [
    ('echo "constraint_0 = $&high_0"', 'echo "constraint_0 = high_0"'),
    ('echo "constraint_0 = $&high_0"', ""),
], ids=["garbled_line", "missing_line"])
def test_a_garbled_or_missing_log_line_fails(tmp_path, old, new):
    spec = spec_of("ibd_lcase_1")
    run = latch.data_run(spec, flop._check_ports(spec, STAND_IN), KINDS["setup_fall"], GRID, 1, 1, FIRST["data"], TT,
                         STAND_IN)
    assert run.body.count(old) == 1
    broken = Run(run.name, run.body.replace(old, new), run.netlists, run.measures, TT)
    with pytest.raises(CharacteriseError, match="constraint_0 reads 'high_0', not a number|no value for constraint_0"):
        runner.execute(broken, tmp_path)


@pytest.mark.parametrize("text", ["constraint_0 = nan\nstep_0 = 3.9e-12\n", "constraint_0 = 1.2e-1x0\nstep_0 = 3.9e-12\n"])
def test_a_garbled_log_value_fails(text):
    run = Run("tt/ibd_lcase_1/setup_rise/P/d1_c1", "", (), flop.search_measures(1), TT)
    with pytest.raises(CharacteriseError, match="constraint_0 reads"):
        runner.read_measures(run, text)


# COLLECTED TABLES FROM MADE-UP RESULTS
def made_up(run, leakage_pw=(150.0, 150.0), widths=None):
    """Values that pass every check of collect: outputs at their stored rails, positive delays and charges,
    each held state's leakage in pW, and each pulse run's width in ns from widths by run name."""
    values = {}
    level = 1 if "/leakage/D1" in run.name else 0
    for name in run.measures:
        if name == "idd":
            value = -leakage_pw[level] / VDD * 1e-12
        elif name.startswith("level_"):
            value = level * VDD
        elif name == "end_a" or name == "end_rise_0":
            value = VDD
        elif name.startswith(("end_", "held_")) or name == "id":
            value = 0.0
        elif name.startswith(("delay", "slew")):
            value = 1e-10
        elif name.startswith("constraint"):
            value = (widths or {}).get(run.name, 0.2) * 1e-9
        elif name.startswith("step"):
            value = 3.90625e-12
        else:
            value = -1e-15
        values[name] = value
    return values


def results_of(leakage_pw=(150.0, 150.0), widths=None, spec=None):
    spec = spec or spec_of("ibd_lcase_1")
    runs = latch.plan(spec, TT, STAND_IN, SLEWS)
    results = {run.name: made_up(run, leakage_pw, widths) for run in runs}
    results.update({run.name: made_up(run, leakage_pw, widths)
                    for run in latch.neighbours(spec, TT, STAND_IN, SLEWS, results)})
    return results


def written(tmp_path, results, spec=None):
    spec = spec or spec_of("ibd_lcase_1")
    data = latch.collect(spec, TT, STAND_IN, SLEWS, results, 21.7728)
    library = cells.LibrarySpec(SLEWS, 1.0, {spec.name: spec})
    path = tmp_path / "latch.lib"
    path.write_text(liberty.library("latch", TT, library, [data]))
    return read(path).cells[spec.name]


def pulse_names():
    spec = spec_of("ibd_lcase_1")
    order = flop._check_ports(spec, STAND_IN)
    return [flop.pulse_run(spec, order, "high", variant, GRID, index, FIRST["pulse"], TT, STAND_IN).name
            for variant in (0, 1) for index in range(len(GRID))]


@pytest.mark.parametrize("leakage_pw", [(100.0, 300.0), (300.0, 100.0)])
def test_each_held_state_has_its_own_leakage_and_the_cell_the_mean(tmp_path, leakage_pw):
    cell = written(tmp_path, results_of(leakage_pw))
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.group.children("leakage_power")}
    assert found == {"!D&!P&!Q": pytest.approx(leakage_pw[0]), "D&!P&Q": pytest.approx(leakage_pw[1])}
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(200.0)


@pytest.mark.parametrize("widest", [0, -1], ids=["first", "last"])
def test_the_pulse_width_is_the_greatest_over_levels_and_slews(tmp_path, widest):
    names = pulse_names()
    widths = {name: 0.1 + 0.01 * index for index, name in enumerate(names)}
    widths[names[widest]] = 0.4
    cell = written(tmp_path, results_of(widths=widths))
    assert float(cell.pins["P"].attributes["min_pulse_width_high"]) == pytest.approx(0.4)
    assert "min_pulse_width_low" not in cell.pins["P"].attributes


def test_the_latch_group_reads_back(tmp_path):
    cell = written(tmp_path, results_of())
    (group,) = cell.group.children("latch")
    assert group.args == ["IQ", "IQN"]
    assert group.attributes["enable"] == "P" and group.attributes["data_in"] == "D"
    assert not cell.group.children("ff")
    assert cell.pins["Q"].attributes["function"] == "IQ"
    assert cell.pins["P"].attributes["clock"] == "true"
    assert "clock" not in cell.pins["D"].attributes
    arcs = {(arc.related_pins[0], arc.timing_type, arc.attributes["timing_sense"]) for arc in cell.pins["Q"].timing}
    assert arcs == {("D", "combinational", "positive_unate"), ("P", "rising_edge", "non_unate")}
    checks = {(arc.related_pins[0], arc.timing_type): sorted(arc.tables) for arc in cell.pins["D"].timing}
    assert checks == {("P", kind): ["fall_constraint", "rise_constraint"] for kind in ("setup_falling", "hold_falling")}
    for arc in cell.pins["D"].timing:
        assert all(len(table.values) == 3 and len(table.values[0]) == 3 for table in arc.tables.values())
    (own,) = cell.pins["D"].internal_power
    assert own.attributes["when"] == "!P"
    (own,) = cell.pins["P"].internal_power
    assert "when" not in own.attributes


def test_a_missing_value_fails(tmp_path):
    results = results_of()
    name = next(name for name in results if "/P_Q/" in name)
    del results[name]["delay_rise_0"]
    with pytest.raises(CharacteriseError, match=f"run {name}: no value for delay_rise_0"):
        latch.collect(spec_of("ibd_lcase_1"), TT, STAND_IN, SLEWS, results, 21.7728)


def test_a_missing_run_fails():
    results = results_of()
    name = next(name for name in results if "/hold_fall/" in name)
    del results[name]
    with pytest.raises(CharacteriseError, match=f"run {name}: no result"):
        latch.collect(spec_of("ibd_lcase_1"), TT, STAND_IN, SLEWS, results, 21.7728)


@pytest.mark.parametrize("value", [math.nan, math.inf, "garbled", None], ids=["nan", "inf", "text", "none"])
@pytest.mark.parametrize("where, measure", [
    ("/leakage/D0", "idd"), ("/D_Q/", "delay_a"), ("/P_Q/", "qin_idle_rise"), ("/setup_rise/", "constraint_0"),
    ("/pulse_high/", "constraint_0"),
], ids=["leakage", "data_arc", "enable_arc", "setup", "pulse"])
def test_a_garbled_value_fails(value, where, measure):
    results = results_of()
    name = next(name for name in results if where in name)
    results[name][measure] = value
    with pytest.raises(CharacteriseError, match=f"run {name}: {measure} is .*, not a number"):
        latch.collect(spec_of("ibd_lcase_1"), TT, STAND_IN, SLEWS, results, 21.7728)


def test_a_garbled_middle_result_fails_before_any_neighbour_is_planned():
    spec = spec_of("ibd_lcase_1")
    results = {run.name: made_up(run) for run in latch.plan(spec, TT, STAND_IN, SLEWS)}
    name = next(name for name in results if "/hold_rise/" in name)
    results[name]["constraint_0"] = "x"
    with pytest.raises(CharacteriseError, match=f"run {name}: constraint_0 is 'x', not a number"):
        latch.neighbours(spec, TT, STAND_IN, SLEWS, results)


# TABLE ENTRY
def table_text(extra):
    return ("slew_ns = [0.02, 1.0]\nmax_transition_ns = 1.0\n[[cell]]\nname = \"ibd_plat_9\"\nkind = \"latch\"\n"
            f"{extra}load_pf = [0.001, 0.1]\nmax_capacitance_pf = 0.1\n")


def test_a_latch_entry_loads(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(table_text('enable = "CLK"\ndata = "D"\noutput = "Q"\n'))
    spec = cells.load_table(path).cells["ibd_plat_9"]
    assert (spec.kind, spec.clock, spec.bits, spec.outputs) == ("latch", "CLK", (("D", "Q"),), {"Q": "IQ"})


@pytest.mark.parametrize("extra, message", [
    ('data = "D"\noutput = "Q"\n', "needs the name of its enable pin"),
    ('enable = "P"\noutput = "Q"\n', "needs the names of its data and output pins"),
    ('enable = "P"\ndata = "D"\noutput = "P"\n', "pin P is named twice"),
    ('clock = "P"\ndata = "D"\noutput = "Q"\n', "names its enable pin, not a clock"),
    ('enable = "P"\ndata = "D"\noutput = "Q"\noutputs = {Q = "D"}\n', "follows from its data and output pins"),
])
def test_a_bad_latch_entry_fails(tmp_path, extra, message):
    path = tmp_path / "cells.toml"
    path.write_text(table_text(extra))
    with pytest.raises(CharacteriseError, match=message):
        cells.load_table(path)


def test_only_a_latch_has_an_enable(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(table_text('enable = "P"\ndata = "D"\noutput = "Q"\n').replace('kind = "latch"', 'kind = "flop"'))
    with pytest.raises(CharacteriseError, match="only a latch has data, enable, output"):
        cells.load_table(path)
