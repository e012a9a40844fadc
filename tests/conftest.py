# ======================================================================
# conftest.py   shared test markers and fixtures
# ======================================================================

import shutil

import pytest

from lerassist.kit import load_kit
from lerassist.layout.bitcell import draw_bitcell
from lerassist.layout.frame import column_frame
from lerassist.record import read_record


def pytest_configure(config):
    config.addinivalue_line("markers", "needs_ngspice: the test runs ngspice and fails where it is missing")


# A test that needs ngspice fails where it is missing, because a skipped
# simulation would let pytest exit 0 with nothing simulated.
def pytest_runtest_setup(item):
    if item.get_closest_marker("needs_ngspice") and shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and this test needs it", pytrace=False)


# ----------------------------------------------------------------------
# Kit, record and column frame
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def record():
    return read_record()


@pytest.fixture(scope="session")
def frame(kit, record):
    return column_frame(draw_bitcell(kit, record.bitcell)[1])
