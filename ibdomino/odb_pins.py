"""Write the Metal2 tracks and signal pins of an ODB as JSON: openroad -python -exit ibdomino/odb_pins.py ODB JSON"""

import json
import os
import sys

import odb


def rect(box):
    return [box.xMin(), box.yMin(), box.xMax(), box.yMax()]


def placed(transform, box):
    corners = []
    for x, y in ((box.xMin(), box.yMin()), (box.xMax(), box.yMax())):
        point = odb.Point(x, y)
        transform.apply(point)
        corners.append((point.getX(), point.getY()))
    (x0, y0), (x1, y1) = corners
    return [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]


def dump(odb_path):
    # read_db aborts the whole process on a missing file
    if not os.path.isfile(odb_path):
        raise SystemExit(f"odb_pins: missing {odb_path}")
    database = odb.dbDatabase.create()
    if odb.read_db(database, odb_path) is None:
        raise SystemExit(f"odb_pins: cannot read {odb_path}")
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise SystemExit(f"odb_pins: {odb_path} holds no block")
    block = chip.getBlock()

    metal2 = database.getTech().findLayer("Metal2")
    grid = block.findTrackGrid(metal2) if metal2 is not None else None
    patterns = []
    if grid is not None:
        patterns = [list(grid.getGridPatternX(k)) for k in range(grid.getNumGridPatternsX())]

    instances = []
    for inst in block.getInsts():
        transform = inst.getTransform()
        pins = {}
        for term in inst.getMaster().getMTerms():
            if term.getSigType() in ("POWER", "GROUND"):
                continue
            shapes = []
            for pin in term.getMPins():
                for box in pin.getGeometry():
                    layer = box.getTechLayer()
                    name = layer.getName() if layer is not None else ""
                    shapes.append([name] + placed(transform, box))
            pins[term.getName()] = shapes
        instances.append({
            "name": inst.getName(),
            "master": inst.getMaster().getName(),
            "placed": inst.isPlaced(),
            "bbox": rect(inst.getBBox()),
            "pins": pins,
        })
    return {
        "block": block.getName(),
        "dbu": block.getDbUnitsPerMicron(),
        "metal2_x_patterns": patterns,
        "instances": instances,
    }


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: openroad -python -exit ibdomino/odb_pins.py ODB JSON")
    design = dump(sys.argv[1])
    with open(sys.argv[2], "w") as out:
        json.dump(design, out, indent=1)
