from pathlib import Path

import numpy as np
import pytest

from sram.measure import MeasureError, access_time, crossing, sense_split
from sram.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def cycle():
    return read_wrdata(CASES / "read_cycle.txt")


# Crossings

def test_clock_edges(cycle):
    time, wave = cycle
    assert crossing(time, wave["v(clk)"], 0.9, "rise", 0.5 * NS) == pytest.approx(1.05 * NS, abs=0.1 * PS)
    assert crossing(time, wave["v(clk)"], 0.9, "fall", 0.5 * NS) == pytest.approx(6.05 * NS, abs=0.1 * PS)
    assert crossing(time, wave["v(clk)"], 0.9, "rise", 2 * NS) == pytest.approx(11.05 * NS, abs=0.1 * PS)


def test_crossing_level_between_samples(cycle):
    time, wave = cycle
    assert crossing(time, wave["v(clk)"], 0.18, "rise") == pytest.approx(1.01 * NS, abs=0.1 * PS)
    assert crossing(time, wave["v(clk)"], 1.62, "rise") == pytest.approx(1.09 * NS, abs=0.1 * PS)


def test_start_skips_earlier_edge(cycle):
    time, wave = cycle
    assert crossing(time, wave["v(sae)"], 0.9, "fall") == pytest.approx(0.25 * NS, abs=0.1 * PS)
    assert crossing(time, wave["v(sae)"], 0.9, "fall", 1 * NS) == pytest.approx(6.22 * NS, abs=0.1 * PS)


def test_no_crossing_fails(cycle):
    time, wave = cycle
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(time, wave["v(bl0)"], 0.9, "rise")
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(time, wave["v(clk)"], 0.9, "fall", 7 * NS)


def test_bad_direction_fails(cycle):
    time, wave = cycle
    with pytest.raises(MeasureError, match="direction"):
        crossing(time, wave["v(clk)"], 0.9, "up")


# Split at sense enable

def columns(wave, order=("0", "1")):
    bits = {"0": 1, "1": 0}
    return {k: (wave[f"v(bl{k})"], wave[f"v(blb{k})"], bits[k]) for k in order}


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_split_least_column(cycle, order):
    time, wave = cycle
    result = sense_split(time, wave["v(sae)"], columns(wave, order), VDD, 0.5 * NS)
    assert result.column == "1"
    assert result.split == pytest.approx(0.180, abs=1e-6)
    assert result.time == pytest.approx(1.82 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_split_least_column_other_way(cycle, order):
    time, wave = cycle
    pairs = columns(wave, order)
    pairs["1"] = (wave["v(blb0)"], wave["v(bl0)"], 0)
    pairs["0"] = (wave["v(blb1)"], wave["v(bl1)"], 1)
    result = sense_split(time, wave["v(sae)"], pairs, VDD, 0.5 * NS)
    assert (result.column, result.split) == ("0", pytest.approx(0.180, abs=1e-6))


def test_split_on_one_column(cycle):
    time, wave = cycle
    result = sense_split(time, wave["v(sae)"], {"0": columns(wave)["0"]}, VDD, 0.5 * NS)
    assert result.split == pytest.approx(0.260, abs=1e-6)


def test_split_swapped_bitlines_go_negative(cycle):
    time, wave = cycle
    swapped = {k: (blb, bl, bit) for k, (bl, blb, bit) in columns(wave).items()}
    result = sense_split(time, wave["v(sae)"], swapped, VDD, 0.5 * NS)
    assert result.split == pytest.approx(-0.260, abs=1e-6)


def test_split_at_rising_edge_after_start(cycle):
    # The falling edge of SAE at 6.22 ns comes after precharge and would give 0 V
    time, wave = cycle
    result = sense_split(time, wave["v(sae)"], columns(wave), VDD, 0.1 * NS)
    assert result.time == pytest.approx(1.82 * NS, abs=0.1 * PS)
    assert result.split == pytest.approx(0.180, abs=1e-6)


def test_split_needs_sense_enable(cycle):
    time, wave = cycle
    with pytest.raises(MeasureError):
        sense_split(time, wave["v(sae)"], columns(wave), VDD, 2 * NS)
    with pytest.raises(MeasureError, match="no columns"):
        sense_split(time, wave["v(sae)"], {}, VDD)


# Access time

def outputs(wave, order=("0", "1")):
    bits = {"0": 1, "1": 0}
    return {f"dout{k}": (wave[f"v(dout{k})"], bits[k]) for k in order}


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_access_slowest_bit(cycle, order):
    time, wave = cycle
    result = access_time(time, wave["v(clk)"], outputs(wave, order), VDD, 0.5 * NS)
    assert result.bit == "dout1"
    assert result.access == pytest.approx(1.505 * NS, abs=0.1 * PS)
    assert result.clock_time == pytest.approx(1.05 * NS, abs=0.1 * PS)


def test_access_single_bits(cycle):
    time, wave = cycle
    rising = access_time(time, wave["v(clk)"], {"dout0": (wave["v(dout0)"], 1)}, VDD, 0.5 * NS)
    assert rising.access == pytest.approx(1.13 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_access_slowest_bit_other_way(cycle, order):
    time, wave = cycle
    early = np.interp(time, time - 0.5 * NS, wave["v(dout1)"])
    late = np.interp(time, time + 0.5 * NS, wave["v(dout0)"])
    bits = {"0": ("dout0", (late, 1)), "1": ("dout1", (early, 0))}
    result = access_time(time, wave["v(clk)"], dict(bits[k] for k in order), VDD, 0.5 * NS)
    assert result.bit == "dout0"
    assert result.access == pytest.approx(1.63 * NS, abs=0.1 * PS)


def test_access_wrong_rail_fails(cycle):
    time, wave = cycle
    with pytest.raises(MeasureError, match="dout1"):
        access_time(time, wave["v(clk)"], {"dout1": (wave["v(dout1)"], 1)}, VDD, 0.5 * NS)


def test_access_window_stop(cycle):
    # Stopped inside the glitch, DOUT1 has not settled
    time, wave = cycle
    with pytest.raises(MeasureError, match="dout1"):
        access_time(time, wave["v(clk)"], outputs(wave), VDD, 0.5 * NS, stop=2.5 * NS)


def test_access_needs_a_switching_bit(cycle):
    time, wave = cycle
    with pytest.raises(MeasureError, match="no DOUT bit switched"):
        access_time(time, wave["v(clk)"], {"dout0": (wave["v(dout0)"], 1)}, VDD, 3 * NS)
