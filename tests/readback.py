"""Readers of the written views, kept apart from the writers in ibdomino."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ibdomino.rules import to_nm as nm


class ReadError(ValueError):
    pass


# GDS
@dataclass
class Drawing:
    name: str
    boxes: dict = field(default_factory=dict)     # (layer, datatype) -> [(x0, y0, x1, y1)] in nm
    labels: list = field(default_factory=list)    # (text, layer, texttype, x, y) in nm

    def on(self, layer, datatype=0):
        return self.boxes.get((layer, datatype), [])


# GEOMETRY
def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return nm((dx * dx + dy * dy) ** 0.5)


def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def pieces(shapes):
    """Groups of shapes joined by touching."""
    groups = []
    for shape in shapes:
        joined = [group for group in groups if any(touching(shape, member) for member in group)]
        merged = [shape] + [member for group in joined for member in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def read_gds(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such GDS file")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ReadError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if cell is not None and top.name != cell:
        raise ReadError(f"{path}: top cell is {top.name}, expected {cell}")
    drawing = Drawing(top.name)
    for polygon in top.polygons:
        points = sorted({(nm(x), nm(y)) for x, y in polygon.points})
        xs = sorted({x for x, _ in points})
        ys = sorted({y for _, y in points})
        if len(polygon.points) != 4 or len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise ReadError(f"{path}: polygon on {polygon.layer}/{polygon.datatype} is not a rectangle")
        drawing.boxes.setdefault((polygon.layer, polygon.datatype), []).append((xs[0], ys[0], xs[1], ys[1]))
    for label in top.labels:
        x, y = label.origin
        drawing.labels.append((label.text, label.layer, label.texttype, nm(x), nm(y)))
    if top.references:
        raise ReadError(f"{path}: {top.name} holds cell references, which the row cells never draw")
    return drawing


# LEF
STATEMENTS = {
    "top": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"},
    "site": {"CLASS", "SYMMETRY", "SIZE"},
    "macro": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"},
    "pin": {"DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA"},
    "geometry": {"LAYER", "RECT"},
}


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = text.split()
        self.index = 0

    def next(self, context):
        if self.index >= len(self.items):
            raise ReadError(f"{self.path}: file ends inside {context}")
        self.index += 1
        return self.items[self.index - 1]

    def statement(self, keyword, context):
        if keyword not in STATEMENTS[context]:
            raise ReadError(f"{self.path}: unexpected '{keyword}' in {context}")
        words = []
        while (word := self.next(context)) != ";":
            words.append(word)
        return words

    def end(self, name, context):
        found = self.next(context)
        if found != name:
            raise ReadError(f"{self.path}: END {found} closes {context} {name}")


def _geometry(tokens, context):
    rects = []
    layer = None
    while (keyword := tokens.next(context)) != "END":
        words = tokens.statement(keyword, "geometry")
        if keyword == "LAYER":
            layer = words[0]
        else:
            if layer is None or len(words) != 4:
                raise ReadError(f"{tokens.path}: RECT {' '.join(words)} has no layer or not four numbers")
            rects.append((layer, *[nm(float(word)) for word in words]))
    return rects


def read_lef(path):
    """Sites and macros of a LEF file: {'sites': {name: {...}}, 'macros': {name: {...}}}."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such LEF file")
    tokens = _Tokens(path, path.read_text())
    result = {"sites": {}, "macros": {}}
    while True:
        keyword = tokens.next("the library")
        if keyword == "END":
            tokens.end("LIBRARY", "the library")
            break
        if keyword == "SITE":
            name = tokens.next("SITE")
            site = {}
            while (keyword := tokens.next("site")) != "END":
                site[keyword] = tokens.statement(keyword, "site")
            tokens.end(name, "site")
            result["sites"][name] = site
        elif keyword == "MACRO":
            name = tokens.next("MACRO")
            macro = {"pins": {}, "obs": []}
            while (keyword := tokens.next("macro")) != "END":
                if keyword == "PIN":
                    pin_name = tokens.next("PIN")
                    pin = {"ports": []}
                    while (keyword := tokens.next("pin")) != "END":
                        if keyword == "PORT":
                            pin["ports"].extend(_geometry(tokens, "port"))
                        else:
                            pin[keyword] = tokens.statement(keyword, "pin")
                    tokens.end(pin_name, "pin")
                    macro["pins"][pin_name] = pin
                elif keyword == "OBS":
                    macro["obs"].extend(_geometry(tokens, "obs"))
                else:
                    macro[keyword] = tokens.statement(keyword, "macro")
            tokens.end(name, "macro")
            result["macros"][name] = macro
        else:
            tokens.statement(keyword, "top")
    if tokens.index != len(tokens.items):
        raise ReadError(f"{path}: text after END LIBRARY")
    return result


# VERILOG AND SPICE
def verilog_ports(path, module):
    """{port: direction} of one module, directions as LEF spells them."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such Verilog file")
    text = re.sub(r"//.*", "", path.read_text())
    found = re.search(rf"\bmodule\s+{re.escape(module)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise ReadError(f"{path}: no module {module}")
    listed = [port.strip() for port in found.group(1).split(",") if port.strip()]
    directions = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", found.group(2)):
        for name in names.split(","):
            directions[name.strip()] = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}[kind]
    if sorted(listed) != sorted(directions):
        raise ReadError(f"{path}: ports {listed} and declarations {sorted(directions)} of {module} differ")
    return directions


def _length(text):
    scale = {"u": 1.0, "n": 1e-3}
    unit = text[-1]
    return nm(float(text[:-1]) * scale[unit]) if unit in scale else nm(float(text) * 1e6)


def schematic(path, subcircuit):
    """(ports, devices) of one subcircuit; a device is (model, w_nm, l_nm, drain, gate, source, bulk)."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such SPICE file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    starts = [k for k, words in enumerate(lines) if words[0].lower() == ".subckt" and words[1] == subcircuit]
    if len(starts) != 1:
        raise ReadError(f"{path}: expected one .subckt {subcircuit}, found {len(starts)}")
    ports = lines[starts[0]][2:]
    devices = []
    for words in lines[starts[0] + 1:]:
        if words[0].lower() == ".ends":
            return ports, devices
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise ReadError(f"{path}: cannot read '{' '.join(words)}' in {subcircuit}")
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) - {"w", "l", "ng"} or values.get("ng", "1") != "1":
            raise ReadError(f"{path}: {words[0]} has parameters this reader does not take: {values}")
        devices.append((words[5], _length(values["w"]), _length(values["l"]), *words[1:5]))
    raise ReadError(f"{path}: .subckt {subcircuit} has no .ends")
