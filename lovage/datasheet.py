"""Datasheet plots"""

import json
import math
import re
import sys
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lovage import MeasureError
from lovage import rf
from lovage.post import BLUETOOTH, STABILITY_BAND, STEP_REFERENCE_DBM, compression_point, gain_at, level_steps, read_transient
from lovage.transient import US, crossings, value_at

CORNERS = ["tt_027C_1v80", "ss_085C_1v62", "ss_m20C_1v62", "ff_m20C_1v98", "ff_m20C_1v62"]
COLORS = dict(zip(CORNERS, ["black", "tab:blue", "tab:green", "tab:red", "tab:orange"]))
SOURCE = "signoff run signoff/lovage_lna.toml on the extracted macro"
SIZE = (6.4, 4.2)
DPI = 100
GHZ = 1e9
MA = 1e-3
SETTLE_BAND = 0.02
ZOOM = 1.5 * US
IIP3_KEYS = ["tone_dbm", "output_dbm", "gain_db", "iip3_dbm", "oip3_dbm"]
S_PARAMETERS = {(2, 1): "gain", (1, 1): "input reflection", (1, 2): "reverse isolation", (2, 2): "output reflection"}


def bench_file(run, bench, corner, name):
    return Path(run) / "spec" / bench / corner / name


def low_power_file(run, bench, corner, name):
    """A file of the run with the lp pin high and no other parameter, whatever digits its folder name gives 1."""
    pattern = re.compile(rf"{re.escape(corner)}_lp_pin_1(\.0*)?")
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob(f"{corner}_lp_pin_1*")
                     if pattern.fullmatch(path.name))
    if len(folders) != 1:
        raise MeasureError(f"{Path(run) / 'spec' / bench}: {len(folders)} low-power runs at {corner}, needs 1")
    return folders[0] / name


def figure(title, rows=1, source=SOURCE):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1)
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, source, fontsize=7, color="dimgray")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return [path]


def corner_legend(axes):
    axes.legend(fontsize=7, ncol=len(CORNERS), loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False,
                handlelength=1.5, columnspacing=1.2)


def band_axes(axes, ylabel):
    axes.set_xlim(BLUETOOTH[0] / GHZ, BLUETOOTH[1] / GHZ)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    corner_legend(axes)


def read_model_nf(path):
    try:
        record = json.loads(path.read_text())
        frequency = np.asarray(record["frequency_hz"], dtype=float)
        nf_db = np.asarray(record["model_nf_db"], dtype=float)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise MeasureError(f"{path}: unreadable, {error}") from None
    if frequency.ndim != 1 or frequency.size == 0 or frequency.shape != nf_db.shape or not np.all(np.isfinite(nf_db)):
        raise MeasureError(f"{path}: frequency_hz and model_nf_db must be finite lists of the same length")
    return frequency, nf_db


def nf(run, out):
    curves = {corner: rf.read_noise(bench_file(run, "noise", corner, "noise.raw")) for corner in CORNERS}
    models = {corner: read_model_nf(bench_file(run, "model", corner, "model.json")) for corner in CORNERS}

    # draw the transistors solid and the two-port model dashed
    fig, axes = figure("Noise figure, transistors (solid) and model (dashed)")
    for corner, (frequency, nf_db) in curves.items():
        axes.plot(frequency / GHZ, nf_db, color=COLORS[corner], label=corner)
        axes.plot(models[corner][0] / GHZ, models[corner][1], color=COLORS[corner], linestyle="--", linewidth=1)
    band_axes(axes, "NF (dB)")
    return save(fig, out / "nf.png")


def sparam(run, out):
    networks = {corner: rf.read_network(bench_file(run, "sparam", corner, "sparam.raw")) for corner in CORNERS}

    # draw one file for each S-parameter
    paths = []
    for (row, column), meaning in S_PARAMETERS.items():
        name = f"S{row}{column}"
        fig, axes = figure(f"{name}, {meaning}")
        for corner, network in networks.items():
            axes.plot(network.f / GHZ, rf.s_db(network, row, column), color=COLORS[corner], label=corner)
        band_axes(axes, f"{name} (dB)")
        paths += save(fig, out / f"s{row}{column}.png")
    return paths


def low_power(run, out):
    noise = {corner: rf.read_noise(low_power_file(run, "noise", corner, "noise.raw")) for corner in CORNERS}
    networks = {corner: rf.read_network(low_power_file(run, "sparam", corner, "sparam.raw")) for corner in CORNERS}
    high_noise = {corner: rf.read_noise(bench_file(run, "noise", corner, "noise.raw")) for corner in CORNERS}
    high = {corner: rf.read_network(bench_file(run, "sparam", corner, "sparam.raw")) for corner in CORNERS}

    # low power solid, high gain dashed
    fig, (nf_axes, gain_axes, match_axes) = figure("Low power (solid) beside high gain (dashed)", rows=3)
    for corner in CORNERS:
        color = COLORS[corner]
        nf_axes.plot(noise[corner][0] / GHZ, noise[corner][1], color=color, label=corner)
        nf_axes.plot(high_noise[corner][0] / GHZ, high_noise[corner][1], color=color, linestyle="--", linewidth=1)
        for axes, (row, column) in ((gain_axes, (2, 1)), (match_axes, (1, 1))):
            axes.plot(networks[corner].f / GHZ, rf.s_db(networks[corner], row, column), color=color)
            axes.plot(high[corner].f / GHZ, rf.s_db(high[corner], row, column), color=color, linestyle="--", linewidth=1)
    nf_axes.set_ylabel("NF (dB)")
    gain_axes.set_ylabel("S21 (dB)")
    match_axes.set_ylabel("S11 (dB)")
    match_axes.set_xlim(BLUETOOTH[0] / GHZ, BLUETOOTH[1] / GHZ)
    match_axes.set_xlabel("frequency (GHz)")
    for axes in (nf_axes, gain_axes, match_axes):
        axes.grid(True, alpha=0.3)
    corner_legend(nf_axes)
    return save(fig, out / "low_power.png")


def stability(run, out):
    networks = {corner: rf.read_network(bench_file(run, "stability", corner, "stability.raw")) for corner in CORNERS}

    fig, (k_axes, delta_axes) = figure("Stability, Rollett K and |Delta|", rows=2)
    for corner, network in networks.items():
        k_axes.plot(network.f / GHZ, rf.rollett_k(network), color=COLORS[corner], label=corner)
        delta_axes.plot(network.f / GHZ, rf.delta(network), color=COLORS[corner])

    # draw the limits
    k_axes.axhline(1, color="gray", linestyle="--", linewidth=1)
    k_axes.text(0.105, 1.25, "K = 1", fontsize=8, color="dimgray")
    delta_axes.axhline(1, color="gray", linestyle="--", linewidth=1)
    delta_axes.text(0.105, 0.9, "|Delta| = 1", fontsize=8, color="dimgray")
    k_axes.set_yscale("log")
    k_axes.set_ylabel("K")
    delta_axes.set_ylim(0, 1.1)
    delta_axes.set_ylabel("|Delta|")
    delta_axes.set_xscale("log")
    delta_axes.set_xlim(STABILITY_BAND[0] / GHZ, STABILITY_BAND[1] / GHZ)
    delta_axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
    delta_axes.set_xlabel("frequency (GHz)")
    for axes in (k_axes, delta_axes):
        axes.grid(True, which="both", alpha=0.3)
    corner_legend(k_axes)
    return save(fig, out / "stability.png")


def enable(run, out):
    corner = CORNERS[0]
    path = bench_file(run, "enable", corner, "enable.raw")
    time, wave = read_transient(path, ["en", "supply", "i_core"])

    # find the first rising en edge and the settled core current
    rises = crossings(time, wave["en"], wave["supply"][-1] / 2, rising=True)
    if len(rises) == 0:
        raise MeasureError(f"{path}: en never rises")
    edge = rises[0]
    final = value_at(time, wave["i_core"], edge + 10 * US)

    fig, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    fig.suptitle(f"Enable transient at {corner}", fontsize=11)
    fig.text(0.01, 0.01, SOURCE, fontsize=7, color="dimgray")

    # plot en and the core current over the record
    whole.plot(time / US, wave["i_core"] / MA, color="tab:blue", linewidth=2)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("core current (mA)", color="tab:blue")
    level = whole.twinx()
    level.plot(time / US, wave["en"], color="tab:red", linewidth=1, linestyle="--")
    level.set_ylabel("en (V)", color="tab:red")
    whole.grid(True, alpha=0.3)

    # zoom on the first 1.5 us after the edge
    inside = (time >= edge) & (time <= edge + ZOOM)
    zoom.plot((time[inside] - edge) / US, wave["i_core"][inside] / MA, color="tab:blue", label="core current")
    zoom.axhspan(final * (1 - SETTLE_BAND) / MA, final * (1 + SETTLE_BAND) / MA, color="tab:green", alpha=0.2,
                 label="+-2% of value at 10 us")
    zoom.axhline(final / MA, color="tab:green", linewidth=1)
    zoom.axvline(1, color="gray", linestyle=":", linewidth=1, label="1 us after the edge")
    zoom.set_xlim(0, ZOOM / US)
    zoom.set_ylim(0.9 * final / MA, 1.1 * final / MA)
    zoom.set_xlabel(f"time after en rises at {edge / US:.3g} us (us)")
    zoom.set_ylabel("core current (mA)")
    zoom.grid(True, alpha=0.3)
    zoom.legend(fontsize=7, loc="lower right")
    return save(fig, out / "enable.png")


def bypass_sparam(run, out):
    networks = {corner: rf.read_network(bench_file(run, "bypass_sparam", corner, "bypass_sparam.raw")) for corner in CORNERS}

    fig, (gain_axes, match_axes) = figure("Bypass, S21 and S11", rows=2)
    for corner, network in networks.items():
        gain_axes.plot(network.f / GHZ, rf.s_db(network, 2, 1), color=COLORS[corner], label=corner)
        match_axes.plot(network.f / GHZ, rf.s_db(network, 1, 1), color=COLORS[corner])
    gain_axes.set_ylabel("S21 (dB)")
    match_axes.set_ylabel("S11 (dB)")
    match_axes.set_xlim(BLUETOOTH[0] / GHZ, BLUETOOTH[1] / GHZ)
    match_axes.set_xlabel("frequency (GHz)")
    for axes in (gain_axes, match_axes):
        axes.grid(True, alpha=0.3)
    corner_legend(gain_axes)
    return save(fig, out / "bypass_sparam.png")


def gain_steps(run, out, level_sweep):
    steps = {}
    for corner in CORNERS:
        folder = bench_file(level_sweep, "level_sweep", corner, "")
        steps[corner] = {mode: level_steps(folder, mode) for mode in ("gain", "lp", "bypass")}

    # high gain solid, low power dotted, bypass dashed, each 1 dB compression point marked
    fig, axes = figure("Gain at 2.44 GHz, high gain (solid), low power (dotted), bypass (dashed)",
                       source="level steps: make level_sweep")
    for corner, modes in steps.items():
        for mode, style in (("gain", "-"), ("lp", ":"), ("bypass", "--")):
            emf, output = modes[mode]
            axes.plot(rf.available_dbm(emf), rf.transducer_gain_db(emf, output), style, marker="o", markersize=3, color=COLORS[corner],
                      label=corner if mode == "gain" else None)
            point = compression_point(emf, output)
            reference = gain_at(emf, output, STEP_REFERENCE_DBM)
            axes.plot(point, reference - 1, "x", color=COLORS[corner], markersize=8)
    axes.plot([], [], "x", color="gray", label="1 dB compression")
    axes.axvline(-10, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("transducer gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    return save(fig, out / "gain_steps.png")


def read_iip3_fit(path):
    try:
        fit = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable, {error}") from None

    # check the keys, list lengths and values
    if not isinstance(fit, dict):
        raise MeasureError(f"{path}: not a JSON object")
    missing = [key for key in IIP3_KEYS if key not in fit]
    if missing:
        raise MeasureError(f"{path}: lacks key(s) {', '.join(missing)}")
    try:
        tone = np.asarray(fit["tone_dbm"], dtype=float)
        output = np.asarray(fit["output_dbm"], dtype=float)
        scalars = {key: float(fit[key]) for key in ("gain_db", "iip3_dbm", "oip3_dbm")}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not numbers, {error}") from None
    if tone.ndim != 1 or tone.size == 0 or tone.shape != output.shape:
        raise MeasureError(f"{path}: tone_dbm and output_dbm must be lists of the same nonzero length")
    if not (np.all(np.isfinite(tone)) and np.all(np.isfinite(output)) and all(map(math.isfinite, scalars.values()))):
        raise MeasureError(f"{path}: holds NaN or infinite values")
    return tone, output, scalars


def iip3(run, out):
    fits = {corner: read_iip3_fit(bench_file(run, "model", corner, "iip3_fit.json")) for corner in CORNERS}

    fig, axes = figure("IIP3 fit of the model")
    for corner, (tone, output, fit) in fits.items():
        color = COLORS[corner]
        start = min(tone.min(), fit["iip3_dbm"])
        line = np.array([start, fit["iip3_dbm"]])
        axes.plot(tone, output, "o", color=color, markersize=4, label=corner)
        axes.plot(line, line + fit["gain_db"], color=color, linewidth=1)
        axes.plot(line, fit["oip3_dbm"] + 3 * (line - fit["iip3_dbm"]), color=color, linewidth=1, linestyle="--")
        axes.plot(fit["iip3_dbm"], fit["oip3_dbm"], "x", color=color, markersize=7)

    # clip the slope-3 lines well under the lowest point
    lowest = min(output.min() for tone, output, fit in fits.values())
    highest = max(fit["oip3_dbm"] for tone, output, fit in fits.values())
    axes.set_ylim(lowest - 20, highest + 5)

    # explain the line styles once
    axes.plot([], [], color="gray", linewidth=1, label="slope 1, input + gain")
    axes.plot([], [], color="gray", linewidth=1, linestyle="--", label="slope 3 to the intercept")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("fundamental output power into 50 ohm (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    return save(fig, out / "iip3.png")


PLOTS = {
    "nf": nf,
    "sparam": sparam,
    "stability": stability,
    "enable": enable,
    "iip3": iip3,
    "bypass_sparam": bypass_sparam,
    "low_power": low_power,
    "gain_steps": gain_steps,
}


def say(message, stream=sys.stdout):
    print(f"lovage.datasheet: {message}", file=stream, flush=True)


def main(argv):
    if len(argv) > 3:
        say("usage: python3 -m lovage.datasheet [RUN_FOLDER] [OUT_FOLDER] [LEVEL_SWEEP_FOLDER]", sys.stderr)
        return 2
    run = Path(argv[0] if argv else "build/signoff/lovage_lna")
    out = Path(argv[1] if len(argv) > 1 else "doc/plots")
    level_sweep = Path(argv[2] if len(argv) > 2 else "build/level_sweep")
    if not run.is_dir():
        say(f"no run folder {run}", sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # draw every plot that has its inputs, then report the rest
    failed = []
    plots = {**PLOTS, "gain_steps": partial(gain_steps, level_sweep=level_sweep)}
    for name, draw in plots.items():
        try:
            for path in draw(run, out):
                say(f"wrote {path}")
        except MeasureError as error:
            failed.append(name)
            say(f"{name}: {error}", sys.stderr)
        except Exception as error:
            failed.append(name)
            say(f"{name}: unexpected {type(error).__name__}: {error}", sys.stderr)
        finally:
            plt.close("all")
    if failed:
        say(f"no plot for {', '.join(failed)}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
