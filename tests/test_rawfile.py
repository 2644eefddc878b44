"""Rawfile reader and post failures"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, assert_fails, run_deck, run_post, say, write_operating_point, write_source_temperature
from lovage import rawfile


def noise_vectors(low=2.3e9, high=2.5e9, level=1.0e-9):
    frequency = np.linspace(low, high, 11)
    return {"frequency": frequency, "inoise_spectrum": np.full(11, level), "onoise_spectrum": np.full(11, 0.5e-9)}


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip(tmp_path, binary):
    vectors = {"frequency": np.array([1e9, 2e9, 3e9]) + 0j,
               "s_2_1": np.array([1 + 2j, -3.5 - 0.25j, 1e-12j])}
    rawfile.write(tmp_path / "a.raw", "SP Analysis", vectors, binary=binary)
    (plot,) = rawfile.read(tmp_path / "a.raw")
    assert plot.complex and plot.name == "SP Analysis"
    assert plot.vector("S_2_1") == pytest.approx(vectors["s_2_1"], rel=1e-15)


def test_ngspice_names_voltages_and_currents(tmp_path):
    # a let vector of a current is written as i(name)
    rawfile.write(tmp_path / "t.raw", "Transient Analysis",
                  {"time": [0.0, 1.0], "v(en)": [0.0, 1.8], "i(i_supply)": [1e-3, 2e-3]})
    plot = rawfile.read_plot(tmp_path / "t.raw", ["time", "en", "i_supply"])
    assert list(plot.vector("i_supply")) == [1e-3, 2e-3]


def test_missing_rawfile_fails(tmp_path):
    assert_fails(run_post("noise", tmp_path), "no such rawfile")


def test_truncated_binary_fails(tmp_path):
    run_deck("pad_sparam.cir", tmp_path)
    path = tmp_path / "sparam.raw"
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    assert_fails(run_post("sparam", tmp_path), "truncated")

    # cut the header before its data starts
    path.write_bytes(data[:200])
    assert_fails(run_post("sparam", tmp_path), "truncated header")


def test_truncated_ascii_fails(tmp_path):
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", noise_vectors(), binary=False)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(text[: len(text) * 2 // 3])
    assert_fails(run_post("noise", tmp_path), "truncated")


def test_garbled_rawfile_fails(tmp_path):
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", noise_vectors(), binary=False)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(text.replace("1.000000000000000e-09", "1.0x0e-09", 3))
    assert_fails(run_post("noise", tmp_path), "garbled")

    (tmp_path / "noise.raw").write_bytes(b"\x00\xff" * 300)
    assert_fails(run_post("noise", tmp_path), "garbled")


def test_missing_vector_fails(tmp_path):
    vectors = noise_vectors()
    del vectors["inoise_spectrum"]
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", vectors)
    assert_fails(run_post("noise", tmp_path), "inoise_spectrum")


def test_nan_fails(tmp_path):
    vectors = noise_vectors()
    vectors["inoise_spectrum"][5] = np.nan
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", vectors)
    assert_fails(run_post("noise", tmp_path), "NaN")


def test_empty_band_fails(tmp_path):
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", noise_vectors(1e9, 2e9))
    write_source_temperature(tmp_path)
    assert_fails(run_post("noise", tmp_path), "no point within")


def test_folder_from_signoff_dir(tmp_path):
    rawfile.write(tmp_path / "noise.raw", "Noise Spectral Density Curves", noise_vectors())
    write_operating_point(tmp_path, 5e-3)
    write_source_temperature(tmp_path)
    say("lovage.post noise with SIGNOFF_DIR")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "lovage.post", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("nf_max_db = ")

    # drop both the folder and SIGNOFF_DIR
    del environment["SIGNOFF_DIR"]
    result = subprocess.run([sys.executable, "-m", "lovage.post", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
