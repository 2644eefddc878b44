"""Views of the macro for an SoC"""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from lovage import MeasureError, cdl

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/views.toml"
OUT = ROOT / "build" / "views"
ASSEMBLY_LEF = ROOT / "build" / "layout" / "lna_assembly.lef"
MACRO_NETLIST = ROOT / "build" / "netlists" / "lna.spice"
BLOCKS = ["lna", "lna_core", "lna_bias", "lna_bypass"]
CORNERS = ["tt_027C_1v80", "ss_085C_1v62", "ss_m20C_1v62", "ff_m20C_1v98", "ff_m20C_1v62"]
MODES = {"high_gain": ["bypass_pin=0", "lp_pin=0"], "bypass": ["bypass_pin=1", "lp_pin=0"], "low_power": ["bypass_pin=0", "lp_pin=1"]}
Z0 = 50.0
WORKERS = 2
FIT_TOLERANCE_DB = 0.05


def source_admittance(frequency, ohm, henry, farad, feed_henry=np.inf):
    """Admittance of a series R, L and C source, with a shunt dc feed inductor, at each frequency."""
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (ohm + 1j * omega * henry + 1 / (1j * omega * farad)) + 1 / (1j * omega * feed_henry)


def noise_parameters(admittance, factor):
    """Fmin, Yopt, Rn and the worst residual in dB from noise factors at several source admittances.

    Both arrays are [source, frequency]. F = Fmin + Rn / Gs |Ys - Yopt|^2 is linear in A = Fmin - 2 Rn Gopt, Rn,
    C = Rn |Yopt|^2 and D = -2 Rn Bopt once written as F = A + Rn (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs, so each
    frequency is a least-squares solve over the sources, each weighted by 1 / F so that every run counts in
    relative terms.
    """
    admittance = np.asarray(admittance, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if admittance.shape != factor.shape or admittance.ndim != 2:
        raise MeasureError(f"admittances {admittance.shape} and noise factors {factor.shape} do not pair up")
    if admittance.shape[0] < 4:
        raise MeasureError(f"noise parameters need four or more source admittances, got {admittance.shape[0]}")
    if not np.all(admittance.real > 0):
        raise MeasureError("a source admittance has no positive conductance")

    count = admittance.shape[1]
    fmin = np.empty(count)
    yopt = np.empty(count, dtype=complex)
    rn = np.empty(count)
    for index in range(count):
        gs = admittance[:, index].real
        bs = admittance[:, index].imag
        matrix = np.column_stack([np.ones_like(gs), gs + bs**2 / gs, 1 / gs, bs / gs])
        weight = 1 / factor[:, index]
        (a, r, c, d), *_ = np.linalg.lstsq(matrix * weight[:, None], np.ones_like(weight), rcond=None)
        if not r > 0:
            raise MeasureError(f"noise resistance {r:.4g} ohm at point {index}")
        b_opt = -d / (2 * r)
        g_squared = c / r - b_opt**2

        # Near 5.5 GHz, where F at 50 ohm is in the thousands, the optimum is nearly a pure susceptance and the
        # solve can leave Gopt^2 a little under zero. Hold it at zero, and judge the result by the residual below.
        g_opt = np.sqrt(max(g_squared, 0.0))
        fmin[index] = a + 2 * r * g_opt
        yopt[index] = g_opt + 1j * b_opt
        rn[index] = r
    if not np.all(fmin >= 1):
        raise MeasureError(f"minimum noise factor {fmin.min():.6g} is under 1")

    # worst distance of the parameters from the runs, in dB
    fitted = fmin + rn / admittance.real * np.abs(admittance - yopt) ** 2
    residual = float(np.max(np.abs(10 * np.log10(fitted / factor))))
    if not residual <= FIT_TOLERANCE_DB:
        raise MeasureError(f"noise parameters miss a run by {residual:.4g} dB, over {FIT_TOLERANCE_DB:g} dB")
    return fmin, yopt, rn, residual


def noise_figure_db(fmin, yopt, rn, source):
    """NF in dB at source admittance from the noise parameters."""
    return 10 * np.log10(fmin + rn / source.real * np.abs(source - yopt) ** 2)


def noisy_network(network, fmin, yopt, rn):
    """A copy of network carrying the noise parameters on its own frequencies."""
    view = network.copy()
    gamma_opt = (1 / Z0 - yopt) / (1 / Z0 + yopt)
    view.set_noise_a(network.frequency.copy(), nfmin_db=10 * np.log10(fmin), gamma_opt=gamma_opt, rn=rn)
    return view


def signoff_environment():
    """The environment of a signoff call, with this Python's folder first so that the post steps find skrf."""
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    return environment


def netlist_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def check_macro_extraction(folder):
    """Refuse a run whose deck did not simulate the project's extraction of the macro."""
    deck = (folder / "run.sp").read_text()
    if not re.search(r"^\.include cells\.spice$", deck, re.MULTILINE):
        raise RuntimeError(f"{folder / 'run.sp'} does not include cells.spice")
    for block in BLOCKS:
        if re.search(rf"^\.subckt {block}\s", deck, re.MULTILINE | re.IGNORECASE):
            raise RuntimeError(f"{folder / 'run.sp'} defines {block} itself, so the macro's extraction is not simulated")
    if netlist_lines(folder / "cells.spice") != netlist_lines(MACRO_NETLIST):
        raise RuntimeError(f"{folder / 'cells.spice'} is not {MACRO_NETLIST.relative_to(ROOT)}")


def make_view(corner, mode, out):
    """Run the views bench at one corner and mode.

    Returns the .s2p that its post step wrote and the worst miss of its noise fit in dB.
    """
    folder = out / "runs" / f"{mode}_{corner}"
    command = ["signoff", "sim", CONFIG, "views", "--corner", corner, "--samples", "0", "-j", "1",
               *(argument for param in MODES[mode] for argument in ("--at", param)), "--out", str(folder)]
    print(f"views: {mode} at {corner}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=signoff_environment())
    written = sorted(folder.rglob("view.s2p"))
    if result.returncode != 0 or len(written) != 1:
        raise RuntimeError(f"views bench at {corner} in {mode} wrote {len(written)} views:\n{result.stdout}\n{result.stderr}")
    check_macro_extraction(written[0].parent)
    target = out / f"lovage_lna_{mode}_{corner}.s2p"
    shutil.copyfile(written[0], target)
    log = (written[0].parent / "post.log").read_text()
    residual = float(re.search(r"^fit_residual_db = (\S+)$", log, re.MULTILINE).group(1))
    return target, residual


def centre_figures(path, frequency=2.44e9):
    """S21 and NF in dB at the grid point nearest frequency, read back from a Touchstone view."""
    network = skrf.Network(str(path))
    if not network.noisy:
        raise MeasureError(f"{path} carries no noise parameters")
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e6:
        raise MeasureError(f"{path} has no point within 1 MHz of {frequency / 1e9:g} GHz")
    s21_db = 20 * np.log10(np.abs(network.s[index, 1, 0]))
    nf_db = 10 * np.log10(network.nf(Z0)[index])
    return float(s21_db), float(nf_db)


def lef_pins(path):
    """Macro name and pin names of a LEF abstract."""
    text = Path(path).read_text()
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    if len(macros) != 1:
        raise RuntimeError(f"{path} holds {len(macros)} macros, not one")
    return macros[0], set(re.findall(r"^\s*PIN\s+(\S+)", text, re.MULTILINE))


def copy_lef(out):
    """Copy the assembly's LEF, whose pins must be those of the CDL's top subcircuit."""
    if not ASSEMBLY_LEF.is_file():
        raise RuntimeError(f"{ASSEMBLY_LEF.relative_to(ROOT)} is missing: layout/lna.tcl must draw the assembly "
                           f"{cdl.TOP}, the macro with the coil on its pins, and write its LEF")
    macro, pins = lef_pins(ASSEMBLY_LEF)
    expected = set(cdl.DIRECTIONS[cdl.TOP])
    if macro != cdl.TOP or pins != expected:
        raise RuntimeError(f"{ASSEMBLY_LEF.relative_to(ROOT)} has macro {macro} with pins {' '.join(sorted(pins))}, "
                           f"not {cdl.TOP} with {' '.join(sorted(expected))}")
    target = out / "lovage_lna.lef"
    shutil.copyfile(ASSEMBLY_LEF, target)
    return target


def main():
    start = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)

    # take the abstract and write the CDL
    lef = copy_lef(OUT)
    print(f"views: wrote {lef.relative_to(ROOT)}", flush=True)
    netlist = OUT / "lovage_lna.cdl"
    cdl.write(netlist)
    print(f"views: wrote {netlist.relative_to(ROOT)}", flush=True)

    # run every mode at every corner
    jobs = [(corner, mode) for corner in CORNERS for mode in MODES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: make_view(job[0], job[1], OUT), jobs))
    for target, residual in results:
        s21_db, nf_db = centre_figures(target)
        print(f"views: wrote {target.relative_to(ROOT)}, S21 {s21_db:.2f} dB and NF {nf_db:.2f} dB at 2.44 GHz, "
              f"noise fit within {residual:.4f} dB")
    minutes, seconds = divmod(round(time.monotonic() - start), 60)
    print(f"views: {len(results)} Touchstone views in {minutes} min {seconds} s on {WORKERS} cores")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasureError) as error:
        print(f"views: {error}", file=sys.stderr)
        sys.exit(1)
