import re
import sys
from pathlib import Path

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
