"""Saturation margin"""

import pytest

from conftest import assert_fails, run_post, say
from lovage import rawfile


def write_margins(folder, margins):
    rawfile.write(folder / "headroom.raw", "Operating Point", {f"v(margin_{name})": [value] for name, value in margins.items()})


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_smallest_margin_in_either_order(tmp_path, order):
    margins = dict(list({"m1": 0.31, "pmos_out": 0.12, "mb": 0.25}.items())[::order])
    say(f"margins {margins}")
    write_margins(tmp_path, margins)
    post = run_post("headroom", tmp_path)
    assert post.returncode == 0, post.stderr
    assert post.figures["margin_min_mv"] == pytest.approx(120.0, abs=1e-6)


def test_negative_margin_reads_negative(tmp_path):
    write_margins(tmp_path, {"m1": 0.31, "pmos_out": -0.046})
    assert run_post("headroom", tmp_path).figures["margin_min_mv"] == pytest.approx(-46.0, abs=1e-6)


def test_no_margins_fails(tmp_path):
    rawfile.write(tmp_path / "headroom.raw", "Operating Point", {"v(supply)": [1.8]})
    assert_fails(run_post("headroom", tmp_path), "no margin_")


def test_dead_bias_fails(tmp_path):
    write_margins(tmp_path, {"m1": 0.31})
    assert_fails(run_post("headroom", tmp_path, core=0.0), "under 1 mA")
