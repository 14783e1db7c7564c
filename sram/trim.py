"""Production trim of the replica load, set once per die at 1.8 V and 27 C."""

import math
from typing import NamedTuple

CODES = tuple(range(8))
SPLIT_MIN_MV = 120.0

# Worst split at a corner's supply and temperature against the same process at 1.8 V
# and 27 C, at code 3, from split_ratio_supply_temp of the ratio bench at the five corners
# and at the twelve crossings of split_tracking_crossings, in
# "signoff run signoff/sram16x8.toml --only spec" (ff at 1.62 V and 105 C)
SPLIT_RATIO_WORST = 0.710
# Worst offset sigma of 30 samples, from
# "signoff sim signoff/sram16x8.toml offset --samples 30" at the five corners (ff_hot)
OFFSET_SIGMA_MV = 10.32

# The split at the chosen code must still reach SPLIT_MIN_MV, less four sigma of
# sense-amplifier offset, at the supply and temperature of the five corners and of every
# crossing on tt, ss and ff. No ratio of fs or sf at the crossings enters it.
TARGET_MV = SPLIT_MIN_MV / SPLIT_RATIO_WORST + 4 * OFFSET_SIGMA_MV


class TrimError(ValueError):
    pass


class Trim(NamedTuple):
    code: int
    trim_failed: int
    reads: tuple


def check_curve(curve):
    """The die's splits in mV by code, checked to rise with the code at every step."""
    splits = [float(split) for split in curve]
    if len(splits) != len(CODES):
        raise TrimError(f"{len(splits)} splits given, one for each of the {len(CODES)} codes needed")
    for code, split in zip(CODES, splits):
        if not math.isfinite(split):
            raise TrimError(f"code {code}: split is {split}")
    # Check every step, not only the codes the bisection reads, because a trim load
    # that never reaches RBL may show only at a code this die's bisection skips.
    for code in CODES[1:]:
        if splits[code] <= splits[code - 1]:
            raise TrimError(
                f"split does not rise with the code: {splits[code]:.1f} mV at code {code}, "
                f"{splits[code - 1]:.1f} mV at code {code - 1}")
    return splits


def search_code(curve, target_mv=TARGET_MV):
    """Smallest code whose split meets target_mv, by bisection over the die's curve.

    curve[code] is the die's split in mV at 1.8 V and 27 C, read at every code in
    one deck. The bisection reads three codes, as a tester would, and reads code 7
    as well when it lands there. A die that misses there is flagged and read at 7.
    """
    splits = check_curve(curve)
    reads = []

    def read(code):
        reads.append((code, splits[code]))
        return splits[code]

    low, high = CODES[0], CODES[-1]
    while low < high:
        middle = (low + high) // 2
        if read(middle) >= target_mv:
            high = middle
        else:
            low = middle + 1

    if low not in dict(reads):
        read(low)
    if splits[low] < target_mv:
        return Trim(CODES[-1], 1, tuple(reads))
    return Trim(low, 0, tuple(reads))


def search_pin(passes):
    """Smallest code at which TRIM_OK is high, from the pin read at every code.

    passes[code] is TRIM_OK after a read at code (True when the test column's split
    beat the test amplifier's threshold). Once high it must stay high at every higher
    code, so a die whose result falls again is rejected. A die that passes at no code
    is flagged and read at code 7.
    """
    results = list(passes)
    if len(results) != len(CODES):
        raise TrimError(f"{len(results)} TRIM_OK reads given, one for each of the {len(CODES)} codes needed")
    for code, result in zip(CODES, results):
        if result not in (True, False, 0, 1):
            raise TrimError(f"code {code}: TRIM_OK read is {result!r}, not high or low")
    first = next((code for code in CODES if results[code]), None)
    if first is None:
        return Trim(CODES[-1], 1, tuple(enumerate(results)))
    for code in CODES[first + 1:]:
        if not results[code]:
            raise TrimError(f"TRIM_OK falls again: high at code {first}, low at code {code}")
    return Trim(first, 0, tuple(enumerate(results)))
