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
CORNERS = ["tt_027C_1v80", "ss_085C_1v62", "ss_m20C_1v62", "ff_m20C_1v98", "ff_m20C_1v62", "ss_085C_1v98_low"]
TONE_VOLTS = "20m,35.57m,63.25m"
LINE = re.compile(r"^(\w+) (\S+)(?: \S+)?: (.*)$")


def sim(bench, corner, *extra):
    """Figures of every line that signoff sim prints for a bench, in order."""
    out = ROOT / "build" / "two_tone" / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            rows.append({key: float(value) for key, value in (item.split("=") for item in match.group(3).split(", "))})
    if not rows:
        raise RuntimeError(f"{bench} at {corner} printed no figures:\n{result.stdout}\n{result.stderr}")
    return rows


def record(corner):
    print(f"two_tone_record: {corner}", file=sys.stderr, flush=True)
    levels = sim("two_tone", corner, "--at", f"tone_volts={TONE_VOLTS}")
    tone = [row["tone_dbm"] for row in levels]
    fundamental = [row["tone_dbm"] + row["gain_db"] for row in levels]
    intermod = [out + row["im3_dbc"] for out, row in zip(fundamental, levels)]
    lines = intercept_lines(tone, fundamental, intermod)
    model = sim("model", corner)[0]
    return corner, levels, lines, model["iip3_dbm"]


def main():
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(record, CORNERS))

    # print the table for doc/sweeps.rst
    print("corner | IM3 at -30/-25/-20 dBm (dBc) | IIP3 per level (dBm) | IM3 slope | IIP3 from lines (dBm) | model IIP3 (dBm)")
    for corner, levels, lines, model in results:
        im3 = "/".join(f"{row['im3_dbc']:.1f}" for row in levels)
        each = "/".join(f"{row['iip3_dbm']:.1f}" for row in levels)
        print(f"{corner} | {im3} | {each} | {lines['im3_slope']:.2f} | {lines['iip3_dbm']:.1f} | {model:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
