"""Characterise the library: python -m ibdomino.characterise [--corner NAME] [--jobs N]."""

import argparse
import shutil
import sys
import time
from pathlib import Path

from ibdomino.characterise import cells, constraints, domino, flop, latch, liberty, runner


def _module(entry):
    return {"domino": domino, "flop": flop, "latch": latch}.get(entry.kind, cells)


def characterise(corner, lib_name, spec, netlists, runs_folder, jobs, lefs=runner.ROOT / "lef"):
    """Runs and collects every cell at one corner; returns the Liberty text and the number of runs."""
    plans = {name: _module(entry).plan(entry, corner, Path(netlists) / f"{name}.spice", spec.slews)
             for name, entry in spec.cells.items()}
    domino_cells = {name: entry for name, entry in spec.cells.items() if entry.kind == "domino"}
    for name, entry in domino_cells.items():
        plans[name] += constraints.plan(entry, corner, Path(netlists) / f"{name}.spice", spec.slews)
    every = [run for runs in plans.values() for run in runs]
    shutil.rmtree(Path(runs_folder) / corner.name, ignore_errors=True)
    results = runner.run_all(every, runs_folder, jobs)

    # the other grid points of each constraint are bracketed from its middle point
    neighbours = [run for name, entry in domino_cells.items()
                  for run in constraints.plan(entry, corner, Path(netlists) / f"{name}.spice", spec.slews, results)]
    neighbours += [run for name, entry in spec.cells.items() if entry.kind in ("flop", "latch")
                   for run in _module(entry).neighbours(entry, corner, Path(netlists) / f"{name}.spice", spec.slews,
                                                        results)]
    results.update(runner.run_all(neighbours, runs_folder, jobs))

    collected = []
    for name, entry in spec.cells.items():
        area = cells.area(Path(lefs) / f"{name}.lef", name)
        netlist = Path(netlists) / f"{name}.spice"
        data = _module(entry).collect(entry, corner, netlist, spec.slews, results, area)
        if name in domino_cells:
            data.constraints, data.pulse_widths = constraints.collect(entry, corner, netlist, spec.slews, results)
            data.clock = entry.clock
        collected.append(data)
    return liberty.library(lib_name, corner, spec, collected), len(every) + len(neighbours)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdomino.characterise")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--table", type=Path, default=cells.DEFAULT_TABLE)
    parser.add_argument("--netlists", type=Path, default=runner.ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=runner.ROOT / "lef", help="folder of the LEF that gives each area")
    parser.add_argument("--out", type=Path, default=runner.ROOT / "build" / "lib")
    parser.add_argument("--runs", type=Path, default=runner.ROOT / "build" / "char")
    parser.add_argument("--jobs", type=int, help="default: the cores this process may use")
    args = parser.parse_args(argv)

    try:
        spec = cells.load_table(args.table)
        known = runner.corners()
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            parser.error(f"unknown corner(s): {', '.join(unknown)}")
        begin = time.monotonic()
        total = 0
        for name in names:
            corner, lib_path = known[name]
            lib_name = Path(lib_path).stem
            text, count = characterise(corner, lib_name, spec, args.netlists, args.runs, args.jobs, args.lef)
            total += count
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / f"{lib_name}.lib").write_text(text)
            print(f"wrote {args.out / f'{lib_name}.lib'} ({count} ngspice runs)")
        seconds = time.monotonic() - begin
        print(f"{total} ngspice runs on {args.jobs or runner.workers()} workers in {seconds:.1f} s")
    except runner.CharacteriseError as error:
        print(f"ibdomino.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
