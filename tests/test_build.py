"""Rebuilt views."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def build(cell, folder, hash_seed):
    """Build one cell into folder in a fresh interpreter with its own string hash seed."""
    environment = dict(os.environ, PYTHONHASHSEED=str(hash_seed), PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "chutile.build", "--out", str(folder), cell], check=True, cwd=ROOT,
                   env=environment, stdout=subprocess.DEVNULL)
    return (folder / "gds" / f"{cell}.gds").read_bytes(), (folder / "spice" / f"{cell}.spice").read_bytes()


# Build twice and compare the bytes
@pytest.mark.parametrize("cell", ["latch", "cdac"])
def test_rebuild_same_bytes(cell, tmp_path):
    print(f"building {cell} with hash seeds 1 and 2")
    first_gds, first_spice = build(cell, tmp_path / "first", 1)
    second_gds, second_spice = build(cell, tmp_path / "second", 2)
    print(f"{cell}: {len(first_gds)} and {len(second_gds)} bytes of GDS")
    assert first_gds == second_gds
    assert first_spice == second_spice


# Tell two files that differ only in the header's time apart
def test_header_time_differs(tmp_path):
    import gdstk
    from datetime import datetime

    print("writing one library at two times")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("one").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "early.gds"), timestamp=datetime(1970, 1, 1))
    library.write_gds(str(tmp_path / "late.gds"), timestamp=datetime(1970, 1, 2))
    assert (tmp_path / "early.gds").read_bytes() != (tmp_path / "late.gds").read_bytes()
