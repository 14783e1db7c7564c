# Writes the synthetic waveform files in tests/cases/ that the tests read, with known crossings.

import sys
from pathlib import Path

import numpy as np

VDD = 1.8
NS = 1e-9


def ramp(points):
    """Piecewise-linear waveform from (time in ns, volts) corners, held at both ends."""
    times = np.array([t for t, _ in points]) * NS
    volts = np.array([v for _, v in points])
    return lambda t: np.interp(t, times, volts)


# One read cycle at 1.8 V
# CLK rises through 0.9 V at 1.05 ns and falls through it at 6.05 ns.
# SAE falls through 0.9 V at 0.25 ns (last cycle), rises at 1.82 ns and falls at 6.22 ns.
# Column 0 reads 1: BLB0 falls at 0.5 V/ns from 1.30 ns, 260 mV below BL0 at 1.82 ns.
# Column 1 reads 0: BL1 falls at 0.4 V/ns from 1.37 ns, 180 mV below BLB1 at 1.82 ns.
# Precharge restores both by 6.20 ns.
# DOUT0 (1) rises from 2.0 to 2.2 ns and enters 1.62 V at 2.18 ns.
# DOUT1 (0) falls from 2.1 to 2.3 ns, glitches to 0.4 V at 2.5 ns and is back
# below 0.18 V at 2.555 ns for good.
READ_CYCLE = {
    "v(clk)": ramp([(1.0, 0), (1.1, VDD), (6.0, VDD), (6.1, 0), (11.0, 0), (11.1, VDD)]),
    "v(sae)": ramp([(0.2, VDD), (0.3, 0), (1.80, 0), (1.84, VDD), (6.2, VDD), (6.24, 0)]),
    "v(bl0)": ramp([(0, VDD)]),
    "v(blb0)": ramp([(1.30, VDD), (2.0, VDD - 0.35), (6.1, VDD - 0.35), (6.2, VDD)]),
    "v(bl1)": ramp([(1.37, VDD), (2.0, VDD - 0.252), (6.1, VDD - 0.252), (6.2, VDD)]),
    "v(blb1)": ramp([(0, VDD)]),
    "v(dout0)": ramp([(2.0, 0), (2.2, VDD)]),
    "v(dout1)": ramp([(2.1, VDD), (2.3, 0), (2.5, 0.4), (2.6, 0)]),
}
READ_CORNERS_NS = [
    1.0, 1.1, 6.0, 6.1, 11.0, 11.1, 0.2, 0.3, 1.80, 1.84, 6.2, 6.24,
    1.30, 2.0, 1.37, 2.2, 2.1, 2.3, 2.5, 2.6,
]

# Butterfly of two step inverters, as benches/snm.sp writes it: QB from Q trips at
# 0.8 V and Q from QB trips at 1.1 V, so the lobes are 0.7 V and 1.0 V on a side.
BUTTERFLY_TRIPS = {"v(q_left)": 1.1, "v(qb_right)": 0.8}

# The same with finite-gain inverters, (middle, gain) each. A search over squares gives 566.6 mV.
BUTTERFLY_LINEAR = {"v(q_left)": (1.0, 6.0), "v(qb_right)": (0.8, 4.0)}


def step_inverter(trip, width=1e-3):
    return lambda x: VDD * np.clip((trip + width / 2 - x) / width, 0, 1)


def linear_inverter(middle, gain):
    return lambda x: np.clip(middle - gain * (x - middle), 0, VDD)


def table(header, scale, columns):
    lines = [" " + "".join(f"{name:<18}" for name in header)]
    for row in zip(scale, *columns):
        lines.append(" " + "".join(f"{value: .10e}  " for value in row))
    return "\n".join(lines) + "\n"


def read_cycle_text():
    grid = np.round(np.arange(0, 12.0001, 0.1), 4)
    time = np.unique(np.concatenate([grid, READ_CORNERS_NS])) * NS
    names = list(READ_CYCLE)
    return table(["time"] + names, time, [READ_CYCLE[name](time) for name in names])


def butterfly_text():
    # Coarse sweep, with the corners of each step so that interpolation is exact
    coarse = np.arange(0, VDD + 1e-9, 0.02)
    corners = [trip + side * 5e-4 for trip in BUTTERFLY_TRIPS.values() for side in (-1, 1)]
    sweep = np.unique(np.round(np.concatenate([coarse, corners]), 6))
    names = list(BUTTERFLY_TRIPS)
    return table(["v-sweep"] + names, sweep, [step_inverter(BUTTERFLY_TRIPS[name])(sweep) for name in names])


def butterfly_linear_text():
    coarse = np.arange(0, VDD + 1e-9, 0.02)
    corners = [m + (m - level) / g for m, g in BUTTERFLY_LINEAR.values() for level in (0, VDD)]
    sweep = np.unique(np.round(np.concatenate([coarse, corners]), 9))
    names = list(BUTTERFLY_LINEAR)
    return table(["v-sweep"] + names, sweep, [linear_inverter(*BUTTERFLY_LINEAR[name])(sweep) for name in names])


# Charge of each block of an energy split in pC, as benches/energy_split.sp prints it
SPLIT_PC = {"latches": 0.10, "timing": 0.20, "predecoders": 0.05, "rows": 0.05, "array": 0.0, "precharge": 0.30,
            "write": 0.0, "sense": 0.40, "output": 0.15, "test": 0.02, "replica_row": 0.10, "replica": 0.30,
            "dummy": 0.08}


def energy_split_text(supplies, total_pc):
    window = "from=  1.20000e-08 to=  2.20000e-08"
    lines = ["Circuit: sram16x8 read energy by block", "",
             f"charge              =  {-total_pc * 1e-12:.5e} {window}",
             f"read_energy_pj      =  {total_pc * VDD:.5e}"]
    lines += [f"charge_{name:<13}=  {charge * 1e-12:.5e} {window}" for name, charge in supplies.items()]
    return "\n".join(lines) + "\n"


def energy_split_cases():
    total = sum(SPLIT_PC.values())
    missing = dict(list(SPLIT_PC.items())[:-1])
    good = energy_split_text(SPLIT_PC, total)
    return {
        "energy_split.sp": "sram16x8 read energy by block\n.param vdd=1.8\n.end\n",
        "energy_split_good.log": good,
        "energy_split_missing.log": energy_split_text(missing, total),
        "energy_split_short.log": energy_split_text(SPLIT_PC, total + 0.1),
        "energy_split_garbled.log": good.replace("=  4.00000e-13", "=  4.0000Qe-13"),
    }


def cases():
    good = read_cycle_text()
    lines = good.splitlines()
    short_last = lines[:-1] + [" ".join(lines[-1].split()[:3])]
    garbled = lines[:40] + [lines[40].replace("e-09", "e-O9", 1)] + lines[41:]
    backwards = lines[:30] + [lines[31], lines[30]] + lines[32:]
    return {
        "read_cycle.txt": good,
        "butterfly.txt": butterfly_text(),
        "butterfly_linear.txt": butterfly_linear_text(),
        "empty.txt": "",
        "header_only.txt": lines[0] + "\n",
        "one_row.txt": "\n".join(lines[:2]) + "\n",
        "truncated.txt": "\n".join(short_last) + "\n",
        "garbled.txt": "\n".join(garbled) + "\n",
        "backwards.txt": "\n".join(backwards) + "\n",
        **energy_split_cases(),
    }


def main(folder):
    folder = Path(folder)
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
