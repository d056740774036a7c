import shutil

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path
