from dataclasses import dataclass

from ibdomino import rules

VACUUM_PERMITTIVITY = 8.8541878128e-18    # F/um
OXIDE_PERMITTIVITY = 3.9                  # relative

# SG13G2 Process Specification Rev. 1.2: TGOXPW and TGOXNW from section 2.16 (Layer Thickness Values),
# CMILLERN from section 2.1 (NMOS), CMILLERP from section 2.2 (PMOS), all at their targets. The oxide
# over the P-well belongs to the NMOS and the one over the N-well to the PMOS. Attachment A, A.x, takes
# the Miller capacitance out of the thickness measurement, so it is added here on its own.
NMOS_OXIDE_NM = 2.65                      # TGOXPW
PMOS_OXIDE_NM = 2.45                      # TGOXNW
NMOS_MILLER_FF_PER_UM = 0.36              # CMILLERN
PMOS_MILLER_FF_PER_UM = 0.35              # CMILLERP

# VTN10x013 and VTP10x013 of sections 2.1 and 2.2 (short-channel devices, targets)
NMOS_THRESHOLD_V = 0.50
PMOS_THRESHOLD_V = 0.47

# The gate-drain overlap counts twice because the output swings the full supply against the input.
DRAIN_FACTOR = 2


def oxide_ff_per_um2(thickness_nm):
    return OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / (thickness_nm * 1e-3) * 1e15


def input_terms_pf(nmos_width_um, pmos_width_um, length_um,
                   nmos_oxide_nm=NMOS_OXIDE_NM, pmos_oxide_nm=PMOS_OXIDE_NM,
                   nmos_miller_ff_per_um=NMOS_MILLER_FF_PER_UM, pmos_miller_ff_per_um=PMOS_MILLER_FF_PER_UM,
                   drain_factor=DRAIN_FACTOR):
    """Input capacitance of a static CMOS input by term, in pF, for widths summed over fingers."""
    overlap = nmos_miller_ff_per_um * nmos_width_um + pmos_miller_ff_per_um * pmos_width_um
    terms = {
        "nmos_gate": oxide_ff_per_um2(nmos_oxide_nm) * nmos_width_um * length_um,
        "pmos_gate": oxide_ff_per_um2(pmos_oxide_nm) * pmos_width_um * length_um,
        "gate_source": overlap,
        "gate_drain": drain_factor * overlap,
    }
    return {name: value * 1e-3 for name, value in terms.items()}


def input_capacitance_pf(nmos_width_um, pmos_width_um, length_um, **figures):
    return sum(input_terms_pf(nmos_width_um, pmos_width_um, length_um, **figures).values())


def switched_input_terms_pf(nmos_width_um, pmos_width_um, length_um, vdd,
                            nmos_threshold_v=NMOS_THRESHOLD_V, pmos_threshold_v=PMOS_THRESHOLD_V, **figures):
    """As input_terms_pf, for a rail-to-rail input edge: the channel spans the drawn length less both
    overlaps, and it holds charge only while the gate is past threshold."""
    terms = input_terms_pf(nmos_width_um, pmos_width_um, length_um, **figures)
    nmos_oxide = oxide_ff_per_um2(figures.get("nmos_oxide_nm", NMOS_OXIDE_NM))
    pmos_oxide = oxide_ff_per_um2(figures.get("pmos_oxide_nm", PMOS_OXIDE_NM))
    nmos_overlap_um = figures.get("nmos_miller_ff_per_um", NMOS_MILLER_FF_PER_UM) / nmos_oxide
    pmos_overlap_um = figures.get("pmos_miller_ff_per_um", PMOS_MILLER_FF_PER_UM) / pmos_oxide
    terms["nmos_gate"] *= (length_um - 2 * nmos_overlap_um) / length_um * (vdd - nmos_threshold_v) / vdd
    terms["pmos_gate"] *= (length_um - 2 * pmos_overlap_um) / length_um * (vdd - pmos_threshold_v) / vdd
    return terms


def switched_input_capacitance_pf(nmos_width_um, pmos_width_um, length_um, vdd, **figures):
    return sum(switched_input_terms_pf(nmos_width_um, pmos_width_um, length_um, vdd, **figures).values())


# PRECHARGE OF A DOMINO GATE
# SG13G2 Process Specification Rev. 1.2: IDSN013 and CJUNCTIONN from section 2.1 (NMOS), IDSP013 and
# CJUNCTIONP from section 2.2 (PMOS), all at their targets. Attachment A, A.b1, measures the saturation
# currents at VGS = VDS = 1.2 V, so the estimate holds at that supply only.
SPEC_SUPPLY_V = 1.2
NMOS_SATURATION_UA_PER_UM = 480           # IDSN013
PMOS_SATURATION_UA_PER_UM = 215           # IDSP013
NMOS_JUNCTION_FF_PER_UM2 = 0.95           # CJUNCTIONN
PMOS_JUNCTION_FF_PER_UM2 = 0.85           # CJUNCTIONP

# A contacted source or drain of one finger reaches from the gate to the end of Activ.
DIFFUSION_RULES = ("Cnt.f", "Cnt.a", "Cnt.c")


@dataclass(frozen=True)
class Domino:
    """Device sizes of a footed domino gate in um. The stack counts its foot, and the keeper has a PMOS
    of keeper_width by keeper_length and an NMOS of keeper_nmos_width at the least length. An OR gate has
    more than one branch: parallel stacks of stack_height - 1 inputs each over the shared foot."""
    precharge_width: float
    keeper_width: float
    keeper_length: float
    keeper_nmos_width: float
    stack_width: float
    stack_height: int
    inverter_nmos_width: float
    inverter_pmos_width: float
    length: float
    branches: int = 1


def diffusion_length_um(table=None):
    table = table or rules.load()
    return sum(table.rule(name) for name in DIFFUSION_RULES)


def effective_current_ua(saturation_ua, threshold_v, vdd=SPEC_SUPPLY_V):
    """Mean of the currents at (VGS = VDD, VDS = VDD/2) and (VGS = VDD/2, VDS = VDD). The first is taken as
    the saturation current, and the second scales from it linearly in VGS - VT, as in velocity saturation."""
    return saturation_ua * (1 + (vdd / 2 - threshold_v) / (vdd - threshold_v)) / 2


def _channel_um(oxide_nm, miller_ff_per_um, length_um):
    return length_um - 2 * miller_ff_per_um / oxide_ff_per_um2(oxide_nm)


def dynamic_node_terms_ff(gate, diffusion_um, vdd=SPEC_SUPPLY_V):
    """Capacitance that the precharge device charges to VDD/2, in fF, with every data input still high, so
    the stack nodes follow the dynamic node."""
    if gate.branches < 1 or gate.stack_height < 2:
        raise ValueError(f"a gate needs a branch and an input above its foot, not {gate.branches} branches "
                         f"of height {gate.stack_height}")
    inputs = gate.stack_height - 1
    nmos_drains = gate.branches * gate.stack_width + gate.keeper_nmos_width
    pmos_drains = gate.precharge_width + gate.keeper_width

    # Source and drain ends on the stack nodes: two at each node inside a branch, and at the node over the
    # foot one from each branch and the foot's drain.
    stack_ends = gate.branches * (2 * inputs - 1) + 1
    return {
        "inverter": switched_input_capacitance_pf(gate.inverter_nmos_width, gate.inverter_pmos_width,
                                                  gate.length, vdd) * 1e3,
        "drain_junctions": (NMOS_JUNCTION_FF_PER_UM2 * nmos_drains + PMOS_JUNCTION_FF_PER_UM2 * pmos_drains)
        * diffusion_um,
        "drain_overlaps": NMOS_MILLER_FF_PER_UM * nmos_drains + PMOS_MILLER_FF_PER_UM * pmos_drains,
        "stack_channels": gate.branches * inputs * oxide_ff_per_um2(NMOS_OXIDE_NM) * gate.stack_width
        * _channel_um(NMOS_OXIDE_NM, NMOS_MILLER_FF_PER_UM, gate.length),
        "stack_junctions": stack_ends * NMOS_JUNCTION_FF_PER_UM2 * gate.stack_width * diffusion_um,
        "stack_overlaps": stack_ends * NMOS_MILLER_FF_PER_UM * gate.stack_width,
    }


def output_terms_ff(gate, loads, low_level_v, diffusion_um, vdd=SPEC_SUPPLY_V):
    """Capacitance that the output NMOS discharges from VDD to low_level_v, in fF. Each load is the top input
    of an evaluating domino gate of the same sizes, whose channel holds charge while the output is above VT
    and whose source and drain stay low."""
    channel_share = (vdd - NMOS_THRESHOLD_V) / (vdd - low_level_v)
    load = (oxide_ff_per_um2(NMOS_OXIDE_NM) * gate.stack_width
            * _channel_um(NMOS_OXIDE_NM, NMOS_MILLER_FF_PER_UM, gate.length) * channel_share
            + 2 * NMOS_MILLER_FF_PER_UM * gate.stack_width)
    inverter_overlap = (NMOS_MILLER_FF_PER_UM * gate.inverter_nmos_width
                        + PMOS_MILLER_FF_PER_UM * gate.inverter_pmos_width)
    return {
        "loads": loads * load,
        "keeper": switched_input_capacitance_pf(0, gate.keeper_width, gate.keeper_length, vdd) * 1e3,
        "keeper_nmos": switched_input_capacitance_pf(gate.keeper_nmos_width, 0, gate.length, vdd) * 1e3,
        "drain_junctions": (NMOS_JUNCTION_FF_PER_UM2 * gate.inverter_nmos_width
                            + PMOS_JUNCTION_FF_PER_UM2 * gate.inverter_pmos_width) * diffusion_um,
        "inverter_overlaps": DRAIN_FACTOR * inverter_overlap,
    }


def precharge_terms_ps(gate, low_level_v, loads=4, vdd=SPEC_SUPPLY_V, diffusion_um=None):
    """Precharge time by stage, in ps: the precharge PMOS charges the dynamic node to VDD/2 from the 50 %
    point of the clock, then the output NMOS pulls the output down to low_level_v."""
    if vdd != SPEC_SUPPLY_V:
        raise ValueError(f"the saturation currents are given at {SPEC_SUPPLY_V} V, not {vdd} V")
    if diffusion_um is None:
        diffusion_um = diffusion_length_um()
    pmos_ua = effective_current_ua(PMOS_SATURATION_UA_PER_UM * gate.precharge_width, PMOS_THRESHOLD_V, vdd)
    nmos_ua = effective_current_ua(NMOS_SATURATION_UA_PER_UM * gate.inverter_nmos_width, NMOS_THRESHOLD_V, vdd)
    dynamic_ff = sum(dynamic_node_terms_ff(gate, diffusion_um, vdd).values())
    output_ff = sum(output_terms_ff(gate, loads, low_level_v, diffusion_um, vdd).values())
    return {
        "dynamic": dynamic_ff * (vdd / 2) / pmos_ua * 1e3,
        "output": output_ff * (vdd - low_level_v) / nmos_ua * 1e3,
    }


def precharge_ps(gate, low_level_v, **options):
    return sum(precharge_terms_ps(gate, low_level_v, **options).values())


# CLOCK OF A SHARED-CLOCK FLIP-FLOP
# Metal1 coefficients of the kit's Magic extraction rules (ihp-sg13g2, style ngspice), in aF/um2 and aF/um:
# area and perimeter to substrate, and sidewall coupling to a parallel wire s um away of
# SIDEWALL / (s + SIDEWALL_OFFSET) per um of shared length.
METAL1_AREA_AF_PER_UM2 = 35.015
METAL1_PERIMETER_AF_PER_UM = 39.585
METAL1_SIDEWALL_AF = 28.735
METAL1_SIDEWALL_OFFSET_UM = -0.057

# A wire that runs beside one swinging the other way takes its coupling twice.
OPPOSITE_FACTOR = 2


@dataclass(frozen=True)
class SharedClock:
    """Widths in um, summed over fingers and bits, of the gates on a flop's clock pin and on the output of
    its local clock inverter, and the Metal1 tracks of both nets, which a schematic has none of."""
    inverter_nmos_width: float
    inverter_pmos_width: float
    clock_nmos_width: float          # clocked gates of the bits, beside the inverter's own
    clock_pmos_width: float
    inverse_nmos_width: float        # gates on the inverter's output
    inverse_pmos_width: float
    length: float
    bits: int
    clock_track_um: float = 0.0      # Metal1 length of the CLK track
    inverse_track_um: float = 0.0    # of the inverter's output tracks together
    coupled_um: float = 0.0          # length over which the two nets' tracks run side by side, both sides summed
    track_width: float = 0.0
    track_space: float = 1.0         # edge to edge, between a CLK track and its neighbour


def track_ff(length, width):
    return (METAL1_AREA_AF_PER_UM2 * length * width + METAL1_PERIMETER_AF_PER_UM * 2 * length) / 1e3


def coupling_ff(flop):
    return METAL1_SIDEWALL_AF / (flop.track_space + METAL1_SIDEWALL_OFFSET_UM) * flop.coupled_um / 1e3


def clock_terms_ff(flop, vdd=SPEC_SUPPLY_V, diffusion_um=None):
    """Capacitance that one clock cycle charges, by term, in fF. The gate-drain overlap of a clocked gate in
    a bit counts once, because with the data unchanged its drain does not swing against the clock."""
    if diffusion_um is None:
        diffusion_um = diffusion_length_um()
    nmos, pmos = flop.inverter_nmos_width, flop.inverter_pmos_width
    return {
        "inverter_input": switched_input_capacitance_pf(nmos, pmos, flop.length, vdd) * 1e3,
        "clock_gates": switched_input_capacitance_pf(flop.clock_nmos_width, flop.clock_pmos_width, flop.length, vdd,
                                                     drain_factor=1) * 1e3,
        "inverse_gates": switched_input_capacitance_pf(flop.inverse_nmos_width, flop.inverse_pmos_width, flop.length,
                                                       vdd, drain_factor=1) * 1e3,
        "inverter_junctions": (NMOS_JUNCTION_FF_PER_UM2 * nmos + PMOS_JUNCTION_FF_PER_UM2 * pmos) * diffusion_um,
        "inverter_overlaps": DRAIN_FACTOR * (NMOS_MILLER_FF_PER_UM * nmos + PMOS_MILLER_FF_PER_UM * pmos),
        "clock_wiring": track_ff(flop.clock_track_um, flop.track_width) + OPPOSITE_FACTOR * coupling_ff(flop),
        "inverse_wiring": track_ff(flop.inverse_track_um, flop.track_width) + OPPOSITE_FACTOR * coupling_ff(flop),
    }


CLOCK_PIN_TERMS = ("inverter_input", "clock_gates", "clock_wiring")


def clock_pin_ff(flop, vdd=SPEC_SUPPLY_V, **options):
    terms = clock_terms_ff(flop, vdd, **options)
    return sum(terms[name] for name in CLOCK_PIN_TERMS)


def clock_energy_per_bit_fj(flop, vdd=SPEC_SUPPLY_V, **options):
    """Energy of one clock cycle per bit: the clock pin and the inverter's output, each charged once to VDD."""
    return sum(clock_terms_ff(flop, vdd, **options).values()) * vdd ** 2 / flop.bits
