"""Build the drawn views: python -m ibdomino.generate gds|lef [CELL ...]."""

import argparse
import sys
from pathlib import Path

from ibdomino import lef, layout, rules, template

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ibdomino.generate")
    parser.add_argument("view", choices=("gds", "lef"))
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)

    table = rules.load()
    row = template.load(rules=table)
    names = args.cells or list(layout.CELLS)
    unknown = [name for name in names if name not in layout.CELLS]
    if unknown:
        parser.error(f"unknown cell(s): {', '.join(unknown)}")

    for name in names:
        cell = layout.build(name, table, row)
        if args.view == "gds":
            path = cell.write_gds(table, args.out / "gds" / f"{name}.gds")
        else:
            path = args.out / "lef" / f"{name}.lef"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(lef.macro(cell, row))
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    if args.view == "lef":
        path = args.out / "lef" / f"{row.site}.lef"
        path.write_text(lef.site(row))
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
