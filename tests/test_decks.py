import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import make_decks  # noqa: E402


def measures(text):
    return {match[0]: match[1] for match in re.findall(r"(?m)^\.meas tran (\w+) (.*)$", text)}


def test_peak_bitline_reads_every_bitline_over_one_write_and_one_read():
    text = make_decks.pattern_deck()
    found = measures(text)
    for cycle in ("write", "read"):
        peaks = [name for name in found if name.startswith(f"peak_{cycle}_")]
        assert len(peaks) == 2 * make_decks.BITS
        assert all(name in found[f"peak_bitline_{cycle}_v"] for name in peaks)
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert all(f"v(xmem.{side}{k})" in saved.split() for k in range(make_decks.BITS) for side in ("bl", "blb"))


def test_the_read_window_follows_the_write_window():
    found = measures(make_decks.pattern_deck())
    write = re.search(r"from=(\S+)n to=(\S+)n", found["peak_write_bl0"])
    read = re.search(r"from=(\S+)n to=(\S+)n", found["peak_read_bl0"])
    assert float(write[2]) == float(read[1])
    assert float(read[2]) - float(read[1]) == make_decks.PERIOD_NS


def test_the_figure_above_vdd_is_never_negative():
    found = measures(make_decks.pattern_deck())
    assert found["bitline_above_vdd_v"] == "param='max(max(peak_bitline_read_v,peak_bitline_write_v)-vdd,0)'"


def test_write_deck_times_the_column_precharge():
    found = measures(make_decks.write_deck())
    assert "v(xmem.column_pre_n)" in found["t_precharge_on"]


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def pwl_corners(line):
    """(time in ns, level) at each corner of a pwl source."""
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(words[k].rstrip("n")), words[k + 1]) for k in range(0, len(words), 2)]


def test_trim_steps_raise_and_lower_each_bit_and_all_three_at_each_time():
    steps = make_decks.trim_steps()
    assert len({step.name for step in steps}) == len(steps)
    for after in make_decks.TRIM_STEP_AFTER_FALL_NS:
        changes = {(step.old ^ step.new, step.new > step.old) for step in steps if step.after_fall_ns == after}
        for mask in (1, 2, 4, 7):
            assert (mask, True) in changes and (mask, False) in changes


@pytest.mark.parametrize("bit", range(3))
def test_trim_follows_the_codes_and_changes_only_in_precharge(bit):
    first = 2.0
    steps = make_decks.trim_steps()
    corners = pwl_corners(source_line(make_decks.trim_step_deck(), f"Vtrim{bit}"))
    # each change is a pair of corners, the old level and then the new one
    levels = [corners[0][1]] + [level for _, level in corners[2::2]]
    codes = [steps[0].old] + [step.new for step in steps]
    wanted = [(code >> bit) & 1 for code in codes]
    wanted = [level for n, level in enumerate(wanted) if n == 0 or level != wanted[n - 1]]
    assert levels == [f"{{{level}*vdd}}" for level in wanted]
    for time, _ in corners[1:]:
        edge = make_decks.edge(math.floor((time - first) / make_decks.PERIOD_NS), first)
        # after CLK has fallen, and with the step's grid over before DOUT is read ahead of the next edge
        assert edge + make_decks.PERIOD_NS / 2 + make_decks.EDGE_NS < time
        assert time + make_decks.STEP_GRID_NS <= edge + make_decks.PERIOD_NS - make_decks.BEFORE_EDGE_NS


def test_trim_step_deck_replaces_only_the_trim_and_test_sources_of_the_macro():
    text = make_decks.trim_step_deck()
    macro = (Path(make_decks.__file__).parent / "macro.spice").read_text().splitlines()[1:]
    replaced = ("Vtrim", "Vtest", "* static trim code", "* normal operation")
    lines = text.splitlines()
    assert all(line in lines for line in macro if line and not line.startswith(replaced))
    assert source_line(text, "Vtest") == "Vtest TEST_SRC 0 {vdd}"
    assert "trim_code" not in text


def test_trim_step_deck_reads_every_step_before_the_next_edge():
    text = make_decks.trim_step_deck()
    for step in make_decks.trim_steps():
        assert f"let dout_changed_{step.name} = " in text
        assert f"let trim_ok_after_{step.name} = " in text
        assert f"meas tran sae_pulse_{step.name}_v max v(xmem.sae)" in text
