import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram.snm import SnmError, static_noise_margin
from sram.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
SWEEP = np.linspace(0, VDD, 1801)


def step(trip, width=1e-3):
    return VDD * np.clip((trip + width / 2 - SWEEP) / width, 0, 1)


def linear(middle, gain):
    return np.clip(middle - gain * (SWEEP - middle), 0, VDD)


def brute_force(first_out, second_out):
    """Largest square in each lobe, by growing a square from every point on the curves."""

    def grow(corner_x, corner_y, limit, along_x):
        low = np.zeros_like(corner_x)
        high = np.full_like(corner_x, VDD)
        for _ in range(50):
            side = (low + high) / 2
            if along_x:
                fits = np.interp(corner_x + side, SWEEP, limit) >= corner_y + side
            else:
                fits = np.interp(corner_y + side, SWEEP, limit) >= corner_x + side
            low = np.where(fits, side, low)
            high = np.where(fits, high, side)
        start_fits = (np.interp(corner_x, SWEEP, limit) >= corner_y) if along_x else (
            np.interp(corner_y, SWEEP, limit) >= corner_x)
        return float(np.max(np.where(start_fits, low, 0.0)))

    # Upper left from the second curve (x = second_out(y)), lower right from the first (y = first_out(x))
    upper_left = grow(second_out, SWEEP, first_out, along_x=True)
    lower_right = grow(SWEEP, first_out, second_out, along_x=False)
    return min(upper_left, lower_right)


def test_symmetric_steps():
    # Within 2 mV, the width of the step on the sweep grid
    margin = static_noise_margin(SWEEP, step(0.9), SWEEP, step(0.9))
    assert margin.snm == pytest.approx(0.9, abs=2e-3)


def test_unequal_lobes_both_orders():
    forward = static_noise_margin(SWEEP, step(0.8), SWEEP, step(1.1))
    backward = static_noise_margin(SWEEP, step(1.1), SWEEP, step(0.8))
    for margin in (forward, backward):
        assert margin.snm == pytest.approx(0.7, abs=1e-3)
        assert sorted(margin.lobes) == [pytest.approx(0.7, abs=1e-3), pytest.approx(1.0, abs=1e-3)]
    assert forward.lobes == pytest.approx(backward.lobes[::-1])


def test_shifted_lobe_both_orders():
    # Upper-left lobe limited by the first trip (0.6 V), lower right by 1.8 - 1.3
    forward = static_noise_margin(SWEEP, step(0.6), SWEEP, step(0.5))
    backward = static_noise_margin(SWEEP, step(0.5), SWEEP, step(0.6))
    assert forward.snm == pytest.approx(0.5, abs=1e-3)
    assert backward.snm == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [((0.8, 4.0), (1.0, 6.0)), ((1.0, 6.0), (0.8, 4.0)), ((0.9, 3.0), (0.9, 3.0))])
def test_finite_gain_against_brute_force(first, second):
    first_out, second_out = linear(*first), linear(*second)
    margin = static_noise_margin(SWEEP, first_out, SWEEP, second_out)
    assert margin.snm == pytest.approx(brute_force(first_out, second_out), abs=1e-3)
    assert 0.2 < margin.snm < 0.8


def test_monostable_has_no_margin():
    # A gain below one crosses the other curve once
    margin = static_noise_margin(SWEEP, linear(0.9, 0.5), SWEEP, linear(0.9, 0.5))
    assert margin.snm == pytest.approx(0.0, abs=1e-9)


def test_monostable_off_the_diagonal():
    # One crossing well away from node 1 = node 2, where the wedges are no lobes
    margin = static_noise_margin(SWEEP, linear(0.5, 0.5), SWEEP, linear(1.3, 0.5))
    assert margin.snm == pytest.approx(0.0, abs=1e-9)


def test_reversed_sweep():
    margin = static_noise_margin(SWEEP[::-1], step(0.8)[::-1], SWEEP, step(1.1))
    assert margin.snm == pytest.approx(0.7, abs=1e-3)


def test_not_an_inverter_fails():
    with pytest.raises(SnmError, match="does not fall"):
        static_noise_margin(SWEEP, step(0.9), SWEEP, 2 * SWEEP)
    with pytest.raises(SnmError, match="not single-valued"):
        static_noise_margin(SWEEP, VDD - 2 * SWEEP + 0.4 * np.sin(40 * SWEEP), SWEEP, step(0.9))


def test_length_mismatch_fails():
    with pytest.raises(SnmError, match="one length"):
        static_noise_margin(SWEEP, step(0.9)[:-1], SWEEP, step(0.9))


@pytest.mark.parametrize("name, expected", [("butterfly.txt", 0.7), ("butterfly_linear.txt", 0.5666)])
def test_case_files(name, expected):
    sweep, nodes = read_wrdata(CASES / name)
    margin = static_noise_margin(sweep, nodes["v(qb_right)"], sweep, nodes["v(q_left)"])
    assert margin.snm == pytest.approx(expected, abs=1e-3)


def run_post(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "benches/snm_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name, expected", [("butterfly.txt", 700.0), ("butterfly_linear.txt", 566.6)])
def test_post_script(tmp_path, name, expected):
    shutil.copy(CASES / name, tmp_path / "butterfly.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figure, value = result.stdout.strip().split(" = ")
    assert figure == "read_snm_mv"
    assert float(value) == pytest.approx(expected, abs=1.0)


def test_post_script_fails_without_butterfly(tmp_path):
    assert run_post(tmp_path).returncode != 0
    assert run_post(None).returncode != 0
