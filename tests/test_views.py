"""Touchstone views and their noise parameters"""

import re
import subprocess

import numpy as np
import pytest
import skrf
from scipy.constants import k as BOLTZMANN

from conftest import ROOT, assert_fails, run_post, say
from lovage import MeasureError, rawfile, rf, views

FREQUENCY = np.array([0.1e9, 2.44e9, 9.6e9])
SOURCES = [(50, 1e-15, 1), (100, 1e-15, 1), (25, 1e-15, 1), (50, 2e-9, 1), (50, 1e-15, 10e-12)]
FEED_HENRY = 1.0
FMIN = np.array([1.30, 1.15, 3.0])
YOPT = np.array([3e-3 - 1e-2j, 1.2e-2 - 6e-3j, 4e-3 + 2e-2j])
RN = np.array([40.0, 9.0, 60.0])
S21 = 4.9


def factors(sources=SOURCES, rn=RN):
    """Noise factor of each source at each frequency, from the known parameters."""
    admittance = np.array([views.source_admittance(FREQUENCY, *source, FEED_HENRY) for source in sources])
    return admittance, FMIN + rn / admittance.real * np.abs(admittance - YOPT) ** 2


def test_fit_recovers_known_parameters():
    admittance, factor = factors()
    fmin, yopt, rn, residual = views.noise_parameters(admittance, factor)
    say(f"Fmin {fmin}, Rn {rn}")
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert yopt == pytest.approx(YOPT, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert residual < 1e-9


def test_fit_sees_twice_the_noise_resistance():
    admittance, factor = factors(rn=2 * RN)
    assert views.noise_parameters(admittance, factor)[2] == pytest.approx(2 * RN, rel=1e-9)


def test_fit_in_either_source_order():
    admittance, factor = factors()
    forward = views.noise_parameters(admittance, factor)
    backward = views.noise_parameters(admittance[::-1], factor[::-1])
    for one, other in zip(forward[:3], backward[:3]):
        assert one == pytest.approx(other, rel=1e-9)


def test_fit_refuses_three_sources():
    admittance, factor = factors(SOURCES[:3])
    with pytest.raises(MeasureError, match="four or more"):
        views.noise_parameters(admittance, factor)


def test_fit_refuses_runs_that_no_two_port_makes():
    admittance, factor = factors()
    factor[3, 1] *= 1.2
    with pytest.raises(MeasureError, match="miss a run"):
        views.noise_parameters(admittance, factor)


def write_view_runs(folder, core=4e-3, bypass_share=0.0, kelvin=290.0, sources=SOURCES):
    """Rawfiles as benches/views.spice writes them, for a network with known S and noise parameters."""
    rawfile.write(folder / "op.raw", "Operating Point", {"i_core": [core], "bypass_share": [bypass_share]})
    count = len(FREQUENCY)
    vectors = {"frequency": FREQUENCY.astype(complex)}
    vectors.update({"S_1_1": np.full(count, 0.1 + 0j), "S_2_1": np.full(count, S21 + 0j),
                    "S_1_2": np.full(count, 0.01 + 0j), "S_2_2": np.full(count, -0.05 + 0j)})
    rawfile.write(folder / "views_sparam.raw", "SP Analysis", vectors)
    admittance, factor = factors(sources)
    for run, (source, noise_factor) in enumerate(zip(sources, factor)):
        ohm, henry, farad = source
        inoise = np.sqrt(noise_factor * 4 * BOLTZMANN * rf.T0 * ohm)
        rawfile.write(folder / f"noise_{run}.raw", "Noise Spectral Density Curves",
                      {"frequency": FREQUENCY, "inoise_spectrum": inoise})
        rawfile.write(folder / f"source_{run}.raw", "Noise Spectral Density Curves",
                      {"r_source": [ohm], "l_source": [henry], "c_source": [farad], "l_feed": [FEED_HENRY],
                       "source_kelvin": [kelvin]})


def test_view_post_writes_the_known_network(tmp_path):
    write_view_runs(tmp_path)
    post = run_post("view", tmp_path)
    assert post.returncode == 0, post.stderr
    expected_nf = 10 * np.log10(FMIN[1] + RN[1] * 50 * abs(1 / 50 - YOPT[1]) ** 2)
    assert post.figures["nf_db"] == pytest.approx(expected_nf, abs=1e-6)
    assert post.figures["nf_min_db"] == pytest.approx(10 * np.log10(FMIN[1]), abs=1e-6)
    assert post.figures["s21_db"] == pytest.approx(20 * np.log10(S21), abs=1e-6)

    # read the file back
    network = skrf.Network(str(tmp_path / "view.s2p"))
    assert network.noisy
    assert 10 * np.log10(network.nf(50.0)) == pytest.approx(10 * np.log10(FMIN + RN * 50 * abs(1 / 50 - YOPT) ** 2), abs=1e-6)
    assert network.rn == pytest.approx(RN, rel=1e-6)


def test_view_post_refuses_missing_runs(tmp_path):
    write_view_runs(tmp_path, sources=SOURCES[:3])
    assert_fails(run_post("view", tmp_path, core=None), "four or more")


def test_view_post_refuses_a_warm_source(tmp_path):
    write_view_runs(tmp_path, kelvin=300.15)
    assert_fails(run_post("view", tmp_path, core=None), "not 290 K")


def test_view_post_refuses_a_dead_core_in_high_gain(tmp_path):
    write_view_runs(tmp_path, core=0.0)
    assert_fails(run_post("view", tmp_path, core=None), "under 1 mA")


def test_view_post_refuses_a_live_core_in_bypass(tmp_path):
    write_view_runs(tmp_path, bypass_share=1.0)
    assert_fails(run_post("view", tmp_path, core=None), "in bypass")


def band_centre(frequency, values):
    index = int(np.argmin(np.abs(frequency - 2.44e9)))
    assert abs(frequency[index] - 2.44e9) < 1e6
    return values[index]


def bench_folder(bench, corner, out):
    """Run one bench of the sign-off configuration at one corner and return its run folder."""
    say(f"signoff sim {bench} at {corner}")
    command = ["signoff", "sim", "signoff/lovage_lna.toml", bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # the package rows add runs of their own beside the corner's folder
    folder = out / "spec" / bench / corner
    assert (folder / f"{bench}.raw").is_file(), f"{bench} left no rawfile in {folder}"
    return folder


def test_view_matches_the_benches_at_typical(tmp_path):
    corner = "tt_027C_1v80"
    path = views.make_view(corner, "high_gain", tmp_path)
    assert re.fullmatch(r"lovage_lna_high_gain_tt_027C_1v80\.s2p", path.name)
    network = skrf.Network(str(path))
    assert network.noisy

    # the benches' own readings at 2.44 GHz
    sparam = rf.read_network(bench_folder("sparam", corner, tmp_path / "sparam") / "sparam.raw")
    frequency, nf_db = rf.read_noise(bench_folder("noise", corner, tmp_path / "noise") / "noise.raw")
    bench_s21 = band_centre(sparam.f, rf.s_db(sparam, 2, 1))
    bench_nf = band_centre(frequency, nf_db)
    view_s21 = band_centre(network.f, rf.s_db(network, 2, 1))
    view_nf = band_centre(network.f, 10 * np.log10(network.nf(50.0)))
    say(f"S21 {view_s21:.4f} dB against {bench_s21:.4f} dB, NF {view_nf:.4f} dB against {bench_nf:.4f} dB")
    assert view_s21 == pytest.approx(bench_s21, abs=0.01)
    assert view_nf == pytest.approx(bench_nf, abs=0.01)
