import shutil
import struct
from pathlib import Path

import gdstk
import pytest

from ibdomino import layout
from routing import run, tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stream"
TOP = "ibd_block"
CELLS = ("ibd_inv_4", "ibd_dand2_1", "ibd_dor2_1", "ibd_dxor2_1", "ibd_dff2_1", "ibd_plat_1", "ibd_tap_1",
         "ibd_fill_1")
PICTURE_WIDTH = 1200  # pixels


# TOOLS
def klayout(script, **variables):
    command = [tool("klayout"), "-b", "-r", script]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return run(command, script.parent.parent)


def stream(tree, **variables):
    return klayout(tree / "block" / "stream.py", **variables)


def failure(result, tree):
    """The one stream: line of a run that must fail."""
    lines = [line for line in result.stderr.splitlines() if line.startswith("stream: ")]
    written = (tree / "build" / "block" / f"{TOP}.gds").exists()
    if result.returncode != 1 or len(lines) != 1 or written:
        pytest.fail(f"stream.py exit {result.returncode}, {len(lines)} stream: lines, GDS written: {written}\n"
                    f"{result.stdout}{result.stderr}")
    return lines[0]


def png_size(path):
    header = path.read_bytes()[:24]
    if header[:8] != b"\x89PNG\r\n\x1a\n" or header[12:16] != b"IHDR":
        pytest.fail(f"{path} is not a PNG")
    return struct.unpack(">II", header[16:24])


# ROUTED BLOCK
@pytest.fixture
def tree(routed, tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(routed, copy)
    return copy


# MERGE
def test_the_cell_list_is_the_library():
    assert sorted(CELLS) == sorted(layout.CELLS)


@pytest.fixture(scope="module")
def streamed(routed, tmp_path_factory):
    copy = tmp_path_factory.mktemp("streamed") / "tree"
    shutil.copytree(routed, copy)
    result = stream(copy)
    if result.returncode != 0:
        pytest.fail(f"stream.py exit {result.returncode}\n{result.stdout}{result.stderr}")
    return copy


def test_routed_block_streams_out(streamed):
    library = gdstk.read_gds(str(streamed / "build" / "block" / f"{TOP}.gds"))
    tops = library.top_level()
    assert [cell.name for cell in tops] == [TOP]

    placed = [reference.cell_name for reference in tops[0].references if reference.cell_name in CELLS]
    assert sorted(set(placed)) == sorted(CELLS)
    def_text = (streamed / "build" / "block" / f"{TOP}.def").read_text()
    components = next(int(line.split()[1]) for line in def_text.splitlines() if line.startswith("COMPONENTS "))
    assert len(placed) == components

    masters = {cell.name: cell for cell in library.cells}
    for name in sorted(set(placed)):
        assert masters[name].polygons, f"{name} holds no shapes"


# FAILURES
def test_lef_of_another_macro_fails(tree):
    shutil.copy(CASES / "other_macro.lef", tree / "lef" / "ibd_fill_1.lef")
    result = stream(tree)
    if "dummy macro" not in result.stdout + result.stderr:
        pytest.fail("KLayout made no dummy macro, so the case misses the check it is meant for")
    assert "LEF" in failure(result, tree)


def test_missing_cell_gds_fails(tree):
    (tree / "build" / "gds" / "ibd_tap_1.gds").unlink()
    line = failure(stream(tree), tree)
    assert "missing" in line and "ibd_tap_1.gds" in line


def test_empty_cell_gds_fails(tree):
    library = gdstk.Library()
    library.add(gdstk.Cell("ibd_fill_1"))
    library.write_gds(str(tree / "build" / "gds" / "ibd_fill_1.gds"))
    line = failure(stream(tree), tree)
    assert "no layout" in line and "ibd_fill_1" in line


def test_def_without_components_fails(tree):
    line = failure(stream(tree, def_file=CASES / "no_components.def"), tree)
    assert "no components" in line


def test_missing_def_fails(tree):
    (tree / "build" / "block" / f"{TOP}.def").unlink()
    line = failure(stream(tree), tree)
    assert "missing" in line and f"{TOP}.def" in line


# PICTURE
def test_picture_of_the_routed_block(streamed, tmp_path):
    out = tmp_path / f"{TOP}.png"
    result = klayout(streamed / "block" / "picture.py", out=out)
    assert result.returncode == 0, result.stdout + result.stderr
    width, height = png_size(out)
    assert width == PICTURE_WIDTH and height > 0


def test_picture_fails_without_a_gds(tmp_path):
    gds = tmp_path / f"{TOP}.gds"
    out = tmp_path / f"{TOP}.png"
    result = klayout(ROOT / "block" / "picture.py", gds=gds, out=out)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"picture: missing {gds}"]
    assert not out.exists()
