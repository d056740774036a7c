import math
from pathlib import Path

import pytest

from ibdomino.characterise import cells, constraints, flop, runner
from ibdomino.characterise.runner import CharacteriseError, Corner, Run

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
STAND_IN = ROOT / "tests" / "cases" / "flop" / "ibd_fcase_2.spice"
SCHEMATIC = ROOT / "schematic" / "ibd_dff2_1.spice"
GRID = (0.02, 0.16, 1.0)
LOADS = (0.001, 0.002, 0.005)
BITS = (("D0", "Q0"), ("D1", "Q1"))
KINDS = {kind.name: kind for kind in flop.KINDS}
FIRST = constraints.FIRST_BRACKET_NS

# The stand-in's nodes charge through 1k: bit 0 of ibd_fcase_2 into 100 fF (master) and 50 fF (slave), bit 1 into
# 50 fF and 30 fF, and ibd_fswap_2 the other way round.
MASTER_NS = {"ibd_fcase_2": (0.1, 0.05), "ibd_fswap_2": (0.05, 0.1)}
SLAVE_NS = {"ibd_fcase_2": (0.05, 0.03), "ibd_fswap_2": (0.03, 0.05)}

# Close to its limit a stand-in node moves by some 0.3 mV a picosecond, so the default reltol (about 1 mV here) would
# be worth a few picoseconds. These decks tighten it to check the search alone.
TIGHT = ".option reltol=1e-5\n"


def spec_of(name):
    return cells.CellSpec(name, "flop", {"Q0": "IQ0", "Q1": "IQ1"}, LOADS, "CLK", 20.0, BITS)


def run_tight(run, folder):
    # the probes' print step also bounds ngspice's time step, which these decks tighten as well
    body = TIGHT + run.body.replace(f"tran {flop.PROBE_STEP_PS}p ", "tran 2p ")
    return runner.execute(Run(run.name, body, run.netlists, run.measures, run.corner), folder)


def setup_search(kind, brackets, folder, name="ibd_fcase_2", netlist=STAND_IN, tight=True):
    spec = spec_of(name)
    run = flop.data_run(spec, flop._check_ports(spec, netlist), KINDS[kind], GRID, 1, 1, brackets, TT, netlist)
    values = run_tight(run, folder) if tight else runner.execute(run, folder)
    return [values[f"constraint_{index}"] * 1e9 for index in range(2)], [values[f"step_{index}"] * 1e9 for index in range(2)]


def pulse_search(name, pulse, folder):
    spec = spec_of(name)
    run = flop.pulse_run(spec, flop._check_ports(spec, STAND_IN), pulse, 0, GRID, 1, FIRST["pulse"], TT, STAND_IN)
    return run_tight(run, folder)["constraint_0"] * 1e9


# With the reference probe far from the limit, the deadline lets Q reach PUSH_OUT more than the reference's delay to
# 90 %, so a slave node that charges towards M from 0 must have M at least this share of VDD.
LEAST_STORED = 0.9 / (1 - 10 ** -(1 + flop.PUSH_OUT))


# PASS RULE
@pytest.mark.parametrize("expected, level", [(True, constraints.HIGH_LEVEL), (False, constraints.LOW_LEVEL)])
@pytest.mark.parametrize("which", ["at", "after"])
def test_the_pass_rule_at_its_level(expected, level, which, tmp_path):
    """The deck's own rule, run in ngspice with the output at its deadline or after it at the level and 1 mV
    either side, the other reading well past the level."""
    good = VDD if expected else 0.0
    probes = [level * VDD, level * VDD + 0.001, level * VDD - 0.001]
    lines = [f".csparam low_level = {{{constraints.LOW_LEVEL}*vdd}}",
             f".csparam high_level = {{{constraints.HIGH_LEVEL}*vdd}}", "VDD vdd 0 {vdd}", "RDD vdd 0 1k", ".control"]
    for index, probe in enumerate(probes):
        at, after = (probe, good) if which == "at" else (good, probe)
        lines += [f"let at = {at:.6f}", f"let after = {after:.6f}",
                  f"let decision = {flop.condition(expected, 'at', 'after')}", f'echo "decision_{index} = $&decision"']
    names = tuple(f"decision_{index}" for index in range(len(probes)))
    run = Run("pass_rule", "\n".join(lines + ["quit 0", ".endc"]), (), names, TT)
    values = runner.execute(run, tmp_path)
    assert [values[name] for name in names] == [1, int(expected), int(not expected)]


# SEARCH ON THE STAND-IN
@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall"])
def test_each_bit_ends_within_one_step_of_its_own_setup(kind, tmp_path):
    """Both bits in one transient: each master node, frozen as CLK crosses 0.6 V, must hold LEAST_STORED of
    its new level. A ramp of r whose middle lies s before the edge leaves it (2 tau / r) sinh(r / 2 tau) e^(-s/tau)
    short of the level."""
    found, steps = setup_search(kind, [FIRST["data"]] * 2, tmp_path)
    ramp = cells.ramp_ns(GRID[1])
    for index, tau in enumerate(MASTER_NS["ibd_fcase_2"]):
        spread = 2 * tau / ramp * math.sinh(ramp / (2 * tau))
        limit = tau * math.log(spread / (1 - LEAST_STORED))
        assert steps[index] == pytest.approx(1.0 / 2 ** flop.STEPS, rel=1e-6)
        assert limit - 0.0005 <= found[index] <= limit + steps[index] + 0.0005, (index, found, limit)
    assert found[0] > found[1] + 0.1


@pytest.mark.parametrize("name", ["ibd_fcase_2", "ibd_fswap_2"])
def test_the_pulse_widths_are_those_of_the_slower_bit(name, tmp_path):
    """Every bit must pass the one clock. A high pulse must charge a slave node to 90 % (tau ln 10), and a low
    pulse a master node to LEAST_STORED; either order of the bits gives the slower bit's width."""
    step = 1.0 / 2 ** flop.STEPS
    high = max(SLAVE_NS[name]) * math.log(10)
    low = -max(MASTER_NS[name]) * math.log(1 - LEAST_STORED)
    assert high - 0.0005 <= pulse_search(name, "high", tmp_path / "high") <= high + step + 0.0005
    assert low - 0.0005 <= pulse_search(name, "low", tmp_path / "low") <= low + step + 0.0005


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("bracket, message", [
    ((0.45, 0.5), "not bracketed, the low end of q{index} passes"),
    ((-0.5, 0.15), "not bracketed, the high end of q{index} fails"),
], ids=["both_pass", "both_fail"])
def test_an_unbracketed_bit_fails(tmp_path, index, bracket, message):
    """The other bit's bracket holds its limit; this bit's range lies wholly past its limit or short of it."""
    brackets = [FIRST["data"], FIRST["data"]]
    brackets[index] = bracket
    with pytest.raises(CharacteriseError, match=message.format(index=index)):
        setup_search("setup_rise", brackets, tmp_path, name="ibd_fswap_2" if index else "ibd_fcase_2")


def test_a_bit_whose_q_never_moves_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="measure crossing_1"):
        setup_search("setup_rise", [FIRST["data"]] * 2, tmp_path, name="ibd_fstuck_2")


def test_a_garbled_result_fails(tmp_path):
    spec = spec_of("ibd_fcase_2")
    run = flop.data_run(spec, flop._check_ports(spec, STAND_IN), KINDS["hold_rise"], GRID, 1, 1,
                        [FIRST["data"]] * 2, TT, STAND_IN)
    garbled = Run(run.name, run.body.replace('echo "constraint_1 = $&high_1"', 'echo "constraint_1 = high_1"'),
                  run.netlists, run.measures, TT)
    with pytest.raises(CharacteriseError, match="constraint_1 reads 'high_1', not a number|no value for constraint_1"):
        runner.execute(garbled, tmp_path)


def test_a_probe_without_a_decision_fails(tmp_path):
    spec = spec_of("ibd_fcase_2")
    run = flop.data_run(spec, flop._check_ports(spec, STAND_IN), KINDS["setup_fall"], GRID, 1, 1,
                        [FIRST["data"]] * 2, TT, STAND_IN)
    assert run.body.count("after_0 MAX v(q0)") == 3
    broken = Run(run.name, run.body.replace("after_0 MAX v(q0)", "after_0 MAX v(q7)"), run.netlists, run.measures, TT)
    with pytest.raises(CharacteriseError, match=r"q0 was not decided|measure after_0|ngspice reported"):
        runner.execute(broken, tmp_path)


# SECOND SIMULATION
def test_setup_of_falling_data_agrees_with_a_transient_of_its_own(tmp_path):
    """Setup of D0 falling to CLK rising at the middle point, on the schematic. In a deck of its own, with D0 falling
    5 ps earlier than the setup, Q0 falls to 10 % of VDD within 1.1 times its delay with D0 falling long before,
    and with D0 falling 5 ps later it does not."""
    (found, other), _ = setup_search("setup_fall", [FIRST["data"]] * 2, tmp_path / "search", "ibd_dff2_1",
                                     SCHEMATIC, tight=False)
    assert found == pytest.approx(other, abs=0.003)
    ramp = cells.ramp_ns(GRID[1])
    clock_mid = 3.0
    delays = {}
    for label, setup in (("far", 1.5), ("early", found + 0.005), ("late", found - 0.005)):
        data_mid = clock_mid - setup
        body = "\n".join([
            "VDD vdd 0 1.2", "VSS vss 0 0", "VD1 d1 0 0", "CQ0 q0 0 5f", "CQ1 q1 0 5f",
            f"VCLK clk 0 PWL(0 0 0.2n 0 0.3n 1.2 0.8n 1.2 0.9n 0 {clock_mid - ramp / 2:.6f}n 0 {clock_mid + ramp / 2:.6f}n 1.2)",
            f"VD0 d0 0 PWL(0 1.2 {data_mid - ramp / 2:.6f}n 1.2 {data_mid + ramp / 2:.6f}n 0)",
            "XDUT d0 d1 clk q0 q1 vdd vss ibd_dff2_1", ".tran 1p 5n",
            f".meas tran q_low WHEN v(q0)=0.12 FALL=1 TD={clock_mid - ramp / 2:.6f}n",
            ".meas tran q_end FIND v(q0) AT=4.99n"])
        run = Run(f"tt/ibd_dff2_1/own_setup_{label}", body, (SCHEMATIC,), ("q_end",), TT)
        try:
            values = runner.execute(Run(run.name, run.body, run.netlists, ("q_low", "q_end"), TT), tmp_path / label)
            delays[label] = values["q_low"] * 1e9 - clock_mid if values["q_end"] < 0.12 else math.inf
        except CharacteriseError as error:
            assert "measure q_low" in str(error)
            delays[label] = math.inf
    deadline = (1 + flop.PUSH_OUT) * delays["far"]
    assert delays["early"] <= deadline < delays["late"], delays
