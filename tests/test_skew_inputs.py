import hashlib
import json
import shutil
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from ibdomino.skew import QUANTITIES, Measured, StudyInputError, main, read_measured, study_lines, worst_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"
FIXTURES = ROOT / "tests" / "fixtures" / "study"
RUN = Path("build/signoff/ibdomino")

# Tree path, and the file it is copied from
CONFIGS = {
    "signoff/ibdomino.toml": CASES / "ibdomino.toml",
    "signoff/ibdomino.limits.toml": CASES / "ibdomino.limits.toml",
}
STAND_INS = {
    "benches/fo4.sp": CASES / "fo4.sp",
    "benches/dand2.sp": CASES / "dand2.sp",
    "build/gds/ibd_dand2_1.gds": CASES / "ibd_dand2_1_layout.txt",
    "build/block/ibd_block.gds": CASES / "ibd_block_layout.txt",
}

CLEAN = {
    "fo4_ps": {"tt": Fraction("58.2398"), "ss": Fraction("90.8033")},
    "t_prech_fo4": {"tt": Fraction("3.27531"), "ss": Fraction("3.228")},
    "t_hold_fo4": {"tt": Fraction("-0.385654"), "ss": Fraction("-0.322639")},
}


# TREE

def tree(tmp_path, configs=CONFIGS):
    """A project tree with the run's report and values, hashed against the stand-ins."""
    root = tmp_path / "project"
    for name, source in {**configs, **STAND_INS}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, root / name)
    (root / RUN / "spec").mkdir(parents=True)
    shutil.copyfile(FIXTURES / "values.csv", root / RUN / "spec" / "values.csv")
    report = json.loads((FIXTURES / "report.json").read_text())
    for name in report["inputs"]:
        report["inputs"][name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
    write_report(root, report)
    return root


def load_report(root):
    return json.loads((root / RUN / "report.json").read_text())


def write_report(root, report):
    (root / RUN / "report.json").write_text(json.dumps(report, indent=1))


def edit_report(root, edit):
    report = load_report(root)
    edit(report)
    write_report(root, report)


def values_path(root):
    return root / RUN / "spec" / "values.csv"


def replace_line(root, old, new):
    """One line of values.csv replaced, or dropped when new is None."""
    lines = values_path(root).read_text().splitlines()
    assert old in lines
    lines = [new if line == old else line for line in lines if line != old or new is not None]
    values_path(root).write_text("\n".join(lines) + "\n")


def fails(root, message):
    with pytest.raises(StudyInputError, match=message):
        read_measured(root)


# CLEAN TREE

def test_clean_tree_reads_every_corner(tmp_path):
    measured = read_measured(tree(tmp_path))
    assert measured.corners == ("tt", "ss")
    assert measured.values == CLEAN


def test_corners_follow_the_configuration_not_the_csv(tmp_path):
    root = tree(tmp_path)
    header, *lines = values_path(root).read_text().splitlines()
    values_path(root).write_text("\n".join([header] + lines[::-1]) + "\n")
    measured = read_measured(root)
    assert measured.corners == ("tt", "ss")
    assert measured.values == CLEAN


def add_views(root, names):
    """Stand-ins for cell views that the run hashed."""
    report = load_report(root)
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / "ibd_dand2_1_layout.txt", root / name)
        report["inputs"][name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
    write_report(root, report)


def project_views():
    cells = tomllib.loads((ROOT / "signoff" / "ibdomino.toml").read_text())["library"]["cells"]
    return [f"build/gds/{cell}.gds" for cell in cells] + [f"schematic/{cell}.spice" for cell in cells]


def test_project_configuration_maps_the_same_rows(tmp_path):
    configs = {name: ROOT / name for name in CONFIGS}
    root = tree(tmp_path, configs)
    add_views(root, project_views())
    assert read_measured(root).values == CLEAN


def test_cell_view_without_a_hash_fails(tmp_path):
    configs = {name: ROOT / name for name in CONFIGS}
    root = tree(tmp_path, configs)
    add_views(root, [name for name in project_views() if name != "schematic/ibd_fill_1.spice"])
    fails(root, r"lists no hash of schematic/ibd_fill_1.spice")


def test_worst_corners_of_the_run(tmp_path):
    measured = read_measured(tree(tmp_path))
    assert measured.worst("fo4_ps") == ("ss", Fraction("90.8033"))
    assert measured.worst("t_prech_fo4") == ("tt", Fraction("3.27531"))
    assert measured.worst("t_hold_fo4") == ("ss", Fraction("-0.322639"))


# MISSING OR GARBLED FILES

def test_missing_report_fails(tmp_path):
    root = tree(tmp_path)
    (root / RUN / "report.json").unlink()
    fails(root, r"report.json is missing")


def test_missing_values_fail(tmp_path):
    root = tree(tmp_path)
    values_path(root).unlink()
    fails(root, r"values.csv is missing")


@pytest.mark.parametrize("name", list(CONFIGS))
def test_missing_configuration_fails(tmp_path, name):
    root = tree(tmp_path)
    (root / name).unlink()
    fails(root, rf"{Path(name).name} is missing")


def test_configuration_not_toml_fails(tmp_path):
    root = tree(tmp_path)
    (root / "signoff/ibdomino.toml").write_text("[[bench]\nname = fo4\n")
    fails(root, r"ibdomino.toml cannot be read")


def test_spec_row_without_name_fails(tmp_path):
    root = tree(tmp_path)
    limits = root / "signoff/ibdomino.limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nfigure = "dand2.t_prech_fo4"\nmax = 4.2\n')
    fails(root, r"name")


@pytest.mark.parametrize("text", ["{\"checks\": {", "[]", "\xff\xfe"])
def test_garbled_report_fails(tmp_path, text):
    root = tree(tmp_path)
    (root / RUN / "report.json").write_bytes(text.encode("latin-1"))
    fails(root, r"report.json (cannot be read|has no checks, inputs or figures)")


def test_report_without_spec_check_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["checks"].pop("spec"))
    fails(root, r"has no spec check")


def test_failed_spec_item_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["checks"]["spec"]["items"][3].update(status="fail"))
    fails(root, r"row dand2_t_hold is fail, not pass")


def test_row_missing_from_spec_items_fails(tmp_path):
    root = tree(tmp_path)

    def drop(report):
        items = report["checks"]["spec"]["items"]
        items[:] = [item for item in items if item["name"] != "dand2_t_prech"]

    edit_report(root, drop)
    fails(root, r"row dand2_t_prech is not judged")


# VALUES TABLE

def test_wrong_header_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "row,where,value,unit,netlist", "row,corner,value,unit,netlist")
    fails(root, r"does not start with the header")


def test_line_with_four_fields_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_prech,ss,3.228,FO4,layout", "dand2_t_prech,ss,3.228,FO4")
    fails(root, r"line 5 has 4 fields, not 5")


@pytest.mark.parametrize("text", ["abc", "nan", "inf"])
def test_value_not_a_number_fails(tmp_path, text):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_prech,ss,3.228,FO4,layout", f"dand2_t_prech,ss,{text},FO4,layout")
    fails(root, rf"line 5: '{text}' is not a number")


def test_values_not_text_fails(tmp_path):
    root = tree(tmp_path)
    with open(values_path(root), "ab") as stream:
        stream.write(b"dand2_t_prech,ss,3.2\xff\xfe,FO4,layout\n")
    fails(root, r"values.csv")


def test_fo4_in_nanoseconds_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "fo4_tt,tt,58.2398,ps,layout", "fo4_tt,tt,58.2398,ns,layout")
    fails(root, r"line 2: unit 'ns', not ps")


def test_schematic_netlist_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_hold,tt,-0.385654,FO4,layout", "dand2_t_hold,tt,-0.385654,FO4,schematic")
    fails(root, r"line 6: from the 'schematic' netlist")


def test_unknown_corner_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_prech,ss,3.228,FO4,layout", "dand2_t_prech,ff,3.228,FO4,layout")
    fails(root, r"line 5: 'ff' is not a corner")


def test_missing_corner_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_hold,ss,-0.322639,FO4,layout", None)

    # The report's figure is the dropped ss value. It is set to the tt value so that the missing corner
    # is what fails, not the figure.
    edit_report(root, lambda report: report["figures"].update({"spec.dand2_t_hold": -0.385654}))
    fails(root, r"has no t_hold_fo4 at ss")


def test_two_values_at_one_corner_fail(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_prech,ss,3.228,FO4,layout",
                 "dand2_t_prech,ss,3.228,FO4,layout\ndand2_t_prech,tt,3.3,FO4,layout")
    fails(root, r"two values of t_prech_fo4 at tt")


# REPORT FIGURE AGAINST THE TABLE

def test_figure_from_another_run_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["figures"].update({"spec.dand2_t_prech": 3.31}))
    fails(root, r"does not hold the report's figure spec.dand2_t_prech = 3.31")


@pytest.mark.parametrize("row, value", [("dand2_t_prech", 3.27531), ("dand2_t_hold", -0.322639)])
@pytest.mark.parametrize("factor, reads", [
    (1, True),
    (1 + 0.5e-9, True),                     # inside rel_tol = 1e-9
    (1 + 2e-9, False),                      # just outside
    (1 + 1e-6, False),                      # 7th significant digit
])
def test_figure_tolerance(tmp_path, row, value, factor, reads):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["figures"].update({f"spec.{row}": value * factor}))
    if reads:
        read_measured(root)
    else:
        fails(root, rf"does not hold the report's figure spec.{row}")


def test_figure_missing_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["figures"].pop("spec.fo4_ss"))
    fails(root, r"has no figure spec.fo4_ss")


# STALE INPUTS

def test_changed_bench_deck_is_stale(tmp_path):
    root = tree(tmp_path)
    deck = root / "benches/fo4.sp"
    deck.write_bytes(deck.read_bytes() + b" ")
    fails(root, r"stale: benches/fo4.sp changed after the signoff run")


def test_removed_layout_is_stale(tmp_path):
    root = tree(tmp_path)
    (root / "build/gds/ibd_dand2_1.gds").unlink()
    fails(root, r"stale: build/gds/ibd_dand2_1.gds, read by the signoff run, is gone")


def test_unhashed_bench_deck_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["inputs"].pop("benches/dand2.sp"))
    fails(root, r"lists no hash of benches/dand2.sp")


def test_changed_block_is_not_stale(tmp_path):
    root = tree(tmp_path)
    block = root / "build/block/ibd_block.gds"
    block.write_bytes(block.read_bytes() + b" ")
    assert read_measured(root).values == CLEAN


# WORST CORNER

@pytest.mark.parametrize("quantity", list(QUANTITIES))
@pytest.mark.parametrize("ss_greater", [True, False])
def test_worst_corner_is_the_greatest(quantity, ss_greater):
    low, high = sorted(CLEAN[quantity].values())
    per_corner = {"tt": low, "ss": high} if ss_greater else {"tt": high, "ss": low}
    measured = Measured(corners=("tt", "ss"), values={quantity: per_corner}, report=Path("report.json"))
    assert measured.worst(quantity) == ("ss" if ss_greater else "tt", high)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_tie_goes_to_the_first_corner(order):
    assert worst_corner({"tt": Fraction(3), "ss": Fraction(3)}, order) == (order[0], Fraction(3))


def test_worst_corner_missing_corner_fails():
    with pytest.raises(StudyInputError, match="no value at corner ss"):
        worst_corner({"tt": Fraction(3)}, ("tt", "ss"))


def test_worst_corner_of_nothing_fails():
    with pytest.raises(StudyInputError, match="no corner to pick from"):
        worst_corner({}, ("tt", "ss"))


def test_worst_corner_without_order_fails():
    with pytest.raises(StudyInputError):
        worst_corner({"tt": Fraction(3)}, ())


# COMMAND LINE

def test_cli_names_the_worst_corners(tmp_path, capsys):
    assert main(["study", "--root", str(tree(tmp_path))]) == 0
    output = capsys.readouterr().out
    assert "worst fo4_ps: 90.803 at ss" in output
    assert "worst t_prech_fo4: 3.275 at tt" in output
    assert "worst t_hold_fo4: -0.323 at ss" in output


def test_cli_broken_tree_exits_2(tmp_path, capsys):
    root = tree(tmp_path)
    (root / RUN / "report.json").unlink()
    assert main(["study", "--root", str(root)]) == 2
    assert "report.json is missing" in capsys.readouterr().err


# CONFIGURATION AND TABLE DETAILS

def append_config(root, text):
    path = root / "signoff/ibdomino.toml"
    path.write_text(path.read_text() + text)


def test_corner_without_a_process_is_not_a_corner(tmp_path):
    root = tree(tmp_path)
    append_config(root, '\n[[corner]]\nname = "ff"\nlib = ["lib/ff.lib"]\n')
    assert read_measured(root).corners == ("tt", "ss")


def test_corner_with_a_process_needs_its_values(tmp_path):
    root = tree(tmp_path)
    append_config(root, '\n[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\n')
    fails(root, r"no fo4_ps at ff")


def test_stretch_row_of_a_study_figure_is_not_read(tmp_path):
    root = tree(tmp_path)
    append_config(root, '\n[[spec]]\nname = "fo4_stretch"\nfigure = "fo4.fo4_ps"\nstretch = true\n')
    with open(values_path(root), "a") as stream:
        stream.write("fo4_stretch,tt,999,ps,layout\n")
    assert read_measured(root).values == CLEAN


def test_two_spec_rows_of_one_name_fail(tmp_path):
    root = tree(tmp_path)
    append_config(root, '\n[[spec]]\nname = "dand2_t_hold"\nfigure = "dand2.t_hold_fo4"\nmax = 0\n')
    fails(root, r"two \[\[spec\]\] rows named dand2_t_hold")


def test_spec_item_twice_with_two_statuses_fails(tmp_path):
    root = tree(tmp_path)
    edit_report(root, lambda report: report["checks"]["spec"]["items"].append(
        {"name": "dand2_t_prech", "status": "fail", "text": ""}))
    fails(root, r"dand2_t_prech appears twice")


@pytest.mark.parametrize("text", ["1/3", "1_000", " 3.228", "3.228 ", "0x10", "3,2"])
def test_value_that_signoff_never_writes_fails(tmp_path, text):
    root = tree(tmp_path)
    replace_line(root, "dand2_t_prech,ss,3.228,FO4,layout", f"dand2_t_prech,ss,{text},FO4,layout")
    with pytest.raises(StudyInputError):
        read_measured(root)


@pytest.mark.parametrize("text", ["0", "-58.2398"])
def test_fo4_not_above_zero_fails(tmp_path, text):
    root = tree(tmp_path)
    replace_line(root, "fo4_tt,tt,58.2398,ps,layout", f"fo4_tt,tt,{text},ps,layout")
    fails(root, r"an FO4 of")


def test_row_without_any_value_is_named(tmp_path):
    root = tree(tmp_path)
    append_config(root, '\n[[spec]]\nname = "fo4_all"\nfigure = "fo4.fo4_ps"\nmax = 200\n')
    fails(root, r"no value of the row fo4_all")


def test_value_outside_the_corners_of_its_row_fails(tmp_path):
    root = tree(tmp_path)
    replace_line(root, "fo4_tt,tt,58.2398,ps,layout", "fo4_ss,tt,58.2398,ps,layout")
    fails(root, r"the row fo4_ss is not measured at tt")


# STUDY LINES AGAINST HAND FIGURES

def test_study_lines_per_corner_match_hand_figures():
    measured = Measured(corners=("tt", "ss"), values=CLEAN, report=Path("report.json"))
    lines, flags = study_lines(measured)
    assert flags == []

    # tt: T = 11.9 x 58.2398 ps = 693.05 ps; 3/4 x 11.9 + 0.385654 - 3.27531 - 1 = 5.035344;
    # 5.2 - 3.27531 - 1 = 0.92469
    assert lines[lines.index("  corner   T (ps)   global skew + borrow   t_p - t_prech - local skew") + 1].split() \
        == ["tt", "693.1", "5.035", "0.925"]

    # worst t_prech (tt) with worst t_hold (ss): 8.925 + 0.322639 - 3.27531 - 1 = 4.972329
    assert any(line.startswith("  (6) global skew + borrow = 4.972 ") for line in lines)
