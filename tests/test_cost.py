import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from cost import CostError, bench_costs, log_cost, table  # noqa: E402


def ngspice_log(seconds, points=100):
    return (f"Circuit: * a deck\n\nNo. of Data Rows : {points}\nTotal elapsed time (seconds) = {seconds} \n"
            f"Transient timepoints = {points}\nRejected timepoints = 3\n")


def write(folder, bench, run, name, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_sums_each_bench_over_its_runs_and_logs(tmp_path):
    write(tmp_path, "trim", "tt", "search.log", ngspice_log(90.0, 3000))
    write(tmp_path, "trim", "tt", "corner_read.log", ngspice_log(30.0, 1000))
    write(tmp_path, "trim", "tt", "command.log", "code = 4\nsplit_mv = 300\n")
    write(tmp_path, "trim", "ff_hot", "search.log", ngspice_log(60.0, 2000))
    write(tmp_path, "write", "tt", "run.log", ngspice_log(12.5, 900))
    costs = bench_costs(tmp_path / "spec")
    assert sorted(costs["trim"]) == [("ff_hot", 60.0, 2000), ("tt", 120.0, 4000)]
    assert costs["write"] == [("tt", 12.5, 900)]


def test_table_puts_the_costliest_bench_first_and_totals(tmp_path):
    write(tmp_path, "write", "tt", "run.log", ngspice_log(30.0))
    write(tmp_path, "trim", "tt", "search.log", ngspice_log(120.0))
    write(tmp_path, "trim", "ss_cold", "search.log", ngspice_log(60.0))
    lines = table(bench_costs(tmp_path / "spec")).splitlines()
    assert lines[2].startswith("| trim | 2 | 3.0 | 120 |")
    assert lines[3].startswith("| write | 1 | 0.5 | 30 |")
    assert lines[-1] == "| Total | 3 | 3.5 | | |"


def test_a_log_without_accounting_fails():
    with pytest.raises(CostError, match="0 accounting lines"):
        log_cost("Circuit: * a deck\nNo. of Data Rows : 10\n", "run.log")


def test_a_garbled_figure_fails():
    with pytest.raises(CostError, match="unreadable"):
        log_cost("Circuit: * a deck\nTotal elapsed time (seconds) = 1.2.3\n", "run.log")


def test_a_log_that_is_not_ngspice_is_left_out():
    assert log_cost("code = 4\n", "command.log") is None


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(CostError, match="no ngspice log"):
        bench_costs(tmp_path / "spec")
    with pytest.raises(CostError, match="no such folder"):
        bench_costs(tmp_path / "missing")
