from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice with the kit's models (several seconds)")


@pytest.fixture
def repo():
    return REPO


@pytest.fixture
def cases():
    return CASES
