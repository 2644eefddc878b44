"""Bench figures from rawfiles"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from lovage import MeasureError
from lovage import model, rawfile, rf, views as touchstone
from lovage.band import worst_in_band
from lovage.transient import (US, check_time, crossings, fall_time, first_reach, settle_error_pct, settling_time,
                              tone_amplitude, tone_phasor, value_at, window_mean)

BLUETOOTH = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
TONE_HZ = 2.44e9
STEP_SPAN = 8 / TONE_HZ
STEP_REFERENCE_DBM = -30
STEP_STRONG_DBM = -10
STEP_LEVEL_TOLERANCE = 0.05
TWO_TONES = (2.40e9, 2.44e9)
TWO_TONE_SPAN = 25e-9
CORE_FLOOR = 1e-3
CORE_OFF = 10e-6
SETTLE_BAND = 0.02
OFF_SHARE = 0.01
OFF_GUARD = 20e-9
SOURCE_KELVIN_TOLERANCE = 0.01


def check_core(path, core, on, where=""):
    """Refuse a core current that does not fit its mode: over the floor when on, near zero in bypass."""
    if on and not core >= CORE_FLOOR:
        raise MeasureError(f"{path}: core current {core * 1e3:.4g} mA{where}, under {CORE_FLOOR * 1e3:g} mA")
    if not on and not abs(core) <= CORE_OFF:
        raise MeasureError(f"{path}: core current {core * 1e6:.4g} uA in bypass, over {CORE_OFF * 1e6:g} uA")


def operating_core(folder):
    path = folder / "op.raw"
    plot = rawfile.read_plot(path, ["i_core"])
    return path, float(np.real(plot.vector("i_core"))[0])


def check_bias(folder):
    """Refuse small-signal figures taken with the bias in its zero-current state."""
    path, core = operating_core(folder)
    check_core(path, core, on=True, where=" at the operating point")


def check_core_off(folder):
    """Refuse bypass figures taken with the core still drawing its bias current."""
    path, core = operating_core(folder)
    check_core(path, core, on=False)


def check_source_temperature(folder, name="source.raw"):
    """Refuse a noise run whose source resistor was not at 290 K."""
    path = folder / name
    plot = rawfile.read_plot(path, ["source_kelvin"])
    kelvin = float(np.real(plot.vector("source_kelvin"))[0])
    if not abs(kelvin - rf.T0) <= SOURCE_KELVIN_TOLERANCE:
        raise MeasureError(f"{path}: source resistor at {kelvin:.6g} K, not {rf.T0:g} K")


def noise(folder):
    check_bias(folder)
    frequency, nf_db = rf.read_noise(folder / "noise.raw")
    check_source_temperature(folder)
    return {"nf_max_db": worst_in_band(frequency, nf_db, BLUETOOTH, "max")}


def band_sparameters(network):
    frequency = network.f
    return {
        "s21_min_db": worst_in_band(frequency, rf.s_db(network, 2, 1), BLUETOOTH, "min"),
        "s11_max_db": worst_in_band(frequency, rf.s_db(network, 1, 1), BLUETOOTH, "max"),
        "s12_max_db": worst_in_band(frequency, rf.s_db(network, 1, 2), BLUETOOTH, "max"),
        "s22_max_db": worst_in_band(frequency, rf.s_db(network, 2, 2), BLUETOOTH, "max"),
    }


def sparam(folder):
    check_bias(folder)
    return band_sparameters(rf.read_network(folder / "sparam.raw"))


def bypass_sparam(folder):
    check_core_off(folder)
    figures = band_sparameters(rf.read_network(folder / "bypass_sparam.raw"))
    frequency, nf_db = rf.read_noise(folder / "noise.raw")
    check_source_temperature(folder)
    figures["nf_max_db"] = worst_in_band(frequency, nf_db, BLUETOOTH, "max")
    return figures


def rollett(folder):
    network = rf.read_network(folder / "stability.raw")
    frequency = network.f
    return {
        "k_min": worst_in_band(frequency, rf.rollett_k(network), STABILITY_BAND, "min"),
        "delta_max": worst_in_band(frequency, rf.delta(network), STABILITY_BAND, "max"),
    }


def stability(folder):
    check_bias(folder)
    return rollett(folder)


def bypass_stability(folder):
    """K of the bypass path, refused unless en and bypass are high and the core is off."""
    path = folder / "op.raw"
    plot = rawfile.read_plot(path, ["en_share", "bypass_share"])
    for pin in ("en", "bypass"):
        share = float(np.real(plot.vector(f"{pin}_share"))[0])
        if not share > 0.5:
            raise MeasureError(f"{path}: {pin} at {share:.3g} of the supply, not high")
    check_core_off(folder)
    return rollett(folder)


def view(folder):
    """Two-port view with noise parameters, written to view.s2p beside the runs, and its figures at 2.44 GHz."""
    path, core = operating_core(folder)
    shares = rawfile.read_plot(path, ["bypass_share", "lp_share"])
    bypass = float(np.real(shares.vector("bypass_share"))[0]) > 0.5
    low_power = float(np.real(shares.vector("lp_share"))[0]) > 0.5
    check_core(path, core, on=not bypass)
    network = rf.read_network(folder / "views_sparam.raw")

    # noise factor of every run at its own source admittance
    runs = sorted(folder.glob("noise_*.raw"))
    if not runs:
        raise MeasureError(f"{folder}: no noise_*.raw runs")
    admittances, factors = [], []
    for run in runs:
        source_name = run.name.replace("noise_", "source_")
        check_source_temperature(folder, source_name)
        names = ["r_source", "l_source", "c_source", "l_feed"]
        source = rawfile.read_plot(folder / source_name, names)
        ohm, henry, farad, feed = (float(np.real(source.vector(name))[0]) for name in names)
        frequency, nf_db = rf.read_noise(run, source_resistance=ohm)
        if frequency.shape != network.f.shape or not np.allclose(frequency, network.f, rtol=1e-9):
            raise MeasureError(f"{run}: its frequencies are not those of views_sparam.raw")
        admittances.append(touchstone.source_admittance(frequency, ohm, henry, farad, feed))
        factors.append(10 ** (nf_db / 10))
    fmin, yopt, rn, residual = touchstone.noise_parameters(np.array(admittances), np.array(factors))

    # write the view
    result = touchstone.noisy_network(network, fmin, yopt, rn)
    mode = "bypass" if bypass else "low power" if low_power else "high gain"
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    result.comments = (f"lovage-lna {mode} at {corner}, written by lovage.post view from benches/views.spice\n"
                       "Reference planes at the board's 50 ohm connectors, so Cblk, Lg, Ls, the bondwires and the pads are inside\n"
                       "Noise parameters from five .noise runs with the source at 290 K")
    result.write_touchstone(str(folder / "view.s2p"), skrf_comment=False)

    # figures at the band centre
    index = int(np.argmin(np.abs(network.f - TONE_HZ)))
    if abs(network.f[index] - TONE_HZ) > 1e6:
        raise MeasureError(f"views_sparam.raw has no point within 1 MHz of {TONE_HZ / 1e9:g} GHz")
    center = np.array([1 / rf.Z0])
    return {
        "s21_db": float(rf.s_db(network, 2, 1)[index]),
        "nf_db": float(touchstone.noise_figure_db(fmin[index], yopt[index], rn[index], center)[0]),
        "nf_min_db": float(10 * np.log10(fmin[index])),
        "fit_residual_db": residual,
    }


def read_transient(path, names):
    plot = rawfile.read_plot(path, ["time"] + names)
    time = np.real(plot.vector("time"))
    check_time(time)
    return time, {name: np.real(plot.vector(name)) for name in names}


def final_supply(path, wave):
    final = wave["supply"][-1]
    if final <= 0:
        raise MeasureError(f"{path}: supply ends at {final:.4g} V")
    return final


def off_current(path, time, wave, edges):
    """Worst supply current over the half microsecond before each edge, kept clear of the supply ramp."""
    ramp_end = first_reach(time, wave["supply"], 0.999 * wave["supply"][-1])
    first = min(edges)
    if first - 0.5 * US - OFF_GUARD < ramp_end + 0.5 * US:
        needed = (1 * US + OFF_GUARD) / US
        raise MeasureError(f"{path}: the first edge comes {(first - ramp_end) / US:.3g} us after the supply ramp, needs {needed:.3g} us")

    # end each off window before the edge starts to move
    return max(window_mean(time, wave["i_supply"], edge - 0.5 * US - OFF_GUARD, edge - OFF_GUARD) for edge in edges)


def enable(folder):
    path = folder / "enable.raw"
    time, wave = read_transient(path, ["en", "supply", "i_supply", "i_core", "i_ref"])

    # find the en edges at half the final supply
    level = final_supply(path, wave) / 2
    rises = crossings(time, wave["en"], level, rising=True)
    falls = crossings(time, wave["en"], level, rising=False)
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError(f"{path}: en has {len(rises)} rising and {len(falls)} falling edges, needs 2 and 1")
    first, second = rises[:2]
    if not np.any((falls > first) & (falls < second)):
        raise MeasureError(f"{path}: en does not fall between its two rising edges")

    # compute the figures
    settle = max(settle_error_pct(time, wave["i_core"], edge) for edge in (first, second))
    core = value_at(time, wave["i_core"], first + 10 * US)
    reference = value_at(time, wave["i_ref"], first + 10 * US)
    power = window_mean(time, wave["supply"] * wave["i_supply"], first + 9 * US, first + 10 * US)
    supply = window_mean(time, wave["i_supply"], first + 9 * US, first + 10 * US)
    return {
        "settle_error_pct": settle,
        "core_ma": core * 1e3,
        "power_mw": power * 1e3,
        "supply_ma": supply * 1e3,
        "off_ua": off_current(path, time, wave, (first, second)) * 1e6,
        "iref_ua": reference * 1e6,
    }


def mode(folder):
    path = folder / "mode.raw"
    time, wave = read_transient(path, ["en", "bypass", "supply", "i_supply", "i_core"])

    # en rises once in bypass, then bypass falls, rises and falls again
    level = final_supply(path, wave) / 2
    enables = crossings(time, wave["en"], level, rising=True)
    if len(enables) != 1:
        raise MeasureError(f"{path}: en rises {len(enables)} times, needs 1")
    enable_edge = enables[0]
    if not value_at(time, wave["bypass"], enable_edge) > level:
        raise MeasureError(f"{path}: bypass is low when en rises")
    falls = crossings(time, wave["bypass"], level, rising=False)
    rises = crossings(time, wave["bypass"], level, rising=True)
    falls = falls[falls > enable_edge]
    rises = rises[rises > enable_edge]
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        raise MeasureError(f"{path}: after en rises, bypass must fall, rise and fall, not {len(falls)} falls and {len(rises)} rises")

    # high gain after each fall, held to the core current floor so a bias left off cannot pass
    cores = [value_at(time, wave["i_core"], edge + 10 * US) for edge in falls]
    check_core(path, min(cores), on=True, where=" 10 us after bypass falls")
    settle = max(settle_error_pct(time, wave["i_core"], edge) for edge in falls)
    leave = max(settling_time(time, wave["i_core"], edge, SETTLE_BAND) for edge in falls)

    # into bypass, the core current falls under 1% of its high-gain value
    high_gain = value_at(time, wave["i_core"], rises[0])
    enter = fall_time(time, wave["i_core"], rises[0], OFF_SHARE * high_gain)

    # bypass current over the half microsecond that ends 10 us after bypass rises
    bypass = window_mean(time, wave["i_supply"], rises[0] + 9.5 * US, rises[0] + 10 * US)
    return {
        "settle_error_pct": settle,
        "core_ma": min(cores) * 1e3,
        "leave_bypass_us": leave / US,
        "enter_bypass_us": enter / US,
        "bypass_ua": bypass * 1e6,
        "off_ua": off_current(path, time, wave, (enable_edge,)) * 1e6,
    }


def lp_mode(folder):
    path = folder / "lp_mode.raw"
    time, wave = read_transient(path, ["en", "bypass", "lp", "supply", "i_supply", "i_core"])

    # en rises once, then lp rises and falls with bypass low, and rises again after bypass rises
    level = final_supply(path, wave) / 2
    enables = crossings(time, wave["en"], level, rising=True)
    if len(enables) != 1:
        raise MeasureError(f"{path}: en rises {len(enables)} times, needs 1")
    rises = crossings(time, wave["lp"], level, rising=True)
    falls = crossings(time, wave["lp"], level, rising=False)
    bypass_rises = crossings(time, wave["bypass"], level, rising=True)
    if len(rises) != 2 or len(falls) != 1 or len(bypass_rises) != 1:
        raise MeasureError(f"{path}: lp needs two rises and a fall and bypass one rise, not {len(rises)}, {len(falls)} and {len(bypass_rises)}")
    if not enables[0] < rises[0] < falls[0] < bypass_rises[0] < rises[1]:
        raise MeasureError(f"{path}: the edges are out of order, en, lp up, lp down, bypass up, lp up")
    if any(value_at(time, wave["bypass"], edge) > level for edge in (rises[0], falls[0])):
        raise MeasureError(f"{path}: bypass is high at the first lp edges")

    # on both sides of each edge with bypass low, held to the core current floor
    edges = (rises[0], falls[0])
    cores = [value_at(time, wave["i_core"], edge + 10 * US) for edge in edges]
    check_core(path, min(cores), on=True, where=" 10 us after an lp edge")
    settle = max(settle_error_pct(time, wave["i_core"], edge) for edge in edges)
    settling = max(settling_time(time, wave["i_core"], edge, SETTLE_BAND) for edge in edges)

    # with bypass high the lp edge must leave the core off
    after = (time >= rises[1]) & (time <= rises[1] + 10 * US)
    if not after.any():
        raise MeasureError(f"{path}: the record ends at the lp edge in bypass")
    core_in_bypass = float(np.max(np.abs(wave["i_core"][after])))
    check_core(path, core_in_bypass, on=False)
    bypass = window_mean(time, wave["i_supply"], rises[1] + 9.5 * US, rises[1] + 10 * US)
    return {
        "settle_error_pct": settle,
        "settling_us": settling / US,
        "low_power_ma": cores[0] * 1e3,
        "high_gain_ma": cores[1] * 1e3,
        "bypass_core_ua": core_in_bypass * 1e6,
        "bypass_ua": bypass * 1e6,
    }


def power_up_file(path):
    time, wave = read_transient(path, ["supply", "i_core", "i_startup"])
    final = final_supply(path, wave)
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
    emf = tone_amplitude(time, wave["emf"], TONE_HZ, STEP_SPAN)
    out = tone_amplitude(time, wave["vout"], TONE_HZ, STEP_SPAN)
    if emf == 0 or out == 0:
        raise MeasureError(f"{path}: no tone at {TONE_HZ / 1e9:g} GHz in emf or vout")
    return {"gain_db": float(rf.transducer_gain_db(emf, out))}


def level_steps(folder, mode):
    """Emf and output phasors of each level step of one mode, in rising order, with the core checked."""
    paths = sorted(folder.glob(f"{mode}_*.raw"))
    if not paths:
        raise MeasureError(f"{folder}: no {mode}_*.raw level steps")
    steps = []
    for path in paths:
        time, wave = read_transient(path, ["emf", "vout", "i_core"])
        check_core(path, wave["i_core"][0], on=mode != "bypass")
        steps.append((tone_phasor(time, wave["emf"], TONE_HZ, STEP_SPAN), tone_phasor(time, wave["vout"], TONE_HZ, STEP_SPAN)))
    steps.sort(key=lambda step: abs(step[0]))
    emf, output = (np.array(values) for values in zip(*steps))
    return emf, output


def gain_at(emf, output, level_dbm):
    """Transducer gain in dB of the step whose available power is the given level."""
    levels = rf.available_dbm(emf)
    index = int(np.argmin(np.abs(levels - level_dbm)))
    if not abs(levels[index] - level_dbm) <= STEP_LEVEL_TOLERANCE:
        raise MeasureError(f"no level step at {level_dbm:g} dBm, nearest {levels[index]:.4g} dBm")
    return float(rf.transducer_gain_db(emf[index], output[index]))


def cubic_fit(emf, output):
    """IIP3 from the cubic fit, the fit's worst residual, and the cubic term's share at the strongest step."""
    c1, c3 = model.fit_cubic(emf, output)
    fitted = c1 * emf + c3 * np.abs(emf) ** 2 * emf
    residual = np.max(np.abs(output - fitted) / np.abs(output))
    strongest = emf[-1]
    share = abs(c3) * abs(strongest) ** 2 / abs(c1)
    return {
        "iip3_dbm": float(model.iip3_dbm(c1, c3)),
        "fit_residual_db": 20 * math.log10(1 + residual),
        "cubic_share_db": 20 * math.log10(1 + share),
    }


def bypass_tone(folder):
    emf, output = level_steps(folder, "bypass")
    gain = gain_at(emf, output, STEP_REFERENCE_DBM)
    figures = {
        "gain_db": gain,
        "compression_db": gain - gain_at(emf, output, STEP_STRONG_DBM),
        **cubic_fit(emf, output),
    }

    # high gain through the same steps, for the datasheet
    emf, output = level_steps(folder, "gain")
    high_gain = gain_at(emf, output, STEP_REFERENCE_DBM)
    figures["high_gain_db"] = high_gain
    figures["high_gain_compression_db"] = high_gain - gain_at(emf, output, STEP_STRONG_DBM)
    return figures


def compression_point(emf, output, reference_dbm=STEP_REFERENCE_DBM, drop_db=1.0):
    """Available input power at which the gain first falls drop_db under its value at the reference level."""
    levels = rf.available_dbm(emf)
    gains = rf.transducer_gain_db(emf, output)
    reference = gain_at(emf, output, reference_dbm)
    compression = reference - gains
    above = np.nonzero((levels > reference_dbm) & (compression >= drop_db))[0]
    if above.size == 0:
        raise MeasureError(f"no {drop_db:g} dB compression up to {levels.max():.3g} dBm, {compression[-1]:.3g} dB there")
    index = int(above[0])
    low, high = compression[index - 1], compression[index]
    share = (drop_db - low) / (high - low)
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def level_sweep(folder):
    figures = {}
    for mode, prefix in (("gain", "high_gain_"), ("bypass", "bypass_"), ("lp", "low_power_")):
        emf, output = level_steps(folder, mode)
        figures[f"{prefix}gain_db"] = gain_at(emf, output, STEP_REFERENCE_DBM)
        figures[f"{prefix}p1db_dbm"] = compression_point(emf, output)
        figures[f"{prefix}top_dbm"] = float(rf.available_dbm(emf[-1]))
    return figures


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
        tone_dbm = float(rf.available_dbm(emf))
        figures = {
            "iip3_dbm": tone_dbm + 10 * math.log10(fundamental / intermod),
            "im3_dbc": 20 * math.log10(intermod / fundamental),
            "gain_db": float(rf.transducer_gain_db(emf, fundamental)),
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
    "bypass_sparam": bypass_sparam,
    "bypass_tone": bypass_tone,
    "level_sweep": level_sweep,
    "stability": stability,
    "bypass_stability": bypass_stability,
    "enable": enable,
    "mode": mode,
    "lp_mode": lp_mode,
    "power_up": power_up,
    "tone": tone,
    "headroom": headroom,
    "two_tone": two_tone,
    "view": view,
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
