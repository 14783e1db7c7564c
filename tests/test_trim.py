import math

import pytest

from sram.trim import (
    CODES,
    OFFSET_SIGMA_MV,
    SPLIT_MIN_MV,
    SPLIT_RATIO_WORST,
    TARGET_MV,
    TrimError,
    search_code,
)


class Die:
    """Split against code of one synthetic die, keeping the codes read."""

    def __init__(self, splits):
        self.splits = splits
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.splits[code]


def linear_die(code0_mv, step_mv=25.0):
    return Die([code0_mv + step_mv * code for code in CODES])


def test_target_formula():
    assert TARGET_MV == pytest.approx(SPLIT_MIN_MV / SPLIT_RATIO_WORST + 4 * OFFSET_SIGMA_MV)
    assert TARGET_MV == pytest.approx(120 / 0.879 + 4 * 10.9)


@pytest.mark.parametrize("smallest", range(7))
def test_ordinary_die_three_reads(smallest):
    die = linear_die(TARGET_MV - 25.0 * smallest + 10.0)
    result = search_code(die)
    assert result.code == smallest
    assert result.trim_failed == 0
    assert len(result.reads) == 3
    assert [code for code, _ in result.reads] == die.codes
    assert dict(result.reads)[smallest] >= TARGET_MV
    if smallest > 0:
        assert die.splits[smallest - 1] < TARGET_MV


def test_exact_target_meets():
    die = Die([100, 150, TARGET_MV - 10.0, TARGET_MV, 250, 260, 270, 280])
    assert search_code(die).code == 3


def test_uneven_steps():
    die = Die([90, 91, 92, 150, 203, 204, 205, 400])
    result = search_code(die, target_mv=203.5)
    assert (result.code, result.trim_failed) == (5, 0)
    assert die.codes == [3, 5, 4]


def test_die_needing_code_seven():
    die = linear_die(TARGET_MV - 25.0 * 7 + 10.0)
    result = search_code(die)
    assert (result.code, result.trim_failed) == (7, 0)
    assert die.codes == [3, 5, 6, 7]


def test_die_missing_at_every_code():
    die = linear_die(40.0, 20.0)
    result = search_code(die, target_mv=200.0)
    assert (result.code, result.trim_failed) == (7, 1)
    assert die.codes == [3, 5, 6, 7]
    assert dict(result.reads)[7] == pytest.approx(180.0)


def test_die_meeting_at_code_zero():
    die = linear_die(TARGET_MV + 1.0)
    result = search_code(die)
    assert (result.code, result.trim_failed) == (0, 0)
    assert die.codes == [3, 1, 0]


@pytest.mark.parametrize("level", [100.0, 300.0])
def test_flat_curve_rejected(level):
    with pytest.raises(TrimError, match="does not rise"):
        search_code(Die([level] * 8))


def test_flat_between_codes_read_rejected():
    # Codes 3 and 5 read alike, as when the trim loads never reach the replica bitline
    die = Die([120, 140, 160, 180, 180, 180, 190, 200])
    with pytest.raises(TrimError, match="code 5"):
        search_code(die, target_mv=185.0)


def test_falling_curve_rejected():
    with pytest.raises(TrimError, match="does not rise"):
        search_code(Die([300 - 20 * code for code in CODES]))


def test_non_finite_split_rejected():
    with pytest.raises(TrimError):
        search_code(Die([math.nan] * 8))


def test_other_target():
    die = linear_die(100.0)
    assert search_code(die, target_mv=160.0).code == 3
