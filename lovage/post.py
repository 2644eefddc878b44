"""Bench figures from rawfiles"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from lovage import MeasureError
from lovage import rawfile, rf
from lovage.band import worst_in_band
from lovage.transient import (US, check_time, crossings, first_reach, settle_error_pct, tone_amplitude,
                              value_at, window_mean)

BLUETOOTH = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
TONE_HZ = 2.44e9
TONE_SPAN = 10e-9
TWO_TONES = (2.40e9, 2.44e9)
TWO_TONE_SPAN = 25e-9
CORE_FLOOR = 1e-3
OFF_GUARD = 20e-9
SOURCE_KELVIN_TOLERANCE = 0.01


def check_bias(folder):
    """Refuse small-signal figures taken with the bias in its zero-current state."""
    path = folder / "op.raw"
    plot = rawfile.read_plot(path, ["i_core"])
    core = float(np.real(plot.vector("i_core"))[0])
    if not core >= CORE_FLOOR:
        raise MeasureError(f"{path}: core current {core * 1e3:.4g} mA at the operating point, under {CORE_FLOOR * 1e3:g} mA")


def check_source_temperature(folder):
    """Refuse a noise run whose source resistor was not at 290 K."""
    path = folder / "source.raw"
    plot = rawfile.read_plot(path, ["source_kelvin"])
    kelvin = float(np.real(plot.vector("source_kelvin"))[0])
    if not abs(kelvin - rf.T0) <= SOURCE_KELVIN_TOLERANCE:
        raise MeasureError(f"{path}: source resistor at {kelvin:.6g} K, not {rf.T0:g} K")


def noise(folder):
    check_bias(folder)
    frequency, nf_db = rf.read_noise(folder / "noise.raw")
    check_source_temperature(folder)
    return {"nf_max_db": worst_in_band(frequency, nf_db, BLUETOOTH, "max")}


def sparam(folder):
    check_bias(folder)
    network = rf.read_network(folder / "sparam.raw")
    frequency = network.f
    return {
        "s21_min_db": worst_in_band(frequency, rf.s_db(network, 2, 1), BLUETOOTH, "min"),
        "s11_max_db": worst_in_band(frequency, rf.s_db(network, 1, 1), BLUETOOTH, "max"),
        "s12_max_db": worst_in_band(frequency, rf.s_db(network, 1, 2), BLUETOOTH, "max"),
        "s22_max_db": worst_in_band(frequency, rf.s_db(network, 2, 2), BLUETOOTH, "max"),
    }


def stability(folder):
    check_bias(folder)
    network = rf.read_network(folder / "stability.raw")
    frequency = network.f
    return {
        "k_min": worst_in_band(frequency, rf.rollett_k(network), STABILITY_BAND, "min"),
        "delta_max": worst_in_band(frequency, rf.delta(network), STABILITY_BAND, "max"),
    }


def read_transient(path, names):
    plot = rawfile.read_plot(path, ["time"] + names)
    time = np.real(plot.vector("time"))
    check_time(time)
    return time, {name: np.real(plot.vector(name)) for name in names}


def enable(folder):
    path = folder / "enable.raw"
    time, wave = read_transient(path, ["en", "supply", "i_supply", "i_core", "i_ref"])

    # find the en edges at half the final supply
    final = wave["supply"][-1]
    if final <= 0:
        raise MeasureError(f"{path}: supply ends at {final:.4g} V")
    rises = crossings(time, wave["en"], final / 2, rising=True)
    falls = crossings(time, wave["en"], final / 2, rising=False)
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError(f"{path}: en has {len(rises)} rising and {len(falls)} falling edges, needs 2 and 1")
    first, second = rises[:2]
    if not np.any((falls > first) & (falls < second)):
        raise MeasureError(f"{path}: en does not fall between its two rising edges")

    # keep the off windows clear of the supply ramp
    ramp_end = first_reach(time, wave["supply"], 0.999 * final)
    if first - 0.5 * US - OFF_GUARD < ramp_end + 0.5 * US:
        needed = (1 * US + OFF_GUARD) / US
        raise MeasureError(f"{path}: en rises {(first - ramp_end) / US:.3g} us after the supply ramp, needs {needed:.3g} us")

    # compute the figures
    settle = max(settle_error_pct(time, wave["i_core"], edge) for edge in (first, second))
    core = value_at(time, wave["i_core"], first + 10 * US)
    reference = value_at(time, wave["i_ref"], first + 10 * US)
    power = window_mean(time, wave["supply"] * wave["i_supply"], first + 9 * US, first + 10 * US)
    # end each off window before en starts to move
    off = max(window_mean(time, wave["i_supply"], edge - 0.5 * US - OFF_GUARD, edge - OFF_GUARD) for edge in (first, second))
    return {
        "settle_error_pct": settle,
        "core_ma": core * 1e3,
        "power_mw": power * 1e3,
        "off_ua": off * 1e6,
        "iref_ua": reference * 1e6,
    }


def power_up_file(path):
    time, wave = read_transient(path, ["supply", "i_core", "i_startup"])
    final = wave["supply"][-1]
    if final <= 0:
        raise MeasureError(f"{path}: supply ends at {final:.4g} V")
    ramp_end = first_reach(time, wave["supply"], 0.999 * final)
    return {
        "settle_error_pct": settle_error_pct(time, wave["i_core"], ramp_end),
        "core_ma": value_at(time, wave["i_core"], ramp_end + 10 * US) * 1e3,
        "startup_ua": abs(value_at(time, wave["i_startup"], ramp_end + 10 * US)) * 1e6,
    }


def power_up(folder):
    fast = power_up_file(folder / "power_up_fast.raw")
    slow = power_up_file(folder / "power_up_slow.raw")
    return {
        "settle_error_pct": max(fast["settle_error_pct"], slow["settle_error_pct"]),
        "core_ma": min(fast["core_ma"], slow["core_ma"]),
        "startup_ua": max(fast["startup_ua"], slow["startup_ua"]),
    }


def headroom(folder):
    check_bias(folder)
    path = folder / "headroom.raw"
    plot = rawfile.read_plot(path, [])
    margins = {name: float(np.real(plot.vector(name))[0]) for name in plot.bare_names() if name.startswith("margin_")}
    if not margins:
        raise MeasureError(f"{path}: no margin_ vectors")
    return {"margin_min_mv": min(margins.values()) * 1e3}


def tone(folder):
    check_bias(folder)
    path = folder / "tone.raw"
    time, wave = read_transient(path, ["emf", "vout"])
    emf = tone_amplitude(time, wave["emf"], TONE_HZ, TONE_SPAN)
    out = tone_amplitude(time, wave["vout"], TONE_HZ, TONE_SPAN)
    if emf == 0 or out == 0:
        raise MeasureError(f"{path}: no tone at {TONE_HZ / 1e9:g} GHz in emf or vout")
    return {"gain_db": 20 * math.log10(2 * out / emf)}


def two_tone(folder):
    check_bias(folder)
    path = folder / "two_tone.raw"
    time, wave = read_transient(path, ["emf", "vout"])
    low, high = TWO_TONES

    # pair each IM3 product with the fundamental beside it
    worst = None
    for tone, product in ((low, 2 * low - high), (high, 2 * high - low)):
        emf = tone_amplitude(time, wave["emf"], tone, TWO_TONE_SPAN)
        fundamental = tone_amplitude(time, wave["vout"], tone, TWO_TONE_SPAN)
        intermod = tone_amplitude(time, wave["vout"], product, TWO_TONE_SPAN)
        if emf == 0 or fundamental == 0 or intermod == 0:
            raise MeasureError(f"{path}: no tone at {tone / 1e9:g} GHz or no product at {product / 1e9:g} GHz")
        tone_dbm = 10 * math.log10(emf**2 / (8 * rf.Z0) / 1e-3)
        figures = {
            "iip3_dbm": tone_dbm + 10 * math.log10(fundamental / intermod),
            "im3_dbc": 20 * math.log10(intermod / fundamental),
            "gain_db": 20 * math.log10(2 * fundamental / emf),
            "tone_dbm": tone_dbm,
        }
        if worst is None or figures["iip3_dbm"] < worst["iip3_dbm"]:
            worst = figures
    return worst


def intercept_lines(tone_dbm, fundamental_dbm, intermod_dbm):
    """IIP3 from the slope-1 and slope-3 lines through two-tone levels, and the IM3 slope as measured."""
    tone = np.asarray(tone_dbm, dtype=float)
    if tone.size < 2 or np.ptp(tone) == 0:
        raise MeasureError(f"two-tone lines need two or more distinct levels, got {tone.size}")
    gain = np.mean(np.asarray(fundamental_dbm) - tone)
    offset = np.mean(np.asarray(intermod_dbm) - 3 * tone)
    slope = np.polyfit(tone, intermod_dbm, 1)[0]
    return {"iip3_dbm": float((gain - offset) / 2), "im3_slope": float(slope)}


BENCHES = {
    "noise": noise,
    "sparam": sparam,
    "stability": stability,
    "enable": enable,
    "power_up": power_up,
    "tone": tone,
    "headroom": headroom,
    "two_tone": two_tone,
}


def figures(bench, folder):
    """All figures of a bench, checked finite, or MeasureError."""
    result = BENCHES[bench](Path(folder))
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return result


def fail(message, status=1):
    print(f"lovage.post: {message}", file=sys.stderr)
    return status


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        return fail(f"usage: python3 -m lovage.post {{{'|'.join(BENCHES)}}} [FOLDER]", 2)
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail(f"{bench}: no FOLDER given and SIGNOFF_DIR is not set", 2)
    if not Path(folder).is_dir():
        return fail(f"{bench}: no folder {folder}")

    # compute everything before printing anything
    try:
        result = figures(bench, folder)
    except MeasureError as error:
        return fail(f"{bench}: {error}")
    except Exception as error:
        return fail(f"{bench}: unexpected {type(error).__name__}: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
