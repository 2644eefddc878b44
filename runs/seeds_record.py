"""Thirty fixed-seed mismatch samples at the typical corner on the extracted blocks, outside CI.

Runs each bench through signoff sim with its default seed and prints, for each figure, the nominal run
and the spread of the samples (least, mean, most and standard deviation), read from each sample's post log.
"""

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lovage_lna.toml"
CORNER = "tt_027C_1v80"
SAMPLES = 30
# bench, its parameters and the figures of it that the record keeps
RECORDS = [
    ("enable", "0", ["iref_ua", "core_ma"]),
    ("tone", "0", ["gain_db"]),
    ("sparam", "0", ["s11_max_db", "s21_min_db"]),
    ("bypass_sparam", "0", ["s21_min_db", "s11_max_db"]),
    ("enable", "1", ["iref_ua", "core_ma"]),
    ("tone", "1", ["gain_db"]),
    ("sparam", "1", ["s11_max_db", "s21_min_db"]),
]


def figures(log):
    """Figures that a post step wrote, as name = value lines."""
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def main():
    for bench, lp_pin, names in RECORDS:
        label = f"{bench} lp_pin={lp_pin}"
        out = ROOT / "build" / "seeds" / f"{bench}_lp_pin_{lp_pin}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(SAMPLES), "-j", "2",
                   "--at", f"lp_pin={lp_pin}", "--out", str(out)]
        print(f"seeds_record: {label}", file=sys.stderr, flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{label}: signoff sim failed:\n{result.stdout}\n{result.stderr}")

        # the runs with lp_pin alone, other row parameters such as lvss left out
        folder = out / "spec" / bench
        run = re.compile(rf"{CORNER}_lp_pin_{lp_pin}(\.0*)?(_sample_(\d+))?")
        matches = [(path, run.fullmatch(path.name)) for path in sorted(folder.iterdir())]
        nominal = [path for path, match in matches if match and not match.group(2)]
        samples = [path for path, match in matches if match and match.group(2)]
        if len(nominal) != 1 or len(samples) != SAMPLES:
            raise RuntimeError(f"{label}: {len(nominal)} nominal runs and {len(samples)} samples in {folder}")
        nominal = figures(nominal[0] / "post.log")
        samples = [figures(path / "post.log") for path in samples]
        for name in names:
            values = [sample[name] for sample in samples]
            print(f"{label} {name}: nominal {nominal[name]:.4g}, {len(values)} samples: least {min(values):.4g}, "
                  f"mean {statistics.mean(values):.4g}, most {max(values):.4g}, sigma {statistics.stdev(values):.3g}",
                  flush=True)


if __name__ == "__main__":
    sys.exit(main())
