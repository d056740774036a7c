import shutil
import subprocess
from pathlib import Path

import pytest

from ibdomino import generate

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 120  # s for one tool run


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run(command, cwd):
    return subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True,
                          timeout=TIMEOUT)


def routed_tree(tree, patch=None):
    """A copy of the block sources with its cell GDS and routed ODB and DEF under tree/build."""
    for folder in ("block", "lef", "lib"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = run([tool("patch"), "-p1", "-s", "-i", patch], tree)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply\n{applied.stdout}{applied.stderr}")
    if generate.main(["gds", "--out", str(tree / "build")]) != 0:
        pytest.fail("GDS generation failed")

    flow = run([tool("openroad"), "-no_init", "-exit", tree / "block" / "flow.tcl"], tree)
    if flow.returncode != 0 or not (tree / "build" / "block" / "ibd_block.odb").is_file():
        pytest.fail(f"flow.tcl exit {flow.returncode}\n{flow.stdout[-3000:]}{flow.stderr[-3000:]}")
    return tree
