"""Gate-to-tank coupling of an extracted netlist"""

import subprocess
import sys

import pytest

from conftest import ROOT, say
from lovage import MeasureError, coupling


def netlist(tmp_path, body, ports="gate tank vss"):
    path = tmp_path / "lna.spice"
    path.write_text(f"* lna, extracted by Magic\n.subckt lna {ports}\n{body}\n.ends lna\n")
    return path


def test_both_directions_and_pieces_add(tmp_path):
    body = "\n".join(["Cw0 gate tank 0.05f", "Cw1 tank gate 2e-17", "Cw2 gate__1 tank__3 0.01f",
                      "Cw3 gate vss 20f", "Cw4 tank vss 30f"])
    farads, count = coupling.coupling(netlist(tmp_path, body), "gate", "tank")
    say(f"{count} capacitors, {farads * 1e15:.4f} fF, expected 0.08 fF")
    assert count == 3
    assert farads == pytest.approx(0.08e-15, rel=1e-9)


def test_other_nets_do_not_count(tmp_path):
    body = "\n".join(["Cw0 gate_n tank 1f", "Cw1 gate tank_lp 1f", "Xm1 tank gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"])
    farads, count = coupling.coupling(netlist(tmp_path, body), "gate", "tank")
    say(f"look-alike nets only: {count} capacitors, {farads * 1e15:.4f} fF")
    assert (farads, count) == (0.0, 0)


def test_a_missing_net_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.coupling(netlist(tmp_path, "Cw0 rfin vss 1f", ports="rfin vss"), "gate", "tank")


def test_command_prints_the_figure(tmp_path):
    path = netlist(tmp_path, "Cw0 rfin tank 0.12f\nCw1 rfin vss 3f", ports="rfin tank vss")
    result = subprocess.run([sys.executable, "-m", "lovage.coupling", "--gate", "rfin"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_NETLIST": str(path), "PATH": ""})
    say(f"printed: {result.stdout.strip()}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "gate_tank_ff = 0.12"
