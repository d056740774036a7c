"""Skew-tolerant domino timing of Harris and Horowitz, equations (1), (2), (6) and (7), in FO4 delays."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

# Arithmetic is exact on the decimal figures as written, so a waveform that meets a bound with
# equality (the paper's adder meets (1) so) is never flagged by a rounding error.


DECIMAL = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def number(value):
    if isinstance(value, Fraction):
        return value
    if isinstance(value, bool):
        raise ValueError(f"not a number: {value!r}")
    if isinstance(value, int):
        return Fraction(value)
    if isinstance(value, float):
        value = repr(value)
    if not isinstance(value, str) or not DECIMAL.fullmatch(value):
        raise ValueError(f"not a number: {value!r}")
    return Fraction(value)


def fmt(value, places=3):
    return f"{float(value):.{places}f}"


def phase_count(phases):
    if not isinstance(phases, int) or isinstance(phases, bool) or phases < 2:
        raise ValueError(f"a waveform needs at least two phases, not {phases!r}")
    return phases


def not_negative(value, name):
    value = number(value)
    if value < 0:
        raise ValueError(f"{name} cannot be negative ({fmt(value)})")
    return value


# EQUATIONS

def precharge_needed(t_prech, t_skew):
    """Equation (1): the least precharge window t_p."""
    return number(t_prech) + number(t_skew)


def evaluation_needed(period, phases, t_skew, t_hold):
    """Equation (2): the least evaluation time t_e."""
    return number(period) / phase_count(phases) + number(t_skew) + number(t_hold)


def skew_max(period, phases, t_hold, t_prech):
    """Equations (1) and (2) with one skew in both (Fig. 7)."""
    phases = phase_count(phases)
    return ((phases - 1) * number(period) / phases - number(t_hold) - number(t_prech)) / 2


def skew_plus_borrow(period, phases, t_hold, t_prech, t_skew_local):
    """Equation (6) with the global skew taken to the left side: t_skew_global + t_borrow."""
    phases = phase_count(phases)
    return ((phases - 1) * number(period) / phases - number(t_hold) - number(t_prech)
            - number(t_skew_local))


def borrow(period, phases, t_hold, t_prech, t_skew_local, t_skew_global):
    """Equation (6): the time borrowing window."""
    return skew_plus_borrow(period, phases, t_hold, t_prech, t_skew_local) - number(t_skew_global)


def race_bound(period, phases, t_e, t_cd):
    """Equation (7): the global skew must stay below this."""
    phases = phase_count(phases)
    return (phases - 1) * number(period) / phases - number(t_e) + number(t_cd)


# CHECKS

@dataclass(frozen=True)
class Flag:
    equation: str
    text: str


def check_precharge(t_p, t_prech, t_skew):
    t_skew = not_negative(t_skew, "t_skew")
    needed = precharge_needed(t_prech, t_skew)
    if number(t_p) < needed:
        return Flag("(1)", f"precharge window {fmt(t_p)} is below t_prech + t_skew = {fmt(t_prech)} + "
                           f"{fmt(t_skew)} = {fmt(needed)}")
    return None


def check_overlap(overlap, t_hold, t_skew, name="overlap"):
    t_skew = not_negative(t_skew, "t_skew")
    needed = number(t_hold) + number(t_skew)
    if number(overlap) < needed:
        return Flag("(2)", f"{name} {fmt(overlap)} is below t_hold + t_skew = {fmt(t_hold)} + "
                           f"{fmt(t_skew)} = {fmt(needed)}")
    return None


def check_overlaps(overlaps, t_hold, t_skew):
    """Every adjacent overlap of a set of phases, named by the pair it joins."""
    count = len(overlaps)
    if count < 2:
        raise ValueError(f"{count} overlaps given; a set of phases has at least two")
    flags = []
    for index, overlap in enumerate(overlaps):
        name = f"overlap of phase {index + 1} and phase {(index + 1) % count + 1}"
        flag = check_overlap(overlap, t_hold, t_skew, name)
        if flag:
            flags.append(flag)
    return flags


def check_race(t_skew_global, period, phases, t_e, t_cd):
    t_skew_global = not_negative(t_skew_global, "t_skew_global")
    t_cd = not_negative(t_cd, "t_cd")
    bound = race_bound(period, phases, t_e, t_cd)
    if number(t_skew_global) >= bound:
        return Flag("(7)", f"global skew {fmt(t_skew_global)} is not below the race-through bound "
                           f"(N-1)/N T - t_e + t_cd = {fmt(bound)}")
    return None


@dataclass(frozen=True)
class Waveform:
    phases: int
    t_p: Fraction
    t_e: Fraction

    def __post_init__(self):
        phase_count(self.phases)
        object.__setattr__(self, "t_p", number(self.t_p))
        object.__setattr__(self, "t_e", number(self.t_e))
        if self.t_p <= 0 or self.t_e <= 0:
            raise ValueError("t_p and t_e must be positive")

    @property
    def period(self):
        return self.t_p + self.t_e

    @property
    def overlap(self):
        return self.t_e - self.period / self.phases


@dataclass(frozen=True)
class Budget:
    t_prech: Fraction
    t_hold: Fraction
    t_skew_local: Fraction
    t_skew_global: Fraction
    t_cd: Fraction = Fraction(0)

    def __post_init__(self):
        for field in ("t_prech", "t_hold", "t_skew_local", "t_skew_global", "t_cd"):
            object.__setattr__(self, field, number(getattr(self, field)))
        for field in ("t_prech", "t_skew_local", "t_skew_global", "t_cd"):
            not_negative(getattr(self, field), field)


def flag_lines(flags, indent="", clean=None):
    lines = [f"{indent}FLAG {flag.equation} {flag.text}" for flag in flags]
    return lines or ([f"{indent}{clean}"] if clean else [])


def check_waveform(waveform, budget):
    """The precharge window against the local skew, the overlap against the global skew, and race-through."""
    flags = [
        check_precharge(waveform.t_p, budget.t_prech, budget.t_skew_local),
        check_overlap(waveform.overlap, budget.t_hold, budget.t_skew_global),
        check_race(budget.t_skew_global, waveform.period, waveform.phases, waveform.t_e, budget.t_cd),
    ]
    return [flag for flag in flags if flag]


def waveform_lines(waveform, budget):
    """What a waveform leaves, as lines of text."""
    period, phases = waveform.period, waveform.phases
    total = skew_plus_borrow(period, phases, budget.t_hold, budget.t_prech, budget.t_skew_local)
    fixed = waveform.overlap - budget.t_hold
    return [
        f"N = {phases}, t_p = {fmt(waveform.t_p)}, t_e = {fmt(waveform.t_e)}, T = {fmt(period)}",
        f"t_prech = {fmt(budget.t_prech)}, t_hold = {fmt(budget.t_hold)}, "
        f"local skew = {fmt(budget.t_skew_local)}, global skew = {fmt(budget.t_skew_global)}, "
        f"t_cd = {fmt(budget.t_cd)}",
        f"(1) t_p - t_prech - local skew = {fmt(waveform.t_p - precharge_needed(budget.t_prech, budget.t_skew_local))}",
        f"(2) overlap t_e - T/N = {fmt(waveform.overlap)}, "
        f"less t_hold + global skew = {fmt(waveform.overlap - budget.t_hold - budget.t_skew_global)}",
        f"(6) global skew + borrow = {fmt(total)} (printed {fmt(total, 1)}) when t_p = t_prech + local skew, "
        f"and this waveform's borrow = {fmt(fixed - budget.t_skew_global)}",
        f"    this waveform's overlap less t_hold = {fmt(fixed)}",
        f"(7) race-through bound on the global skew = {fmt(race_bound(period, phases, waveform.t_e, budget.t_cd))}",
    ]


# THE PAPER

ADDER = Waveform(phases=4, t_p=Fraction("5.2"), t_e=Fraction("6.7"))
ADDER_BUDGET = Budget(t_prech=Fraction("4.2"), t_hold=0, t_skew_local=1, t_skew_global=0)
ADDER_PAPER = Fraction("3.7")

# Fig. 7: T = 16, t_prech = 4, t_hold = 0; N, t_skew_max and t_p as the paper prints them
FIG7_PERIOD, FIG7_PRECH, FIG7_HOLD = 16, 4, 0
FIG7_PAPER = {2: ("2", "6"), 3: ("3.33", "7.33"), 4: ("4", "8"), 6: ("4.66", "8.66"), 8: ("5", "9")}

# Fig. 10: T = 16, t_prech = 4, t_hold = 0, local skew 1, global skew 2. The text copy of the paper
# has no figure values; its text says that N = 4 borrows more than a full phase.
FIG10_PERIOD, FIG10_PRECH, FIG10_HOLD, FIG10_LOCAL, FIG10_GLOBAL = 16, 4, 0, 1, 2
FIG10_PHASES = (2, 3, 4, 6, 8)


def fig7_rows():
    rows = []
    for phases, (paper_skew, paper_tp) in FIG7_PAPER.items():
        skew = skew_max(FIG7_PERIOD, phases, FIG7_HOLD, FIG7_PRECH)
        rows.append((phases, skew, precharge_needed(FIG7_PRECH, skew), number(paper_skew), number(paper_tp)))
    return rows


def fig10_rows():
    rows = []
    for phases in FIG10_PHASES:
        window = borrow(FIG10_PERIOD, phases, FIG10_HOLD, FIG10_PRECH, FIG10_LOCAL, FIG10_GLOBAL)
        rows.append((phases, window, Fraction(FIG10_PERIOD, phases)))
    return rows


def paper_lines():
    lines = ["ADDER WAVEFORM (section IX)"]
    lines += ["  " + line for line in waveform_lines(ADDER, ADDER_BUDGET)]
    total = skew_plus_borrow(ADDER.period, ADDER.phases, ADDER_BUDGET.t_hold, ADDER_BUDGET.t_prech,
                             ADDER_BUDGET.t_skew_local)
    lines.append(f"  paper: global skew + borrow = {fmt(ADDER_PAPER, 1)}; here {fmt(total, 1)}")
    flags = check_waveform(ADDER, ADDER_BUDGET)
    lines += flag_lines(flags, "  ", "checks (1), (2), (7): pass")
    lines += ["", "FIG. 7 (T = 16, t_prech = 4, t_hold = 0), a comparison only",
              "  N   t_skew_max   paper   t_p     paper"]
    for phases, skew, t_p, paper_skew, paper_tp in fig7_rows():
        lines.append(f"  {phases:<3} {fmt(skew):<12} {float(paper_skew):<7g} {fmt(t_p):<7} {float(paper_tp):g}")
    lines += ["", "FIG. 10 (T = 16, t_prech = 4, t_hold = 0, local skew 1, global skew 2), a comparison only",
              "  N   t_borrow   T/N"]
    for phases, window, phase in fig10_rows():
        lines.append(f"  {phases:<3} {fmt(window):<10} {fmt(phase)}")
    lines.append("  paper: no values in the text copy; N = 4 borrows more than a full phase")
    return lines


# MEASURED INPUTS

class StudyInputError(Exception):
    pass


# The study's quantities, the bench figure that signoff's specification rows measure for each, the
# unit of that figure, and which way is worse.
QUANTITIES = {
    "fo4_ps": ("fo4.fo4_ps", "ps"),
    "t_prech_fo4": ("dand2.t_prech_fo4", "FO4"),
    "t_hold_fo4": ("dand2.t_hold_fo4", "FO4"),
}

# A greater FO4 is a slower corner, a greater t_prech shortens every window, and a greater (less
# negative) t_hold asks for more overlap.
WORSE = "greatest"

STALE_PREFIXES = ("benches/", "build/gds/", "schematic/")


@dataclass(frozen=True)
class Measured:
    corners: tuple            # corner names in the order of the specification
    values: dict              # quantity -> {corner: Fraction}
    report: Path

    def worst(self, quantity):
        return worst_corner(self.values[quantity], self.corners)


def worst_corner(values, order):
    """The corner with the greatest value; a tie goes to the first corner in order."""
    if not values or not order:
        raise StudyInputError("no corner to pick from")
    best = None
    for corner in order:
        if corner not in values:
            raise StudyInputError(f"no value at corner {corner}")
        if best is None or values[corner] > values[best]:
            best = corner
    return best, values[best]


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise StudyInputError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyInputError(f"{path} cannot be read: {error}") from None


def configuration(root, config):
    """Corners, specification rows and bench decks of a signoff configuration and its includes."""
    data = load_toml(root / config)
    parts = [data]
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        parts.append(load_toml(root / name))
    corners, rows, decks, cells = [], {}, {}, []
    for part in parts:
        for table in ("corner", "spec", "bench"):
            entries = part.get(table, [])
            if not isinstance(entries, list) or not all(
                    isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in entries):
                raise StudyInputError(f"{config}: a [[{table}]] entry has no name")

        # Only the specification's corners carry a process; the others add view paths to them
        for corner in part.get("corner", []):
            if "process" in corner and corner["name"] not in corners:
                corners.append(corner["name"])
        for row in part.get("spec", []):
            if row["name"] in rows:
                raise StudyInputError(f"{config}: two [[spec]] rows named {row['name']}")
            rows[row["name"]] = row
        for bench in part.get("bench", []):
            decks[bench["name"]] = bench.get("deck")

        # Views of every cell, which the run must have hashed
        library = part.get("library", {})
        for cell in library.get("cells", []):
            for view in ("layout", "schematic"):
                if isinstance(library.get(view), str):
                    cells.append(library[view].replace("{cell}", cell))
    if not corners:
        raise StudyInputError(f"{config} defines no corner")
    return corners, rows, decks, cells


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_measured(root=".", config="signoff/ibdomino.toml", run="build/signoff/ibdomino"):
    """FO4, t_prech and t_hold at every corner, from the specification values of the last signoff run."""
    root = Path(root)
    corners, rows, decks, views = configuration(root, config)
    run = root / run
    report_path = run / "report.json"
    values_path = run / "spec" / "values.csv"

    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise StudyInputError(f"{report_path} is missing: run signoff run {config} first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyInputError(f"{report_path} cannot be read: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report.get("inputs"), dict) or not isinstance(report.get("figures"), dict):
        raise StudyInputError(f"{report_path} has no checks, inputs or figures")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise StudyInputError(f"{report_path} has no spec check: the run left it out")
    statuses = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise StudyInputError(f"{report_path}: a spec item has no name")
        if statuses.setdefault(item["name"], item.get("status")) != item.get("status"):
            raise StudyInputError(f"{report_path}: the spec item {item['name']} appears twice with two statuses")

    # Freshness: every bench deck, layout and schematic that the run read must be unchanged since.
    # Stretch rows gate nothing, so the study takes no figure from them.
    wanted = {row_name: row for row_name, row in rows.items()
              if not row.get("stretch") and any(row.get("figure") == figure for figure, _ in QUANTITIES.values())}
    benches = {row["figure"].split(".")[0] for row in wanted.values()}
    for bench in sorted(benches):
        deck = decks.get(bench)
        if deck is None:
            raise StudyInputError(f"{config} has no deck for the bench {bench}")
        views.append(deck)
    for name in views:
        if name not in report["inputs"]:
            raise StudyInputError(f"{report_path} lists no hash of {name}, so its age is unknown")
    for name, digest in sorted(report["inputs"].items()):
        if not name.startswith(STALE_PREFIXES):
            continue
        path = root / name
        if not path.is_file():
            raise StudyInputError(f"stale: {name}, read by the signoff run, is gone")
        if sha256(path) != digest:
            raise StudyInputError(f"stale: {name} changed after the signoff run; run signoff run {config} again")

    try:
        with open(values_path, newline="") as stream:
            table = list(csv.reader(stream))
    except FileNotFoundError:
        raise StudyInputError(f"{values_path} is missing") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise StudyInputError(f"{values_path} cannot be read: {error}") from None
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyInputError(f"{values_path} does not start with the header row,where,value,unit,netlist")

    values = {quantity: {} for quantity in QUANTITIES}
    by_row = {row_name: [] for row_name in wanted}
    by_figure = {figure: (quantity, unit) for quantity, (figure, unit) in QUANTITIES.items()}
    for line_number, line in enumerate(table[1:], start=2):
        if len(line) != 5:
            raise StudyInputError(f"{values_path} line {line_number} has {len(line)} fields, not 5")
        row_name, where, text, unit, netlist = line
        row = wanted.get(row_name)
        if row is None:
            continue
        quantity, expected_unit = by_figure[row["figure"]]
        if where not in corners:
            raise StudyInputError(f"{values_path} line {line_number}: {where!r} is not a corner")
        if where not in row.get("corners", corners):
            raise StudyInputError(f"{values_path} line {line_number}: the row {row_name} is not measured at {where}")
        if unit != expected_unit:
            raise StudyInputError(f"{values_path} line {line_number}: unit {unit!r}, not {expected_unit}")
        if netlist != "layout":
            raise StudyInputError(f"{values_path} line {line_number}: from the {netlist!r} netlist, "
                                  f"not the extracted layout")
        try:
            value = number(text)
        except ValueError:
            raise StudyInputError(f"{values_path} line {line_number}: {text!r} is not a number") from None
        if quantity == "fo4_ps" and value <= 0:
            raise StudyInputError(f"{values_path} line {line_number}: an FO4 of {text} ps")
        if where in values[quantity] and values[quantity][where] != value:
            raise StudyInputError(f"{values_path}: two values of {quantity} at {where}")
        values[quantity][where] = value
        by_row[row_name].append(value)

    for quantity, per_corner in values.items():
        missing = [corner for corner in corners if corner not in per_corner]
        if missing:
            raise StudyInputError(f"{values_path} has no {quantity} at {', '.join(missing)}")

    # Each row must be met, and the report's figure must be one of its values, so that both files
    # come from the same run
    for row_name, found in by_row.items():
        if not found:
            raise StudyInputError(f"{values_path} has no value of the row {row_name}")
        status = statuses.get(row_name)
        if status != "pass":
            raise StudyInputError(f"{report_path}: specification row {row_name} is {status or 'not judged'}, "
                                  f"not pass")
        figure = report["figures"].get(f"spec.{row_name}")
        if not isinstance(figure, (int, float)) or isinstance(figure, bool):
            raise StudyInputError(f"{report_path} has no figure spec.{row_name}")
        if not any(math.isclose(float(value), figure, rel_tol=1e-9, abs_tol=1e-12) for value in found):
            raise StudyInputError(f"{values_path} does not hold the report's figure spec.{row_name} = "
                                  f"{figure}: the two files come from different runs")

    return Measured(corners=tuple(corners), values=values, report=report_path)


def study_lines(measured, waveform=ADDER, local=1, global_=0, t_cd=0):
    lines = ["MEASURED (spec values of the signoff run, extracted layout)",
             "  corner   FO4 (ps)   t_prech (FO4)   t_hold (FO4)"]
    for corner in measured.corners:
        lines.append(f"  {corner:<8} {fmt(measured.values['fo4_ps'][corner], 2):<10} "
                     f"{fmt(measured.values['t_prech_fo4'][corner]):<15} "
                     f"{fmt(measured.values['t_hold_fo4'][corner])}")
    worst = {quantity: measured.worst(quantity) for quantity in QUANTITIES}
    for quantity, (corner, value) in worst.items():
        lines.append(f"  worst {quantity}: {fmt(value, 3)} at {corner} ({WORSE})")

    budget = Budget(t_prech=worst["t_prech_fo4"][1], t_hold=worst["t_hold_fo4"][1],
                    t_skew_local=local, t_skew_global=global_, t_cd=t_cd)
    lines += ["", "ADDER WAVEFORM ON SG13G2 (worst t_prech and worst t_hold)"]
    lines += ["  " + line for line in waveform_lines(waveform, budget)]
    flags = check_waveform(waveform, budget)
    lines += flag_lines(flags, "  ", "checks (1), (2), (7): pass")

    lines += ["", "  corner   T (ps)   global skew + borrow   t_p - t_prech - local skew"]
    for corner in measured.corners:
        total = skew_plus_borrow(waveform.period, waveform.phases, measured.values["t_hold_fo4"][corner],
                                 measured.values["t_prech_fo4"][corner], local)
        window = waveform.t_p - measured.values["t_prech_fo4"][corner] - number(local)
        period_ps = waveform.period * measured.values["fo4_ps"][corner]
        lines.append(f"  {corner:<8} {fmt(period_ps, 1):<8} {fmt(total):<22} {fmt(window)}")
    return lines, flags


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibdomino.skew")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("paper", help="the adder waveform, Fig. 7 and Fig. 10 of the paper")

    check = commands.add_parser("check", help="check a waveform against (1), (2) and (7)")
    check.add_argument("--phases", type=int, required=True)
    check.add_argument("--tp", required=True)
    check.add_argument("--te", required=True)
    check.add_argument("--tprech", required=True)
    check.add_argument("--thold", required=True)
    check.add_argument("--local-skew", default="0")
    check.add_argument("--global-skew", default="0")
    check.add_argument("--tcd", default="0")

    overlaps = commands.add_parser("overlaps", help="check adjacent phase overlaps against (2)")
    overlaps.add_argument("--thold", required=True)
    overlaps.add_argument("--skew", required=True)
    overlaps.add_argument("overlap", nargs="+")

    study = commands.add_parser("study", help="the study on the figures of the last signoff run")
    study.add_argument("--root", default=".")
    study.add_argument("--config", default="signoff/ibdomino.toml")
    study.add_argument("--run", default="build/signoff/ibdomino")
    study.add_argument("--local-skew", default="1")
    study.add_argument("--global-skew", default="0")
    study.add_argument("--tcd", default="0")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "paper":
            lines, flags = paper_lines(), check_waveform(ADDER, ADDER_BUDGET)
        elif arguments.command == "check":
            waveform = Waveform(arguments.phases, arguments.tp, arguments.te)
            budget = Budget(arguments.tprech, arguments.thold, arguments.local_skew, arguments.global_skew,
                            arguments.tcd)
            flags = check_waveform(waveform, budget)
            lines = waveform_lines(waveform, budget)
            lines += flag_lines(flags)
        elif arguments.command == "overlaps":
            flags = check_overlaps([number(value) for value in arguments.overlap], arguments.thold,
                                   arguments.skew)
            lines = [f"{len(arguments.overlap)} overlaps against t_hold {arguments.thold} + skew {arguments.skew}"]
            lines += flag_lines(flags)
        else:
            measured = read_measured(arguments.root, arguments.config, arguments.run)
            lines, flags = study_lines(measured, local=arguments.local_skew, global_=arguments.global_skew,
                                       t_cd=arguments.tcd)
            lines = [f"figures from {measured.report}", ""] + lines + [""] + paper_lines()
    except (StudyInputError, ValueError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{len(flags)} flagged" if flags else "no flag")
    return 1 if flags else 0


if __name__ == "__main__":
    sys.exit(main())
