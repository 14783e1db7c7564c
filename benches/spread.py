"""Writes the spread of the data columns' and the test column's split at sense enable from the trim bench's searches."""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trimlog import PIN_REJECTED, LogError, check_samples, corner_processes, read_dies  # noqa: E402

from sram.trim import CODES  # noqa: E402

ARRAY_CELLS = 128


def expected_least(count):
    """Expected least of count draws of a standard normal, by integration of its distribution."""
    x = np.linspace(-12.0, 12.0, 24001)
    below = 0.5 * (1.0 + np.array([math.erf(value / math.sqrt(2.0)) for value in x]))
    density = np.exp(-x * x / 2.0) / math.sqrt(2.0 * math.pi)
    # the least of count draws has density count f(x) (1 - F(x))^(count - 1)
    return float(np.sum(x * count * density * (1.0 - below) ** (count - 1)) * (x[1] - x[0]))


def deviations(columns):
    """Each cell's split against its die's mean, as a fraction of that mean."""
    columns = np.asarray(columns, dtype=float)
    return columns / columns.mean() - 1.0


def cell_sigma(dies):
    """Sigma of one cell about its own die's mean, as a fraction, pooled over dies.

    A die of n cells gives n - 1 degrees of freedom, since its mean comes from its own cells.
    """
    squares = sum(float(np.sum(deviations(columns) ** 2)) for columns in dies)
    freedom = sum(len(columns) - 1 for columns in dies)
    return math.sqrt(squares / freedom) if freedom else None


def mean_sigma(dies):
    """Sigma of the die means as a fraction of their mean."""
    means = np.array([np.mean(columns) for columns in dies])
    return float(np.std(means, ddof=1) / np.mean(means)) if len(means) > 1 else None


def offsets_of_test_split(dies, tests):
    """Mean and sigma of the test split against its die's mean data split, as fractions."""
    offsets = np.array([test / np.mean(columns) - 1.0 for columns, test in zip(dies, tests)])
    return float(np.mean(offsets)), (float(np.std(offsets, ddof=1)) if len(offsets) > 1 else None)


def weakest_gap(columns):
    """The least cell against its die's mean, as a fraction of that mean."""
    return float(np.min(deviations(columns)))


def percent(value, signed=False):
    if value is None:
        return "–"
    return f"{100 * value:+.1f}" if signed else f"{100 * value:.1f}"


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header), *("| " + " | ".join(row) + " |" for row in rows), ""]


def die_code(die):
    return None if die.note(PIN_REJECTED) is not None else int(die.figures["code"])


def spread_tables(samples, processes):
    """Rows of the four tables by code, and the processes with fewer than two dies read at a code."""
    cells, means, tests, gaps, short = [], [], [], [], []
    least_8, least_array = expected_least(8), expected_least(ARRAY_CELLS)
    for code in CODES:
        read = [die for die in samples if code in die.searches]
        columns = [die.searches[code].columns for die in read]
        by_process = {process: [die.searches[code].columns for die in read if die.run.process == process] for process in processes}
        short += [f"{process} at code {code}" for process, group in by_process.items() if len(group) < 2]
        sigma = cell_sigma(columns)
        cells.append([str(code), percent(sigma)] + [percent(cell_sigma(by_process[process])) for process in processes])
        means.append([str(code)] + [percent(mean_sigma(by_process[process])) for process in processes])
        offset, offset_sigma = offsets_of_test_split(columns, [die.searches[code].test for die in read])
        tests.append([str(code), str(len(read)), percent(offset, True), percent(offset_sigma)])
        found = [weakest_gap(c) for c in columns]
        gaps.append([str(code), percent(float(np.mean(found)), True), percent(min(found), True),
                     percent(least_8 * sigma, True), percent(least_array * sigma, True)])
    return cells, means, tests, gaps, short


def document(command, dies, corners):
    samples = [die for die in dies if die.run.sample is not None and not die.run.at]
    nominal = [die for die in dies if die.run.sample is None and not die.run.at]
    repeats = [die for die in dies if die.run.at]
    if not samples:
        raise LogError("no dies with mismatch, so no spread")
    if not nominal:
        raise LogError("no dies without mismatch, so no curve")
    draws = sorted({die.seed for die in samples})
    processes = [process for process in dict.fromkeys(corners.values()) if any(die.run.process == process for die in samples)]
    counts = ", ".join(f"{sum(die.run.process == process for die in samples)} {process}" for process in processes)
    text = ["# Split spread at sense enable", "",
            "The trim search reads row 15 of each die at every code at 1.8 V and 27 C with TEST high, and prints each "
            "data column's split at sense enable and the test column's split at each code.", "",
            f"This record was written by benches/spread.py from the {len(dies)} runs of this command:", "", f"    {command}", "",
            f"The spreads come from the {len(samples)} dies with mismatch ({counts}), and the curves from the "
            f"{len(nominal)} dies without mismatch. "
            + (f"The {len(repeats)} runs at another supply and temperature repeat the search of a die already counted, "
               "so they are left out. " if repeats else "")
            + "Every die is read at all eight codes, so each table gives every code. "
            "Fractions are of the die's mean data split at that code.", "",
            f"A sample has the same mismatch seed at every corner, and these dies carry {len(draws)} seeds "
            f"({', '.join(map(str, draws))})."
            + (f" So each draw is seen at more than one process, and a figure pooled over processes rests on {len(draws)} "
               "draws, no more than one process's figure does." if len(draws) < len(samples) else ""), ""]

    text += ["## Figures", "",
             "The cell sigma is the root mean square of each cell's split about its own die's mean, "
             "with seven degrees of freedom to a die, pooled over dies. "
             "The sigma of die means is taken over the dies of one process against the mean of their means. "
             "The test offset is the test split against its die's mean data split, and its sigma is taken about the mean offset. "
             "The weakest-of-8 gap is the least of the die's eight cells against the die's mean. "
             f"The expected weakest of 8 and the estimated weakest of {ARRAY_CELLS} are the expected least of 8 and of "
             f"{ARRAY_CELLS} normal draws at the pooled cell sigma.", ""]

    cells, means, tests, gaps, short = spread_tables(samples, processes)
    text += ["## Cell spread within a die", "", "Sigma of one cell about its die's mean, in percent.", ""]
    text += table(["Code", "All dies"] + processes, cells)
    text += ["## Spread of die means", "", "Sigma of the die means of one process, in percent of their mean.", ""]
    text += table(["Code"] + processes, means)
    text += ["## Test column", "", "The test split against its die's mean data split, over all dies with mismatch, in percent.", ""]
    text += table(["Code", "Dies", "Mean offset", "Sigma"], tests)
    text += ["## Weakest cell", "",
             f"The search reads row 15 only, so the weakest-of-{ARRAY_CELLS} gap is an estimate from row 15's eight cells, "
             f"at {-expected_least(ARRAY_CELLS):.2f} times the cell sigma. It assumes that every row's cells spread as row 15's do. "
             "The gaps are in percent of the die's mean.", ""]
    text += table(["Code", "Mean weakest of 8", "Least weakest of 8", "Expected weakest of 8",
                   f"Estimated weakest of {ARRAY_CELLS}"], gaps)

    curve = []
    for die in nominal:
        code = die_code(die)
        differences = [np.ptp(search.columns) for search in die.searches.values()]
        curve.append([die.run.corner, die.run.process, "rejected" if code is None else str(code)]
                     + [f"{np.mean(die.searches[k].columns):.1f}" if k in die.searches else "not read" for k in CODES]
                     + [f"{max(differences):.2f}"])
    text += ["## Dies without mismatch", "",
             "Mean data split at each code, in mV. The last column is the largest difference between two columns "
             "at any code, in mV, which is what the columns differ by without mismatch.", ""]
    text += table(["Corner", "Process", "TRIM_OK code"] + [f"Code {k}" for k in CODES] + ["Column difference"], curve)

    listed = []
    for die in samples:
        code = die_code(die)
        split_code = die.figures.get("split_code")
        search = die.searches.get(code) if code is not None else None
        listed.append([die.run.corner, die.run.process, str(die.run.sample), "rejected" if code is None else str(code),
                       "none" if split_code is None else f"{split_code:.0f}",
                       "none" if code is None else f"{die.figures['trim_failed']:.0f}",
                       "none" if search is None else f"{np.mean(search.columns):.1f}",
                       "none" if search is None else f"{search.test:.1f}",
                       "none" if search is None else percent(weakest_gap(search.columns), True)])
    text += ["## Dies with mismatch", "",
             "Each die at its TRIM_OK code, with the data columns' mean split and the test split in mV "
             "and its weakest-of-8 gap in percent.", ""]
    text += table(["Corner", "Process", "Sample", "TRIM_OK code", "Split code", "trim_failed", "Data mean",
                   "Test split", "Weakest of 8"], listed)

    failed = [f"- {die.run.name} at code {code}: {reason}" for die in samples + nominal for code, reason in sorted(die.failed_reads.items())]
    if failed or short:
        text += ["## Reads left out", ""]
        if failed:
            text += ["These reads failed in the search and are left out at their code.", "", *failed, ""]
        if short:
            text += [f"A dash marks fewer than two dies read, at {', '.join(short)}.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--corner", required=True, help="the corners that the runs must cover, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="the samples that each corner must have")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff/sram16x8.toml")
    parser.add_argument("runs", type=pathlib.Path, help="signoff sim's folder of the trim bench, one subfolder a run")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    try:
        corners = corner_processes(args.config)
        dies = read_dies(args.runs, corners)
        check_samples(dies, args.corner.split(","), args.samples, nominal=True)
        text = document(args.command, dies, corners)
    except LogError as error:
        sys.exit(f"spread: {error}")
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
