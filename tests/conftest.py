"""Shared test fixtures."""

import sys
from pathlib import Path

import pytest

# Put the helper modules on the path under any pytest import mode
sys.path.insert(0, str(Path(__file__).parent))

from chutile.blocks.comparator import comparator  # noqa: E402
from chutile.blocks.latch import latch  # noqa: E402


@pytest.fixture(scope="session")
def built_latch():
    """The latch's circuit and cell, built once for the session."""
    return latch()


@pytest.fixture(scope="session")
def built_comparator():
    """The comparator's circuit and cell at its default sizes, built once for the session (about ten seconds)."""
    print("building the comparator")
    return comparator()


@pytest.fixture(scope="session")
def comparator_parts(built_comparator):
    """Each part of the built comparator as {instance name: (circuit, cell, placement)}."""
    circuit, cell = built_comparator
    placements = {placement.name: placement for placement in cell.placements}
    return {instance.name: (instance.circuit, placements[instance.name].cell, placements[instance.name])
            for instance in circuit.instances}


def load_bench(name):
    """A bench script of benches/ as a module."""
    import importlib.util

    path = Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
