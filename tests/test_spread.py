import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spread  # noqa: E402
from spread import cell_sigma, expected_least, mean_sigma, offsets_of_test_split, weakest_gap  # noqa: E402
from trim_runs import config, curve, trim_log, write_run  # noqa: E402

EVEN = [0.1, -0.1] * 4
UNEVEN = [0.2, -0.2, 0.0, 0.0, 0.1, -0.1, 0.05, -0.05]
FLAT = [0.0] * 8
PASSES = [0, 0, 0, 1, 1, 1, 1, 1]
REFERENCES = [-120.0] * 8


def die_log(mean, pattern, offset=-0.5, passes=PASSES, **options):
    columns = curve(mean, pattern)
    tests = [sum(c) / 8 * (1 + offset) for c in columns]
    return trim_log(columns, tests, REFERENCES, passes, code=passes.index(1) if any(passes) else 7, split_code=2, **options)


def write_set(runs):
    """Dies without mismatch at tt and ff_hot, two with mismatch at each, and a run at another supply."""
    write_run(runs, "tt", die_log(200.0, FLAT))
    write_run(runs, "tt_temp_105_vdd_1.62", die_log(200.0, FLAT))
    write_run(runs, "tt_sample_1", die_log(200.0, EVEN, offset=-0.5), seed=1)
    write_run(runs, "tt_sample_2", die_log(240.0, UNEVEN, offset=-0.4), seed=2)
    write_run(runs, "ff_hot", die_log(300.0, FLAT))
    write_run(runs, "ff_hot_sample_1", die_log(300.0, EVEN, offset=-0.6), seed=1)
    # an extreme die, to show that a repeat of a die's search would change every pooled figure
    write_run(runs, "ff_hot_temp_105_vdd_1.62_sample_1", die_log(300.0, [0.9, -0.9] * 4), seed=1)
    write_run(runs, "ff_hot_sample_2", die_log(330.0, UNEVEN, offset=-0.5), seed=2)


def run_main(monkeypatch, tmp_path, runs, corners="tt,ff_hot", samples=2):
    output = tmp_path / "spread.md"
    monkeypatch.setattr(sys, "argv", ["spread.py", "--corner", corners, "--samples", str(samples), "--command", "make spread",
                                      "--config", str(config(tmp_path)), str(runs), str(output)])
    assert spread.main() == 0
    return output.read_text()


def section(text, heading):
    """The rows of the first table under a heading, without its header."""
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    rows = [line for line in lines if line.startswith("|")]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[2:]]


def test_cell_sigma_pools_seven_degrees_of_freedom_a_die():
    even = [100 * (1 + d) for d in EVEN]
    uneven = [250 * (1 + d) for d in UNEVEN]
    assert cell_sigma([even]) == pytest.approx(math.sqrt(0.08 / 7))
    assert cell_sigma([even, uneven]) == pytest.approx(math.sqrt((0.08 + 0.105) / 14))


def test_die_means_test_offsets_and_weakest_gap():
    dies = [[mean] * 8 for mean in (100.0, 110.0, 120.0)]
    assert mean_sigma(dies) == pytest.approx(10 / 110)
    assert mean_sigma(dies[:1]) is None
    offset, sigma = offsets_of_test_split(dies, [50.0, 66.0, 48.0])
    assert offset == pytest.approx(-0.5)
    assert sigma == pytest.approx(0.1)
    assert weakest_gap([250 * (1 + d) for d in UNEVEN]) == pytest.approx(-0.2)


def test_expected_least_of_normal_draws():
    assert expected_least(1) == pytest.approx(0.0, abs=1e-9)
    assert expected_least(2) == pytest.approx(-1 / math.sqrt(math.pi))
    assert expected_least(8) == pytest.approx(-1.4236, abs=1e-4)
    assert expected_least(128) == pytest.approx(-2.5946, abs=1e-4)


def test_document_takes_the_spread_from_dies_with_mismatch_alone(monkeypatch, tmp_path):
    runs = tmp_path / "trim"
    write_set(runs)
    text = run_main(monkeypatch, tmp_path, runs)
    assert "from the 8 runs of this command:\n\n    make spread\n" in text
    assert "4 dies with mismatch (2 tt, 2 ff)" in text
    assert "The 2 runs at another supply and temperature" in text
    assert "carry 2 seeds (1, 2)" in text

    pooled = math.sqrt((2 * 0.08 + 2 * 0.105) / 28)
    cells = section(text, "Cell spread within a die")
    assert len(cells) == 8
    for row in cells:
        assert float(row[1]) == pytest.approx(100 * pooled, abs=0.06)
        assert float(row[2]) == pytest.approx(100 * math.sqrt(0.185 / 14), abs=0.06)

    means = section(text, "Spread of die means")
    assert float(means[0][1]) == pytest.approx(100 * (40 / math.sqrt(2)) / 220, abs=0.06)
    assert [row[0] for row in means] == [str(code) for code in range(8)]

    tests = section(text, "Test column")
    assert tests[0][1:] == ["4", "-50.0", "8.2"]

    gaps = section(text, "Weakest cell")
    assert gaps[0][1] == "-15.0"
    assert gaps[0][2] == "-20.0"
    assert float(gaps[0][3]) == pytest.approx(-142.36 * pooled, abs=0.06)
    assert float(gaps[0][4]) == pytest.approx(-259.46 * pooled, abs=0.06)
    assert "estimate from row 15's eight cells" in text

    nominal = section(text, "Dies without mismatch")
    assert [row[:4] for row in nominal] == [["tt", "tt", "3", "200.0"], ["ff_hot", "ff", "3", "300.0"]]
    assert nominal[0][-1] == "0.00"

    dies = section(text, "Dies with mismatch")
    assert dies[0] == ["tt", "tt", "1", "3", "2", "0", "320.0", "160.0", "-10.0"]
    assert len(dies) == 4


def test_failed_read_is_listed_and_left_out_at_its_code(monkeypatch, tmp_path):
    runs = tmp_path / "trim"
    write_set(runs)
    folder = runs / "tt_sample_2"
    (folder / "command.log").write_text(die_log(240.0, UNEVEN, failed_codes=(5,)))
    text = run_main(monkeypatch, tmp_path, runs)
    assert "- tt_sample_2 at code 5: cycle 7: sense enable did not rise" in text
    assert section(text, "Test column")[5][1] == "3"
    assert section(text, "Spread of die means")[5][1] == "–"
    assert "A dash marks fewer than two dies read, at tt at code 5." in text


def test_rejected_die_keeps_its_search_and_has_no_code(monkeypatch, tmp_path):
    runs = tmp_path / "trim"
    write_set(runs)
    log = die_log(240.0, UNEVEN, passes=[0, 0, 1, 0, 1, 1, 1, 1]).split("\ncode = ")[0]
    log += "\nsearch on TRIM_OK rejected: TRIM_OK falls again: high at code 2, low at code 3\n"
    (runs / "tt_sample_2" / "command.log").write_text(log)
    dies = section(run_main(monkeypatch, tmp_path, runs), "Dies with mismatch")
    assert dies[1][3:] == ["rejected", "2", "none", "none", "none", "none"]


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("search_reference_code3_mv = -120.00\n", ""), "no search_reference_code3_mv"),
    (lambda log: log.replace("search_split_code2_column4_mv = ", "search_split_code2_column4_mv = 1.2."), "not a figure"),
    (lambda log: log.replace("split_mv = 180.25", "split_mv = nan"), "not a figure"),
    (lambda log: log.replace("access_ns = 0.8123", "access_ns=0.8123"), "not a figure"),
    (lambda log: log + "trim_failed = 0\n", "printed twice"),
    (lambda log: log.split("read_failed")[0] + "Traceback (most recent call last):\n", "crashed"),
    (lambda log: log.split("read_failed")[0], "no read_failed"),
    (lambda log: log.replace("search_split_code4_mv = ", "search_split_code4_mv = 1"), "the least column"),
])
def test_bad_log_fails_without_a_document(monkeypatch, tmp_path, change, message):
    runs = tmp_path / "trim"
    write_set(runs)
    log = runs / "ff_hot_sample_2" / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(SystemExit, match=message):
        run_main(monkeypatch, tmp_path, runs)
    assert not (tmp_path / "spread.md").exists()


def test_missing_log_or_run_fails(monkeypatch, tmp_path):
    runs = tmp_path / "trim"
    write_set(runs)
    (runs / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(SystemExit, match="command.log: missing"):
        run_main(monkeypatch, tmp_path, runs)
    write_run(tmp_path / "other", "tt", die_log(200.0, FLAT))
    write_run(tmp_path / "other", "tt_sample_1", die_log(200.0, EVEN), seed=1)
    with pytest.raises(SystemExit, match="tt: 1 runs with mismatch, 2 expected"):
        run_main(monkeypatch, tmp_path, tmp_path / "other")
    with pytest.raises(SystemExit, match="ff_hot: no run of the die without mismatch"):
        run_main(monkeypatch, tmp_path, tmp_path / "other", corners="tt,ff_hot", samples=1)


def test_unknown_run_name_fails(monkeypatch, tmp_path):
    runs = tmp_path / "trim"
    write_set(runs)
    write_run(runs, "slow_sample_1", die_log(200.0, EVEN), seed=1)
    with pytest.raises(SystemExit, match="run slow_sample_1: not a corner"):
        run_main(monkeypatch, tmp_path, runs)
