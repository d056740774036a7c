import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff") / "ibdomino_keeper.toml"
PATCH = ROOT / "tests" / "faults" / "keeper_widened.patch"
LEAST = next(row["min"] for row in tomllib.loads((ROOT / CONFIG).read_text())["spec"]
             if row["name"] == "dand2_keeper_margin")
CORNERS = ["ss", "sf_cold", "sf_hot"]
PRINTED = re.compile(r"^keeper (\w+): (.*)$", re.M)
TIMEOUT = 600  # s for one signoff sim


def margins(tree, missed):
    """Stack-to-keeper margin of the schematic in tree at ss and both sf corners.

    signoff sim exits 1 when a row is missed, so that exit is taken only where the test expects a miss.
    """
    run = subprocess.run([tool("signoff"), "sim", str(CONFIG), "keeper", "--corner", ",".join(CORNERS),
                          "-j", "2", "--schematic"], cwd=tree, capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != (1 if missed else 0):
        pytest.fail(f"signoff sim exit {run.returncode}\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
    found = {}
    for corner, text in PRINTED.findall(run.stdout):
        values = dict(pair.split("=", 1) for pair in text.split(", "))
        found[corner] = float(values["margin"])
    assert sorted(found) == sorted(CORNERS), run.stdout[-3000:]
    return found


def copied(tree, patch=None):
    for folder in ("signoff", "schematic", "benches", "ibdomino"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run([tool("patch"), "-p1", "-s", "-i", str(patch)], cwd=tree, capture_output=True,
                                 text=True, timeout=TIMEOUT)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply\n{applied.stdout}{applied.stderr}")
    return tree


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return margins(copied(tmp_path_factory.mktemp("clean")), missed=False)


@pytest.fixture(scope="module")
def widened(tmp_path_factory):
    return margins(copied(tmp_path_factory.mktemp("widened"), PATCH), missed=True)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug: ")


def test_patch_widens_the_keeper_only(tmp_path):
    tree = copied(tmp_path, PATCH)
    original = (ROOT / "schematic" / "ibd_dand2_1.spice").read_text().splitlines()
    widened = (tree / "schematic" / "ibd_dand2_1.spice").read_text().splitlines()
    changed = [(before, after) for before, after in zip(original, widened) if before != after]
    assert len(original) == len(widened)
    assert changed == [("XMP1 dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1",
                        "XMP1 dyn Y VDD VDD sg13_lv_pmos w=0.55u l=0.18u ng=1")]


@pytest.mark.parametrize("corner", CORNERS)
def test_clean_keeper_passes(clean, corner):
    assert clean[corner] >= LEAST


def test_widened_keeper_passes_at_ss(widened):
    assert widened["ss"] >= LEAST


@pytest.mark.parametrize("corner", ["sf_cold", "sf_hot"])
def test_widened_keeper_fails_at_sf(widened, corner):
    assert widened[corner] < LEAST
