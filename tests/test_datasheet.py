"""Datasheet plots"""

import json
import struct
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, say
from lovage import MeasureError, datasheet


def write_iip3_fits(run, gain_db=14.0, iip3_dbm=-3.0):
    """iip3_fit.json at every corner, with a third-order compression in the points."""
    tone = np.arange(-40.0, -14.9, 2.5)
    for offset, corner in enumerate(datasheet.CORNERS):
        gain = gain_db - 0.3 * offset
        intercept = iip3_dbm + 0.5 * offset
        output = tone + gain - 10 * np.log10(1 + 10 ** ((tone - intercept) / 10))
        fit = {
            "tone_dbm": tone.tolist(),
            "output_dbm": output.tolist(),
            "gain_db": gain,
            "iip3_dbm": intercept,
            "oip3_dbm": intercept + gain,
        }
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "iip3_fit.json").write_text(json.dumps(fit))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def test_missing_rawfile_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)

    # call the plot directly, then the whole script
    with pytest.raises(MeasureError, match="noise.raw"):
        datasheet.nf(run, tmp_path)
    say(f"lovage.datasheet {run}")
    result = subprocess.run([sys.executable, "-m", "lovage.datasheet", str(run), str(tmp_path / "plots"),
                             str(tmp_path / "no_level_sweep")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "noise.raw" in result.stderr
    assert "no plot for nf, sparam, stability, enable, iip3, bypass_sparam, low_power, gain_steps" in result.stderr


def test_iip3_fit_draws(tmp_path):
    run = tmp_path / "run"
    write_iip3_fits(run)

    [path] = datasheet.iip3(run, tmp_path)
    assert path == tmp_path / "iip3.png"
    assert png_size(path) == (640, 420)


def test_iip3_fit_missing_key_fails(tmp_path):
    run = tmp_path / "run"
    write_iip3_fits(run)
    path = run / "spec" / "model" / datasheet.CORNERS[2] / "iip3_fit.json"
    fit = json.loads(path.read_text())
    del fit["oip3_dbm"]
    path.write_text(json.dumps(fit))

    with pytest.raises(MeasureError, match="oip3_dbm"):
        datasheet.iip3(run, tmp_path)


def test_gain_steps_draw(tmp_path):
    from test_bypass import sweep_levels, write_steps

    sweep = tmp_path / "level_sweep"
    bypass_levels, gain_levels, lp_levels = sweep_levels()
    for corner in datasheet.CORNERS:
        folder = sweep / "spec" / "level_sweep" / corner
        folder.mkdir(parents=True)
        write_steps(folder, "bypass", bypass_levels, 0.62, -0.284, 0.3e-9)
        write_steps(folder, "gain", gain_levels, 4.9, -89.6, 3.6e-3)
        write_steps(folder, "lp", lp_levels, 4.2, -40.0, 1.7e-3)
    [path] = datasheet.gain_steps(tmp_path / "run", tmp_path, sweep)
    assert png_size(path) == (640, 420)

    # one corner without its low-power steps
    for step in (sweep / "spec" / "level_sweep" / datasheet.CORNERS[3]).glob("lp_*.raw"):
        step.unlink()
    with pytest.raises(MeasureError, match="no lp_"):
        datasheet.gain_steps(tmp_path / "run", tmp_path, sweep)


def test_low_power_run_folder_is_found(tmp_path):
    run = tmp_path / "run"
    corner = datasheet.CORNERS[0]
    for name in (corner, f"{corner}_lp_pin_1.0", f"{corner}_lp_pin_1.0_lvss_2n", f"{corner}_lp_pin_10"):
        (run / "spec" / "sparam" / name).mkdir(parents=True)
    path = datasheet.low_power_file(run, "sparam", corner, "sparam.raw")
    assert path == run / "spec" / "sparam" / f"{corner}_lp_pin_1.0" / "sparam.raw"

    # none with the lp pin high alone
    (run / "spec" / "sparam" / f"{corner}_lp_pin_1.0").rmdir()
    with pytest.raises(MeasureError, match="0 low-power runs"):
        datasheet.low_power_file(run, "sparam", corner, "sparam.raw")
