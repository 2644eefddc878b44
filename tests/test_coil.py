"""Drain coil model"""

import math
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT, run_ngspice, say

COIL = ROOT / "cells" / "ld_coil.spice"
KIT_MODEL = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
             / "sky130_fd_pr__ind_05_125.model.spice")
FREQUENCY = 2.44e9
BAND_TOP = 2.48e9
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")

# sky130_fd_pr__rf_test_coil2 as the kit draws it, um
COIL2 = {"sides": 8, "turns": 5, "width": 10, "spacing": 5, "outer": 265}
COIL2_INNER = 125
MET3_SHEET = 0.047

# budget of the drawn coil with its routes
# 4.94 nH centres the output match over the five corners on the macro's extraction, whose tank wiring adds
# about 200 fF.
TARGET_HENRY = 4.94e-9
MIN_Q = 8
MIN_PARALLEL_OHM = 600
MAX_OUTER_UM = 300


def coil2_instance(extra=""):
    """ld_coil given the kit coil's geometry in met3 alone, with its met2 underpass and no routes."""
    geometry = " ".join(f"{name}={value}" for name, value in COIL2.items())
    return f"0 0 ld_coil {geometry} top=3 bottom=0 under=2 under_width=10 route_length=0 {extra}"


def measure(folder, coils):
    """L, Q and parallel resistance at 2.44 GHz, series resistance at 1 MHz and self-resonance of each coil,
    driven at its first port with the others grounded."""
    if not KIT_MODEL.exists():
        pytest.fail(f"the kit's inductor model is missing: {KIT_MODEL}")
    lines = ["* drain coil figures", f".include {COIL}", f".include {KIT_MODEL}"]
    for name, ports in coils.items():
        lines += [f"x{name} {name} {ports}", f"i{name} 0 {name} dc 0 ac 1"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let omega = 2 * 3.14159265358979 * {FREQUENCY}"]
    for name in coils:
        lines += [f"let l_{name} = imag(v({name})) / omega", f"let q_{name} = imag(v({name})) / real(v({name}))",
                  f"let rp_{name} = 1 / real(1 / v({name}))",
                  f"print l_{name}", f"print q_{name}", f"print rp_{name}"]
    lines.append("ac lin 1 1e6 1e6")
    for name in coils:
        lines += [f"let r_{name} = real(v({name}))", f"print r_{name}"]
    lines.append("ac dec 400 1e9 40e9")
    for name in coils:
        lines.append(f"meas ac srf_{name} when vp({name})=0 fall=1")
    lines += [".endc", ".end"]
    (folder / "coil.spice").write_text("\n".join(lines) + "\n")
    result = run_ngspice("coil.spice", folder)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    for name in coils:
        for figure in ("l", "q", "rp", "r", "srf"):
            assert f"{figure}_{name}" in figures, f"ngspice gave no {figure}_{name}:\n{result.stdout}\n{result.stderr}"
    return {name: {figure: figures[f"{figure}_{name}"] for figure in ("l", "q", "rp", "r", "srf")}
            for name in coils}


def report(name, figures):
    say(f"{name}: {figures['l'] * 1e9:.3f} nH, Q {figures['q']:.2f}, Rp {figures['rp']:.0f} ohm at 2.44 GHz, "
        f"{figures['r']:.2f} ohm in series, self-resonance {figures['srf'] / 1e9:.2f} GHz")


def drawn_parameters():
    values = {}
    for line in COIL.read_text().splitlines():
        match = re.match(r"^\.param\s+(ld_\w+)\s*=\s*([-+.0-9eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_coil2_geometry_has_the_kit_inner_size():
    inner = COIL2["outer"] - 2 * COIL2["turns"] * COIL2["width"] - 2 * (COIL2["turns"] - 1) * COIL2["spacing"]
    say(f"coil2: {COIL2['outer']} um outside, {inner} um inside")
    assert inner == COIL2_INNER


def test_model_inductance_matches_the_kit_on_coil2(tmp_path):
    figures = measure(tmp_path, {"model": coil2_instance(), "kit": "0 ct 0 sky130_fd_pr__ind_05_125"})
    report("ld_coil on coil2", figures["model"])
    report("ind_05_125", figures["kit"])
    ratio = figures["model"]["l"] / figures["kit"]["l"]
    say(f"inductance ratio, model over kit, at 2.44 GHz: {ratio:.3f}")
    assert ratio == pytest.approx(1.0, abs=0.10)


def test_model_resistance_on_coil2_follows_the_metal(tmp_path):
    # Give the underpass no resistance, so the model's figure covers the same metal as the hand calculation.
    figures = measure(tmp_path, {"winding": coil2_instance("under_sheet=1e-9"), "whole": coil2_instance(),
                                 "kit": "0 ct 0 sky130_fd_pr__ind_05_125"})

    # add up the eight sides of each turn at its centre line
    side = math.tan(math.pi / 8)
    length = 0.0
    for turn in range(COIL2["turns"]):
        diameter = COIL2["outer"] - COIL2["width"] - 2 * turn * (COIL2["width"] + COIL2["spacing"])
        length += 8 * side * diameter
    hand = length * MET3_SHEET / COIL2["width"]

    say(f"coil2 in met3 by hand: {length:.0f} um at {COIL2['width']} um, {hand:.2f} ohm")
    say(f"ld_coil on coil2: winding {figures['winding']['r']:.2f} ohm with the skin depth at 2.44 GHz, "
        f"{figures['whole']['r']:.2f} ohm with its met2 underpass")
    say(f"ind_05_125: {figures['kit']['r']:.2f} ohm")
    assert figures["winding"]["r"] == pytest.approx(hand, rel=0.30)


def test_drain_coil_meets_its_budget(tmp_path):
    drawn = drawn_parameters()
    say(f"drain coil: {drawn['ld_sides']:.0f} sides, {drawn['ld_turns']:.0f} turns of {drawn['ld_width']} um "
        f"at {drawn['ld_spacing']} um, {drawn['ld_outer']} um outside, routes {drawn['ld_route_length']} um")
    figures = measure(tmp_path, {"coil": "0 0 ld_coil"})["coil"]
    report("ld_coil", figures)
    assert drawn["ld_outer"] <= MAX_OUTER_UM
    assert figures["l"] == pytest.approx(TARGET_HENRY, rel=0.02)
    assert figures["q"] >= MIN_Q
    assert figures["rp"] >= MIN_PARALLEL_OHM
    assert figures["srf"] >= 3 * BAND_TOP
