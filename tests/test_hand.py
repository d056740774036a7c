import dataclasses
from pathlib import Path

import pytest

from expected import DAND2, DFF2, DFF2_DRAWN, DOR2
from ibdomino import hand, layout, rules, template
from ibdomino.characterise import cells, flop, runner
from ibdomino.characterise.cells import TYPICAL_POINT
from ibdomino.liberty_reader import read

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ibdomino_tt_1p20V_25C.lib"

# IBD_INV_4 SCHEMATIC
NMOS_WIDTH_UM = 2 * 1.30
PMOS_WIDTH_UM = 2 * 1.94
LENGTH_UM = 0.13

# Worked by hand: 13.03 fF/um2 x 0.338 um2 + 14.09 fF/um2 x 0.5044 um2 + 3 x (0.936 + 1.358) fF.
BY_HAND_PF = 0.01840

# Set wide enough for the wiring that the estimate leaves out, and narrow enough that a factor of two
# either way fails.
LEAST_RATIO = 0.7
GREATEST_RATIO = 1.4


# Worked by hand for a 1.2 V edge: 13.03 x 2.60 x 0.0747 x 0.70 / 1.2 + 14.09 x 3.88 x 0.0803 x 0.73 / 1.2
# + 3 x 2.294 fF, with overlap lengths 0.36 / 13.03 and 0.35 / 14.09 um.
SWITCHED_BY_HAND_PF = 0.01103
VDD = 1.2


def estimate():
    return hand.input_capacitance_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM)


def test_oxide_capacitance_of_the_nmos():
    assert hand.oxide_ff_per_um2(2.65) == pytest.approx(13.03, rel=1e-3)


def test_estimate_matches_the_hand_figure():
    assert estimate() == pytest.approx(BY_HAND_PF, rel=1e-3)


def test_terms_add_up_and_drain_counts_twice():
    terms = hand.input_terms_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM)
    assert sum(terms.values()) == pytest.approx(estimate())
    assert terms["gate_drain"] == pytest.approx(2 * terms["gate_source"])


@pytest.mark.xfail(strict=True, reason="listed miss: the drawn-area estimate is 1.86 times the Liberty figure, "
                   "because it counts the overlaps twice and channel charge below threshold")
def test_liberty_pin_capacitance_is_near_the_estimate():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing, so the pin capacitance cannot be checked"
    pin = read(LIBERTY).cells["ibd_inv_4"].pins["A"]
    liberty_pf = float(pin.attributes["capacitance"])
    ratio = liberty_pf / estimate()
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"pin A of ibd_inv_4 is {liberty_pf:.5g} pF in {LIBERTY.name}, {ratio:.2f} of the estimate "
        f"{estimate():.5g} pF")


def test_switched_estimate_matches_the_hand_figure():
    switched = hand.switched_input_capacitance_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM, VDD)
    assert switched == pytest.approx(SWITCHED_BY_HAND_PF, rel=2e-3)


def test_switched_estimate_keeps_the_overlap_terms():
    plain = hand.input_terms_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM)
    switched = hand.switched_input_terms_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM, VDD)
    assert switched["gate_drain"] == plain["gate_drain"] and switched["gate_source"] == plain["gate_source"]
    assert switched["nmos_gate"] < plain["nmos_gate"] and switched["pmos_gate"] < plain["pmos_gate"]


def test_liberty_pin_capacitance_is_near_the_switched_estimate():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing, so the pin capacitance cannot be checked"
    pin = read(LIBERTY).cells["ibd_inv_4"].pins["A"]
    liberty_pf = float(pin.attributes["capacitance"])
    switched = hand.switched_input_capacitance_pf(NMOS_WIDTH_UM, PMOS_WIDTH_UM, LENGTH_UM, VDD)
    ratio = liberty_pf / switched
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"pin A of ibd_inv_4 is {liberty_pf:.5g} pF in {LIBERTY.name}, {ratio:.2f} of the estimate {switched:.5g} pF")


# IBD_DAND2_1 PRECHARGE
# Worked by hand: 7.98 fF x 0.6 V / (86 uA x (1 + 0.13 / 0.73) / 2) for the dynamic node, then
# 8.06 fF x 0.90 V / (168 uA x (1 + 0.10 / 0.70) / 2) for the output.
DYNAMIC_BY_HAND_PS = 94.5
OUTPUT_BY_HAND_PS = 75.6
LOW_LEVEL_V = 0.30


def test_diffusion_length_comes_from_the_contact_rules():
    assert hand.diffusion_length_um() == pytest.approx(0.11 + 0.16 + 0.07)


def test_effective_current_lies_between_half_and_all_of_saturation():
    current = hand.effective_current_ua(100, 0.5)
    assert current == pytest.approx(100 * (1 + 0.1 / 0.7) / 2)
    assert 50 < current < 100


def test_precharge_estimate_matches_the_hand_figure():
    terms = hand.precharge_terms_ps(DAND2, LOW_LEVEL_V)
    assert terms["dynamic"] == pytest.approx(DYNAMIC_BY_HAND_PS, rel=2e-3)
    assert terms["output"] == pytest.approx(OUTPUT_BY_HAND_PS, rel=2e-3)
    assert hand.precharge_ps(DAND2, LOW_LEVEL_V) == pytest.approx(sum(terms.values()))


def test_precharge_estimate_grows_with_each_load():
    three = hand.precharge_ps(DAND2, LOW_LEVEL_V, loads=3)
    four = hand.precharge_ps(DAND2, LOW_LEVEL_V, loads=4)
    assert three < four


def test_precharge_estimate_refuses_another_supply():
    with pytest.raises(ValueError, match="1.2 V"):
        hand.precharge_ps(DAND2, LOW_LEVEL_V, vdd=1.08)


# IBD_DOR2_1 PRECHARGE
# Worked by hand: the dynamic node carries the drains of A and B, (0.95 x 2.20 + 0.85 x 0.80) x 0.34 fF, and the
# node over the foot three ends of 0.95 um, 3 x 0.95 x 0.95 x 0.34 fF. The OR2 moves one 0.95 um end from the
# stack onto the dynamic node, and its 0.5 um precharge device adds 0.1 x (0.85 x 0.34 + 0.35) fF, so the node
# holds 8.04 fF. Then 8.04 fF x 0.6 V / (107.5 uA x (1 + 0.13 / 0.73) / 2) for the dynamic node, and the
# output stage is the AND2's.
DOR2_DRAIN_JUNCTIONS_BY_HAND_FF = 0.9418
DOR2_STACK_JUNCTIONS_BY_HAND_FF = 0.9206
DOR2_DYNAMIC_BY_HAND_PS = 76.2


def test_or2_node_terms_match_the_hand_figures():
    terms = hand.dynamic_node_terms_ff(DOR2, hand.diffusion_length_um())
    assert terms["drain_junctions"] == pytest.approx(DOR2_DRAIN_JUNCTIONS_BY_HAND_FF, rel=2e-3)
    assert terms["stack_junctions"] == pytest.approx(DOR2_STACK_JUNCTIONS_BY_HAND_FF, rel=2e-3)
    assert terms["stack_overlaps"] == pytest.approx(3 * 0.36 * 0.95)


def test_or2_precharge_estimate_matches_the_hand_figure():
    terms = hand.precharge_terms_ps(DOR2, LOW_LEVEL_V)
    assert terms["dynamic"] == pytest.approx(DOR2_DYNAMIC_BY_HAND_PS, rel=2e-3)
    assert terms["output"] == pytest.approx(OUTPUT_BY_HAND_PS, rel=2e-3)


def test_second_branch_adds_its_channel():
    one = hand.dynamic_node_terms_ff(dataclasses.replace(DOR2, branches=1), hand.diffusion_length_um())
    two = hand.dynamic_node_terms_ff(DOR2, hand.diffusion_length_um())
    assert two["stack_channels"] == pytest.approx(2 * one["stack_channels"])
    assert sum(two.values()) > sum(one.values())


@pytest.mark.parametrize("change", [{"branches": 0}, {"stack_height": 1}])
def test_gate_without_an_input_is_refused(change):
    with pytest.raises(ValueError, match="branch"):
        hand.precharge_ps(dataclasses.replace(DOR2, **change), LOW_LEVEL_V)


# IBD_DFF2_1 CLOCK
# Term by term at 1.2 V, in fF: the inverter's input 0.8 x (0.568 + 3 x 0.36) + 1.2 x (0.688 + 3 x 0.35), the clocked
# gates on each clock net 1.6 x (0.568 + 2 x 0.36) + 2.4 x (0.688 + 2 x 0.35), and the inverter's drains
# (0.95 x 0.8 + 0.85 x 1.2) x 0.34 and 2 x (0.36 x 0.8 + 0.35 x 1.2). Each gate term is a switched channel per um
# (13.03 x 0.0747 x 0.70 / 1.2 and 14.09 x 0.0803 x 0.73 / 1.2) and its overlaps.
CLOCK_PIN_BY_HAND_FF = 8.80
INVERSE_BY_HAND_FF = 7.41
CLOCK_ENERGY_BY_HAND_FJ = (CLOCK_PIN_BY_HAND_FF + INVERSE_BY_HAND_FF) * VDD ** 2 / 2


def test_clock_estimate_matches_the_hand_figure():
    terms = hand.clock_terms_ff(DFF2, VDD)
    assert hand.clock_pin_ff(DFF2, VDD) == pytest.approx(CLOCK_PIN_BY_HAND_FF, rel=2e-3)
    inverse = sum(value for name, value in terms.items() if name not in hand.CLOCK_PIN_TERMS)
    assert inverse == pytest.approx(INVERSE_BY_HAND_FF, rel=2e-3)
    assert hand.clock_energy_per_bit_fj(DFF2, VDD) == pytest.approx(CLOCK_ENERGY_BY_HAND_FJ, rel=2e-3)


def test_clocked_gates_in_the_bits_count_their_drain_overlap_once():
    terms = hand.clock_terms_ff(DFF2, VDD)
    overlap = hand.NMOS_MILLER_FF_PER_UM * DFF2.clock_nmos_width + hand.PMOS_MILLER_FF_PER_UM * DFF2.clock_pmos_width
    channel = hand.switched_input_capacitance_pf(DFF2.clock_nmos_width, DFF2.clock_pmos_width, DFF2.length, VDD,
                                                 drain_factor=0) * 1e3
    assert terms["clock_gates"] == pytest.approx(channel + overlap)


# The drawn tracks add, in fF: on CLK 35.015 x 7.79 x 0.16 + 39.585 x 2 x 7.79 aF, and on clkn the same of 17.1 um,
# and on each net twice the coupling 28.735 / (0.32 - 0.057) x 2 x 7.79 aF, since the two swing against each other
CLOCK_WIRING_BY_HAND_FF = 4.07
INVERSE_WIRING_BY_HAND_FF = 4.85


def test_wiring_estimate_matches_the_hand_figure():
    terms = hand.clock_terms_ff(DFF2_DRAWN, VDD)
    assert terms["clock_wiring"] == pytest.approx(CLOCK_WIRING_BY_HAND_FF, rel=2e-3)
    assert terms["inverse_wiring"] == pytest.approx(INVERSE_WIRING_BY_HAND_FF, rel=2e-3)
    assert hand.clock_terms_ff(DFF2, VDD)["clock_wiring"] == 0


def test_drawn_track_lengths_are_those_of_the_generator():
    table = rules.load()
    cell = layout.build("ibd_dff2_1", table, template.load(rules=table))
    tracks = {net: sorted(round(r.width, 6) for r in cell.net_metal(net) if r.width > cell.width / 2)
              for net in ("CLK", "clkn")}
    assert tracks == {"CLK": [DFF2_DRAWN.clock_track_um], "clkn": [DFF2_DRAWN.inverse_track_um / 2] * 2}


def dff2_clock():
    """The tt Liberty's CLK capacitance of ibd_dff2_1 in fF and its CLK rise plus fall energy in fJ at the
    typical slew, the data unchanged."""
    assert LIBERTY.is_file(), f"{LIBERTY} is missing, so the clock of ibd_dff2_1 cannot be checked"
    cells_found = read(LIBERTY).cells
    assert "ibd_dff2_1" in cells_found, f"{LIBERTY.name} holds no ibd_dff2_1"
    pin = cells_found["ibd_dff2_1"].pins["CLK"]
    (power,) = pin.internal_power
    energies = [power.tables[kind].values[0][TYPICAL_POINT[0]] * 1e3 for kind in ("rise_power", "fall_power")]
    return float(pin.attributes["capacitance"]) * 1e3, sum(energies)


@pytest.fixture(scope="module")
def schematic_clock(tmp_path_factory):
    """The same two figures from a clock-to-Q run of the schematic at tt at the typical point: the CLK charge
    over VDD and the supply's energy on the CLK edges that move no Q."""
    spec = cells.load_table().cells["ibd_dff2_1"]
    corner, _ = runner.corners()["tt"]
    netlist = ROOT / "schematic" / "ibd_dff2_1.spice"
    run = flop.clock_run(spec, flop._check_ports(spec, netlist), *TYPICAL_POINT, corner, netlist,
                         cells.load_table().slews)
    values = runner.execute(run, tmp_path_factory.mktemp("dff2_clock"))
    capacitance = (-values["qin_idle_rise"] + values["qin_idle_fall"]) / 2 / corner.vdd * 1e15
    return capacitance, -(values["qdd_idle_rise"] + values["qdd_idle_fall"]) * corner.vdd * 1e15


def inverse_energy_per_bit_fj(flop=DFF2):
    terms = hand.clock_terms_ff(flop, VDD)
    return sum(value for name, value in terms.items() if name not in hand.CLOCK_PIN_TERMS) * VDD ** 2 / flop.bits


def check_clock_pin(capacitance, source, flop=DFF2):
    ratio = capacitance / hand.clock_pin_ff(flop, VDD)
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"CLK of ibd_dff2_1 is {capacitance:.4g} fF in {source}, {ratio:.2f} of the estimate")


def check_clock_energy(capacitance, internal, source, flop=DFF2):
    """The clock energy of a cycle, per bit: the clock driver charges the CLK pin once to VDD, and the cell's
    supply gives the CLK internal energy, rise plus fall, with the data unchanged."""
    simulated = (capacitance * VDD ** 2 + internal) / flop.bits
    estimate = hand.clock_energy_per_bit_fj(flop, VDD)
    ratio = simulated / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"{simulated:.4g} fJ a bit in {source}, {ratio:.2f} of the estimate {estimate:.4g} fJ")


def check_internal_energy(internal, source, flop=DFF2):
    """The CLK internal energy alone comes from the cell's supply, which charges the inverter's output but not
    the CLK pin."""
    estimate = inverse_energy_per_bit_fj(flop)
    ratio = internal / flop.bits / estimate
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (
        f"{internal / flop.bits:.4g} fJ a bit in {source}, {ratio:.2f} of {estimate:.4g} fJ")


def test_schematic_clock_pin_capacitance_is_near_the_estimate(schematic_clock):
    check_clock_pin(schematic_clock[0], "the schematic")


def test_schematic_clock_energy_per_bit_is_near_the_estimate(schematic_clock):
    check_clock_energy(*schematic_clock, "the schematic")


def test_schematic_clock_internal_energy_per_bit_is_near_the_inverter_output_estimate(schematic_clock):
    check_internal_energy(schematic_clock[1], "the schematic")


def test_dff2_clock_pin_capacitance_is_near_the_estimate():
    check_clock_pin(dff2_clock()[0], LIBERTY.name, DFF2_DRAWN)


def test_dff2_clock_energy_per_bit_is_near_the_estimate():
    check_clock_energy(*dff2_clock(), LIBERTY.name, DFF2_DRAWN)


def test_dff2_clock_internal_energy_per_bit_is_near_the_inverter_output_estimate():
    check_internal_energy(dff2_clock()[1], LIBERTY.name, DFF2_DRAWN)
