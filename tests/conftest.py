import pytest

from routing import routed_tree


@pytest.fixture(scope="session")
def routed(tmp_path_factory):
    """The block routed once for every test that only reads it or copies it."""
    return routed_tree(tmp_path_factory.mktemp("routed"))
