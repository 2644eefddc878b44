"""Wiring resistance of RC netlists"""

import subprocess
import sys

import pytest

from conftest import ROOT, say
from lovage import MeasureError, wiring


def netlist(tmp_path, body, ports="p t"):
    path = tmp_path / "cell.spice"
    path.write_text(f"* cell, extracted by Magic\n.subckt cell {ports}\n{body}\n.ends cell\n")
    return wiring.read(path)


def test_series_adds():
    network = wiring.Network(["p"], [wiring.Resistor("Rw0", "p", "p__a", 3.0),
                                     wiring.Resistor("Rw1", "p__a", "p__t1", 7.0)], [])
    ohms = network.resistance("p", ["p__t1"])
    say(f"series 3 + 7 ohm: {ohms:.6f}")
    assert ohms == pytest.approx(10.0, rel=1e-12)


def test_parallel_halves(tmp_path):
    network = netlist(tmp_path, "Rw0 p p__t1 6\nRw1 p p__t1 3")
    ohms = network.resistance("p", ["p__t1"])
    say(f"6 ohm beside 3 ohm: {ohms:.6f}")
    assert ohms == pytest.approx(2.0, rel=1e-12)


def test_unbalanced_bridge(tmp_path):
    body = "\n".join(["Rw0 p p__a 1", "Rw1 p p__b 2", "Rw2 p__a p__t1 3", "Rw3 p__b p__t1 4", "Rw4 p__a p__b 5"])
    ohms = netlist(tmp_path, body).resistance("p", ["p__t1"])
    say(f"bridge of 1 to 5 ohm: {ohms:.6f}, expected 170/71")
    assert ohms == pytest.approx(170 / 71, rel=1e-12)


def test_tied_terminals_share_the_current(tmp_path):
    network = netlist(tmp_path, "Rw0 p p__t1 4\nRw1 p p__t2 4\nRw2 p p__t3 1e12")
    both = network.resistance("p", ["p__t1", "p__t2"])
    one = network.resistance("p", ["p__t1"])
    say(f"two 4 ohm paths tied: {both:.6f}, one alone: {one:.6f}")
    assert both == pytest.approx(2.0, rel=1e-9)
    assert one == pytest.approx(4.0, rel=1e-9)


def test_shared_drops_pick_the_same_worst_in_either_order(tmp_path):
    network = netlist(tmp_path, "Rw0 p p__n1 1\nRw1 p__n1 p__t1 2\nRw2 p__n1 p__t2 4")
    forward = network.shared_drops("p", ["p__t1", "p__t2"])
    backward = network.shared_drops("p", ["p__t2", "p__t1"])
    say(f"equal shares of 1 A: {forward}")
    assert forward["p__t1"] == pytest.approx(2.0, rel=1e-12)
    assert forward["p__t2"] == pytest.approx(3.0, rel=1e-12)
    assert max(forward.values()) == max(backward.values())


def test_own_resistance_is_the_first_resistors_in_parallel(tmp_path):
    network = netlist(tmp_path, "Rw0 p p__n1 0.5\nRw1 p__n1 p__t1 300\nRw2 p__n1 p__t2 600\nRw3 p__t1 p__t2 1e6")
    own = network.own_resistance(["p__t1", "p__t2"])
    say(f"300 ohm beside 600 ohm: {own:.6f}")
    assert own == pytest.approx(200.0, rel=1e-12)
    assert network.resistance("p", ["p__t1", "p__t2"]) == pytest.approx(200.5, rel=1e-9)


def test_two_nets_stay_apart(tmp_path):
    body = "\n".join([
        "Rw0 gate gate__label0xn1 0.2", "Rw1 gate__label0xn1 gate__label0xt1 2",
        "Rw2 src src__label2xn1 0.5", "Rw3 src__label2xn1 src__label2xt1 1.5",
        "X0 mid__a_1_1t0 gate__label0xt1 src__label2xt1 sub sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 w=2 l=0.15",
    ])
    network = netlist(tmp_path, body, ports="gate src mid sub")
    gates = network.gates("mid", "src")
    sources = network.channel_ends("src", "mid", "src")
    say(f"gates {gates}, sources {sources}")
    assert wiring.net("gate__label0xt1") == "gate"
    assert network.resistance("gate", gates) == pytest.approx(2.2, rel=1e-12)
    assert network.resistance("src", sources) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasureError, match="not joined"):
        network.resistance("gate", sources)


def test_plates_follow_the_top_plate_first(tmp_path):
    body = "Rw0 vss vss__n1 0.25\nRw1 vss__n1 vss__t1 0.5\nX1 ibias__t0 vss__t1 sky130_fd_pr__cap_mim_m3_1 l=70 w=70"
    network = netlist(tmp_path, body, ports="ibias vss")
    plate = network.plate("ibias", "vss", "bottom")
    assert plate == "vss__t1"
    assert network.resistance("vss", [plate]) == pytest.approx(0.75, rel=1e-12)
    with pytest.raises(MeasureError, match="0 MIM"):
        network.plate("vss", "ibias", "bottom")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        wiring.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("body, phrase", [
    ("Rw0 p p__t1 ohm", "not a SPICE number"),
    ("Rw0 p p__t1", "short"),
    ("Rw0 p p__t1 -2", "ohm"),
    ("C0 p p__t1 1f", "no wire resistors"),
])
def test_garbled_netlist_fails(tmp_path, body, phrase):
    with pytest.raises(MeasureError, match=phrase):
        netlist(tmp_path, body)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text("* cell, extracted by Magic\nRw0 p p__t1 1\n")
    with pytest.raises(MeasureError, match="no .subckt"):
        wiring.read(path)


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lovage.wiring", str(tmp_path / "absent.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    say(f"lovage.wiring on a missing file: exit {result.returncode}")
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert "ohm," not in result.stdout
