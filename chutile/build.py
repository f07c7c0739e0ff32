"""Build every cell."""

import argparse
from pathlib import Path

from chutile import netlist
from chutile.blocks.cdac import cdac
from chutile.blocks.comparator import comparator
from chutile.blocks.latch import latch
from chutile.blocks.selectors import SLICES, bank_cell, slice_cell
from chutile.blocks.switch_bank import reset_cell

# Cells that the project builds, by name: the switch bank and every slice of it too
CELLS = {"latch": latch, "comparator": comparator, "cdac": cdac, "top_reset": reset_cell}
CELLS.update({name: (lambda name=name: slice_cell(name)) for name in SLICES})
CELLS["switch_bank"] = bank_cell


def build(names, folder):
    """Write each cell's GDS and SPICE under folder."""
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"build: unknown cell '{name}'; known are {', '.join(sorted(CELLS))}")
        circuit, cell = CELLS[name]()
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        cell.write_gds(folder / "gds" / f"{name}.gds")
        (folder / "spice" / f"{name}.spice").write_text(netlist.write(circuit))
        box = cell.bbox()
        print(f"built {name}: {box.width / 1000:.3f} um by {box.height / 1000:.3f} um")


def main():
    parser = argparse.ArgumentParser(description="Build every cell's layout and netlist.")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", type=Path, default=Path("build"))
    options = parser.parse_args()
    build(options.cells, options.out)


if __name__ == "__main__":
    main()
