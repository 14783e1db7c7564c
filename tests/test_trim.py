import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sram.trim import (
    CODES,
    OFFSET_SIGMA_MV,
    SPLIT_MIN_MV,
    SPLIT_RATIO_WORST,
    TARGET_MV,
    TrimError,
    search_code,
    search_pin,
)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readcycle  # noqa: E402
import trim as trim_bench  # noqa: E402
from readcycle import ReadFailed, cycle_access, cycle_split  # noqa: E402

# codes the bisection reads for each smallest code that meets the target
BISECTION = {0: [3, 1, 0], 1: [3, 1, 0], 2: [3, 1, 2], 3: [3, 1, 2], 4: [3, 5, 4], 5: [3, 5, 4], 6: [3, 5, 6]}


def linear_die(code0_mv, step_mv=25.0):
    """Split against code of one synthetic die."""
    return [code0_mv + step_mv * code for code in CODES]


def read_codes(result):
    return [code for code, _ in result.reads]


def test_target_formula():
    assert TARGET_MV == pytest.approx(SPLIT_MIN_MV / SPLIT_RATIO_WORST + 4 * OFFSET_SIGMA_MV)
    assert TARGET_MV == pytest.approx(120 / 0.710 + 4 * 10.32)


@pytest.mark.parametrize("smallest", range(7))
def test_ordinary_die_three_reads(smallest):
    die = linear_die(TARGET_MV - 25.0 * smallest + 10.0)
    result = search_code(die)
    assert result.code == smallest
    assert result.trim_failed == 0
    assert read_codes(result) == BISECTION[smallest]
    assert all(split == die[code] for code, split in result.reads)
    assert dict(result.reads)[smallest] >= TARGET_MV
    if smallest > 0:
        assert die[smallest - 1] < TARGET_MV


def test_exact_target_meets():
    die = [100, 150, TARGET_MV - 10.0, TARGET_MV, 250, 260, 270, 280]
    assert search_code(die).code == 3


def test_uneven_steps():
    die = [90, 91, 92, 150, 203, 204, 205, 400]
    result = search_code(die, target_mv=203.5)
    assert (result.code, result.trim_failed) == (5, 0)
    assert read_codes(result) == [3, 5, 4]


def test_die_needing_code_seven():
    die = linear_die(TARGET_MV - 25.0 * 7 + 10.0)
    result = search_code(die)
    assert (result.code, result.trim_failed) == (7, 0)
    assert read_codes(result) == [3, 5, 6, 7]


def test_die_missing_at_every_code():
    die = linear_die(40.0, 20.0)
    result = search_code(die, target_mv=200.0)
    assert (result.code, result.trim_failed) == (7, 1)
    assert read_codes(result) == [3, 5, 6, 7]
    assert dict(result.reads)[7] == pytest.approx(180.0)


def test_die_meeting_at_code_zero():
    die = linear_die(TARGET_MV + 1.0)
    result = search_code(die)
    assert (result.code, result.trim_failed) == (0, 0)
    assert read_codes(result) == [3, 1, 0]


def test_curve_of_tuple_and_array():
    die = linear_die(100.0)
    assert search_code(tuple(die), target_mv=160.0) == search_code(np.array(die), target_mv=160.0)


@pytest.mark.parametrize("level", [100.0, 300.0])
def test_flat_curve_rejected(level):
    with pytest.raises(TrimError, match="does not rise"):
        search_code([level] * 8)


def test_flat_between_codes_read_rejected():
    # Codes 3 to 5 read alike, as when the trim loads never reach the replica bitline
    die = [120, 140, 160, 180, 180, 180, 190, 200]
    with pytest.raises(TrimError, match="code 4"):
        search_code(die, target_mv=185.0)


@pytest.mark.parametrize("code", range(1, 8))
def test_step_missing_where_bisection_does_not_read(code):
    # The die meets the target at code 0, so the bisection reads 3, 1 and 0 only
    die = linear_die(TARGET_MV + 1.0)
    die[code] = die[code - 1]
    with pytest.raises(TrimError, match=f"at code {code},"):
        search_code(die)


def test_dip_at_unread_code_rejected():
    die = linear_die(100.0)
    die[6] = die[4] - 1.0
    with pytest.raises(TrimError, match="code 6"):
        search_code(die, target_mv=140.0)


def test_falling_curve_rejected():
    with pytest.raises(TrimError, match="does not rise"):
        search_code([300 - 20 * code for code in CODES])


def test_non_finite_split_rejected():
    with pytest.raises(TrimError):
        search_code([math.nan] * 8)


def test_non_finite_split_at_unread_code_rejected():
    die = linear_die(TARGET_MV + 1.0)
    die[6] = math.inf
    with pytest.raises(TrimError, match="code 6"):
        search_code(die)


@pytest.mark.parametrize("count", [0, 3, 7, 9])
def test_curve_of_wrong_length_rejected(count):
    with pytest.raises(TrimError, match="8 codes"):
        search_code([100.0 + 30 * code for code in range(count)])


def test_other_target():
    die = linear_die(100.0)
    assert search_code(die, target_mv=160.0).code == 3


# The search on the pin TRIM_OK

def pin_die(first_pass):
    """TRIM_OK of a die that passes from first_pass upwards."""
    return [code >= first_pass for code in CODES]


@pytest.mark.parametrize("first", [1, 3, 6])
def test_pin_ordinary_die(first):
    result = search_pin(pin_die(first))
    assert (result.code, result.trim_failed) == (first, 0)


def test_pin_die_passing_at_code_zero():
    result = search_pin([True] * len(CODES))
    assert (result.code, result.trim_failed) == (0, 0)


def test_pin_die_passing_only_at_code_seven():
    result = search_pin(pin_die(7))
    assert (result.code, result.trim_failed) == (7, 0)


def test_pin_die_never_passing_is_flagged_at_code_seven():
    result = search_pin([False] * len(CODES))
    assert (result.code, result.trim_failed) == (7, 1)


@pytest.mark.parametrize("falls", [4, 5, 7])
def test_pin_result_falling_again_rejected(falls):
    passes = pin_die(3)
    passes[falls] = False
    with pytest.raises(TrimError, match=f"low at code {falls}"):
        search_pin(passes)


def test_pin_of_ones_and_zeros():
    assert search_pin([0, 0, 1, 1, 1, 1, 1, 1]).code == 2


@pytest.mark.parametrize("count", [0, 7, 9])
def test_pin_reads_of_wrong_length_rejected(count):
    with pytest.raises(TrimError, match="TRIM_OK reads"):
        search_pin([True] * count)


@pytest.mark.parametrize("bad", [None, 0.5, "1"])
def test_pin_read_neither_high_nor_low_rejected(bad):
    passes = pin_die(2)
    passes[4] = bad
    with pytest.raises(TrimError, match="code 4"):
        search_pin(passes)


# The search deck

SEARCH_READS = trim_bench.SEARCH_READS
WARMUP = trim_bench.WARMUP


def source_lines(text, name):
    """A source's line and its continuations."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(name + " "))
    end = first + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return " ".join(line.lstrip("+") for line in lines[first:end])


def pwl_corners(text, name):
    """(time in ns, level) at each corner of a PWL source."""
    body = source_lines(text, name).split("pwl(", 1)[1].rstrip(")").split()
    scale = {"n": 1.0, "p": 1e-3}
    times = [0.0 if word == "0" else float(word[:-1]) * scale[word[-1]] for word in body[0::2]]
    return list(zip(times, body[1::2]))


@pytest.fixture(scope="module")
def search_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    return trim_bench.search_deck(".temp 27\n.param vdd=1.8\n", folder / "cells.spice", folder / "search.txt",
                                  readcycle.grid_window_ns("tt", 1.8, test=True))


def test_search_reads_every_code_after_warmup():
    assert WARMUP >= 1
    assert [read.code for read in SEARCH_READS[WARMUP:]] == list(CODES)
    assert [read.code for read in SEARCH_READS[:WARMUP]] == [CODES[0]] * WARMUP
    assert {read.row for read in SEARCH_READS} == {15}


@pytest.mark.parametrize("bit", range(3))
def test_trim_steps_while_clock_low(search_text, bit):
    corners = pwl_corners(search_text, f"Vtrim{bit}")
    # each change is a pair of corners, the old level and then the new one
    levels = [corners[0][1]] + [level for _, level in corners[2::2]]
    assert levels == [f"{{{(read.code >> bit) & 1}*vdd}}" for read in SEARCH_READS]
    for time, _ in corners[1:]:
        edge = readcycle.edge_ns(math.floor((time - readcycle.FIRST_EDGE_NS) / readcycle.PERIOD_NS))
        # after CLK has fallen, and at least 3 ns before it rises again
        assert edge + readcycle.PERIOD_NS / 2 + readcycle.EDGE_NS < time
        assert time + readcycle.EDGE_NS <= edge + readcycle.PERIOD_NS - 3.0


def test_search_reads_row_fifteen_throughout(search_text):
    for bit in range(4):
        assert source_lines(search_text, f"Va{bit}").split()[-1] == "{1*vdd}"


def test_search_deck_stops_after_last_sense(search_text):
    last = readcycle.edge_ns(len(SEARCH_READS) - 1)
    assert f"tran {readcycle.STEP_NS:g}n {last + readcycle.PERIOD_NS / 2:g}n 0 {readcycle.MAX_STEP_NS:g}n uic" in search_text


def test_grid_through_every_measured_read(search_text):
    times = [time for time, _ in pwl_corners(search_text, "Vgrid")]
    per_read = round(readcycle.TEST_GRID_WINDOW_NS["tt"] * 1000 / readcycle.GRID_PS) + 1
    start = [time for time in times if time <= readcycle.RESET_NS]
    assert start == pytest.approx([readcycle.START_GRID_PS * (k + 1) / 1000 for k in range(len(start))])
    assert start[-1] == pytest.approx(readcycle.RESET_NS)
    assert len(times) == len(start) + len(CODES) * per_read
    for cycle in range(WARMUP, len(SEARCH_READS)):
        edge = readcycle.edge_ns(cycle)
        window = [time for time in times if edge <= time <= edge + readcycle.TEST_GRID_WINDOW_NS["tt"] + 1e-9]
        assert len(window) == per_read
        assert max(b - a for a, b in zip(window, window[1:])) == pytest.approx(readcycle.GRID_PS / 1000)


def test_corner_deck_holds_one_code(tmp_path):
    text = readcycle.deck(".temp 27\n.param vdd=1.8\n", tmp_path / "cells.spice", 5, 2, tmp_path / "read.txt")
    assert [source_lines(text, f"Vtrim{bit}").split()[-1] for bit in range(3)] == ["{1*vdd}", "{0*vdd}", "{1*vdd}"]
    assert "tran 0.05n 23n 0 0.5n uic" in text


def test_corner_deck_grid_carries_dout_to_its_band(tmp_path):
    text = readcycle.deck(".temp 27\n.param vdd=1.8\n", tmp_path / "cells.spice", 5, 2, tmp_path / "read.txt")
    times = [time for time, _ in pwl_corners(text, "Vgrid")]
    for cycle in range(2):
        edge = readcycle.edge_ns(cycle)
        read = [round((time - edge) * 1000) for time in times if edge - 1e-9 <= time <= edge + 2.0]
        fine = round(readcycle.GRID_WINDOW_NS * 1000)
        assert read[0] == 0 and fine in read and read[-1] == round(readcycle.ACCESS_GRID_NS * 1000)
        steps = [b - a for a, b in zip(read, read[1:])]
        assert set(steps[:read.index(fine)]) == {readcycle.GRID_PS}
        assert set(steps[read.index(fine):]) == {readcycle.ACCESS_GRID_PS}


# Splits of the search deck's cycles, on synthetic waveforms

def synthetic_search(fired, vdd=1.8):
    """Waveforms of the search deck in which SAE fires only in the cycles listed.

    In cycle n the low bitline of every column falls 100 + 30 n mV below the high
    one by the time SAE rises, 1.0 ns after the cycle's edge.
    """
    time = np.arange(0.0, readcycle.edge_ns(len(CODES) - 1) + 5.0, 0.01) * 1e-9
    sae = np.zeros_like(time)
    drop = np.zeros_like(time)
    for n in range(len(CODES)):
        edge = readcycle.edge_ns(n) * 1e-9
        window = (time >= edge) & (time < edge + 5e-9)
        drop[window] = np.clip((time[window] - edge - 0.5e-9) / 0.5e-9, 0, None) * (0.100 + 0.030 * n)
        if n in fired:
            sae[window] = np.clip((time[window] - edge - 0.95e-9) / 0.1e-9, 0, 1) * vdd
    columns = {"v(clk)": np.zeros_like(time), "v(xmem.sae)": sae}
    for c in range(readcycle.BITS):
        low = vdd - drop
        high = np.full_like(time, vdd)
        bl, blb = (high, low) if readcycle.stored(15, c) else (low, high)
        columns[f"v(xmem.bl{c})"], columns[f"v(xmem.blb{c})"] = bl, blb
    return time, columns


def test_each_cycle_gives_its_own_split():
    waves = synthetic_search(set(CODES))
    splits = [cycle_split(waves, 1.8, n, 15) for n in CODES]
    assert splits == pytest.approx([100.0 + 30.0 * n for n in CODES], abs=0.5)


def test_cycle_without_sense_enable_fails():
    # SAE never fires at code 4, and code 5's edge must not stand in for it
    waves = synthetic_search(set(CODES) - {4})
    with pytest.raises(ReadFailed, match="cycle 5"):
        cycle_split(waves, 1.8, 4, 15)
    assert cycle_split(waves, 1.8, 5, 15) == pytest.approx(250.0, abs=0.5)


def coarsened(waves, after_ns, step_ns):
    """The waveforms with the samples thinned to step_ns from after_ns on, as a run without the grid there."""
    time, columns = waves
    keep = (time < after_ns * 1e-9) | (np.round(time * 1e12) % round(step_ns * 1000) == 0)
    return time[keep], {name: values[keep] for name, values in columns.items()}


def test_split_read_past_the_grid_fails():
    # SAE fires 1.0 ns after each edge; in cycle 3 the samples are 50 ps apart from 0.9 ns on
    waves = coarsened(synthetic_search(set(CODES)), readcycle.edge_ns(3) + 0.9, 0.05)
    with pytest.raises(ReadFailed, match="cycle 4: sense enable fired 1.000 ns after the edge, outside the 10 ps"):
        cycle_split(waves, 1.8, 3, 15)
    assert cycle_split(waves, 1.8, 2, 15) == pytest.approx(160.0, abs=0.5)


def test_last_cycle_without_sense_enable_fails():
    waves = synthetic_search(set(CODES) - {7})
    with pytest.raises(ReadFailed, match="cycle 8"):
        cycle_split(waves, 1.8, 7, 15)


# The test column and TRIM_OK, on synthetic waveforms

def synthetic_test_column(passes, vdd=1.8, split_mv=200.0, reference_mv=300.0, glitch=False):
    """Waveforms of reads in which BLBT steps down by reference_mv 0.2 ns after each edge, both
    test bitlines rise by a 20 mV kick at 0.25 ns, BLT has fallen by split_mv when SAE and the
    test amplifier's hold rise, and TRIM_OK settles to passes[n] 0.6 ns after the edge. With glitch, TRIM_OK drops to 0
    once CLK has fallen, as a TRIM step in precharge can make it do."""
    time = np.arange(0.0, readcycle.edge_ns(len(passes) - 1) + 5.0, 0.01) * 1e-9
    sae = np.zeros_like(time)
    hold = np.zeros_like(time)
    blt = np.full_like(time, vdd)
    blbt = np.full_like(time, vdd)
    trim_ok = np.zeros_like(time)
    level = 0.0
    for n, passed in enumerate(passes):
        edge = readcycle.edge_ns(n) * 1e-9
        window = (time >= edge) & (time < edge + 5e-9)
        sae[window] = np.clip((time[window] - edge - 0.45e-9) / 0.1e-9, 0, 1) * vdd
        hold[window] = np.clip((time[window] - edge - 0.45e-9) / 0.1e-9, 0, 1) * vdd
        kick = np.where(time[window] >= edge + 0.25e-9, 0.020, 0.0)
        blt[window] = vdd + kick - np.clip((time[window] - edge - 0.3e-9) / 0.2e-9, 0, None) * split_mv * 1e-3
        blbt[window] = vdd + kick - np.where(time[window] >= edge + 0.2e-9, reference_mv * 1e-3, 0.0)
        settled = time >= edge + 0.6e-9
        level = vdd if passed else 0.0
        trim_ok[settled] = level
        if glitch:
            trim_ok[time >= edge + 6e-9] = 0.0
    columns = {"v(clk)": np.zeros_like(time), "v(xmem.sae)": sae, "v(xmem.blt)": blt,
               "v(xmem.blbt)": blbt, "v(trim_ok)": trim_ok, "v(xmem.xtest_column.xsense.hold)": hold}
    return time, columns


def test_test_column_read_known():
    waves = synthetic_test_column([True, False], split_mv=200.0, reference_mv=300.0)
    # SAE crosses half supply 0.5 ns after the edge, 0.2 ns into a 200 mV per 0.2 ns fall
    read = readcycle.cycle_test_read(waves, 1.8, 1)
    assert read.split == pytest.approx(200.0, abs=1.0)
    assert read.reference == pytest.approx(300.0, abs=0.01)


def test_a_kick_on_both_test_bitlines_moves_neither_figure():
    time, columns = synthetic_test_column([True, True], split_mv=200.0, reference_mv=300.0)
    edge = readcycle.edge_ns(1) * 1e-9
    bump = np.where((time > edge + 0.35e-9) & (time < edge + 0.6e-9), 0.030, 0.0)
    for name in ("v(xmem.blt)", "v(xmem.blbt)"):
        columns[name] = columns[name] + bump
    read = readcycle.cycle_test_read((time, columns), 1.8, 1)
    assert read == pytest.approx((200.0, 300.0), abs=1.0)


def test_test_column_read_at_the_hold():
    time, columns = synthetic_test_column([True, True], split_mv=200.0, reference_mv=300.0)
    # the hold 20 ps after SAE, 20 mV further down BLT's 1 mV/ps fall
    columns["v(xmem.xtest_column.xsense.hold)"] = np.interp(time - 20e-12, time, columns["v(xmem.sae)"])
    assert readcycle.cycle_test_read((time, columns), 1.8, 1).split == pytest.approx(220.0, abs=1.0)


def test_test_column_read_without_the_hold_fails():
    time, columns = synthetic_test_column([True, True])
    columns["v(xmem.xtest_column.xsense.hold)"] = np.zeros_like(time)
    with pytest.raises(ReadFailed):
        readcycle.cycle_test_read((time, columns), 1.8, 1)


def test_test_column_read_without_sense_enable_fails():
    time, columns = synthetic_test_column([True, True])
    columns["v(xmem.sae)"] = np.zeros_like(time)
    with pytest.raises(ReadFailed):
        readcycle.cycle_test_read((time, columns), 1.8, 1)


def test_each_column_split_in_column_order():
    time, columns = synthetic_search(set(CODES))
    columns["v(xmem.bl3)"] = columns["v(xmem.bl3)"] + 0.010 * (1 if readcycle.stored(15, 3) else -1)
    splits = readcycle.cycle_column_splits((time, columns), 1.8, 2, 15)
    assert splits[3] == pytest.approx(170.0, abs=0.5)
    assert [splits[c] for c in range(readcycle.BITS) if c != 3] == pytest.approx([160.0] * 7, abs=0.5)


def test_trim_ok_read_in_each_cycle():
    passes = [False, True, True, False, True]
    waves = synthetic_test_column(passes)
    assert [readcycle.cycle_trim_ok(waves, 1.8, n) for n in range(len(passes))] == passes


def test_trim_ok_strobed_before_a_glitch_in_precharge():
    passes = [True, True, True]
    waves = synthetic_test_column(passes, glitch=True)
    assert [readcycle.cycle_trim_ok(waves, 1.8, n) for n in range(len(passes))] == passes


def test_trim_ok_between_rails_fails():
    time, columns = synthetic_test_column([True, True])
    columns["v(trim_ok)"] = np.full_like(time, 0.9)
    with pytest.raises(ReadFailed, match="not within 10% of a rail"):
        readcycle.cycle_trim_ok((time, columns), 1.8, 1)


def test_trim_ok_after_the_waveform_ends_fails():
    time, columns = synthetic_test_column([True])
    keep = time < (readcycle.edge_ns(0) + 2.0) * 1e-9
    with pytest.raises(ReadFailed, match="before the strobe"):
        readcycle.cycle_trim_ok((time[keep], {k: v[keep] for k, v in columns.items()}), 1.8, 0)


# The threshold bench's bracket of the flip

import threshold as threshold_bench  # noqa: E402


def test_flip_brackets_the_threshold():
    found = [(k, readcycle.TestRead(split, 230.0), passed)
             for k, split, passed in [(-5, 150.0, False), (0, 200.0, False), (5, 250.0, True), (10, 300.0, True)]]
    low, high = threshold_bench.flip(found)
    assert (low[1].split, high[1].split) == (200.0, 250.0)
    low, high = threshold_bench.flip(list(reversed(found)))
    assert (low[1].split, high[1].split) == (200.0, 250.0)


@pytest.mark.parametrize("passes", [[False] * 4, [True] * 4, [False, True, False, True]])
def test_flip_without_one_rise_fails(passes):
    found = [(k, readcycle.TestRead(100.0 + 50.0 * k, 230.0), passed) for k, passed in enumerate(passes)]
    with pytest.raises(ReadFailed):
        threshold_bench.flip(found)


# Access of the corner read, on synthetic waveforms

def synthetic_corner_read(vdd=1.8):
    """Rows 15 and 14 read in turn: each DOUT bit ramps to its rail from 1.0 to 1.2 ns after the edge."""
    time = np.arange(0.0, readcycle.edge_ns(2), 0.01) * 1e-9
    clk = np.zeros_like(time)
    columns = {}
    for n in range(2):
        edge = readcycle.edge_ns(n) * 1e-9
        clk += vdd * np.clip((time - edge) / 0.1e-9 + 0.5, 0, 1) * (time < edge + 5e-9)
    for c in range(readcycle.BITS):
        level = np.full_like(time, vdd * (1 - readcycle.stored(15, c)))
        for n, row in enumerate(readcycle.READ_ROWS):
            edge = readcycle.edge_ns(n) * 1e-9
            ramp = np.clip((time - edge - 1.0e-9) / 0.2e-9, 0, 1)
            after = time >= edge
            start = level[np.searchsorted(time, edge) - 1]
            level[after] = start + (vdd * readcycle.stored(row, c) - start) * ramp[after]
        columns[f"v(dout{c})"] = level
    columns["v(clk)"] = clk
    return time, columns


def test_access_of_each_read():
    waves = synthetic_corner_read()
    assert cycle_access(waves, 1.8, 0, 15) == pytest.approx(1.18, abs=0.005)
    assert cycle_access(waves, 1.8, 1, 14) == pytest.approx(1.18, abs=0.005)


def test_access_read_past_the_grid_fails():
    waves = coarsened(synthetic_corner_read(), readcycle.edge_ns(1) + 0.9, 0.1)
    with pytest.raises(ReadFailed, match="cycle 2: DOUT[0-7] settled .* outside the 50 ps"):
        cycle_access(waves, 1.8, 1, 14)


def test_search_grid_follows_the_process(tmp_path):
    for process, window in readcycle.TEST_GRID_WINDOW_NS.items():
        text = trim_bench.search_deck(".temp 27\n.param vdd=1.8\n", tmp_path / "cells.spice", tmp_path / "search.txt",
                                      readcycle.grid_window_ns(process, 1.8, test=True))
        edge = readcycle.edge_ns(WARMUP)
        times = [time for time, _ in pwl_corners(text, "Vgrid") if edge <= time < edge + 2.0]
        assert times[-1] - edge == pytest.approx(window)
    with pytest.raises(RuntimeError, match="xx"):
        readcycle.grid_window_ns("xx", 1.8)


@pytest.mark.parametrize("vdd", [1.62, 1.79])
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "fs", "sf"])
def test_grid_below_full_supply_runs_longer(vdd, process):
    assert readcycle.grid_window_ns(process, vdd) == readcycle.LOW_SUPPLY_GRID_WINDOW_NS[process]
    assert readcycle.grid_window_ns(process, 1.98) == readcycle.FULL_SUPPLY_GRID_WINDOW_NS[process]
    assert readcycle.grid_window_ns(process, 1.8) < readcycle.grid_window_ns(process, vdd) < readcycle.WIDE_GRID_WINDOW_NS


# Reads that fall past the grids are simulated again on the wide grids

def test_search_off_the_grid_is_read_again_on_the_wide_grid(monkeypatch, tmp_path, capsys):
    windows = []

    def read_search(folder, name, header, netlist, window_ns, wide=False):
        windows.append((name, window_ns, wide))
        if name == "search":
            raise readcycle.OffGrid("cycle 9: sense enable fired 0.650 ns after the edge, outside the 10 ps timepoint grid")
        return [([100.0 + 30 * code] * readcycle.BITS, readcycle.TestRead(90.0 + 30 * code, 180.0), code >= 4) for code in CODES]

    monkeypatch.setattr(trim_bench, "read_search", read_search)
    splits, test_reads, passes = trim_bench.search_reads(tmp_path, "* header", "cells.spice", "tt")
    assert windows == [("search", readcycle.grid_window_ns("tt", 1.8, test=True), False),
                       ("search_wide", readcycle.WIDE_GRID_WINDOW_NS, True)]
    assert splits == [100.0 + 30 * code for code in CODES]
    assert passes == [code >= 4 for code in CODES]
    assert "read again on the wide grid" in capsys.readouterr().out


def test_corner_read_off_the_grid_is_read_again_on_the_wide_grids(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(readcycle, "simulate", lambda folder, name, text: decks.append((name, text)))
    results = iter([readcycle.OffGrid("cycle 2: DOUT3 settled 1.863 ns after the edge, outside the 50 ps timepoint grid"),
                    (250.0, 1.863)])

    def measure(waves, vdd, cycles, rows):
        result = next(results)
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(readcycle, "measure", measure)
    monkeypatch.setattr(readcycle, "measure_timing", lambda waves, vdd, cycles, rows: (None,) * cycles)
    read = readcycle.corner_reads(tmp_path, "corner_read", ".param vdd=1.8\n", "cells.spice", 1.8, 3, "ss")
    assert read[:2] == (250.0, 1.863)
    assert [name for name, _ in decks] == ["corner_read", "corner_read_wide"]
    last = max(time for time, _ in pwl_corners(decks[1][1], "Vgrid"))
    assert last == pytest.approx(readcycle.edge_ns(1) + readcycle.WIDE_ACCESS_GRID_NS)


def test_one_row_off_the_grid_is_read_again_on_the_wide_grid(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(readcycle, "simulate", lambda folder, name, text: decks.append((name, text)))
    results = iter([readcycle.OffGrid("cycle 1: sense enable fired 0.702 ns after the edge, outside the 10 ps timepoint grid"),
                    (231.5, float("nan"))])

    def measure(waves, vdd, cycles, rows):
        assert (cycles, rows) == (1, (15,))
        result = next(results)
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(readcycle, "measure", measure)
    waves, split, _ = readcycle.grid_reads(tmp_path, "corner", ".param vdd=1.98\n", "cells.spice", 1.98, 3, "ss",
                                           readcycle.READ_ROWS[:1])
    assert (waves.name, split) == ("corner_wide.txt", 231.5)
    assert [name for name, _ in decks] == ["corner", "corner_wide"]
    last = max(time for time, _ in pwl_corners(decks[1][1], "Vgrid"))
    assert last == pytest.approx(readcycle.edge_ns(0) + readcycle.WIDE_GRID_WINDOW_NS)


def test_a_read_off_the_wide_grids_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(readcycle, "simulate", lambda folder, name, text: None)

    def measure(waves, vdd, cycles, rows):
        raise readcycle.OffGrid("cycle 1: sense enable fired 1.700 ns after the edge, outside the 10 ps timepoint grid")

    monkeypatch.setattr(readcycle, "measure", measure)
    with pytest.raises(ReadFailed, match="1.700 ns"):
        readcycle.corner_reads(tmp_path, "corner_read", ".param vdd=1.8\n", "cells.spice", 1.8, 3, "ss")


def test_search_off_the_wide_grid_counts_as_a_failed_read(monkeypatch, tmp_path):
    waves = coarsened(synthetic_search(set(CODES)), readcycle.edge_ns(3) + 0.9, 0.05)
    monkeypatch.setattr(trim_bench, "simulate", lambda folder, name, text: None)
    monkeypatch.setattr(trim_bench, "read_waves", lambda path, test=False: waves)
    monkeypatch.setattr(trim_bench, "cycle_test_read", lambda table, vdd, cycle: readcycle.TestRead(100.0, 90.0))
    monkeypatch.setattr(trim_bench, "cycle_trim_ok", lambda table, vdd, cycle: True)
    with pytest.raises(readcycle.OffGrid):
        trim_bench.read_search(tmp_path, "search", "* header", "cells.spice", 0.6)
    found = trim_bench.read_search(tmp_path, "search_wide", "* header", "cells.spice", 1.5, wide=True)
    assert isinstance(found[2], readcycle.OffGrid)
    assert found[1][0] == pytest.approx([160.0] * readcycle.BITS, abs=0.5)


# A deck that another run of the bench has simulated is not simulated again

def reuse_deck(folder, comment="* tt"):
    return (f"{comment}\n.include \"{folder}/cells.spice\"\n.temp 27\n.control\n"
            f"wrdata {folder}/search.txt v(sae)\nquit\n.endc\n.end\n")


def fake_ngspice(runs):
    def run(folder, name, path):
        runs.append(folder.name)
        (folder / f"{name}.log").write_text("Circuit: * a deck\n")
        (folder / f"{name}.txt").write_text(f"waveforms of {folder.name}\n")
    return run


def run_folders(tmp_path, *names, cells="Xmem a b sram16x8\n"):
    folders = []
    for name in names:
        folder = tmp_path / "trim" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        folders.append(folder)
    return folders


def test_a_deck_another_run_simulated_is_copied(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(readcycle, "_run_ngspice", fake_ngspice(runs))
    first, second = run_folders(tmp_path, "tt", "tt_temp_-40_vdd_1.62")
    readcycle.simulate(first, "search", reuse_deck(first))
    readcycle.simulate(second, "search", reuse_deck(second, comment="* tt temp=-40 vdd=1.62"))
    assert runs == ["tt"]
    assert (second / "search.txt").read_text() == "waveforms of tt\n"
    assert "Not simulated" in (second / "search.log").read_text()
    assert (second / "search.sp").read_text() == reuse_deck(second, comment="* tt temp=-40 vdd=1.62")


def test_a_deck_that_differs_is_simulated(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(readcycle, "_run_ngspice", fake_ngspice(runs))
    first, second, third = run_folders(tmp_path, "tt", "tt_sample_1", "ss_cold")
    (third / "cells.spice").write_text("Xmem a c sram16x8\n")
    readcycle.simulate(first, "search", reuse_deck(first))
    readcycle.simulate(second, "search", reuse_deck(second).replace(".temp 27", ".temp 28"))
    readcycle.simulate(third, "search", reuse_deck(third))
    assert runs == ["tt", "tt_sample_1", "ss_cold"]
    assert (third / "search.txt").read_text() == "waveforms of ss_cold\n"


def test_a_failed_simulation_is_not_reused(monkeypatch, tmp_path):
    runs = []
    simulated = fake_ngspice(runs)

    def fails_first(folder, name, path):
        simulated(folder, name, path)
        if len(runs) == 1:
            raise RuntimeError(f"ngspice failed on {path}")

    monkeypatch.setattr(readcycle, "_run_ngspice", fails_first)
    first, second = run_folders(tmp_path, "tt", "tt_temp_-40_vdd_1.62")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        readcycle.simulate(first, "search", reuse_deck(first))
    readcycle.simulate(second, "search", reuse_deck(second))
    assert runs == ["tt", "tt_temp_-40_vdd_1.62"]
    assert (second / "search.txt").read_text() == "waveforms of tt_temp_-40_vdd_1.62\n"


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "fs", "sf"])
def test_test_mode_grid_runs_past_the_read_grid(process):
    assert readcycle.grid_window_ns(process, 1.8, test=True) > readcycle.grid_window_ns(process, 1.8)


# The window from the row wordline to sense enable, and the rows that a corner reads

def pulse(time, rise_ns, vdd=1.8, width_ns=1.0):
    """A 20 ps ramp through vdd/2 at rise_ns, back to 0 width_ns later."""
    rise = np.clip((time * 1e9 - rise_ns) / 0.02 + 0.5, 0, 1)
    fall = np.clip((time * 1e9 - rise_ns - width_ns) / 0.02 + 0.5, 0, 1)
    return vdd * (rise - fall)


def timing_waves(rows, lead_ps, replica_ps, fixed_ps, rwl_ns=0.3):
    time = np.arange(0.0, readcycle.edge_ns(len(rows)), 0.001) * 1e-9
    columns = {"v(xmem.rwl)": np.zeros_like(time), "v(xmem.xreplica.rbl_trip)": np.zeros_like(time),
               "v(xmem.sae)": np.zeros_like(time)}
    columns |= {f"v(xmem.wl{row})": np.zeros_like(time) for row in rows}
    for n, row in enumerate(rows):
        rwl = readcycle.edge_ns(n) + rwl_ns + 0.01 * n
        columns["v(xmem.rwl)"] += pulse(time, rwl)
        columns[f"v(xmem.wl{row})"] += pulse(time, rwl + lead_ps / 1000)
        columns["v(xmem.xreplica.rbl_trip)"] += pulse(time, rwl + replica_ps / 1000)
        columns["v(xmem.sae)"] += pulse(time, rwl + (replica_ps + fixed_ps) / 1000)
    return time, columns


def test_timing_terms_add_up_to_the_window():
    waves = timing_waves(readcycle.READ_ROWS, lead_ps=158.6, replica_ps=117.3, fixed_ps=106.6)
    for cycle, row in enumerate(readcycle.READ_ROWS):
        timing = readcycle.cycle_timing(waves, 1.8, cycle, row)
        assert timing.lead == pytest.approx(158.6, abs=0.05)
        assert timing.replica == pytest.approx(117.3, abs=0.05)
        assert timing.fixed == pytest.approx(106.6, abs=0.05)
        assert timing.window == pytest.approx(117.3 + 106.6 - 158.6, abs=0.05)


def test_timing_reads_each_cycle_own_wordline():
    rows = readcycle.ALL_ROWS[:4]
    waves = timing_waves(rows, lead_ps=100.0, replica_ps=80.0, fixed_ps=90.0)
    time, columns = waves
    columns[f"v(xmem.wl{rows[2]})"] = pulse(time, readcycle.edge_ns(2) + 0.32 + 0.150)
    windows = [readcycle.cycle_timing(waves, 1.8, cycle, row).window for cycle, row in enumerate(rows)]
    assert windows[2] == pytest.approx(80.0 + 90.0 - 150.0, abs=0.05)
    assert [windows[0], windows[1], windows[3]] == pytest.approx([70.0] * 3, abs=0.05)


def test_a_replica_that_never_trips_fails_the_read():
    waves = timing_waves(readcycle.READ_ROWS, lead_ps=158.6, replica_ps=117.3, fixed_ps=106.6)
    waves[1]["v(xmem.xreplica.rbl_trip)"][:] = 0.0
    with pytest.raises(ReadFailed, match="cycle 1"):
        readcycle.cycle_timing(waves, 1.8, 0, 15)


@pytest.mark.parametrize("process, vdd, temp, rows", [
    ("ff", 1.62, 105, readcycle.ALL_ROWS), ("tt", 1.62, 105, readcycle.ALL_ROWS), ("ff", 1.98, 105, readcycle.READ_ROWS),
    ("ff", 1.62, -40, readcycle.READ_ROWS), ("tt", 1.8, 27, readcycle.READ_ROWS), ("tt", 1.62, -40, readcycle.READ_ROWS),
    ("ss", 1.62, 105, readcycle.READ_ROWS), ("sf", 1.62, 105, readcycle.READ_ROWS), ("ss", 1.62, -40, readcycle.READ_ROWS)])
def test_every_row_is_read_at_ff_and_tt_at_the_hot_low_supply_crossing_alone(process, vdd, temp, rows):
    assert readcycle.rows_read(process, vdd, temp) == rows


def test_all_rows_flip_every_bit_on_each_read():
    rows = readcycle.ALL_ROWS
    assert sorted(rows) == list(range(readcycle.ROWS)) and rows[0] == 15
    for before, after in zip(rows, rows[1:]):
        assert all(readcycle.stored(before, c) != readcycle.stored(after, c) for c in range(readcycle.BITS))


def test_corner_deck_reads_the_rows_given_and_saves_their_wordlines(tmp_path):
    rows = readcycle.ALL_ROWS
    text = readcycle.deck(".temp 105\n.param vdd=1.62\n", tmp_path / "cells.spice", 3, len(rows), tmp_path / "read.txt",
                          rows=rows)
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"v(xmem.wl{row})" in saved.split() for row in rows)
    assert "v(xmem.xreplica.rbl_trip)" in saved.split()
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2].rstrip("n"))
    assert stop == pytest.approx(readcycle.edge_ns(len(rows) - 1) + readcycle.PERIOD_NS - 1.0)
