"""Shared test fixtures."""

import sys
from pathlib import Path

import pytest

# Put the helper modules on the path under any pytest import mode
sys.path.insert(0, str(Path(__file__).parent))

from chutile.blocks.latch import latch  # noqa: E402


@pytest.fixture(scope="session")
def built_latch():
    """The latch's circuit and cell, built once for the session."""
    return latch()
