"""Two-tone intermodulation"""

import math

import numpy as np
import pytest

from conftest import assert_fails, run_post, say
from lovage import MeasureError, rawfile
from lovage.post import intercept_lines

LOW, HIGH = 2.40e9, 2.44e9


def write_two_tone(folder, a1, a3, emf_volts, seed=3):
    """emf of two equal tones and the output of a matched cubic stage, on an uneven time grid."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, 40000)
    time = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * 40e-9))
    emf = emf_volts * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 0.7))
    gate = emf / 2
    vout = a1 * gate + a3 * gate**3
    rawfile.write(folder / "two_tone.raw", "Transient Analysis", {"time": time, "emf": emf, "vout": vout})


def cubic_iip3_dbm(a1, a3):
    """Available power of each tone at which the IM3 lines of a1 x + a3 x^3 meet the fundamentals."""
    gate_volts = math.sqrt(4 * abs(a1) / (3 * abs(a3)))
    return 10 * math.log10((2 * gate_volts) ** 2 / (8 * 50) / 1e-3)


@pytest.mark.parametrize("a3", [-40.0, 40.0], ids=["compressive", "expansive"])
def test_known_cubic_gives_its_iip3(tmp_path, a3):
    a1 = 5.0
    expected = cubic_iip3_dbm(a1, a3)
    write_two_tone(tmp_path, a1, a3, emf_volts=0.02)
    post = run_post("two_tone", tmp_path)
    assert post.returncode == 0, post.stderr
    say(f"a3 {a3:g}: IIP3 {post.figures['iip3_dbm']:.3f} dBm, expected {expected:.3f} dBm")
    assert post.figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert post.figures["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert post.figures["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)


def test_twice_the_cubic_term_is_seen(tmp_path):
    a1 = 5.0
    write_two_tone(tmp_path, a1, -80.0, emf_volts=0.02)
    post = run_post("two_tone", tmp_path)
    assert post.figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(a1, -40.0) - 10 * math.log10(2), abs=0.1)


def test_linear_stage_reads_below_the_floor(tmp_path):
    write_two_tone(tmp_path, 5.0, 0.0, emf_volts=0.02)
    post = run_post("two_tone", tmp_path)
    assert post.returncode == 0, post.stderr
    say(f"linear stage: IM3 {post.figures['im3_dbc']:.1f} dBc")
    assert post.figures["im3_dbc"] < -100


def test_missing_rawfile_fails(tmp_path):
    assert_fails(run_post("two_tone", tmp_path), "no such rawfile")


def test_dead_bias_fails(tmp_path):
    write_two_tone(tmp_path, 5.0, -40.0, emf_volts=0.02)
    assert_fails(run_post("two_tone", tmp_path, core=0.1e-3), "under 1 mA")


def test_intercept_lines_of_a_cubic():
    a1, a3 = 5.0, -40.0
    tone_dbm = np.array([-30.0, -25.0, -20.0])
    gain = 20 * math.log10(a1)
    expected = cubic_iip3_dbm(a1, a3)
    fundamental = tone_dbm + gain
    intermod = fundamental - 2 * (expected - tone_dbm)
    lines = intercept_lines(tone_dbm[::-1], fundamental[::-1], intermod[::-1])
    assert lines["iip3_dbm"] == pytest.approx(expected, abs=1e-9)
    assert lines["im3_slope"] == pytest.approx(3.0, abs=1e-9)


def test_intercept_lines_see_a_slope_of_two():
    tone_dbm = np.array([-30.0, -20.0])
    lines = intercept_lines(tone_dbm, tone_dbm + 10, 2 * tone_dbm - 20)
    assert lines["im3_slope"] == pytest.approx(2.0)


def test_intercept_lines_need_two_levels():
    with pytest.raises(MeasureError):
        intercept_lines([-30.0], [-20.0], [-70.0])
