"""Touchstone views and their noise parameters"""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
import skrf
from scipy.constants import k as BOLTZMANN

from conftest import ROOT, assert_fails, run_post, say
from lovage import MeasureError, cdl, netlist, rawfile, rf, views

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
    rawfile.write(folder / "op.raw", "Operating Point",
                  {"i_core": [core], "bypass_share": [bypass_share], "lp_share": [0.0]})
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


@pytest.fixture(scope="module")
def typical_views(tmp_path_factory):
    """The views bench in every mode at the typical corner, run here as make views runs it."""
    out = tmp_path_factory.mktemp("views")
    with ThreadPoolExecutor(max_workers=len(views.MODES)) as pool:
        made = list(pool.map(lambda mode: views.make_view(CORNER, mode, out), views.MODES))
    return {mode: target for mode, (target, residual) in zip(views.MODES, made)}


CORNER = "tt_027C_1v80"

# bench, run folder and rawfile of the S-parameters and of the noise in each mode
BENCH_RUNS = {
    "high_gain": [("sparam", CORNER, "sparam.raw"), ("noise", CORNER, "noise.raw")],
    "bypass": [("bypass_sparam", CORNER, "bypass_sparam.raw"), ("bypass_sparam", CORNER, "noise.raw")],
    "low_power": [("sparam", f"{CORNER}_lp_pin_1", "sparam.raw"), ("noise", f"{CORNER}_lp_pin_1", "noise.raw")],
}


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    """Run the sparam, noise and bypass_sparam benches at the typical corner, with every lp_pin their rows set."""
    out = tmp_path_factory.mktemp("benches")
    benches = ["sparam", "noise", "bypass_sparam"]
    say(f"signoff sim {' '.join(benches)} at {CORNER}")
    command = ["signoff", "sim", "signoff/lovage_lna.toml", *benches, "--corner", CORNER, "--samples", "0",
               "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=views.signoff_environment())
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "spec"


def bench_raw(spec, bench, folder, name):
    path = spec / bench / folder / name
    assert path.is_file(), f"{bench} left no {name} in {path.parent}"
    return path


@pytest.mark.parametrize("mode", list(views.MODES))
def test_view_matches_the_benches_at_typical(mode, typical_views, bench_runs):
    path = typical_views[mode]
    say(f"reading {path.name}")
    network = skrf.Network(str(path))
    assert network.noisy

    # the benches' own readings at 2.44 GHz
    (sparam_bench, sparam_folder, sparam_name), (noise_bench, noise_folder, noise_name) = BENCH_RUNS[mode]
    sparam = rf.read_network(bench_raw(bench_runs, sparam_bench, sparam_folder, sparam_name))
    frequency, nf_db = rf.read_noise(bench_raw(bench_runs, noise_bench, noise_folder, noise_name))
    bench_s21 = band_centre(sparam.f, rf.s_db(sparam, 2, 1))
    bench_nf = band_centre(frequency, nf_db)
    view_s21 = band_centre(network.f, rf.s_db(network, 2, 1))
    view_nf = band_centre(network.f, 10 * np.log10(network.nf(50.0)))
    say(f"{mode}: S21 {view_s21:.4f} dB against {bench_s21:.4f} dB, NF {view_nf:.4f} dB against {bench_nf:.4f} dB")
    assert view_s21 == pytest.approx(bench_s21, abs=0.01)
    assert view_nf == pytest.approx(bench_nf, abs=0.01)
    assert views.centre_figures(path) == pytest.approx((view_s21, view_nf), abs=1e-9)


# CDL netlist
SCHEMATICS = ["lna_core", "lna_bias", "lna_bypass", "lna"]


def schematic_instances(cell):
    """Instance lines of a schematic's subcircuit as word lists, read apart from the writer."""
    found, inside = [], False
    for line in netlist.lines(ROOT / "cells" / f"{cell}.spice"):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found.append(words)
    return found


@pytest.fixture
def written(tmp_path):
    target = tmp_path / "lovage_lna.cdl"
    say(f"writing {target}")
    cdl.write(target)
    return cdl.read_cdl(target)


def test_cdl_holds_every_instance_of_the_schematics(written):
    for cell in SCHEMATICS:
        instances = schematic_instances(cell)
        assert instances, f"no instances read from cells/{cell}.spice"
        assert cell in written, f"no .SUBCKT {cell} in the CDL"
        say(f"{cell}: {len(instances)} instances")
        assert sorted(written[cell][2]) == sorted(instances)


def test_cdl_gives_every_pin_a_direction(written):
    for name, (pins, pininfo, _) in written.items():
        say(f"{name}: {' '.join(f'{pin}:{pininfo.get(pin)}' for pin in pins)}")
        assert set(pininfo) == set(pins), f"{name}: *.PININFO names {sorted(pininfo)} for pins {sorted(pins)}"
        assert set(pininfo.values()) <= {"I", "O", "B"}, f"{name}: direction outside I, O and B"


def test_cdl_names_no_ideal_element(written):
    for name, (_, _, elements) in written.items():
        for words in elements:
            assert words[0][0] in "xX", f"{name}: {words[0]} is no subcircuit instance"
            cell = [word for word in words[1:] if "=" not in word][-1]
            assert cell.startswith("sky130_fd_pr__") or cell in written, f"{name}: {words[0]} is a {cell}"


def test_cdl_assembly_holds_the_macro_and_the_coil(written):
    pins, _, elements = written["lna_assembly"]
    coil_pins, _, coil_elements = written["ld_coil"]
    assert coil_elements == []
    assert coil_pins == ["a", "b", "sub"]
    assert sorted(words[-1] for words in elements) == ["ld_coil", "lna"]
    coil = next(words for words in elements if words[-1] == "ld_coil")
    assert coil[1:-1] == ["tank", "vddl", "vss"]
    macro = next(words for words in elements if words[-1] == "lna")
    assert macro[1:-1] == written["lna"][0]
    assert set(pins) == set(written["lna"][0]) - {"tank", "vddl"}


def test_cdl_writer_refuses_an_ideal_element(tmp_path):
    (tmp_path / "cells").mkdir()
    for cell in [*SCHEMATICS, "ld_coil"]:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", tmp_path / "cells")
    macro = tmp_path / "cells" / "lna.spice"
    macro.write_text(macro.read_text().replace(".ends lna", "Rshort tank vddl 1\n.ends lna"))
    with pytest.raises(MeasureError, match="no kit device or block"):
        cdl.write(tmp_path / "lovage_lna.cdl", root=tmp_path)


def test_lef_has_the_cdl_pins(tmp_path):
    lef = views.copy_lef(tmp_path)
    cdl.write(tmp_path / "lovage_lna.cdl")
    macro, pins = views.lef_pins(lef)
    say(f"{macro}: {' '.join(sorted(pins))}")
    assert macro == "lna_assembly"
    assert pins == set(cdl.read_cdl(tmp_path / "lovage_lna.cdl")["lna_assembly"][0])
