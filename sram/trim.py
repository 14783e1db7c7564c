"""Production trim of the replica load, set once per die at 1.8 V and 27 C."""

import math
from typing import NamedTuple

CODES = tuple(range(8))
SPLIT_MIN_MV = 120.0

# Worst split over supply and temperature against its tt value at code 3, from
# "signoff sim signoff/sram16x8.toml ratio" at the five corners (fs_cold)
SPLIT_RATIO_WORST = 0.879
# Worst offset sigma of 30 samples, from
# "signoff sim signoff/sram16x8.toml offset --samples 30" (ff_hot)
OFFSET_SIGMA_MV = 10.9

# The split at the chosen code must still reach SPLIT_MIN_MV at the worst supply and
# temperature, less four sigma of sense-amplifier offset.
TARGET_MV = SPLIT_MIN_MV / SPLIT_RATIO_WORST + 4 * OFFSET_SIGMA_MV


class TrimError(ValueError):
    pass


class Trim(NamedTuple):
    code: int
    trim_failed: int
    reads: tuple


def search_code(split_at, target_mv=TARGET_MV):
    """Smallest code whose split meets target_mv, by bisection over the eight codes.

    split_at(code) returns the die's split in mV at 1.8 V and 27 C. The search
    makes three reads. When it lands on code 7, which the bisection never
    reads, code 7 is read as well, and a die that misses there is flagged.
    """
    reads = []

    def read(code):
        split = float(split_at(code))
        if not math.isfinite(split):
            raise TrimError(f"code {code}: split is {split}")
        for other, value in reads:
            (low_code, low_split), (high_code, high_split) = sorted([(code, split), (other, value)])
            if high_split <= low_split:
                raise TrimError(
                    f"split does not rise with the code: {high_split:.1f} mV at code {high_code}, "
                    f"{low_split:.1f} mV at code {low_code}")
        reads.append((code, split))
        return split

    low, high = CODES[0], CODES[-1]
    while low < high:
        middle = (low + high) // 2
        if read(middle) >= target_mv:
            high = middle
        else:
            low = middle + 1

    splits = dict(reads)
    if low not in splits:
        read(low)
        splits = dict(reads)
    if splits[low] < target_mv:
        return Trim(CODES[-1], 1, tuple(reads))
    return Trim(low, 0, tuple(reads))
