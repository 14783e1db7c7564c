import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

FIGURES = {"split_stretch": "split_mv", "split_hot_low_supply": "split_mv", "write_time": "write_ns"}


def run(number, name, part, output, returncode=0):
    crossing = next(one for one in crossings.CROSSINGS if one.name == name)
    return crossings.Run(number, crossing, part, [], pathlib.Path("none.log"), returncode, output)


def test_summary_lists_missed_rows_and_the_trim_read():
    trim = ("trim ff_hot temp=105 vdd=1.62: code=4, split_mv=99.5, least_window_ps=42.4\n"
            "row split_stretch, missed on the schematic: 99.5 mV (at least 150) at ff_hot temp=105 vdd=1.62\n"
            "row split_hot_low_supply, missed on the schematic: 99.5 mV (at least 120) at ff_hot temp=105 vdd=1.62\n")
    write = ("write ff_hot temp=105 vdd=1.62: write_ns=0.05\n"
             "row write_time, met on the schematic: 0.05 ns (at most 1) at ff_hot temp=105 vdd=1.62\n")
    runs = {("fast_hot_low_supply", "trim"): run(1, "fast_hot_low_supply", "trim", trim),
            ("fast_hot_low_supply", "write"): run(2, "fast_hot_low_supply", "write", write)}
    lines = crossings.summary(runs, FIGURES)
    first = next(line for line in lines if line.startswith("| fast_hot_low_supply "))
    assert first == "| fast_hot_low_supply | split_stretch missed on the schematic, split_hot_low_supply missed on the schematic, " \
                    "ratio not run, snm not run, offset not run | 99.5 | 42.4 |"


def test_summary_says_when_a_run_failed():
    runs = {("slow_hot_low_supply", part): run(k, "slow_hot_low_supply", part, "Error: no such corner\n", 1)
            for k, part in enumerate(crossings.PARTS)}
    lines = crossings.summary(runs, FIGURES)
    second = next(line for line in lines if line.startswith("| slow_hot_low_supply "))
    assert "trim: failed with exit status 1" in second
    assert second.endswith("| not printed | not printed |")
