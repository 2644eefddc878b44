"""Thirty fixed-seed mismatch samples at the typical corner on the extracted blocks, outside CI.

Runs each bench through signoff sim with its default seed and prints, for each figure, the nominal run
and the spread of the samples (least, mean, most and standard deviation), read from each sample's post log.
"""

import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lovage_lna.toml"
CORNER = "tt_027C_1v80"
SAMPLES = 30
# bench and the figures of it that the record keeps
FIGURES = {
    "enable": ["iref_ua", "core_ma"],
    "tone": ["gain_db"],
    "sparam": ["s11_max_db", "s21_min_db"],
    "bypass_sparam": ["s21_min_db", "s11_max_db"],
}


def figures(log):
    """Figures that a post step wrote, as name = value lines."""
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def main():
    for bench, names in FIGURES.items():
        out = ROOT / "build" / "seeds" / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(SAMPLES), "-j", "2",
                   "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{bench}: signoff sim failed:\n{result.stdout}\n{result.stderr}")
        folder = out / "spec" / bench
        nominal = figures(folder / CORNER / "post.log")
        samples = [figures(folder / f"{CORNER}_sample_{index}" / "post.log") for index in range(1, SAMPLES + 1)]
        for name in names:
            values = [sample[name] for sample in samples]
            print(f"{bench} {name}: nominal {nominal[name]:.4g}, {len(values)} samples: least {min(values):.4g}, "
                  f"mean {statistics.mean(values):.4g}, most {max(values):.4g}, sigma {statistics.stdev(values):.3g}",
                  flush=True)


if __name__ == "__main__":
    sys.exit(main())
