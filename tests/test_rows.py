"""Gate rows, channel assignment and the switch bank's slices."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from chutile import tech
from chutile.blocks.cdac import cdac
from chutile.blocks.selectors import (LINE_ORDER, SLICES, STACK, bank_cell, bank_reach, device_stack, line_column,
                                     part, slice_cell)
from chutile.blocks.switch_bank import PORTS
from chutile.circuit import Device
from chutile.rows.channel import GAP, ChannelError, assign, density
from chutile.rows.gates import SLOT, Chain, Stack, gate_cell
from chutile.rows.slice import COLUMN_LEFT, COLUMN_RIGHT, line_x

ROOT = Path(__file__).resolve().parents[1]

# Column of the front end, in nm
COLUMN_WIDTH = 37500

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def slices():
    """Every slice's circuit and cell, built once for the module."""
    found = {}
    for name in SLICES:
        print(f"building {name}", flush=True)
        found[name] = slice_cell(name)
    return found


# Channel assignment

# Four nets, three of which overlap at x = 840 nm once each is grown by the gap: the left-edge order puts a, b and d
# on tracks 0, 1 and 2, and c after a on track 0
OVERLAPPING = {"a": (0, 840), "b": (420, 1260), "d": (840, 1680), "c": (2520, 3360)}


def test_left_edge_tracks_by_hand():
    print("assigning four nets by the left-edge rule")
    assert assign(OVERLAPPING) == {"a": 0, "b": 1, "d": 2, "c": 0}
    assert density(OVERLAPPING) == 3


def test_left_edge_takes_nets_by_left_end():
    # Taken by right ends instead, b and c would share track 0 and a go to track 1
    spans = {"a": (0, 2520), "b": (420, 840), "c": (1680, 2100)}
    assert assign(spans) == {"a": 0, "b": 1, "c": 1}


def test_left_edge_is_the_same_in_either_order():
    reversed_order = dict(reversed(list(OVERLAPPING.items())))
    assert assign(reversed_order) == assign(OVERLAPPING)


def test_left_edge_refuses_one_net_too_many_by_name():
    assert assign(OVERLAPPING, tracks=3) == assign(OVERLAPPING)
    with pytest.raises(ChannelError, match="^d: no free track among the channel's 2"):
        assign(OVERLAPPING, tracks=2)


def test_left_edge_shares_a_track_at_the_gap_and_not_below_it():
    at_gap = {"a": (0, 100), "b": (100 + GAP, 900 + GAP)}
    below_gap = {"a": (0, 100), "b": (100 + GAP - 10, 900 + GAP)}
    assert assign(at_gap, grid=10) == {"a": 0, "b": 0}
    assert assign(below_gap, grid=10) == {"a": 0, "b": 1}


def test_left_edge_refuses_a_pin_off_the_grid():
    with pytest.raises(ChannelError, match="^b: a point at 1270 nm is off the 210 nm grid"):
        assign({"a": (0, 420), "b": (1270, 1680)})
    with pytest.raises(ChannelError, match="^a: span 840 to 420 nm runs backwards"):
        assign({"a": (840, 420)})


# Gate cells

def inverter_stack(n_net="Y", p_net="Y"):
    n = Chain(NFET, 420, ["VSS", n_net], ["A"], [150], "VSS")
    p = Chain(PFET, 840, ["VDD", p_net], ["A"], [150], "VDD")
    return Stack(n=n, p=p)


def nand2_stack():
    n = Chain(NFET, 420, ["VSS", "S1", "Y"], ["A", "B"], [150, 150], "VSS")
    p = Chain(PFET, 420, ["VDD", "Y", "VDD"], ["A", "B"], [150, 150], "VDD")
    return Stack(n=n, p=p)


def test_gate_pins_on_the_grid_one_a_slot():
    print("drawing a NAND2")
    gate = gate_cell("nand2", [nand2_stack()], outside={"A", "B", "Y"})
    assert gate.pins == [("A", 2 * SLOT), ("Y", 3 * SLOT), ("B", 4 * SLOT), ("Y", 5 * SLOT)]
    assert gate.width == 6 * SLOT


def test_gate_leaves_a_series_node_bare_unless_it_leaves_the_cell():
    gate = gate_cell("nand2", [nand2_stack()], outside={"A", "B", "Y"})
    assert "S1" not in [net for net, _ in gate.pins]

    # A series node that leaves the cell needs a pin where the p column already has Y's
    with pytest.raises(ValueError, match=r"the n and p columns at 1260 nm are on different nets \['S1', 'Y'\]"):
        gate_cell("nand2", [nand2_stack()], outside={"A", "B", "Y", "S1"})


def test_gate_refuses_two_nets_in_one_column():
    with pytest.raises(ValueError, match="different nets"):
        gate_cell("bad", [inverter_stack("Y", "Z")], outside={"A", "Y", "Z"})


def test_gate_refuses_a_band_too_wide():
    with pytest.raises(ValueError, match="wider than the row's 1680 nm band"):
        Chain(NFET, 1685, ["VSS", "Y"], ["A"], [150], "VSS")


def test_wide_device_splits_into_equal_fingers():
    device = Device("M1", PFET, "D", "G", "S", "VDD", 2520, 150)
    stack = device_stack(device)
    assert (stack.p.width, stack.p.columns, stack.p.gates) == (1260, ["S", "D", "S"], ["G", "G"])


def test_island_well_keeps_its_gap_inside_the_cell():
    island = Chain(PFET, 420, ["VDD", "HIGH", "G"], ["G", "DRIVE"], [150, 150], "HIGH")
    gate = gate_cell("boot", [inverter_stack(), Stack(p=island)], outside={"A", "Y", "HIGH", "G", "DRIVE"})
    (x0, x1), = gate.gaps
    assert 0 <= x0 and x1 <= gate.width
    assert [net for net, _ in gate.pins].count("HIGH") == 2


# Slices

def test_every_slice_fits_the_column(slices):
    for name, (_, cell) in slices.items():
        box = cell.bbox()
        print(f"{name}: {box.width / 1000:.3f} um by {box.height / 1000:.3f} um")
        assert (box.x0, box.x1) == (COLUMN_LEFT, COLUMN_RIGHT)
        assert box.width <= COLUMN_WIDTH


def test_lines_cross_every_slice_at_the_same_x(slices):
    expected = {line_x(column) for column, net in enumerate(LINE_ORDER) if net is not None}
    for name, (_, cell) in slices.items():
        height = cell.bbox().height
        found = {(box.x0 + box.x1) // 2 for box in cell.boxes("met4") if box.y0 == 0 and box.y1 == height}
        assert found == expected, name


def test_every_port_on_its_line(slices):
    for name, (circuit, cell) in slices.items():
        labels = {port: box for port, _, box in cell.labels}
        for port in circuit.ports:
            column = line_column(port)
            if column is None:
                continue
            assert labels[port].centre[0] == line_x(column), f"{name} {port}"


def gds_labels(path, layer):
    """Labels of one layer's label purpose in a GDS file, as {text: x in nm}."""
    library = gdstk.read_gds(str(path))
    number, kind = tech.LABELS[layer]
    found = {}
    for label in library.top_level()[0].labels:
        if (label.layer, label.texttype) == (number, kind):
            found[label.text] = round(label.origin[0] * 1000)
    return found


def test_plate_pins_at_the_collectors_read_from_both_layouts(slices, tmp_path):
    print("writing the array and every selector, and reading their labels back")
    _, array = cdac()
    array.write_gds(tmp_path / "cdac.gds")
    collectors = gds_labels(tmp_path / "cdac.gds", "met1")
    assert len(collectors) == 16
    checked = 0
    for name, (circuit, cell) in slices.items():
        if not name.startswith("selector"):
            continue
        path = tmp_path / f"{name}.gds"
        cell.write_gds(path)
        plates = gds_labels(path, "met1")
        assert len(plates) == 1, name
        (port, x), = plates.items()
        assert x == collectors[port], f"{name}: {port} at {x} nm, its collector at {collectors[port]} nm"
        checked += 1

        # Run every collector through the slice on met1
        height = cell.bbox().height
        lines = {(box.x0 + box.x1) // 2 for box in cell.boxes("met1") if box.y0 == 0 and box.y1 == height}
        assert set(collectors.values()) <= lines, name
    assert checked == 16


def test_slice_circuits_cover_the_bank_once():
    from chutile.blocks.selectors import bank

    whole = bank()
    names = [item.name for item in whole.devices + whole.instances]
    drawn = [item.name for name in SLICES for item in part(name).devices + part(name).instances]
    assert sorted(drawn) == sorted(names)


def build(folder, cell):
    result = subprocess.run([sys.executable, "-m", "chutile.build", "--out", str(folder), cell], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr[-2000:]


def test_two_builds_of_a_slice_are_the_same(tmp_path):
    print("building selector_p6 twice, each in a fresh interpreter")
    build(tmp_path / "first", "selector_p6")
    build(tmp_path / "second", "selector_p6")
    for view in ("gds/selector_p6.gds", "spice/selector_p6.spice"):
        first, second = (tmp_path / run / view for run in ("first", "second"))
        assert first.read_bytes() == second.read_bytes(), view


# The switch bank stacked

def test_bank_stacks_every_slice_once_by_abutment():
    assert sorted(STACK) == sorted(SLICES)
    _, cell = bank_cell()
    y = 0
    for placement in sorted(cell.placements, key=lambda placement: placement.y):
        box = placement.bbox()
        assert (box.y0, box.x0, box.x1) == (y, COLUMN_LEFT, COLUMN_RIGHT), placement.name
        y = box.y1
    assert y == cell.bbox().height


def test_bank_plates_at_the_collectors_read_from_both_layouts(tmp_path):
    print("writing the array and the switch bank, and reading their plate labels back")
    _, array = cdac()
    array.write_gds(tmp_path / "cdac.gds")
    collectors = gds_labels(tmp_path / "cdac.gds", "met1")
    circuit, cell = bank_cell()
    cell.write_gds(tmp_path / "switch_bank.gds")
    plates = gds_labels(tmp_path / "switch_bank.gds", "met1")
    assert plates == collectors
    assert sorted(plates) == sorted(port for port in PORTS if port.startswith(("BP", "BN", "DUM")))
    assert sorted(circuit.ports) == sorted(PORTS)


def test_bank_labels_every_other_port_on_its_line():
    _, cell = bank_cell()
    labels = {port: (layer, box) for port, layer, box in cell.labels}
    assert sorted(labels) == sorted(PORTS)
    for port in PORTS:
        layer, box = labels[port]
        if layer == "met4":
            assert (box.centre[0], box.y0) == (line_x(line_column(port)), 0), port


def test_bank_reach_stops_each_inner_line_at_its_users():
    reach = bank_reach()
    sin = line_column("SIN")
    assert reach["selector_p6"][sin] == (True, False)
    assert reach["phase_m"][sin] == (False, True)
    assert reach["selector_p0"][sin] == (True, False)
    assert reach["phase_sl"][sin] == (False, True)
    assert reach["phase_pass"][sin] == (False, False)
    assert reach["selector_p5"][line_column("BB5")] == (True, False)
    assert reach["selector_n5"][line_column("BB5")] == (False, True)
    assert reach["selector_n4"][line_column("VINP")] == (True, True)


def test_bank_reach_refuses_two_nets_on_one_column():
    with pytest.raises(ValueError, match="^phase_sl: BOOST and MBOOST would share column 25$"):
        bank_reach(["phase_m", "phase_sl", "selector_p6"])


def test_bank_runs_each_plate_line_from_its_own_slice_up():
    _, cell = bank_cell()
    collectors = {}
    for port, layer, box in cell.labels:
        if layer == "met1":
            collectors[port] = box.centre[0]
    top = cell.bbox().height
    for placement in cell.placements:
        circuit = part(placement.name)
        own = [port for port in circuit.ports if port in collectors]
        for port, x in collectors.items():
            lines = [box.moved(placement.x, placement.y) for box in placement.cell.boxes("met1")
                     if (box.x0 + box.x1) // 2 == x and box.width == 260]
            if own == [port]:
                assert len(lines) == 1 and lines[0].y1 == placement.bbox().y1 and lines[0].y0 > placement.y
            elif STACK.index(placement.name) < max(STACK.index(name) for name in STACK
                                                   if port in part(name).ports):
                assert [(line.y0, line.y1) for line in lines] == [(placement.y, placement.bbox().y1)], port
            else:
                assert lines == [], f"{placement.name} {port}"
    assert top > 0
