"""Check that every pin landing of a placed block lies on a Metal2 track: python -m ibdomino.pin_tracks ODB"""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ibdomino import rules, template
from ibdomino.layout import devices

READER = Path(__file__).resolve().parent / "odb_pins.py"


class PinTrackError(Exception):
    """The check cannot run: no ODB, no Metal2 tracks, no instance, or a design it cannot read."""


@dataclass(frozen=True)
class Landing:
    """Via1 landing on Metal1 in database units, and the site-centre grid it must sit on."""
    across: int
    along: int
    offset: int
    pitch: int


@dataclass
class Report:
    instances: int = 0
    pins: int = 0
    landings: int = 0
    faults: list = field(default_factory=list)


def landing_from_tables(dbu):
    table = rules.load()
    row = template.load(rules=table)
    across, along = devices.via_landing(table)
    return Landing(round(across * dbu), round(along * dbu),
                   round(row.metal2_offset * dbu), round(row.metal2_pitch * dbu))


def database_units(design):
    dbu = design.get("dbu") if isinstance(design, dict) else None
    if not isinstance(dbu, int) or dbu <= 0:
        raise PinTrackError(f"unreadable database units {dbu!r}")
    return dbu


def track_positions(patterns):
    found = set()
    for pattern in patterns:
        if len(pattern) != 3 or not all(isinstance(value, int) for value in pattern):
            raise PinTrackError(f"unreadable Metal2 track pattern {pattern}")
        origin, count, step = pattern
        if count < 1 or (count > 1 and step <= 0):
            raise PinTrackError(f"empty Metal2 track pattern {pattern}")
        found.update(origin + k * step for k in range(count))
    return found


def fits(shape, x, landing):
    """A Via1 landing centred at x fits in the shape, its endcaps along either direction."""
    x0, y0, x1, y1 = shape
    for wide, tall in ((landing.across, landing.along), (landing.along, landing.across)):
        if 2 * x0 <= 2 * x - wide and 2 * x + wide <= 2 * x1 and y1 - y0 >= tall:
            return True
    return False


def pin_landings(bbox, shapes, landing):
    """Site centres of the instance, in block x, where a Via1 lands on the pin's Metal1."""
    x0, _, x1, _ = bbox
    centres = range(x0 + landing.offset, x1, landing.pitch)
    return [x for x in centres if any(layer == "Metal1" and fits(rect, x, landing) for layer, *rect in shapes)]


def check(design, landing):
    try:
        dbu = design["dbu"]
        tracks = track_positions(design["metal2_x_patterns"])
        instances = design["instances"]
    except (KeyError, TypeError) as error:
        raise PinTrackError(f"unreadable design: {error!r}") from None
    if not tracks:
        raise PinTrackError("the ODB has no vertical Metal2 tracks")
    if not instances:
        raise PinTrackError("the ODB has no instance")

    report = Report()
    for inst in instances:
        try:
            name, bbox, pins, is_placed = inst["name"], inst["bbox"], inst["pins"], inst["placed"]
            shapes_of = {pin: [(shape[0], *map(int, shape[1:5])) for shape in shapes] for pin, shapes in pins.items()}
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise PinTrackError(f"unreadable instance {inst!r:.80}: {error!r}") from None
        report.instances += 1
        if not is_placed:
            report.faults.append(f"{name}: not placed")
            continue
        for pin, shapes in sorted(shapes_of.items()):
            report.pins += 1
            found = pin_landings(bbox, shapes, landing)
            if not found:
                report.faults.append(f"{name}/{pin}: no Via1 landing on a site centre")
            for x in found:
                report.landings += 1
                if x not in tracks:
                    nearest = min(tracks, key=lambda track: (abs(track - x), track))
                    report.faults.append(f"{name}/{pin}: landing at x = {x / dbu:.3f} um, "
                                         f"{(x - nearest) / dbu:+.3f} um from the Metal2 track at {nearest / dbu:.3f} um")
    if report.pins == 0:
        raise PinTrackError("no instance has a signal pin")
    return report


def read_odb(odb_path):
    """Run the ODB reader in OpenROAD's Python and return what it wrote."""
    odb_path = Path(odb_path).resolve()
    if not odb_path.is_file():
        raise PinTrackError(f"missing {odb_path}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise PinTrackError("openroad is not on the PATH")
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "pins.json"
        run = subprocess.run([openroad, "-python", "-exit", "-no_splash", str(READER), str(odb_path), str(out)],
                             capture_output=True, text=True, cwd=work)
        if run.returncode != 0 or not out.is_file():
            detail = (run.stderr.strip() or run.stdout.strip()).splitlines()[-1:] or ["no output"]
            raise PinTrackError(f"reading {odb_path} failed (exit {run.returncode}): {detail[0]}")
        try:
            return json.loads(out.read_text())
        except json.JSONDecodeError as error:
            raise PinTrackError(f"unreadable output of the ODB reader: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdomino.pin_tracks")
    parser.add_argument("odb", type=Path)
    args = parser.parse_args(argv)
    try:
        design = read_odb(args.odb)
        report = check(design, landing_from_tables(database_units(design)))
    except PinTrackError as error:
        print(f"pin_tracks: FAIL {error}")
        return 1
    for fault in report.faults:
        print(f"pin_tracks: {fault}")
    verdict = "FAIL" if report.faults else "PASS"
    print(f"pin_tracks: {verdict} {report.landings} landings of {report.pins} pins on {report.instances} instances, "
          f"{len(report.faults)} faults")
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main())
