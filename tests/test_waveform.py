from pathlib import Path

import numpy as np
import pytest

from sram.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_values():
    time, columns = read_wrdata(CASES / "read_cycle.txt")
    assert list(columns) == ["v(clk)", "v(sae)", "v(bl0)", "v(blb0)", "v(bl1)", "v(blb1)", "v(dout0)", "v(dout1)"]
    assert time[0] == 0 and time[-1] == pytest.approx(12e-9)
    assert len(time) == len(columns["v(clk)"]) == 124
    at = np.searchsorted(time, 1.1e-9)
    assert columns["v(clk)"][at] == pytest.approx(1.8)
    assert columns["v(clk)"][at - 1] < 1.8


def test_selected_columns():
    _, columns = read_wrdata(CASES / "read_cycle.txt", ["v(sae)", "v(bl1)"])
    assert list(columns) == ["v(sae)", "v(bl1)"]


def test_dc_sweep_scale():
    sweep, columns = read_wrdata(CASES / "butterfly.txt")
    assert sweep[0] == 0 and sweep[-1] == pytest.approx(1.8)
    assert set(columns) == {"v(q_left)", "v(qb_right)"}


def test_missing_column():
    with pytest.raises(WaveformError, match="v\\(blb7\\)"):
        read_wrdata(CASES / "read_cycle.txt", ["v(sae)", "v(blb7)"])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty"),
        ("header_only.txt", "0 data rows"),
        ("one_row.txt", "1 data rows"),
        ("truncated.txt", "3 fields"),
        ("garbled.txt", "not numeric"),
        ("backwards.txt", "does not increase"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_repeated_time_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n 1e-9 1.5\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(path)


def test_non_finite_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(path)


def test_cases_match_generator(tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    for name in module.cases():
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
