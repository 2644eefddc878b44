"""Bypass S-parameters, level steps and mode changes, low power's among them"""

import math
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_deck, run_post, say, write_operating_point
from lovage import rawfile
from test_rf import run_pad_noise
from test_transient import pwl, uneven_grid, write_transient

US = 1e-6
TONE_HZ = 2.44e9


# S-parameters and noise figure in bypass

def pad_in_bypass(folder, core):
    """The 3 dB pad's S-parameters and noise as the bypass bench writes them, with the given core current."""
    run_deck("pad_sparam.cir", folder)
    shutil.move(folder / "sparam.raw", folder / "bypass_sparam.raw")
    run_pad_noise(folder, 27)
    write_operating_point(folder, core)


def test_bypass_pad_reads_3db(tmp_path):
    pad_in_bypass(tmp_path, core=0.3e-9)
    post = run_post("bypass_sparam", tmp_path, core=None)
    assert post.returncode == 0, post.stderr
    say(f"pad in bypass: S21 {post.figures['s21_min_db']:.4f} dB, NF {post.figures['nf_max_db']:.4f} dB")
    assert post.figures["s21_min_db"] == pytest.approx(-3.0, abs=0.05)
    assert post.figures["nf_max_db"] == pytest.approx(3.0, abs=0.05)
    assert post.figures["s11_max_db"] < -40


def test_bypass_with_the_core_on_fails(tmp_path):
    pad_in_bypass(tmp_path, core=3.6e-3)
    assert_fails(run_post("bypass_sparam", tmp_path, core=None), "in bypass")

    # a negative current of the same size is not off either
    write_operating_point(tmp_path, -50e-6)
    assert_fails(run_post("bypass_sparam", tmp_path, core=None), "in bypass")


def test_bypass_without_noise_run_fails(tmp_path):
    pad_in_bypass(tmp_path, core=0.3e-9)
    (tmp_path / "noise.raw").unlink()
    assert_fails(run_post("bypass_sparam", tmp_path, core=None), "noise.raw")


# Stability in bypass

def pad_as_bypass_stability(folder, core=0.3e-9, en=1.0, bypass=1.0):
    """The 3 dB pad's S-parameters as the stability bench writes them, with the pins and core current given."""
    run_deck("pad_sparam.cir", folder)
    shutil.move(folder / "sparam.raw", folder / "stability.raw")
    rawfile.write(folder / "op.raw", "Operating Point",
                  {"i_core": [core], "en_share": [en], "bypass_share": [bypass]})


def test_bypass_stability_of_a_pad(tmp_path):
    # matched pad with |S21|^2 = 1/2: Delta = -1/2 and K = (1 + 1/4) / (2 * 1/2) = 1.25
    pad_as_bypass_stability(tmp_path)
    post = run_post("bypass_stability", tmp_path, core=None)
    assert post.returncode == 0, post.stderr
    say(f"pad in bypass: K {post.figures['k_min']:.4f}, |Delta| {post.figures['delta_max']:.4f}")
    assert post.figures["k_min"] == pytest.approx(1.25, abs=0.01)
    assert post.figures["delta_max"] == pytest.approx(0.5, abs=0.01)


def test_bypass_stability_with_the_core_on_fails(tmp_path):
    pad_as_bypass_stability(tmp_path, core=3.6e-3)
    assert_fails(run_post("bypass_stability", tmp_path, core=None), "in bypass")


def test_bypass_stability_with_a_pin_low_fails(tmp_path):
    pad_as_bypass_stability(tmp_path, bypass=0.0)
    assert_fails(run_post("bypass_stability", tmp_path, core=None), "bypass at 0")
    pad_as_bypass_stability(tmp_path, en=0.02)
    assert_fails(run_post("bypass_stability", tmp_path, core=None), "en at 0.02")


def test_bypass_stability_without_the_pins_fails(tmp_path):
    pad_as_bypass_stability(tmp_path)
    write_operating_point(tmp_path, 0.3e-9)
    assert_fails(run_post("bypass_stability", tmp_path, core=None), "en_share")


# Level steps

def deck_levels():
    """Emf amplitudes of the bypass steps and the high-gain steps, as the bench's two foreach lines give them."""
    text = (ROOT / "benches" / "bypass_tone.spice").read_text()
    found = re.findall(r"^\s*foreach\s+volts\s+(.+)$", text, re.MULTILINE)
    assert len(found) == 2, "bypass_tone.spice needs two 'foreach volts' lines"
    return [[float(volts) for volts in line.split()] for line in found]


def available_dbm(emf):
    return 10 * math.log10(emf**2 / (8 * 50) / 1e-3)


def cubic_iip3_dbm(a1, a3):
    """Available power at which the cubic's third-order line meets the fundamental's."""
    gate_volts = math.sqrt(4 * abs(a1) / (3 * abs(a3)))
    return available_dbm(2 * gate_volts)


def fundamental_gain_db(a1, a3, emf, a5=0.0):
    """Transducer gain of the stage a1 x + a3 x^3 + a5 x^5 driven by half the emf."""
    gate = emf / 2
    fundamental = a1 * gate + 0.75 * a3 * gate**3 + 0.625 * a5 * gate**5
    return 20 * math.log10(2 * abs(fundamental) / emf)


def write_steps(folder, mode, levels, a1, a3, core, a5=0.0, seed=5):
    """One rawfile a level, each the stage's response to a 2.44 GHz tone over 6.5 ns."""
    for number, emf_volts in enumerate(levels):
        steps = np.random.default_rng(seed + number).uniform(0.5, 1.5, 3250)
        time = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * 6.5e-9))
        emf = emf_volts * np.sin(2 * np.pi * TONE_HZ * time + 0.4)
        gate = emf / 2
        vout = a1 * gate + a3 * gate**3 + a5 * gate**5
        write_transient(folder / f"{mode}_{emf_volts:.5f}.raw", time,
                        {"emf": emf, "vout": vout, "i_core": np.full(len(time), core)})


def write_both_modes(folder, bypass_a3=-0.05, gain_a3=-20.0, **bypass):
    bypass_levels, gain_levels = deck_levels()
    write_steps(folder, "bypass", bypass_levels, 0.62, bypass_a3, 0.3e-9, **bypass)
    write_steps(folder, "gain", gain_levels, 4.9, gain_a3, 3.6e-3)


def test_steps_give_the_cubic_figures(tmp_path):
    write_both_modes(tmp_path)
    say("synthetic level steps written at the bench's own levels")
    post = run_post("bypass_tone", tmp_path)
    assert post.returncode == 0, post.stderr
    figures = post.figures

    # -30 and -10 dBm are 20 mV and 200 mV of emf
    expected_compression = fundamental_gain_db(0.62, -0.05, 0.02) - fundamental_gain_db(0.62, -0.05, 0.2)
    assert figures["gain_db"] == pytest.approx(fundamental_gain_db(0.62, -0.05, 0.02), abs=1e-4)
    assert figures["compression_db"] == pytest.approx(expected_compression, abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(0.62, -0.05), abs=0.1)
    expected_high = fundamental_gain_db(4.9, -20.0, 0.02) - fundamental_gain_db(4.9, -20.0, 0.2)
    assert figures["high_gain_db"] == pytest.approx(fundamental_gain_db(4.9, -20.0, 0.02), abs=1e-4)
    assert figures["high_gain_compression_db"] == pytest.approx(expected_high, abs=1e-4)

    # a pure cubic leaves the fit a residual far under the cubic term at the strongest step
    top = max(deck_levels()[0]) / 2
    expected_share = 20 * math.log10(1 + 0.75 * 0.05 * top**2 / 0.62)
    say(f"cubic share {figures['cubic_share_db']:.4g} dB, fit residual {figures['fit_residual_db']:.3g} dB")
    assert figures["cubic_share_db"] == pytest.approx(expected_share, rel=1e-3)
    assert figures["fit_residual_db"] < expected_share / 100


def test_twice_the_cubic_term_is_seen(tmp_path):
    write_both_modes(tmp_path, bypass_a3=-0.10)
    post = run_post("bypass_tone", tmp_path)
    assert post.figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(0.62, -0.05) - 10 * math.log10(2), abs=0.1)


def test_fifth_order_term_shows_in_the_residual(tmp_path):
    write_both_modes(tmp_path, a5=-0.5)
    post = run_post("bypass_tone", tmp_path)
    assert post.returncode == 0, post.stderr
    say(f"with a fifth-order term: fit residual {post.figures['fit_residual_db']:.3g} dB")
    assert post.figures["fit_residual_db"] > 1e-3


def test_steps_in_any_file_order(tmp_path):
    write_both_modes(tmp_path)
    first = run_post("bypass_tone", tmp_path).figures

    # rename the bypass files so their names sort against their levels
    paths = sorted(tmp_path.glob("bypass_*.raw"))
    for index, path in enumerate(reversed(paths)):
        path.rename(tmp_path / f"bypass_{index}.raw")
    again = run_post("bypass_tone", tmp_path)
    assert again.returncode == 0, again.stderr
    assert again.figures == pytest.approx(first, abs=1e-9)


def test_missing_strong_step_fails(tmp_path):
    write_both_modes(tmp_path)
    (tmp_path / "bypass_0.20000.raw").unlink()
    assert_fails(run_post("bypass_tone", tmp_path), "no level step at -10 dBm")


def test_core_on_in_a_bypass_step_fails(tmp_path):
    write_both_modes(tmp_path)
    bypass_levels, _ = deck_levels()
    write_steps(tmp_path, "bypass", bypass_levels[:1], 0.62, -0.05, 3.6e-3)
    assert_fails(run_post("bypass_tone", tmp_path), "in bypass")


def test_dead_bias_in_a_high_gain_step_fails(tmp_path):
    write_both_modes(tmp_path)
    _, gain_levels = deck_levels()
    write_steps(tmp_path, "gain", gain_levels[:1], 4.9, -20.0, 0.2e-3)
    assert_fails(run_post("bypass_tone", tmp_path), "under 1 mA")


def test_no_steps_fails(tmp_path):
    assert_fails(run_post("bypass_tone", tmp_path), "no bypass_*.raw")


def test_truncated_step_fails(tmp_path):
    write_both_modes(tmp_path)
    path = tmp_path / "bypass_0.35566.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    assert_fails(run_post("bypass_tone", tmp_path), "bypass_0.35566.raw")


# Mode changes

def mode_waves(end=39 * US, bypass_edges=(4.5 * US, 16.5 * US, 28.5 * US), first_core=3.6e-3, second_core=3.5e-3,
               overshoot=1.02):
    """Supply ramp with bypass high, en at 2.5 us, then bypass low, high and low again."""
    supply = [(0, 0), (1 * US, 1.8), (end, 1.8)]
    en = [(0, 0), (2.5 * US, 0), (2.502 * US, 1.8), (end, 1.8)]
    bypass = [(0, 0), (1 * US, 1.8)]
    level = 1.8
    for edge in bypass_edges:
        bypass += [(edge, level), (edge + 0.002 * US, 1.8 - level)]
        level = 1.8 - level
    bypass.append((end, level))

    # en and bypass cross 0.9 V 1 ns into each edge
    fall, rise, fall_again = (edge + 0.001 * US for edge in bypass_edges)

    # 2% above its final value 1 us after the first fall, 0.5% under it after the second
    core = [(0, 0), (fall, 0), (fall + 0.5 * US, overshoot * first_core), (fall + 1 * US, overshoot * first_core),
            (fall + 3 * US, first_core), (rise, first_core), (rise + 0.2 * US, 0), (fall_again, 0),
            (fall_again + 0.5 * US, 0.995 * second_core), (fall_again + 1 * US, 0.995 * second_core),
            (fall_again + 3 * US, second_core), (end, second_core)]

    # 0.4 uA off, 7 uA in bypass, 4 mA in high gain
    drawn = [(0, 0), (1 * US, 0.4e-6), (2.5 * US, 0.4e-6), (2.6 * US, 7e-6), (fall, 7e-6), (fall + 0.5 * US, 4e-3),
             (rise, 4e-3), (rise + 0.2 * US, 7e-6), (fall_again, 7e-6), (fall_again + 0.5 * US, 4e-3), (end, 4e-3)]

    knots = [t for wave in (supply, en, bypass, core, drawn) for t, _ in wave if t <= end]
    time = uneven_grid(knots, 0, end, 6000, seed=4)
    return time, {"en": pwl(time, en), "bypass": pwl(time, bypass), "supply": pwl(time, supply),
                  "i_supply": pwl(time, drawn), "i_core": pwl(time, core)}


def test_mode_figures(tmp_path):
    time, waves = mode_waves()
    say("writing a synthetic mode.raw")
    write_transient(tmp_path / "mode.raw", time, waves)
    post = run_post("mode", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert post.figures["core_ma"] == pytest.approx(3.5, abs=1e-6)
    assert post.figures["bypass_ua"] == pytest.approx(7.0, abs=1e-6)
    assert post.figures["off_ua"] == pytest.approx(0.4, abs=1e-6)


def test_mode_change_times(tmp_path):
    # 3% over after the first fall decays to 2% at 1 + 2/3 us; the second enters the band at 0.98/0.995 of 0.5 us
    time, waves = mode_waves(overshoot=1.03)
    write_transient(tmp_path / "mode.raw", time, waves)
    post = run_post("mode", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert post.figures["leave_bypass_us"] == pytest.approx(1 + 2 / 3, abs=1e-3)

    # the core current falls linearly to zero over 0.2 us after bypass rises, under 1% at 0.198 us
    assert post.figures["enter_bypass_us"] == pytest.approx(0.198, abs=1e-4)


def test_mode_worst_settling_in_either_order(tmp_path):
    # the larger error after the second fall this time
    time, waves = mode_waves(first_core=3.5e-3, second_core=3.6e-3)
    fall_again = 28.501 * US
    waves["i_core"] = np.where((time > fall_again) & (time < fall_again + 3 * US),
                               np.interp(time, [fall_again, fall_again + 0.5 * US, fall_again + 1 * US, fall_again + 3 * US],
                                         [0, 1.03 * 3.6e-3, 1.03 * 3.6e-3, 3.6e-3]), waves["i_core"])
    write_transient(tmp_path / "mode.raw", time, waves)
    post = run_post("mode", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert post.figures["leave_bypass_us"] == pytest.approx(1 + 2 / 3, abs=1e-3)


def test_mode_with_dead_bias_fails(tmp_path):
    time, waves = mode_waves(first_core=0.2e-3, second_core=0.2e-3)
    write_transient(tmp_path / "mode.raw", time, waves)
    assert_fails(run_post("mode", tmp_path), "under 1 mA")


def test_mode_without_the_second_fall_fails(tmp_path):
    time, waves = mode_waves()
    waves["bypass"] = np.where(time > 20 * US, 1.8, waves["bypass"])
    write_transient(tmp_path / "mode.raw", time, waves)
    assert_fails(run_post("mode", tmp_path), "must fall, rise and fall")


def test_mode_with_bypass_low_at_enable_fails(tmp_path):
    time, waves = mode_waves(bypass_edges=(2.0 * US, 16.5 * US, 28.5 * US))
    write_transient(tmp_path / "mode.raw", time, waves)
    assert_fails(run_post("mode", tmp_path), "bypass is low when en rises")


def test_mode_record_too_short_fails(tmp_path):
    time, waves = mode_waves(end=36 * US)
    write_transient(tmp_path / "mode.raw", time, waves)
    assert_fails(run_post("mode", tmp_path), "record covers")


def test_mode_missing_rawfile_fails(tmp_path):
    assert_fails(run_post("mode", tmp_path), "mode.raw")


def test_mode_core_left_on_in_bypass_fails(tmp_path):
    time, waves = mode_waves()
    rise = 16.501 * US
    waves["i_core"] = np.where((time > rise) & (time < 28.5 * US), 3.6e-3, waves["i_core"])
    write_transient(tmp_path / "mode.raw", time, waves)
    assert_fails(run_post("mode", tmp_path), "never falls under")


# Level sweep to 1 dB compression

def sweep_levels():
    """Emf amplitudes of the bypass, high-gain and low-power steps of the level sweep deck."""
    text = (ROOT / "benches" / "level_sweep.spice").read_text()
    found = re.findall(r"^\s*foreach\s+volts\s+(.+)$", text, re.MULTILINE)
    assert len(found) == 3, "level_sweep.spice needs three 'foreach volts' lines"
    return [[float(volts) for volts in line.split()] for line in found]


def cubic_p1db_dbm(a1, a3):
    """Available power at which the stage a1 x + a3 x^3 loses 1 dB against its small-signal gain."""
    from scipy.optimize import brentq
    small = fundamental_gain_db(a1, a3, 1e-4)
    top = math.sqrt(4 * abs(a1) / (3 * abs(a3)))
    emf = brentq(lambda volts: small - fundamental_gain_db(a1, a3, volts) - 1.0, 1e-4, top)
    return available_dbm(emf)


def test_compression_point_between_two_steps():
    from lovage.post import compression_point

    # gains of 10, 9.5 and 8.5 dB at -30, -20 and -10 dBm: 1 dB is reached half-way from -20 to -10 dBm
    levels = np.array([-30.0, -20.0, -10.0])
    emf = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (levels / 10))
    gains = np.array([10.0, 9.5, 8.5])
    output = emf / 2 * 10 ** (gains / 20)
    assert compression_point(emf, output) == pytest.approx(-15.0, abs=1e-9)


def write_three_modes(folder, bypass_a3=-0.284, gain_a3=-89.6, lp_a3=-40.0, bypass_core=0.3e-9):
    bypass_levels, gain_levels, lp_levels = sweep_levels()
    write_steps(folder, "bypass", bypass_levels, 0.62, bypass_a3, bypass_core)
    write_steps(folder, "gain", gain_levels, 4.9, gain_a3, 3.6e-3)
    write_steps(folder, "lp", lp_levels, 4.2, lp_a3, 1.7e-3)


def test_level_sweep_finds_each_cubic_compression_point(tmp_path):
    write_three_modes(tmp_path)
    post = run_post("level_sweep", tmp_path, core=None)
    assert post.returncode == 0, post.stderr
    expected_bypass, expected_gain = cubic_p1db_dbm(0.62, -0.284), cubic_p1db_dbm(4.9, -89.6)
    expected_lp = cubic_p1db_dbm(4.2, -40.0)
    say(f"P1dB bypass {post.figures['bypass_p1db_dbm']:.2f} dBm against {expected_bypass:.2f}, "
        f"high gain {post.figures['high_gain_p1db_dbm']:.2f} dBm against {expected_gain:.2f}, "
        f"low power {post.figures['low_power_p1db_dbm']:.2f} dBm against {expected_lp:.2f}")
    assert post.figures["bypass_p1db_dbm"] == pytest.approx(expected_bypass, abs=0.25)
    assert post.figures["high_gain_p1db_dbm"] == pytest.approx(expected_gain, abs=0.25)
    assert post.figures["low_power_p1db_dbm"] == pytest.approx(expected_lp, abs=0.25)
    assert post.figures["bypass_gain_db"] == pytest.approx(fundamental_gain_db(0.62, -0.284, 0.02), abs=1e-3)
    assert post.figures["bypass_top_dbm"] == pytest.approx(12.0, abs=0.01)


def test_level_sweep_without_compression_fails(tmp_path):
    write_three_modes(tmp_path, bypass_a3=-0.01)
    assert_fails(run_post("level_sweep", tmp_path, core=None), "no 1 dB compression up to 12")


def test_level_sweep_without_low_power_compression_fails(tmp_path):
    write_three_modes(tmp_path, lp_a3=-1.0)
    assert_fails(run_post("level_sweep", tmp_path, core=None), "no 1 dB compression up to -4")


def test_level_sweep_with_the_core_on_in_bypass_fails(tmp_path):
    write_three_modes(tmp_path, bypass_core=3.6e-3)
    assert_fails(run_post("level_sweep", tmp_path, core=None), "in bypass")



# Low-power mode changes

def lp_mode_waves(end=51 * US, lp_edges=(14.5 * US, 26.5 * US, 40.5 * US), bypass_edge=38.5 * US, low_power=1.7e-3,
                  high_gain=3.6e-3, overshoot=1.015, bypass_core=0.3e-6):
    """Supply ramp, en at 2.5 us, lp up and down, bypass up, then lp up again with bypass high."""
    supply = [(0, 0), (1 * US, 1.8), (end, 1.8)]
    en = [(0, 0), (2.5 * US, 0), (2.502 * US, 1.8), (end, 1.8)]
    bypass = [(0, 0), (bypass_edge, 0), (bypass_edge + 0.002 * US, 1.8), (end, 1.8)]
    lp = [(0, 0)]
    level = 0.0
    for edge in lp_edges:
        lp += [(edge, level), (edge + 0.002 * US, 1.8 - level)]
        level = 1.8 - level
    lp.append((end, level))
    up, down, again = (edge + 0.001 * US for edge in lp_edges)
    switch_off = bypass_edge + 0.001 * US

    # over its final value by the overshoot 1 us after lp rises, under it by as much after lp falls
    core = [(0, 0), (2.6 * US, 0), (3.1 * US, high_gain), (up, high_gain), (up + 0.5 * US, overshoot * low_power),
            (up + 1 * US, overshoot * low_power), (up + 3 * US, low_power), (down, low_power),
            (down + 0.5 * US, (2 - overshoot) * high_gain), (down + 1 * US, (2 - overshoot) * high_gain),
            (down + 3 * US, high_gain), (switch_off, high_gain), (switch_off + 0.2 * US, 0), (again, 0),
            (again + 0.1 * US, bypass_core), (again + 0.3 * US, 0), (end, 0)]
    drawn = [(0, 0), (2.5 * US, 0.4e-6), (2.6 * US, 4e-3), (switch_off, 4e-3), (switch_off + 0.2 * US, 7e-6),
             (end, 7e-6)]

    knots = [t for wave in (supply, en, bypass, lp, core, drawn) for t, _ in wave if t <= end]
    time = uneven_grid(knots, 0, end, 8000, seed=6)
    return time, {"en": pwl(time, en), "bypass": pwl(time, bypass), "lp": pwl(time, lp), "supply": pwl(time, supply),
                  "i_supply": pwl(time, drawn), "i_core": pwl(time, core)}


def test_lp_mode_figures(tmp_path):
    time, waves = lp_mode_waves()
    say("writing a synthetic lp_mode.raw")
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    post = run_post("lp_mode", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(1.5, abs=1e-6)
    assert post.figures["low_power_ma"] == pytest.approx(1.7, abs=1e-6)
    assert post.figures["high_gain_ma"] == pytest.approx(3.6, abs=1e-6)
    assert post.figures["bypass_core_ua"] == pytest.approx(0.3, abs=1e-3)
    assert post.figures["bypass_ua"] == pytest.approx(7.0, abs=1e-6)


def test_lp_mode_worst_edge_is_taken(tmp_path):
    time, waves = lp_mode_waves(overshoot=1.03)
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    post = run_post("lp_mode", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert post.figures["settling_us"] == pytest.approx(1 + 2 / 3, abs=1e-3)


def test_lp_mode_with_dead_bias_fails(tmp_path):
    time, waves = lp_mode_waves(low_power=0.5e-3)
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    assert_fails(run_post("lp_mode", tmp_path), "under 1 mA")


def test_lp_mode_core_on_in_bypass_fails(tmp_path):
    time, waves = lp_mode_waves(bypass_core=1.7e-3)
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    assert_fails(run_post("lp_mode", tmp_path), "in bypass")


def test_lp_mode_edges_out_of_order_fails(tmp_path):
    time, waves = lp_mode_waves(bypass_edge=20 * US)
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    assert_fails(run_post("lp_mode", tmp_path), "out of order")


def test_lp_mode_record_too_short_fails(tmp_path):
    time, waves = lp_mode_waves(end=48 * US)
    write_transient(tmp_path / "lp_mode.raw", time, waves)
    assert_fails(run_post("lp_mode", tmp_path), "outside the record")
