"""Enable, power-up and tone figures"""

import math

import numpy as np
import pytest

from conftest import assert_fails, run_deck, run_post, say
from lovage import rawfile
from lovage.transient import tone_amplitude

US = 1e-6
MS = 1e-3


def uneven_grid(knots, start, stop, count, seed):
    """Uneven time steps, every knot of the waveforms included."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    grid = start + np.cumsum(steps) / steps.sum() * (stop - start)
    return np.unique(np.concatenate(([start], grid, knots)))


def pwl(time, points):
    knots, values = zip(*points)
    return np.interp(time, knots, values)


def enable_waves(end=50 * US):
    """Supply ramp, then en high at 5 us, low at 20 us, high at 35 us."""
    supply = [(0, 0), (2 * US, 1.8), (end, 1.8)]
    en = [(0, 0), (5 * US, 0), (5.002 * US, 1.8), (20 * US, 1.8), (20.002 * US, 0),
          (35 * US, 0), (35.002 * US, 1.8), (end, 1.8)]

    # en crosses 0.9 V at 5.001 us and 35.001 us
    first, second = 5.001 * US, 35.001 * US
    core = [(0, 0), (first, 0), (first + 0.5 * US, 5.1e-3), (first + 1.5 * US, 5.1e-3), (first + 2 * US, 5.0e-3),
            (20 * US, 5.0e-3), (20.5 * US, 0), (second, 0), (second + 0.5 * US, 4.7e-3),
            (second + 1.5 * US, 4.7e-3), (second + 2 * US, 4.9e-3), (end, 4.9e-3)]

    # 1 uA and 3 uA while off, a glitch outside the first off window, a triangle ripple while on
    drawn = [(0, 0), (2 * US, 1e-6), (4.40 * US, 1e-6), (4.42 * US, 100e-6), (4.44 * US, 1e-6),
             (first, 1e-6), (first + 0.5 * US, 6e-3)]
    ripple_start = first + 9 * US
    for period in range(10):
        base = ripple_start + period * 0.1 * US
        drawn += [(base, 6e-3), (base + 0.025 * US, 7e-3), (base + 0.075 * US, 5e-3)]
    drawn += [(ripple_start + 1 * US, 6e-3), (20 * US, 6e-3), (20.5 * US, 3e-6), (second, 3e-6),
              (second + 0.5 * US, 6e-3), (end, 6e-3)]

    knots = [t for wave in (supply, en, core, drawn) for t, _ in wave if t <= end]
    time = uneven_grid(knots, 0, end, 4000, seed=1)
    return time, {
        "en": pwl(time, en),
        "supply": pwl(time, supply),
        "i_supply": pwl(time, drawn),
        "i_core": pwl(time, core),
        "i_ref": pwl(time, core) / 34,
    }


def write_transient(path, time, waves):
    rawfile.write(path, "Transient Analysis", {"time": time, **waves})


def test_enable_figures(tmp_path):
    time, waves = enable_waves()
    say("writing a synthetic enable.raw")
    write_transient(tmp_path / "enable.raw", time, waves)

    post = run_post("enable", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(0.2 / 4.9 * 100, abs=1e-6)
    assert post.figures["core_ma"] == pytest.approx(5.0, abs=1e-6)
    assert post.figures["power_mw"] == pytest.approx(1.8 * 6.0, abs=1e-6)
    assert post.figures["supply_ma"] == pytest.approx(6.0, abs=1e-6)
    assert post.figures["off_ua"] == pytest.approx(3.0, abs=1e-6)
    assert post.figures["iref_ua"] == pytest.approx(5.0e3 / 34, rel=1e-7)


def test_enable_off_window_ends_before_the_edge(tmp_path):
    time, waves = enable_waves()

    # a 1 mA kick from 12 to 8 ns before each en crossing stays out of the off windows
    edges = (5.001 * US, 35.001 * US)
    knots = np.concatenate([np.linspace(edge - 12e-9, edge - 8e-9, 5) for edge in edges])
    fine = np.union1d(time, knots)
    waves = {name: np.interp(fine, time, wave) for name, wave in waves.items()}
    for edge in edges:
        waves["i_supply"] += 1e-3 * ((fine >= edge - 12e-9) & (fine <= edge - 8e-9))
    write_transient(tmp_path / "enable.raw", fine, waves)
    post = run_post("enable", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["off_ua"] == pytest.approx(3.0, abs=1e-6)


def test_enable_with_one_rising_edge_fails(tmp_path):
    time, waves = enable_waves()
    waves["en"] = np.where(time > 30 * US, 0.0, waves["en"])
    write_transient(tmp_path / "enable.raw", time, waves)
    assert_fails(run_post("enable", tmp_path), "rising")


def test_enable_record_too_short_fails(tmp_path):
    time, waves = enable_waves(end=40 * US)
    write_transient(tmp_path / "enable.raw", time, waves)
    assert_fails(run_post("enable", tmp_path), "record covers")


def power_up_waves(ramp, core, startup):
    """Supply ramps linearly from 0 over ramp, so it reaches 99.9 % at 0.999 ramp."""
    end = ramp + 30 * US
    supply = [(0, 0), (ramp, 1.8), (end, 1.8)]
    knots = [t for wave in (supply, core, startup) for t, _ in wave]
    time = uneven_grid(knots, 0, end, 3000, seed=2)
    return time, {"en": np.full(len(time), 1.8), "supply": pwl(time, supply),
                  "i_supply": pwl(time, core), "i_core": pwl(time, core), "i_startup": pwl(time, startup)}


def test_power_up_figures(tmp_path):
    # fast ramp: 4.499 mA at 1.999 us against 5 mA at 10.999 us, so 10.02 %
    fast_end = 1 * US + 30 * US
    time, waves = power_up_waves(
        1 * US,
        core=[(0, 0), (1.5 * US, 4e-3), (2.5 * US, 5e-3), (fast_end, 5e-3)],
        startup=[(0, 0), (1 * US, 20e-6), (5 * US, 20e-6), (8 * US, -2e-6), (fast_end, -2e-6)])
    write_transient(tmp_path / "power_up_fast.raw", time, waves)

    # slow ramp: 4.832 mA at t_s + 1 us against 4.8 mA at t_s + 10 us, so 0.667 %
    settled = 0.999 * 10 * MS
    slow_end = 10 * MS + 30 * US
    time, waves = power_up_waves(
        10 * MS,
        core=[(0, 0), (settled + 0.5 * US, 4.848e-3), (settled + 2 * US, 4.8e-3), (slow_end, 4.8e-3)],
        startup=[(0, 0), (settled, 5e-6), (slow_end, 5e-6)])
    write_transient(tmp_path / "power_up_slow.raw", time, waves)

    say("synthetic power_up_fast.raw and power_up_slow.raw written")
    post = run_post("power_up", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["settle_error_pct"] == pytest.approx(0.501 / 5 * 100, abs=1e-6)
    assert post.figures["core_ma"] == pytest.approx(4.8, abs=1e-6)
    assert post.figures["startup_ua"] == pytest.approx(5.0, abs=1e-6)

    # remove the slow file
    (tmp_path / "power_up_slow.raw").unlink()
    assert_fails(run_post("power_up", tmp_path), "power_up_slow.raw")


def tone_waves(length, seed=3):
    frequency = 2.44e9
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(length / 1e-12) + 100)
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time <= length]
    phase = 2 * np.pi * frequency * time
    emf = 0.020 * np.sin(phase + 0.3)
    vout = 0.05 + 0.1 * np.sin(phase + 1.0) + 0.03 * np.sin(2 * phase)
    return time, {"emf": emf, "vout": vout}


def test_tone_amplitude_and_gain(tmp_path):
    time, waves = tone_waves(23.3e-9)
    assert tone_amplitude(time, waves["emf"], 2.44e9, 10e-9) == pytest.approx(0.020, rel=1e-4)
    assert tone_amplitude(time, waves["vout"], 2.44e9, 10e-9) == pytest.approx(0.100, rel=1e-4)

    # 2 x 0.1 V out against 20 mV of EMF
    say("writing a synthetic tone.raw")
    write_transient(tmp_path / "tone.raw", time, waves)
    post = run_post("tone", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_tone_short_record_fails(tmp_path):
    # the post step reads the last 8 cycles, 3.28 ns
    time, waves = tone_waves(3e-9)
    write_transient(tmp_path / "tone.raw", time, waves)
    assert_fails(run_post("tone", tmp_path), "shorter than")


def test_tone_gain_from_ngspice(tmp_path):
    run_deck("tone_gain.cir", tmp_path)

    # the buffer gives 2.5 times the EMF across the load
    post = run_post("tone", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.01)


def test_fall_time_when_the_record_starts_under_the_level():
    from lovage.transient import fall_time

    # under the level from the first sample on, so the fall is at the start, not wrapped to the record's end
    time = np.linspace(0, 12 * US, 1201)
    signal = np.where(time < 11 * US, 0.0, 5e-3)
    assert fall_time(time, signal, 0.0, 1e-3) == 0.0

    # a linear fall from 5 mA to 0 over 1 us crosses 1 mA at 0.8 us
    signal = np.interp(time, [0, 1 * US, 12 * US], [5e-3, 0, 0])
    assert fall_time(time, signal, 0.0, 1e-3) == pytest.approx(0.8 * US, rel=1e-9)
