"""Two-tone record beside the model's IIP3"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lovage.post import intercept_lines  # noqa: E402

CONFIG = "runs/two_tone.toml"
# corner and mode; low power at the lowest overdrive, where M1 sits furthest from the g3 null
RUNS = [("tt_027C_1v80", "high gain"), ("ss_085C_1v62", "high gain"), ("ss_m20C_1v62", "high gain"),
        ("ff_m20C_1v98", "high gain"), ("ff_m20C_1v62", "high gain"), ("ss_085C_1v98_low", "high gain"),
        ("ff_m20C_1v62", "low power")]
MODE_AT = {"high gain": ["--at", "lp_pin=0"], "low power": ["--at", "lp_pin=1"]}
TONE_VOLTS = "20m,35.57m,63.25m"
LINE = re.compile(r"^(\w+) (\S+)(?: \S+)*: (.*)$")


def sim(bench, corner, mode, *extra):
    """Figures of every line that signoff sim prints for a bench, in order."""
    out = ROOT / "build" / "two_tone" / f"{bench}_{corner}_{mode.replace(' ', '_')}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out), *MODE_AT[mode],
               *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            rows.append({key: float(value) for key, value in (item.split("=") for item in match.group(3).split(", "))})
    if not rows:
        raise RuntimeError(f"{bench} at {corner} printed no figures:\n{result.stdout}\n{result.stderr}")
    return rows


def record(run):
    corner, mode = run
    print(f"two_tone_record: {corner} in {mode}", file=sys.stderr, flush=True)
    levels = sim("two_tone", corner, mode, "--at", f"tone_volts={TONE_VOLTS}")
    tone = [row["tone_dbm"] for row in levels]
    fundamental = [row["tone_dbm"] + row["gain_db"] for row in levels]
    intermod = [out + row["im3_dbc"] for out, row in zip(fundamental, levels)]
    lines = intercept_lines(tone, fundamental, intermod)
    model = sim("model", corner, mode)[0]
    return corner, mode, levels, lines, model["iip3_dbm"]


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(record, RUNS))

    # print the table for doc/sweeps.rst
    print("corner | mode | IM3 at -30/-25/-20 dBm (dBc) | IIP3 per level (dBm) | IM3 slope | IIP3 from lines (dBm) | model IIP3 (dBm)")
    for corner, mode, levels, lines, model in results:
        im3 = "/".join(f"{row['im3_dbc']:.1f}" for row in levels)
        each = "/".join(f"{row['iip3_dbm']:.1f}" for row in levels)
        print(f"{corner} | {mode} | {im3} | {each} | {lines['im3_slope']:.2f} | {lines['iip3_dbm']:.1f} | {model:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
