"""Expectations of the row cells that the tests hold apart from the generators."""

import dataclasses
import tomllib
from pathlib import Path

from ibdomino import hand
from readback import schematic

ROOT = Path(__file__).resolve().parent.parent

# Kit layer numbers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL1_PIN, METAL1_TEXT, BOUNDARY = (8, 2), (8, 25), (189, 4)

CLASSES = {name: entry["class"] for name, entry in
           tomllib.loads((ROOT / "tests" / "cases" / "cells.toml").read_text()).items()}
TAPPED = sorted(name for name, kind in CLASSES.items() if kind != "CORE SPACER")
DEVICE_CELLS = sorted(name for name in CLASSES if schematic(ROOT / "schematic" / f"{name}.spice", name)[1])

# IBD_DAND2_1 SCHEMATIC
DAND2 = hand.Domino(precharge_width=0.4, keeper_width=0.3, keeper_length=0.18, keeper_nmos_width=0.3,
                    stack_width=0.95, stack_height=3, inverter_nmos_width=0.35, inverter_pmos_width=0.95,
                    length=0.13)

# IBD_DOR2_1 SCHEMATIC: the A and B branches share the foot, one input high each
DOR2 = hand.Domino(precharge_width=0.5, keeper_width=0.3, keeper_length=0.18, keeper_nmos_width=0.3,
                   stack_width=0.95, stack_height=2, inverter_nmos_width=0.35, inverter_pmos_width=0.95,
                   length=0.13, branches=2)

# IBD_DFF2_1 SCHEMATIC: the local inverter has two fingers of each type, and each bit has four clocked gates on
# CLK and four on the inverter's output
DFF2 = hand.SharedClock(inverter_nmos_width=2 * 0.4, inverter_pmos_width=2 * 0.6, clock_nmos_width=2 * 0.8,
                        clock_pmos_width=2 * 1.2, inverse_nmos_width=2 * 0.8, inverse_pmos_width=2 * 1.2,
                        length=0.13, bits=2)

# IBD_DFF2_1 AS DRAWN: the CLK track is 7.79 um long, the two clkn tracks 8.55 um each, all 0.16 um wide, and the
# CLK track runs 0.32 um from a clkn track on both sides over its whole length
DFF2_DRAWN = dataclasses.replace(DFF2, clock_track_um=7.79, inverse_track_um=2 * 8.55, coupled_um=2 * 7.79,
                                 track_width=0.16, track_space=0.32)
