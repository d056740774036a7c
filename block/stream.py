"""Merge the routed block's DEF with the cell GDS: klayout -b -r block/stream.py [-rd def_file=..] [-rd out=..]

KLayout's DEF reader makes an empty stand-in for any macro whose LEF it cannot find (it warns "creating
dummy macro") and then places the cell GDS wrongly, so the LEFs go in by absolute path and that warning
stops the merge.
"""

import os
import re
import sys
import tempfile

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyt")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
SITE_LEF = os.path.join(ROOT, "lef", "ibd_site.lef")
TOP = "ibd_block"
# KLayout names the cells of LEF vias VIA_<name>; they hold routing metal and cuts only
VIA_CELL = re.compile(r"^VIA_")


class StreamError(Exception):
    pass


def components(def_path):
    """Master names of the DEF's COMPONENTS section."""
    masters, inside = set(), False
    with open(def_path) as text:
        for line in text:
            words = line.split()
            if words[:1] == ["COMPONENTS"]:
                inside = True
            elif words[:2] == ["END", "COMPONENTS"]:
                inside = False
            elif inside and words[:1] == ["-"]:
                if len(words) < 3:
                    raise StreamError(f"{def_path}: unreadable component line: {line.strip()}")
                masters.add(words[2])
    if not masters:
        raise StreamError(f"{def_path}: no components")
    return masters


def read_captured(layout, path, options):
    """Read with the C++ reader's messages caught and returned; KLayout writes its warnings to stdout."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {fd: os.dup(fd) for fd in (1, 2)}
    with tempfile.TemporaryFile(mode="w+") as caught:
        for fd in saved:
            os.dup2(caught.fileno(), fd)
        try:
            layout.read(path, options)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, copy in saved.items():
                os.dup2(copy, fd)
                os.close(copy)
        caught.seek(0)
        text = caught.read()
    sys.stdout.write(text)
    return text


def merge(def_path, out_path):
    for path in (TECH, TECH_LEF, SITE_LEF, def_path):
        if not os.path.isfile(path):
            raise StreamError(f"missing {path}")
    masters = sorted(components(def_path))
    lefs, gds = [], []
    for cell in masters:
        lef = os.path.join(ROOT, "lef", f"{cell}.lef")
        layout = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
        for path in (lef, layout):
            if not os.path.isfile(path):
                raise StreamError(f"{cell}: missing {path}")
        lefs.append(lef)
        gds.append(layout)

    tech = pya.Technology()
    tech.load(TECH)
    options = tech.load_layout_options
    config = options.lefdef_config
    config.map_file = os.path.join(os.path.dirname(TECH), os.path.basename(config.map_file))
    config.read_lef_with_def = False
    config.lef_files = [TECH_LEF, SITE_LEF] + lefs
    config.macro_layout_files = gds
    options.lefdef_config = config

    layout = pya.Layout()
    log = read_captured(layout, def_path, options)
    if "dummy macro" in log:
        raise StreamError("KLayout created a stand-in for a macro; a LEF was not found")

    top = layout.cell(TOP)
    if top is None:
        raise StreamError(f"{def_path}: no cell {TOP}")
    for cell in masters:
        found = layout.cell(cell)
        if found is None or found.is_empty():
            raise StreamError(f"{cell}: no layout from {os.path.join('build', 'gds', cell + '.gds')}")
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index() or VIA_CELL.match(cell.name):
            continue
        if cell.name not in masters and cell.is_top():
            raise StreamError(f"orphan cell {cell.name}")
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    layout.write(out_path)
    return len(masters)


def main():
    def_path = os.path.abspath(globals().get("def_file", os.path.join(ROOT, "build", "block", f"{TOP}.def")))
    out_path = os.path.abspath(globals().get("out", os.path.join(ROOT, "build", "block", f"{TOP}.gds")))
    try:
        count = merge(def_path, out_path)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: wrote {out_path} ({count} cell masters)")
    return 0


sys.exit(main())
