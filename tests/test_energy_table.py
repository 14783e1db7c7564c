import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from energy_table import SplitError, read_run, replace_section, table  # noqa: E402

CASES = Path(__file__).parent / "cases"
DECK = CASES / "energy_split.sp"


def test_charges_and_total():
    supplies, total, vdd = read_run(CASES / "energy_split_good.log", DECK)
    assert vdd == 1.8
    assert total == pytest.approx(1.75)
    assert supplies["sense"] == pytest.approx(0.40)
    assert supplies["dummy"] == pytest.approx(0.08)


def test_budget_lines_add_the_supplies():
    supplies, total, vdd = read_run(CASES / "energy_split_good.log", DECK)
    rows = table(supplies, total, vdd)
    assert "| Replica core with RWL and the SAE buffer | 0.400 | 0.720 | 0.36 |" in rows
    assert "| Total | 1.750 | 3.150 | 1.60 |" in rows


@pytest.mark.parametrize("case", ["energy_split_missing.log", "energy_split_short.log", "energy_split_garbled.log"])
def test_bad_runs_fail(case):
    with pytest.raises(SplitError):
        read_run(CASES / case, DECK)


def test_empty_run_fails():
    with pytest.raises(SplitError):
        read_run(CASES / "empty.txt", DECK)


def test_section_replaced_in_place():
    text = "# Title\n\n## First\n\nold\n\n## Second\n\nkept\n"
    text = replace_section(text, "First", ["new"])
    assert text == "# Title\n\n## First\n\nnew\n\n## Second\n\nkept\n"
    assert replace_section(text, "Third", ["added"]).endswith("## Third\n\nadded\n")
