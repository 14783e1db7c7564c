import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import second_seed  # noqa: E402
from trim_runs import config, curve, trim_log, write_run  # noqa: E402

PATTERN = [0.1, -0.1] * 4
REFERENCES = [-120.0 - code for code in range(8)]


def die_log(passes, tests=None, **options):
    columns = curve(200.0, PATTERN)
    tests = tests or [100.0 + 20 * code for code in range(8)]
    return trim_log(columns, tests, REFERENCES, passes, code=passes.index(1) if any(passes) else 7, **options)


def rejected_log():
    log = die_log([0, 0, 1, 0, 1, 1, 1, 1], split_code=3).split("\ncode = ")[0]
    return log + "\nsearch on TRIM_OK rejected: TRIM_OK falls again: high at code 2, low at code 3\n"


def write_set(folder):
    """Three dies at ff_hot with all rows read and three at fs_cold, with one of each failure."""
    ff = folder / "ff" / "trim_all_rows"
    write_run(ff, "ff_hot_sample_20001", die_log([0, 0, 0, 1, 1, 1, 1, 1], split_code=2, rows=16), seed=20001)
    write_run(ff, "ff_hot_sample_20002", die_log([0] * 8, rows=16), seed=20002)
    write_run(ff, "ff_hot_sample_20003", rejected_log(), seed=20003)
    fs = folder / "fs" / "trim"
    write_run(fs, "fs_cold", die_log([0, 0, 1, 1, 1, 1, 1, 1]))
    write_run(fs, "fs_cold_temp_105_vdd_1.62", die_log([0, 0, 1, 1, 1, 1, 1, 1]))
    write_run(fs, "fs_cold_sample_20001", die_log([0, 0, 0, 1, 1, 1, 1, 1], failed_codes=(5,)), seed=20001)
    write_run(fs, "fs_cold_sample_20002", die_log([0, 0, 1, 1, 1, 1, 1, 1], corner_read=False), seed=20002)
    write_run(fs, "fs_cold_sample_20003", die_log([0, 0, 0, 0, 1, 1, 1, 1], split_mv=102.06), seed=20003)
    return ff, fs


def run_main(monkeypatch, tmp_path, folders, samples=3):
    output = tmp_path / "second_seed.md"
    monkeypatch.setattr(sys, "argv", ["second_seed.py", "--samples", str(samples), "--all-rows", "ff_hot",
                                      "--command", "signoff sim ff", "--command", "signoff sim fs",
                                      "--config", str(config(tmp_path)), str(output), *map(str, folders)])
    assert second_seed.main() == 0
    return output.read_text()


def rows_of(text, heading):
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")][2:]


def test_each_die_and_the_cause_of_each_failure(monkeypatch, tmp_path):
    text = run_main(monkeypatch, tmp_path, write_set(tmp_path))
    assert text.startswith("# Trim on a second seed\n\nThese runs are dies with mismatch from a draw of samples other than CI's, "
                           "3 at ff_hot and 3 at fs_cold.")
    assert "seeds run from 20001 to 20003" in text
    assert "the corners see the same draws" in text
    assert "    signoff sim ff\n    signoff sim fs\n" in text
    assert "The 2 runs without mismatch or at another supply and temperature are left out." in text

    assert rows_of(text, "Dies") == [
        ["ff_hot", "20001", "3", "2", "180.25", "16", "0", "trimmed"],
        ["ff_hot", "20002", "7", "7", "180.25", "16", "1", "missed"],
        ["ff_hot", "20003", "rejected", "3", "not read", "none", "not printed", "rejected"],
        ["fs_cold", "20001", "7", "not searched", "180.25", "2", "1", "search read failed"],
        ["fs_cold", "20002", "2", "2", "read failed", "none", "0", "trimmed"],
        ["fs_cold", "20003", "4", "4", "102.06", "2", "0", "trimmed"],
    ]
    failures = text.split("## Failures\n\n", 1)[1].split("\n\n")[1].splitlines()
    assert failures == [
        "- ff_hot sample 20002: TRIM_OK never rose by code 7, where the test split was 240.0 mV against the reference -127.0 mV.",
        "- ff_hot sample 20003: the search was rejected, since TRIM_OK falls again: high at code 2, low at code 3. "
        "At code 3 the test split was 160.0 mV against the reference -123.0 mV.",
        "- fs_cold sample 20001: the search read failed at code 5: cycle 7: sense enable did not rise before 1e-07 s.",
        "- fs_cold sample 20002: the corner read failed: cycle 3: DOUT3 never settled.",
        "- fs_cold sample 20003: the split at the corner is 102.06 mV, below the 120 mV minimum.",
    ]
    assert rows_of(text, "Counts") == [["ff_hot", "3", "1", "1", "1", "0", "0", "0", "1"],
                                       ["fs_cold", "3", "2", "0", "0", "1", "1", "1", "0"]]


def test_no_failure_is_said_so(monkeypatch, tmp_path):
    runs = tmp_path / "fs" / "trim"
    for sample in (20001, 20002):
        write_run(runs, f"fs_cold_sample_{sample}", die_log([0, 0, 1, 1, 1, 1, 1, 1]), seed=sample)
    text = run_main(monkeypatch, tmp_path, [runs], samples=2)
    assert "with their causes.\n\nNo die failed.\n" in text


@pytest.mark.parametrize("run, change, message", [
    ("ff/trim_all_rows/ff_hot_sample_20001", lambda log: log.replace("rows_read = 16", "rows_read = 2"), "2 rows read, all 16 needed"),
    ("ff/trim_all_rows/ff_hot_sample_20001", lambda log: log.split("split_mv")[0], "no split_mv"),
    ("ff/trim_all_rows/ff_hot_sample_20001", lambda log: log.split("code = 3")[0], "no code"),
    ("ff/trim_all_rows/ff_hot_sample_20002", lambda log: log.replace("search_trim_ok_code6 = 0", "search_trim_ok_code6 = 1"),
     "TRIM_OK rose"),
    ("fs/trim/fs_cold_sample_20002", lambda log: log.replace("corner read failed: cycle 3: DOUT3 never settled\n", ""),
     "without the failed read"),
    ("fs/trim/fs_cold_sample_20003", lambda log: log + "Traceback (most recent call last):\n", "crashed"),
    ("fs/trim/fs_cold_temp_105_vdd_1.62", lambda log: log.replace("access_ns = ", "access_ns = x"), "not a figure"),
])
def test_crash_or_missing_figure_fails(monkeypatch, tmp_path, run, change, message):
    folders = write_set(tmp_path)
    log = tmp_path / run / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(SystemExit, match=message):
        run_main(monkeypatch, tmp_path, folders)
    assert not (tmp_path / "second_seed.md").exists()


def test_missing_run_fails(monkeypatch, tmp_path):
    folders = write_set(tmp_path)
    (tmp_path / "fs/trim/fs_cold_sample_20003/command.log").unlink()
    with pytest.raises(SystemExit, match="fs_cold_sample_20003/command.log: missing"):
        run_main(monkeypatch, tmp_path, folders)
    with pytest.raises(SystemExit, match="ff_hot: 3 runs with mismatch, 4 expected"):
        run_main(monkeypatch, tmp_path, folders[:1], samples=4)


# Dies read at the hot low-supply crossing

CROSSING = "temp_105.0_vdd_1.62"


def write_crossing_set(folder):
    """Two dies at each of tt and ff_hot read on all rows at 1.62 V and 105 C, one of them below 120 mV,
    beside runs at the corners' own supply and temperature, which are left out."""
    runs = folder / "crossing" / "trim"
    write_run(runs, f"tt_{CROSSING}", die_log([0, 0, 0, 1, 1, 1, 1, 1], rows=16))
    write_run(runs, f"tt_{CROSSING}_sample_20001", die_log([0, 0, 0, 1, 1, 1, 1, 1], rows=16, split_mv=131.40), seed=20001)
    write_run(runs, f"tt_{CROSSING}_sample_20002", die_log([0, 0, 0, 0, 1, 1, 1, 1], rows=16, split_mv=108.73), seed=20002)
    write_run(runs, f"ff_hot_{CROSSING}_sample_20001", die_log([0, 0, 0, 0, 0, 1, 1, 1], rows=16, split_mv=152.10), seed=20001)
    write_run(runs, f"ff_hot_{CROSSING}_sample_20002", die_log([0, 0, 0, 0, 1, 1, 1, 1], rows=16, split_mv=127.55), seed=20002)
    write_run(runs, "tt_sample_20001", die_log([0, 0, 0, 1, 1, 1, 1, 1]), seed=20001)
    return runs


def run_crossing(monkeypatch, tmp_path, runs, *options):
    output = tmp_path / "second_seed_crossing.md"
    monkeypatch.setattr(sys, "argv", ["second_seed.py", "--samples", "2", "--corner", "tt,ff_hot", "--all-rows", "tt,ff_hot",
                                      "--at", "vdd=1.62", "--at", "temp=105", *options, "--command", "signoff sim crossing",
                                      "--config", str(config(tmp_path)), str(output), str(runs)])
    assert second_seed.main() == 0
    return output.read_text()


def test_crossing_dies_and_the_one_below_the_minimum(monkeypatch, tmp_path):
    text = run_crossing(monkeypatch, tmp_path, write_crossing_set(tmp_path))
    assert text.startswith("# Trim on a second seed at 1.62 V and 105 C\n\n")
    assert "read at 1.62 V and 105 C with its corner's process and passives, where tt and ff_hot read all 16 rows." in text
    assert "    signoff sim crossing\n" in text
    assert "The 2 runs without mismatch or at another supply and temperature are left out." in text
    assert rows_of(text, "Dies") == [
        ["tt", "20001", "3", "3", "131.40", "16", "0", "trimmed"],
        ["tt", "20002", "4", "4", "108.73", "16", "0", "trimmed"],
        ["ff_hot", "20001", "5", "5", "152.10", "16", "0", "trimmed"],
        ["ff_hot", "20002", "4", "4", "127.55", "16", "0", "trimmed"],
    ]
    failures = text.split("## Failures\n\n", 1)[1].split("\n\n")[1].splitlines()
    assert failures == ["- tt sample 20002: the split at the corner is 108.73 mV, below the 120 mV minimum."]
    assert [row[7] for row in rows_of(text, "Counts")] == ["1", "0"]


def at_other_temperature(runs):
    for path in runs.glob(f"ff_hot_{CROSSING}_sample_*"):
        path.rename(path.with_name(path.name.replace(CROSSING, "temp_-40.0_vdd_1.62")))


def without_corner(runs):
    for path in runs.glob("ff_hot_*"):
        shutil.rmtree(path)


def rewrite(name, text):
    return lambda runs: (runs / name / "command.log").write_text(text)


@pytest.mark.parametrize("change, options, message", [
    (lambda runs: (runs / f"ff_hot_{CROSSING}_sample_20002/command.log").unlink(), (), "command.log: missing"),
    (at_other_temperature, (), "ff_hot: 0 runs with mismatch, 2 expected"),
    (without_corner, (), "ff_hot: 0 runs with mismatch, 2 expected"),
    (rewrite(f"tt_{CROSSING}_sample_20001", die_log([0, 0, 0, 1, 1, 1, 1, 1], rows=2)), (), "2 rows read, all 16 needed at tt"),
    (rewrite(f"tt_{CROSSING}_sample_20002", die_log([0, 0, 0, 0, 1, 1, 1, 1], rows=16, split_mv=108.73).replace("108.73", "1O8.73")),
     (), "not a figure"),
    (lambda runs: None, ("--at", "vdd=1.62,1.98"), "one NAME=VALUE"),
])
def test_crossing_missing_or_garbled_fails(monkeypatch, tmp_path, change, options, message):
    runs = write_crossing_set(tmp_path)
    change(runs)
    with pytest.raises(SystemExit, match=message):
        run_crossing(monkeypatch, tmp_path, runs, *options)
    assert not (tmp_path / "second_seed_crossing.md").exists()
