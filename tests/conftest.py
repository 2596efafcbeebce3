# ----------------------------------------------------------------------
#  conftest.py        shared fixtures for the miltile tests
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def tech():
    from miltile import tech as kit_tech
    return kit_tech.load("sky130A")
