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
