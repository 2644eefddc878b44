"""Model bench: block runs, the two-port model and its agreement with the transistors"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from lovage import MeasureError
from lovage import model, netlist, post, rawfile, rf
from lovage.band import worst_in_band
from lovage.transient import tone_phasor

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna", "lna_core", "lna_bias", "lna_bypass")
CORE_DECK = "benches/model_core.spice"
NOISE_DECK = "benches/noise.spice"
SWEEP_DECK = "benches/model_sweep.spice"
MACRO = "cells/lna.spice"
TOP = "cells/lna_top.spice"
COIL = "cells/ld_coil.spice"
BOARD = "benches/board.spice"
PORTS = ("vgate", "vsrc", "vmid", "vtank", "vout")
CURRENTS = ("i_gate", "i_src", "i_mid", "i_tank", "i_out")
TONE_SPAN = 10 / post.TONE_HZ
NGSPICE_SECONDS = 600
RPAR_PROBE_VOLTS = 0.01

# low-power sweep placement
PROBE_DBM = (-38.0, -28.0)
CUBIC_COMPRESSION_DB = 9.64
TOP_UNDER_COMPRESSION_DB = 11.0
TOP_RISE_DB = (1.0, 12.0)


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def compose(deck, header, cells, folder, extra=None, levels=None):
    """Deck text with the corner's header and cells in place of its own cell includes, and its levels if given."""
    text = (ROOT / deck).read_text().splitlines()
    body = [text[0], f".include {header}", f".include {cells}"]
    for line in text[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and Path(include.group(1)).stem in CELLS:
            continue
        if include:
            line = f".include {ROOT / include.group(1)}"
        if levels is not None and re.match(r"\s*foreach\s+volts\s", line):
            line = "foreach volts " + " ".join(levels)
        body.append(line)
        if extra and line.strip() == extra[0]:
            body.append(extra[1])

    # the corner's parameters again after the deck's own, which ngspice would otherwise keep
    params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    body[end:end] = params
    path = folder / Path(deck).name
    path.write_text("\n".join(body) + "\n")
    return path


def run(deck, folder):
    say(f"ngspice -b {deck.name} in {folder.name}/")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_SECONDS)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {folder / 'run.log'}")


def coil_impedance(folder, hertz):
    """The drain coil's model, with its routes, from tank to vddl at one frequency."""
    deck = folder / "coil.spice"
    deck.write_text(f"""drain coil impedance
.include {ROOT / COIL}
Vtest tank 0 dc 0 ac 1
xld tank 0 0 ld_coil
.control
ac lin 1 {hertz:g} {hertz:g}
let impedance = -1 / vtest#branch
print real(impedance) imag(impedance)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_SECONDS)
    (folder / "coil.log").write_text(result.stdout + result.stderr)
    found = {}
    for part in ("real", "imag"):
        match = re.search(rf"^{part}\(impedance\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if match:
            found[part] = float(match.group(1))
    if result.returncode != 0 or len(found) != 2:
        raise MeasureError(f"the coil's impedance run failed (exit {result.returncode}), see {folder / 'coil.log'}")
    return complex(found["real"], found["imag"])


def net_capacitance(path, cell):
    """Capacitance of each net of one subcircuit to every other net, its pieces added together."""
    total = {}
    inside = False
    for line in netlist.lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or fields[0][0].lower() != "c":
            continue
        first, second = (node.split("__")[0] for node in fields[1:3])
        if first != second:
            farads = netlist.number(fields[3])
            for net in (first, second):
                total[net] = total.get(net, 0.0) + farads
    if not total:
        raise MeasureError(f"{path} holds no capacitors of {cell}")
    return total


def passives(folder, cells):
    """Board values and Rg from their files, the coil from its model, Rpar from its copy in the core run, and the
    macro's wiring on the input, source, tank and output beyond the core's own from the extracted netlists."""
    board = netlist.elements(ROOT / BOARD, ["Rcblk", "Cblk", "Lg", "Rlg", "Ls", "Rls"])
    top = netlist.elements(ROOT / TOP, ["Rg"])
    coil = coil_impedance(folder, post.TONE_HZ)
    operating = rawfile.read_plot(folder / "op.raw", ["i_rpar"])
    rpar_current = float(np.real(operating.vector("i_rpar"))[0])
    if not rpar_current > 0:
        raise MeasureError(f"Rpar copy draws {rpar_current:.4g} A at {RPAR_PROBE_VOLTS:g} V")
    macro = net_capacitance(cells, "lna")
    core = net_capacitance(cells, "lna_core")
    wiring = {}
    for outer, inner in (("rfin", "gate"), ("rfsrc", "src"), ("tank", "tank"), ("rfout", "out")):
        if outer not in macro or inner not in core:
            raise MeasureError(f"no capacitance on the macro's {outer} or the core's {inner} in {cells}")
        wiring[outer] = macro[outer] - core[inner]
    return model.Passives(
        r_cblk=board["Rcblk"], cblk=board["Cblk"], lg=board["Lg"], r_lg=board["Rlg"], ls=board["Ls"], r_ls=board["Rls"],
        rg=top["Rg"], c_pad_in=wiring["rfin"], c_pad_source=wiring["rfsrc"], ld=coil.imag / (2 * np.pi * post.TONE_HZ),
        r_ld=coil.real, r_par=RPAR_PROBE_VOLTS / rpar_current, c_pad_out=wiring["rfout"], r_out=0.0,
        c_tank=wiring["tank"],
    )


def core_y(folder):
    """Short-circuit Y of the core's five ports, and the frequency nearest 2.44 GHz."""
    frequency = None
    columns = []
    for port in PORTS:
        plot = rawfile.read_plot(folder / f"y_{port}.raw", ["frequency", *CURRENTS])
        frequency = np.real(plot.vector("frequency"))
        columns.append(np.stack([plot.vector(name) for name in CURRENTS], axis=-1))
    y = np.stack(columns, axis=-1)
    index = int(np.argmin(np.abs(frequency - post.TONE_HZ)))
    return frequency[index], y[index]


def noise_density(path, hertz):
    plot = rawfile.read_plot(path, ["frequency", "onoise_spectrum"])
    frequency = np.real(plot.vector("frequency"))
    index = int(np.argmin(np.abs(frequency - hertz)))
    return float(np.abs(plot.vector("onoise_spectrum")[index]) ** 2)


def sweep_levels(deck):
    """The emf amplitudes that the sweep deck steps through."""
    for line in (ROOT / deck).read_text().splitlines():
        match = re.match(r"\s*foreach\s+volts\s+(.+)$", line)
        if match:
            return match.group(1).split()
    raise MeasureError(f"{deck} has no 'foreach volts' line")


def sweep(folder, levels):
    """Emf and output phasors at each level of the sweep, weakest first."""
    emf, output = [], []
    for level in levels:
        time, wave = post.read_transient(folder / f"sweep_{level}.raw", ["emf", "vout"])
        emf.append(tone_phasor(time, wave["emf"], post.TONE_HZ, TONE_SPAN))
        output.append(tone_phasor(time, wave["vout"], post.TONE_HZ, TONE_SPAN))
    order = np.argsort(np.abs(emf))
    return np.array(emf)[order], np.array(output)[order]


def emf_volts(level_dbm):
    """Emf amplitude, as the sweep deck writes it, of a 50 ohm source of this available power."""
    return f"{math.sqrt(8 * rf.Z0 * 1e-3 * 10 ** (level_dbm / 10)):.5f}"


def low_power(header):
    """Whether the corner's header sets the lp pin high."""
    pins = re.findall(r"^\.param\s+lp_pin\s*=\s*(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    return bool(pins) and float(pins[-1]) > 0.5


def placed_levels(emf, output):
    """The two upper steps of the low-power sweep, placed from the cubic through the two probe steps.

    A cubic compresses by 1 dB about 9.64 dB under its intercept, so the top step goes 11 dB under that, where the
    cubic changes the gain by about 0.075 dB, and the middle step half-way from the probe's top to it.
    """
    basis = np.stack([emf, np.abs(emf) ** 2 * emf], axis=1)
    c1, c3 = np.linalg.solve(basis, output)
    compression = model.iip3_dbm(c1, c3) - CUBIC_COMPRESSION_DB
    probe_top = float(rf.available_dbm(emf[-1]))

    # keep the placed steps above the probe and within reach of it, whatever a flat probe reads
    low, high = TOP_RISE_DB
    top = min(max(compression - TOP_UNDER_COMPRESSION_DB, probe_top + low), probe_top + high)
    return [emf_volts((probe_top + top) / 2), emf_volts(top)]


def linearity(emf, output):
    """IIP3 and the sweep in dBm, from the cubic fit to the fundamental, with the fit's residual and cubic share."""
    c1, c3 = model.fit_cubic(emf, output)
    intercept = model.iip3_dbm(c1, c3)
    gain = 20 * math.log10(2 * abs(c1))
    quality = post.cubic_fit(emf, output)
    gains = rf.transducer_gain_db(emf, output)
    return {
        "tone_dbm": [float(value) for value in rf.available_dbm(emf)],
        "output_dbm": [float(value) for value in rf.dbm(output)],
        "gain_db": gain,
        "iip3_dbm": float(intercept),
        "oip3_dbm": float(intercept + gain),
        "expansion": bool(np.real(c3 / c1) > 0),
        "top_dbm": float(rf.available_dbm(emf[-1])),
        "compression_dbm": float(intercept - CUBIC_COMPRESSION_DB),
        "top_under_compression_db": float(intercept - CUBIC_COMPRESSION_DB - rf.available_dbm(emf[-1])),
        "top_gain_change_db": float(abs(gains[-1] - gains[0])),
        "fit_residual_db": quality["fit_residual_db"],
        "cubic_share_db": quality["cubic_share_db"],
        "cubic_to_residual": quality["cubic_share_db"] / max(quality["fit_residual_db"], 1e-12),
    }


def level_sweep(directory, header, cells):
    """Emf and output phasors of the level sweep; in low power two probe steps place the two upper ones."""
    folder = directory / "sweep"
    folder.mkdir(exist_ok=True)
    if not low_power(header):
        levels = sweep_levels(SWEEP_DECK)
        run(compose(SWEEP_DECK, header, cells, folder), folder)
        return sweep(folder, levels)

    # probe steps first, in a folder of their own
    probe_folder = directory / "probe"
    probe_folder.mkdir(exist_ok=True)
    probe = [emf_volts(level) for level in PROBE_DBM]
    run(compose(SWEEP_DECK, header, cells, probe_folder, levels=probe), probe_folder)
    probe_emf, probe_output = sweep(probe_folder, probe)

    # placed steps
    placed = placed_levels(probe_emf, probe_output)
    say(f"low power: probe steps at {', '.join(probe)} V, placed steps at {', '.join(placed)} V")
    run(compose(SWEEP_DECK, header, cells, folder, levels=placed), folder)
    placed_emf, placed_output = sweep(folder, placed)
    emf = np.concatenate([probe_emf, placed_emf])
    order = np.argsort(np.abs(emf))
    return emf[order], np.concatenate([probe_output, placed_output])[order]


def measure(directory, header, cells, celsius):
    kelvin = celsius + model.CELSIUS
    folders = {name: directory / name for name in ("core", "noise")}
    for folder in folders.values():
        folder.mkdir(exist_ok=True)

    # block runs and the whole amplifier
    rpar = netlist.instance(ROOT / MACRO, "xrpar")
    rpar_line = f"xrpar_probe rpar_probe rpar_return 0 {rpar[1]} " + " ".join(f"{key}={value:g}" for key, value in rpar[2].items())
    probe = f"Vrpar rpar_probe 0 dc {{vdd + {RPAR_PROBE_VOLTS:g}}}"
    run(compose(CORE_DECK, header, cells, folders["core"], (probe, rpar_line)), folders["core"])
    run(compose(NOISE_DECK, header, cells, folders["noise"]), folders["noise"])

    # core parameters at 2.44 GHz
    post.check_bias(folders["core"])
    hertz, y = core_y(folders["core"])
    core = model.core_from_y(2 * np.pi * hertz, y, noise_density(folders["core"] / "noise_mid.raw", hertz),
                             noise_density(folders["core"] / "noise_tank.raw", hertz), kelvin)
    board = passives(folders["core"], cells)

    # transistor NF over the band, from the noise bench's own lines
    post.check_bias(folders["noise"])
    frequency, transistor_nf = rf.read_noise(folders["noise"] / "noise.raw")
    post.check_source_temperature(folders["noise"])

    # model over the same points
    network = model.amplifier(skrf.Frequency.from_f(frequency, unit="hz"), core, board, kelvin)
    model_nf = model.noise_figure_db(network)
    error = np.abs(model_nf - transistor_nf)

    # IIP3 from the level sweep
    fit = linearity(*level_sweep(directory, header, cells))
    figures = {
        "iip3_dbm": fit["iip3_dbm"],
        "nf_error_db": worst_in_band(frequency, error, post.BLUETOOTH, "max"),
        "nf_max_db": worst_in_band(frequency, model_nf, post.BLUETOOTH, "max"),
        "s21_min_db": worst_in_band(frequency, rf.s_db(network, 2, 1), post.BLUETOOTH, "min"),
        "s11_max_db": worst_in_band(frequency, rf.s_db(network, 1, 1), post.BLUETOOTH, "max"),
        "transistor_nf_max_db": worst_in_band(frequency, transistor_nf, post.BLUETOOTH, "max"),
        "gain_db": fit["gain_db"],
        "top_dbm": fit["top_dbm"],
        "compression_dbm": fit["compression_dbm"],
        "top_under_compression_db": fit["top_under_compression_db"],
        "top_gain_change_db": fit["top_gain_change_db"],
        "fit_residual_db": fit["fit_residual_db"],
        "cubic_share_db": fit["cubic_share_db"],
        "cubic_to_residual": fit["cubic_to_residual"],
    }

    # extracted values for the record
    figures.update({
        "gm_ms": core.device.gm * 1e3,
        "cgs_ff": core.device.cgs * 1e15,
        "cgd_ff": core.device.cgd * 1e15,
        "gds_ms": core.device.gds * 1e3,
        "gamma": core.device.gamma,
        "cascode_gamma": core.cascode.gamma,
        "rfeed_kohm": 1 / core.gate_shunt.real / 1e3,
        "c1_ff": core.c1 * 1e15,
        "c2_ff": core.c2 * 1e15,
        "rpar_ohm": board.r_par,
        "ld_nh": board.ld * 1e9,
        "r_ld_ohm": board.r_ld,
        "c_pad_in_ff": board.c_pad_in * 1e15,
        "c_pad_source_ff": board.c_pad_source * 1e15,
        "c_tank_ff": board.c_tank * 1e15,
        "c_pad_out_ff": board.c_pad_out * 1e15,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")

    # keep the fit and the parameters beside the run for the datasheet
    (directory / "iip3_fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    record = {"frequency_hz": frequency.tolist(), "model_nf_db": model_nf.tolist(),
              "transistor_nf_db": transistor_nf.tolist(), "figures": figures}
    (directory / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        say(f"{', '.join(missing)} not set; run me as a signoff command bench")
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = measure(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_TEMP"]))
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        say(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
