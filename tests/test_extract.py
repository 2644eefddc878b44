"""Drawn diffusion lengths and the folding of an RC extraction"""

from pathlib import Path

import numpy as np
import pytest
import klayout.db as kdb

from lovage import extract


def draw(path, horizontal=True):
    """One diffusion 10 um long with two gates of 0.15 um, at 2 um and 5 um from its left (or bottom) end."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    diff = layout.layer(*extract.DIFF_LAYER)
    poly = layout.layer(*extract.POLY_LAYER)

    def box(x1, y1, x2, y2):
        return kdb.Box(*(round(value * 1000) for value in ((x1, y1, x2, y2) if horizontal else (y1, x1, y2, x2))))

    cell.shapes(diff).insert(box(0, 0, 10, 2))
    cell.shapes(poly).insert(box(2, -0.2, 2.15, 2.2))
    cell.shapes(poly).insert(box(5, -0.2, 5.15, 2.2))
    layout.write(str(path))


@pytest.mark.parametrize("horizontal", [True, False])
def test_gate_lengths_run_to_the_diffusion_ends(tmp_path, horizontal):
    print("extract: two gates in one diffusion")
    gds = tmp_path / "pair.gds"
    draw(gds, horizontal)
    lengths = extract.gate_lengths(gds, "pair")
    first = (400, 0) if horizontal else (0, 400)
    second = (1000, 0) if horizontal else (0, 1000)
    assert sorted(lengths) == sorted([first, second])
    assert lengths[first] == pytest.approx((2.0, 7.85, 2.85))
    assert lengths[second] == pytest.approx((5.0, 4.85, 0.0))


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "pair.gds"
    draw(gds)
    with pytest.raises(extract.ExtractError):
        extract.gate_lengths(gds, "other")


def test_missing_layout_fails(tmp_path):
    print("extract: a GDS that is not there")
    assert extract.main(["pair", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 1


def effective(resistors, first, second):
    nodes = sorted({node for wire in resistors for node in wire[:2]})
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / value
        laplacian[j, j] += 1 / value
        laplacian[i, j] -= 1 / value
        laplacian[j, i] -= 1 / value
    keep = [number for number in range(len(nodes)) if number != index[first]]
    current = np.zeros(len(keep))
    current[keep.index(index[second])] = 1.0
    return np.linalg.solve(laplacian[np.ix_(keep, keep)], current)[keep.index(index[second])]


def test_series_node_folds_exactly():
    print("extract: a series chain of 1 and 2 ohm")
    wires, caps = extract.reduce_wiring([("a", "n1", 1.0), ("n1", "b", 2.0)], {"n1": 3e-15}, {"a", "b"}, "sub")
    assert wires == [("a", "b", pytest.approx(3.0))]
    assert caps["a"] == pytest.approx(2e-15)
    assert caps["b"] == pytest.approx(1e-15)


def test_bridge_keeps_its_resistance_in_either_order():
    print("extract: an unbalanced bridge")
    bridge = [("a", "m", 1.0), ("a", "n", 3.0), ("m", "n", 5.0), ("m", "b", 2.0), ("n", "b", 4.0)]
    before = effective(bridge, "a", "b")
    for wires in (bridge, list(reversed(bridge))):
        folded, _ = extract.reduce_wiring(wires, {}, {"a", "b"}, "sub")
        assert len(folded) == 1
        assert effective(folded, "a", "b") == pytest.approx(before)


def test_kept_nodes_stay():
    wires, _ = extract.reduce_wiring([("a", "n1", 1.0), ("n1", "b", 1.0), ("n1", "c", 1.0)], {}, {"a", "b", "c"}, "sub")
    assert {node for wire in wires for node in wire[:2]} == {"a", "b", "c"}
    assert effective(wires, "a", "b") == pytest.approx(2.0)


def test_zero_resistor_fails():
    with pytest.raises(extract.ExtractError):
        extract.reduce_wiring([("a", "b", 0.0)], {}, {"a"}, "sub")


def test_ground_capacitance_is_spread_by_shares_and_kept_whole():
    print("extract: 10 fF of a net over two pieces weighted 1 to 3")
    placed = extract.spread_capacitance(
        {("gate", "sub"): 10e-15, ("gate", "src"): 4e-15},
        {"gate__n1": 1.0, "gate__n2": 3.0},
        {"gate", "gate__n1", "gate__n2", "src"}, "sub")
    assert placed[("gate__n1", "sub")] == pytest.approx(2.5e-15)
    assert placed[("gate__n2", "sub")] == pytest.approx(7.5e-15)
    assert placed[("gate", "src")] == pytest.approx(4e-15)
    assert sum(placed.values()) == pytest.approx(14e-15)


def test_piece_names_become_node_names():
    assert extract.clean_node("src.t21") == "src__t21"
    assert extract.clean_node("a_10_20#") == "a_10_20"
    assert extract.net_of("src__t21") == "src"


def test_garbled_value_fails():
    with pytest.raises(extract.ExtractError):
        extract.parse_value("1.2x")
    assert extract.parse_value("3.5f") == pytest.approx(3.5e-15)


# Blocks in place of their part of the macro

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "build/netlists/lna.spice"
CORE = ROOT / "build/netlists/lna_core.spice"
MAGIC = ROOT / "build/extract/lna/c"


def element_counts(path, prefix=""):
    """Devices, wire resistors and capacitors of a written netlist, those of one block's prefix alone if given."""
    counts = {"X": 0, "R": 0, "C": 0}
    for line in extract.read_netlist(path):
        words = line.split()
        if words and words[0][0] in counts and words[0][1:].startswith(prefix):
            counts[words[0][0]] += 1
    return counts


def test_unlabelled_names_follow_the_block_origin():
    assert extract.shift_name("a_10_n20", 100, 50) == "a_110_30#"
    assert extract.shift_name("a_n10_20", 5, -40) == "a_n5_n20#"
    assert extract.shift_name("mid", 5, 5) is None


def test_device_key_takes_either_diffusion_first():
    first = extract.device_key("sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], ["w=2", "l=0.15", "ad=1"])
    second = extract.device_key("sky130_fd_pr__nfet_01v8", ["s", "g", "d", "b"], ["l=0.15", "w=2", "as=2"])
    assert first == second
    assert first != extract.device_key("sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"], ["w=4", "l=0.15"])


def test_macro_holds_the_core_rc_netlist():
    for path in (MACRO, CORE):
        assert path.is_file(), f"{path} is missing, run make netlists first"
    core = element_counts(CORE)
    placed = element_counts(MACRO, "xcore_")
    print(f"extract: core {core}, placed in the macro {placed}")
    assert placed["X"] == core["X"] and placed["R"] == core["R"]
    ports = next(line.split()[2:] for line in extract.read_netlist(MACRO) if line.startswith(".subckt"))
    assert ports == extract.schematic_ports(ROOT / "cells/lna.spice", "lna")


def test_block_device_with_no_counterpart_fails(tmp_path):
    netlist, ext = MAGIC / "lna_flat.spice", MAGIC / "lna_flat.ext"
    for path in (netlist, ext, CORE):
        assert path.is_file(), f"{path} is missing, run make netlists first"
    print("extract: a core netlist with one device more than the macro's extraction holds")
    text = CORE.read_text().replace(".ends lna_core", "Xextra vss vss vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5\n.ends lna_core")
    planted = tmp_path / "lna_core.spice"
    planted.write_text(text)
    gds = ROOT / "build/layout/lna.gds"
    with pytest.raises(extract.ExtractError, match="no counterpart"):
        extract.replace_blocks(netlist, ext, extract.gate_lengths(gds, "lna"), "lna",
                               extract.schematic_ports(ROOT / "cells/lna.spice", "lna"), {"xcore": planted},
                               extract.block_offsets(gds, "lna"), tmp_path / "lna.spice")
