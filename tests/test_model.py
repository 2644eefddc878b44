"""Two-port model, its parameter extraction and the IIP3 chain"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf
from scipy.constants import k as BOLTZMANN

from conftest import ROOT, say
from lovage import MeasureError, model, model_bench, netlist, rawfile, rf

OMEGA = 2 * np.pi * 2.44e9
BAND = skrf.Frequency.from_f(np.linspace(2.40e9, 2.48e9, 5), unit="hz")


def device(**changes):
    values = dict(gm=0.045, delay=4e-12, gmb=0.008, gds=0.0035, cgs=255e-15, cgd=95e-15, cds=70e-15, gamma=1.6)
    values.update(changes)
    return model.InputDevice(**values)


def core(**changes):
    values = dict(
        device=device(),
        cascode=model.Cascode(gm=0.055, delay=3e-12, gds=0.0026, cds=74e-15, gamma=1.25),
        gate_shunt=1 / 11.7e3 + 1j * OMEGA * 90e-15,
        source_shunt=1j * OMEGA * 160e-15,
        mid_shunt=1e-6 + 1j * OMEGA * 410e-15,
        tank_shunt=2e-5 + 1j * OMEGA * 245e-15,
        c1=0.73e-12, r2=22.0, c2=0.59e-12, omega=OMEGA,
    )
    values.update(changes)
    return model.Core(**values)


def passives(**changes):
    values = dict(r_cblk=0.3, cblk=3.3e-12, lg=8.2e-9, r_lg=4.19, ls=1.2e-9, r_ls=1.23, rg=3.05, c_pad_in=150e-15,
                  c_pad_source=150e-15, ld=6e-9, r_ld=11.5, r_par=700.0, c_pad_out=150e-15, r_out=0.5)
    values.update(changes)
    return model.Passives(**values)


# Noisy two-ports

def test_matched_pad_reads_3_db():
    # 3 dB pi pad between 50 ohm ports, every resistor at 290 K
    pad = skrf.network.cascade_list([
        model.shunt(BAND, 1 / 292.4 + 0 * BAND.f, 290.0),
        model.series(BAND, 17.6 + 0 * BAND.f, 290.0),
        model.shunt(BAND, 1 / 292.4 + 0 * BAND.f, 290.0),
    ])
    nf = model.noise_figure_db(pad)
    say(f"pad: NF {nf[0]:.3f} dB, S21 {20 * np.log10(abs(pad.s[0, 1, 0])):.3f} dB")
    assert nf == pytest.approx(3.0, abs=0.02)
    assert 20 * np.log10(abs(pad.s[:, 1, 0])) == pytest.approx(-3.0, abs=0.02)


def test_series_resistor_from_y_matches_series():
    resistance = 25.0
    admittance = 1 / resistance
    y = np.array([[admittance, -admittance], [-admittance, admittance]], dtype=complex)
    noise = 4 * BOLTZMANN * 290 * admittance * np.array([[1, -1], [-1, 1]], dtype=complex)
    count = len(BAND.f)
    from_y = model.from_y(BAND, np.broadcast_to(y, (count, 2, 2)).copy(), np.broadcast_to(noise, (count, 2, 2)).copy())
    direct = model.series(BAND, resistance + 0 * BAND.f, 290.0)
    assert model.noise_figure_db(from_y) == pytest.approx(model.noise_figure_db(direct), abs=1e-9)
    assert model.noise_figure_db(direct) == pytest.approx(10 * math.log10(1 + resistance / 50), abs=1e-5)


# Input device

def test_lossless_match_gives_gm_ls_over_cgs():
    ls = 1.2e-9
    bare = device(delay=0.0, gmb=0.0, gds=0.0, cgd=0.0, cds=0.0, gamma=0.0)
    stage = model.degenerated(BAND, bare, 1 / (1j * 2 * np.pi * BAND.f * ls), 0 * BAND.f, 290.0)
    impedance = 1 / stage.y[:, 0, 0]
    expected = bare.gm * ls / bare.cgs
    say(f"input resistance {impedance.real[2]:.3f} ohm, gm Ls/Cgs {expected:.3f} ohm")
    assert impedance.real == pytest.approx(np.full(len(BAND.f), expected), rel=1e-9)
    reactance = 2 * np.pi * BAND.f * ls - 1 / (2 * np.pi * BAND.f * bare.cgs)
    assert impedance.imag == pytest.approx(reactance, rel=1e-9)


@pytest.mark.parametrize("kelvin", [290.0, 358.15])
def test_noiseless_devices_leave_the_series_losses(kelvin):
    # only the series resistors ahead of the rfin pad are lossy, so F = 1 + (R T) / (50 T0)
    silent = core(device=device(gamma=1e-30), cascode=model.Cascode(gm=0.055, delay=0.0, gds=0.0026, cds=74e-15, gamma=1e-30),
                  gate_shunt=1j * OMEGA * 90e-15, mid_shunt=1j * OMEGA * 410e-15, tank_shunt=1j * OMEGA * 245e-15, r2=0.0)
    parts = passives(rg=0.0, r_ls=0.0, r_ld=0.0, r_par=1e30, r_out=0.0)
    network = model.amplifier(BAND, silent, parts, kelvin)
    series_ohms = parts.r_cblk + parts.r_lg
    expected = 10 * np.log10(1 + series_ohms * kelvin / (50 * 290))
    nf = model.noise_figure_db(network)
    say(f"{kelvin:g} K: model NF {nf[2]:.4f} dB, series losses alone {expected:.4f} dB")
    assert nf == pytest.approx(np.full(len(BAND.f), expected), abs=1e-5)


def test_channel_noise_raises_nf():
    quiet = model.noise_figure_db(model.amplifier(BAND, core(device=device(gamma=0.8)), passives(), 300.0))
    loud = model.noise_figure_db(model.amplifier(BAND, core(device=device(gamma=1.6)), passives(), 300.0))
    assert np.all(loud > quiet + 0.1)


def test_drain_coil_loss_lowers_s21():
    good = model.amplifier(BAND, core(), passives(), 300.0)
    lossy = model.amplifier(BAND, core(), passives(r_ld=115.0), 300.0)
    loss = 20 * np.log10(abs(good.s[:, 1, 0])) - 20 * np.log10(abs(lossy.s[:, 1, 0]))
    say(f"Rld x10 costs {loss.min():.2f} dB of S21")
    assert np.all(loss > 3)


# Parameter extraction

def stamp(known):
    """Short-circuit Y over gate, src, mid, tank and out, built from known core parameters."""
    y = np.zeros((5, 5), dtype=complex)
    gate, source, mid, tank, out = range(5)
    index = [gate, source, mid]
    y[np.ix_(index, index)] += model.input_device_y(np.array([OMEGA]), known.device)[0]
    stage = known.cascode
    gm2 = stage.gm * np.exp(-1j * OMEGA * stage.delay)
    coupling = stage.gds + 1j * OMEGA * stage.cds
    y[mid, mid] += gm2 + coupling
    y[mid, tank] += -coupling
    y[tank, mid] += -gm2 - coupling
    y[tank, tank] += coupling
    for node, admittance in ((gate, known.gate_shunt), (source, known.source_shunt), (mid, known.mid_shunt),
                             (tank, known.tank_shunt)):
        y[node, node] += admittance
    c1 = 1j * OMEGA * known.c1
    y[np.ix_([tank, out], [tank, out])] += c1 * np.array([[1, -1], [-1, 1]])
    y[out, out] += 1 / (known.r2 + 1 / (1j * OMEGA * known.c2))
    return y


def test_extraction_returns_the_stamped_values():
    known = core()
    kelvin = 300.0
    four_kt = 4 * BOLTZMANN * kelvin
    tank_noise = four_kt * known.cascode.gamma * known.cascode.gm
    mid_noise = four_kt * known.device.gamma * known.device.gm + tank_noise
    found = model.core_from_y(OMEGA, stamp(known), mid_noise, tank_noise, kelvin)
    for name in ("gm", "delay", "gmb", "gds", "cgs", "cgd", "cds", "gamma"):
        assert getattr(found.device, name) == pytest.approx(getattr(known.device, name), rel=1e-9), name
    for name in ("gm", "delay", "gds", "cds", "gamma"):
        assert getattr(found.cascode, name) == pytest.approx(getattr(known.cascode, name), rel=1e-9), name
    for name in ("gate_shunt", "source_shunt", "mid_shunt", "tank_shunt", "c1", "r2", "c2"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-9), name


def test_swapped_mid_and_tank_noise_fails():
    known = core()
    with pytest.raises(MeasureError, match="not positive"):
        model.core_from_y(OMEGA, stamp(known), 1e-21, 2e-21, 300.0)


# IIP3 chain

def known_iip3_dbm(a1, a3):
    """Intercept of a1 e + a3 e^3, e the emf, in available dBm."""
    return 10 * math.log10(4 * abs(a1) / (3 * abs(a3)) / (8 * 50) / 1e-3)


def write_sweep(folder, a1, a3):
    """Level sweep of a memoryless cubic at the bench's own levels, on an uneven time grid."""
    levels = model_bench.sweep_levels(model_bench.SWEEP_DECK)
    steps = np.random.default_rng(5).uniform(0.5, 1.5, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * 7e-9))
    for level in levels:
        emf = float(level) * np.sin(2 * np.pi * 2.44e9 * time)
        rawfile.write(folder / f"sweep_{level}.raw", "Transient Analysis",
                      {"time": time, "emf": emf, "vout": a1 * emf + a3 * emf**3})
    return levels


@pytest.mark.parametrize("a3", [-2.0, 1.0], ids=["compressive", "expansive"])
def test_known_cubic_gives_its_iip3(tmp_path, a3):
    a1 = 2.5
    levels = write_sweep(tmp_path, a1, a3)
    fit = model_bench.linearity(*model_bench.sweep(tmp_path, levels))
    expected = known_iip3_dbm(a1, a3)
    say(f"a3 {a3:g}: IIP3 {fit['iip3_dbm']:.3f} dBm, expected {expected:.3f} dBm")
    assert fit["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert fit["gain_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.05)
    assert fit["expansion"] == (a3 > 0)
    assert fit["tone_dbm"][0] == pytest.approx(-30.0, abs=0.01)


def test_sweep_prints_its_top_gain_change_and_fit(tmp_path):
    a1, a3 = 2.5, -2.0
    levels = write_sweep(tmp_path, a1, a3)
    fit = model_bench.linearity(*model_bench.sweep(tmp_path, levels))
    low, high = float(levels[0]), float(levels[-1])
    expected = abs(20 * math.log10((a1 + 0.75 * a3 * high**2) / (a1 + 0.75 * a3 * low**2)))
    say(f"top gain change {fit['top_gain_change_db']:.4f} dB, expected {expected:.4f} dB, "
        f"residual {fit['fit_residual_db']:.2e} dB, cubic over residual {fit['cubic_to_residual']:.3g}")
    assert fit["top_gain_change_db"] == pytest.approx(expected, abs=1e-3)
    assert fit["fit_residual_db"] < 1e-3
    assert fit["cubic_to_residual"] > 100


def test_twice_the_cubic_term_is_seen(tmp_path):
    levels = write_sweep(tmp_path, 2.5, -4.0)
    fit = model_bench.linearity(*model_bench.sweep(tmp_path, levels))
    assert fit["iip3_dbm"] == pytest.approx(known_iip3_dbm(2.5, -2.0) - 10 * math.log10(2), abs=0.1)


def probe_steps(a1, a3):
    """Fundamental phasors of a1 e + a3 e^3 at the low-power probe levels."""
    emf = np.array([float(model_bench.emf_volts(level)) for level in model_bench.PROBE_DBM], dtype=complex)
    return emf, a1 * emf + 0.75 * a3 * np.abs(emf) ** 2 * emf


def test_low_power_top_sits_under_the_cubic_compression_point():
    a1, a3 = 2.5, -20.0
    placed = [float(volts) for volts in model_bench.placed_levels(*probe_steps(a1, a3))]
    top, middle = (float(rf.available_dbm(volts)) for volts in (placed[1], placed[0]))
    compression = known_iip3_dbm(a1, a3) - model_bench.CUBIC_COMPRESSION_DB
    say(f"intercept {known_iip3_dbm(a1, a3):.2f} dBm, top step {top:.2f} dBm, middle {middle:.2f} dBm")
    assert top == pytest.approx(compression - model_bench.TOP_UNDER_COMPRESSION_DB, abs=0.01)
    assert middle == pytest.approx((top + model_bench.PROBE_DBM[-1]) / 2, abs=0.01)

    # the cubic's own gain change at that top step stays under the 0.1 dB of the sweep row
    emf = float(placed[1])
    change = -20 * math.log10(1 + 0.75 * a3 * emf**2 / a1)
    assert 0.05 < change < 0.1


@pytest.mark.parametrize("a3, rise", [(-2000.0, 1.0), (-0.01, 12.0)], ids=["early", "flat"])
def test_low_power_top_stays_near_the_probe(a3, rise):
    placed = model_bench.placed_levels(*probe_steps(2.5, a3))
    top = float(rf.available_dbm(float(placed[1])))
    assert top == pytest.approx(model_bench.PROBE_DBM[-1] + rise, abs=0.01)


def test_sweep_prints_its_compression_point(tmp_path):
    a1, a3 = 2.5, -2.0
    levels = write_sweep(tmp_path, a1, a3)
    fit = model_bench.linearity(*model_bench.sweep(tmp_path, levels))
    expected = known_iip3_dbm(a1, a3) - model_bench.CUBIC_COMPRESSION_DB
    assert fit["compression_dbm"] == pytest.approx(expected, abs=0.1)
    assert fit["top_under_compression_db"] == pytest.approx(fit["compression_dbm"] - fit["top_dbm"], abs=1e-9)


def test_fit_term_is_not_taken_for_a3():
    # the fundamental of a1 e + a3 e^3 carries (3/4) a3, which must not be read as a3 itself
    a1, a3 = 2.5, -2.0
    emf = np.array([0.02, 0.04, 0.08, 0.16])
    fundamental = a1 * emf + 0.75 * a3 * emf**3
    c1, c3 = model.fit_cubic(emf, fundamental)
    assert model.iip3_dbm(c1, c3) == pytest.approx(known_iip3_dbm(a1, a3), abs=0.01)
    assert abs(model.iip3_dbm(c1, c3) - known_iip3_dbm(a1, 0.75 * a3)) > 1.2


def test_truncated_sweep_file_fails(tmp_path):
    levels = write_sweep(tmp_path, 2.5, -2.0)
    path = tmp_path / f"sweep_{levels[1]}.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError):
        model_bench.sweep(tmp_path, levels)


def test_missing_sweep_file_fails(tmp_path):
    levels = write_sweep(tmp_path, 2.5, -2.0)
    (tmp_path / f"sweep_{levels[-1]}.raw").unlink()
    with pytest.raises(MeasureError, match="no such rawfile"):
        model_bench.sweep(tmp_path, levels)


def test_missing_block_rawfile_fails(tmp_path):
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    for port in model_bench.PORTS[:-1]:
        vectors = {"frequency": frequency}
        vectors.update({name: np.full(3, 1e-3 + 1e-3j) for name in model_bench.CURRENTS})
        rawfile.write(tmp_path / f"y_{port}.raw", "AC Analysis", vectors)
    with pytest.raises(MeasureError, match="no such rawfile"):
        model_bench.core_y(tmp_path)


def test_bench_outside_signoff_refuses(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lovage.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# Netlist values

def test_spice_numbers():
    assert netlist.number("3.3p") == pytest.approx(3.3e-12)
    assert netlist.number("1.2meg") == pytest.approx(1.2e6)
    assert netlist.number("150f") == pytest.approx(150e-15)
    assert netlist.number("11.5") == 11.5
    with pytest.raises(MeasureError):
        netlist.number("ten")


def test_board_values_follow_its_parameters():
    values = netlist.elements(ROOT / "benches/board.spice", ["Lg", "Rlg", "Cblk"])
    assert values["Rlg"] == pytest.approx(2 * 3.14159 * 2.44e9 * values["Lg"] / 30)
    assert values["Cblk"] == pytest.approx(3.3e-12)


def test_missing_element_fails():
    with pytest.raises(MeasureError, match="no element Lnone"):
        netlist.elements(ROOT / "benches/board.spice", ["Lg", "Lnone"])


# Decks of the model bench

def test_low_power_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    assert not model_bench.low_power(header)
    header.write_text(".temp 27\n.param vdd=1.8\n.param lp_pin=1\n")
    assert model_bench.low_power(header)


def test_given_levels_replace_the_deck_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param lp_pin=1\n")
    levels = [model_bench.emf_volts(level) for level in model_bench.PROBE_DBM]
    deck = model_bench.compose(model_bench.SWEEP_DECK, header, tmp_path / "cells.spice", tmp_path, levels=levels)
    found = re.findall(r"^\s*foreach\s+volts\s+(.+)$", deck.read_text(), re.MULTILINE)
    say(f"probe levels {levels}, deck steps {found}")
    assert found == [" ".join(levels)]


def test_corner_parameters_come_after_the_deck_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param lp_pin=1.0\n")
    deck = model_bench.compose(model_bench.SWEEP_DECK, header, tmp_path / "cells.spice", tmp_path)
    lines = deck.read_text().splitlines()
    board = lines.index(f".include {ROOT / 'benches/board.spice'}")
    corner = lines.index(".param lp_pin=1.0")
    say(f"board included on line {board + 1}, the corner's lp_pin on line {corner + 1} of {len(lines)}")
    assert board < corner < lines.index(".end")
    assert lines[-1] == ".end"

