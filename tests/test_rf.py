"""Noise figure, S-parameters and stability"""

import math
import shutil

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from conftest import ROOT, CASES, assert_fails, noise_bench_lines, run_deck, run_ngspice, run_post, say
from lovage import rawfile, rf

Z0 = 50.0


def y_to_s(y):
    """Two-port S from Y for a real reference z0."""
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def test_noise_figure_formula():
    inoise = math.sqrt(2 * 4 * BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)


def run_pad_noise(folder, temperature, operating_point=True):
    """The 3 dB pad behind the noise bench's source50, with the bench's own control lines."""
    lines = [
        f"3 dB pad noise at {temperature} C",
        f".options temp={temperature}",
        f".param pad_dtemp={16.85 - temperature}",
        f".include {ROOT / 'benches' / 'board.spice'}",
        f".include {CASES / 'pad_noise.cir'}",
        ".control",
        "set num_threads=1",
    ]
    if operating_point:
        lines.append("op")
    lines += noise_bench_lines()
    lines += ["set filetype=ascii", "write noise_ascii.raw", ".endc", ".end"]
    (folder / "pad_noise.spice").write_text("\n".join(lines) + "\n")
    say(f"pad at {temperature} C")
    run_ngspice("pad_noise.spice", folder)


def test_dead_bias_fails(tmp_path):
    run_pad_noise(tmp_path, 27)

    # no operating point, then a core current under the 1 mA floor
    assert_fails(run_post("noise", tmp_path, core=None), "op.raw")
    assert_fails(run_post("noise", tmp_path, core=0.2e-3), "under 1 mA")
    assert_fails(run_post("noise", tmp_path, core=-5e-3), "under 1 mA")
    assert run_post("noise", tmp_path, core=1.2e-3).returncode == 0


@pytest.mark.parametrize("temperature", [-20, 27, 85])
def test_pad_reads_3db_noise_figure(tmp_path, temperature):
    run_pad_noise(tmp_path, temperature)

    # read the binary file, then the ascii copy alone
    post = run_post("noise", tmp_path)
    assert post.returncode == 0, post.stderr
    say(f"pad NF {post.figures['nf_max_db']:.4f} dB at {temperature} C")
    assert post.figures["nf_max_db"] == pytest.approx(3.0, abs=0.05)

    ascii_folder = tmp_path / "ascii"
    ascii_folder.mkdir()
    shutil.copy(tmp_path / "noise_ascii.raw", ascii_folder / "noise.raw")
    shutil.copy(tmp_path / "source.raw", ascii_folder / "source.raw")
    assert run_post("noise", ascii_folder).figures["nf_max_db"] == pytest.approx(post.figures["nf_max_db"], abs=1e-9)


@pytest.mark.parametrize("temperature", [-20, 27, 85])
def test_source_off_290_kelvin_fails(tmp_path, temperature):
    # without op the resistor's temp reads -273.15, and the bench's dtemp puts the source hundreds of kelvin off
    run_pad_noise(tmp_path, temperature, operating_point=False)
    assert_fails(run_post("noise", tmp_path), "not 290 K")


def test_pad_reads_3db_insertion_loss(tmp_path):
    run_deck("pad_sparam.cir", tmp_path)

    post = run_post("sparam", tmp_path)
    assert post.returncode == 0, post.stderr
    say(f"pad S21 {post.figures['s21_min_db']:.4f} dB")
    assert post.figures["s21_min_db"] == pytest.approx(-3.0, abs=0.05)
    assert post.figures["s12_max_db"] == pytest.approx(-3.0, abs=0.05)
    assert post.figures["s11_max_db"] < -40

    ascii_folder = tmp_path / "ascii"
    ascii_folder.mkdir()
    shutil.copy(tmp_path / "sparam_ascii.raw", ascii_folder / "sparam.raw")
    assert run_post("sparam", ascii_folder).figures == pytest.approx(post.figures, abs=1e-9)


def test_asymmetric_network_keeps_its_ports(tmp_path):
    run_deck("series_shunt_sparam.cir", tmp_path)

    # series 100 ohm, then 100 ohm to ground at port 2
    y = np.array([[1 / 100, -1 / 100], [-1 / 100, 1 / 100 + 1 / 100]])
    expected = y_to_s(y)
    assert expected[0, 0] == pytest.approx(0.4545, abs=1e-4)
    assert expected[1, 1] == pytest.approx(0.0909, abs=1e-4)

    network = rf.read_network(tmp_path / "sparam.raw")
    for row in range(2):
        for column in range(2):
            assert network.s[:, row, column] == pytest.approx(expected[row, column], abs=1e-6)

    post = run_post("sparam", tmp_path)
    assert post.figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(expected[0, 0])), abs=1e-4)
    assert post.figures["s22_max_db"] == pytest.approx(20 * math.log10(abs(expected[1, 1])), abs=1e-4)


def test_one_way_stage_keeps_s21_and_s12_apart(tmp_path):
    run_deck("vccs_sparam.cir", tmp_path)

    # Gstage draws 80 mS times v(in) out of node out
    gm, feedback = 80e-3, 1e3
    y = np.array([[1 / 50 + 1 / feedback, -1 / feedback],
                  [gm - 1 / feedback, 1 / 50 + 1 / feedback]])
    expected = y_to_s(y)
    assert expected[1, 0].real < -1.5
    assert abs(expected[0, 1]) < 0.1

    network = rf.read_network(tmp_path / "sparam.raw")
    for row in range(2):
        for column in range(2):
            assert network.s[:, row, column] == pytest.approx(expected[row, column], abs=1e-6)

    post = run_post("sparam", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["s21_min_db"] == pytest.approx(20 * math.log10(abs(expected[1, 0])), abs=1e-4)
    assert post.figures["s12_max_db"] == pytest.approx(20 * math.log10(abs(expected[0, 1])), abs=1e-4)


def test_stability_figures(tmp_path):
    # rows of frequency, S11, S12, S21, S22 with K and |Delta| worked by hand
    rows = [
        (0.05e9, 0.9, 0.5, 3.0, 0.9),   # below the band, K < 0
        (1e9, 0.5, 0.1, 2.0, 0.4),      # K 1.475, Delta 0
        (5e9, 0.5, 0.1, 3.0, 0.4),      # K 1.0, Delta 0.1
        (10e9, 0.5, 0.1j, 3j, 0.4),     # K 1.4, Delta 0.5
        (20e9, 0.9, -0.5, 3.0, 0.9),    # above the band, Delta 2.31
    ]
    table = np.array(rows, dtype=complex)
    say("writing a synthetic stability.raw")
    rawfile.write(tmp_path / "stability.raw", "SP Analysis", {
        "frequency": table[:, 0], "s_1_1": table[:, 1], "s_1_2": table[:, 2],
        "s_2_1": table[:, 3], "s_2_2": table[:, 4],
    })

    post = run_post("stability", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert post.figures["delta_max"] == pytest.approx(0.5, abs=1e-9)
