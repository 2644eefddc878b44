"""Shared test helpers"""

import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Post:
    returncode: int
    figures: dict
    stdout: str
    stderr: str


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


def run_ngspice(deck, folder):
    """Run a deck already in folder with ngspice -b."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    say(f"ngspice -b {deck}")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
    return result


def run_deck(deck, folder):
    """Run a deck from tests/cases with ngspice -b inside folder."""
    shutil.copy(CASES / deck, folder / deck)
    return run_ngspice(deck, folder)


SMALL_SIGNAL = ("noise", "sparam", "stability", "tone", "headroom", "two_tone")


def write_operating_point(folder, core):
    """op.raw as the small-signal benches write it, with the core current in A."""
    from lovage import rawfile
    rawfile.write(folder / "op.raw", "Operating Point", {"i_core": [core]})


def write_source_temperature(folder, kelvin=290.0):
    """source.raw as the noise bench writes it after its noise run."""
    from lovage import rawfile
    rawfile.write(folder / "source.raw", "Noise Spectral Density Curves", {"source_kelvin": [kelvin]})


def noise_bench_lines(first="* hold the source resistor at 290 K"):
    """Control lines of the noise bench from the source's temperature to the end of its control block."""
    lines = (ROOT / "benches" / "noise.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = lines.index(".endc", start)
    return lines[start:end]


def run_post(bench, folder, core=5e-3):
    """Run python3 -m lovage.post from the project root and parse its figures.

    For the small-signal benches an op.raw with the given core current is written
    first, unless core is None.
    """
    if bench in SMALL_SIGNAL and core is not None:
        write_operating_point(Path(folder), core)
    say(f"lovage.post {bench} {folder}")
    result = subprocess.run([sys.executable, "-m", "lovage.post", bench, str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line from lovage.post: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return Post(result.returncode, figures, result.stdout, result.stderr)


def assert_fails(post, phrase):
    """A failed post prints no figure and exactly one stderr line with the phrase."""
    assert post.returncode != 0
    assert post.stdout.strip() == "", f"figures printed on failure: {post.stdout!r}"
    lines = post.stderr.strip().splitlines()
    assert len(lines) == 1, f"expected one error line, got {post.stderr!r}"
    assert phrase in lines[0], f"{phrase!r} not in {lines[0]!r}"
