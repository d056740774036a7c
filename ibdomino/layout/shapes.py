"""Drawn cell: rectangles on kit layers, pins, labels and the device list."""

import datetime
from dataclasses import dataclass, field
from pathlib import Path

from ibdomino.rules import GRID_NM, on_grid

# Fixed GDS timestamp, so that a rebuilt GDS is byte-identical
EPOCH = datetime.datetime(2000, 1, 1)


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    purpose: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    def contains(self, x0, y0, x1, y1):
        eps = 1e-9
        return self.x0 <= x0 + eps and self.y0 <= y0 + eps and self.x1 >= x1 - eps and self.y1 >= y1 - eps


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    label: tuple = None


@dataclass
class Layout:
    name: str
    width: float
    height: float
    kind: str = "CORE"
    rects: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    diffusion: dict = field(default_factory=dict)  # drain and source Activ area (um2) by net

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing", net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        values = [round(v, 6) for v in (x0, y0, x1, y1)]
        for value in values:
            if not on_grid(value):
                raise LayoutError(f"{self.name}: {layer} edge {value} is off the {GRID_NM} nm grid")
        if values[2] <= values[0] or values[3] <= values[1]:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {values}")
        shape = Rect(layer, purpose, *values, net=net)
        self.rects.append(shape)
        return shape

    def pin(self, name, direction, label, use="SIGNAL"):
        self.pins[name] = Pin(name, direction, use, tuple(round(v, 6) for v in label))

    def device(self, model, drain, gate, source, bulk, w, l):
        prefix = "MN" if "nmos" in model else "MP"
        index = sum(1 for d in self.devices if d.name.startswith(prefix))
        self.devices.append(Device(f"{prefix}{index}", model, drain, gate, source, bulk, w, l))

    def gate_area(self, net):
        return round(sum(d.w * d.l for d in self.devices if d.gate == net), 6)

    def on(self, layer, purpose="drawing"):
        return [r for r in self.rects if r.layer == layer and r.purpose == purpose]

    def net_metal(self, net):
        return [r for r in self.on("Metal1") if r.net == net]

    def write_gds(self, rules, path):
        import gdstk

        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for shape in self.rects:
            gds, datatype = rules.layer(shape.layer, shape.purpose)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=gds, datatype=datatype))
        text_layer, text_type = rules.layer("Metal1", "text")
        for pin in self.pins.values():
            cell.add(gdstk.Label(pin.name, pin.label, layer=text_layer, texttype=text_type))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path), timestamp=EPOCH)
        return path
