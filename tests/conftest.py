import pytest

from support import strap_case


@pytest.fixture(scope="module")
def committed_strap():
    return strap_case()


@pytest.fixture(scope="module")
def plan(committed_strap):
    return committed_strap[0]


@pytest.fixture(scope="module")
def network(committed_strap):
    return committed_strap[1]
