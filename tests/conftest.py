# ======================================================================
# conftest.py   shared test markers
# ======================================================================

import shutil

import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "needs_ngspice: the test runs ngspice and fails where it is missing")


# A test that needs ngspice fails where it is missing, because a skipped
# simulation would let pytest exit 0 with nothing simulated.
def pytest_runtest_setup(item):
    if item.get_closest_marker("needs_ngspice") and shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and this test needs it", pytrace=False)
