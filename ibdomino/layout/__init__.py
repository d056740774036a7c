"""Cell generators of the ibdomino row."""

from dataclasses import replace

from ibdomino.layout.dcvs import dxor2
from ibdomino.layout.domino import Sizes, domino
from ibdomino.layout.fill import fill
from ibdomino.layout.flop import flop
from ibdomino.layout.flop import Sizes as FlopSizes
from ibdomino.layout.inverter import inverter
from ibdomino.layout.latch import latch
from ibdomino.layout.latch import Sizes as LatchSizes
from ibdomino.layout.tap import tap

DOMINO = Sizes(stack=0.95, precharge=0.4, keeper=0.3, keeper_length=0.18, keeper_n=0.3, inverter_n=0.35,
               inverter_p=0.95)

# Each row cell of the library, with its generator and the parameters that set its size
CELLS = {
    "ibd_inv_4": (inverter, {"sites": 4, "fingers": 2, "wn": 1.30, "wp": 1.94}),
    "ibd_dand2_1": (domino, {"sites": 8, "branches": (("B", "A"),), "sizes": DOMINO}),
    "ibd_dor2_1": (domino, {"sites": 8, "branches": (("A",), ("B",)), "sizes": replace(DOMINO, precharge=0.5)}),
    "ibd_dxor2_1": (dxor2, {"sites": 19, "sizes": replace(DOMINO, stack=0.98, precharge=0.6, inverter_n=0.55, inverter_p=1.5)}),
    "ibd_dff2_1": (flop, {"sites": 27, "bits": (("D0", "Q0"), ("D1", "Q1")),
                          "sizes": FlopSizes(n=0.4, p=0.6, output_n=0.5, output_p=0.78)}),
    "ibd_plat_1": (latch, {"sites": 9, "sizes": LatchSizes(n=0.5, p=0.75, output_n=0.8, output_p=1.2)}),
    "ibd_tap_1": (tap, {"sites": 2}),
    "ibd_fill_1": (fill, {"sites": 1}),
}


def build(name, rules, template):
    generator, parameters = CELLS[name]
    return generator(name, rules, template, **parameters)
