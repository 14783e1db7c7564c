"""Writes each die's trim code, split and trim failure, with its cause, from trim runs on a second draw of samples."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trimlog import (CORNER_FAILED, PIN_REJECTED, SPLIT_REJECTED, LogError, check_samples, corner_processes,  # noqa: E402
                     is_at, read_dies)

from sram.trim import CODES, SPLIT_MIN_MV  # noqa: E402

ROWS = 16
FALLS = re.compile(r"TRIM_OK falls again: high at code (\d+), low at code (\d+)")
UNITS = {"vdd": "V", "temp": "C"}


def against(die, code):
    search = die.searches[code]
    return f"the test split was {search.test:.1f} mV against the reference {search.reference:.1f} mV"


def outcome(die):
    """The die's result and, for a failure, its causes."""
    causes = []
    rejected = die.note(PIN_REJECTED)
    if rejected is not None:
        falls = FALLS.fullmatch(rejected)
        result = "rejected"
        causes.append(f"the search was rejected, since {rejected}"
                      + (f". At code {falls.group(2)} {against(die, int(falls.group(2)))}" if falls else ""))
    elif die.failed_reads:
        result = "search read failed"
        causes += [f"the search read failed at code {code}: {reason}" for code, reason in sorted(die.failed_reads.items())]
    elif die.figures["trim_failed"] == 1:
        if any(search.trim_ok for search in die.searches.values()):
            raise LogError(f"{die.run.name}: trim_failed = 1, yet TRIM_OK rose in the search")
        result = "missed"
        causes.append(f"TRIM_OK never rose by code {CODES[-1]}, where {against(die, CODES[-1])}")
    elif die.figures["trim_failed"] == 0:
        result = "trimmed"
    else:
        raise LogError(f"{die.run.name}: trim_failed = {die.figures['trim_failed']:g}")
    if rejected is None and die.figures["read_failed"] == 1:
        causes.append(f"the corner read failed: {die.note(CORNER_FAILED)}")
    if low_split(die):
        causes.append(f"the split at the corner is {die.figures['split_mv']:.2f} mV, below the {SPLIT_MIN_MV:.0f} mV minimum")
    return result, causes


def low_split(die):
    return die.note(PIN_REJECTED) is None and die.figures["read_failed"] == 0 and die.figures["split_mv"] < SPLIT_MIN_MV


def split_code(die):
    if die.note(SPLIT_REJECTED) is not None:
        return "rejected"
    if "split_code" not in die.figures:
        return "not searched"
    code = f"{die.figures['split_code']:.0f}"
    return f"{code}, missed" if die.figures["split_trim_failed"] == 1 else code


def corner_split(die, all_rows):
    """The split and rows read at the corner, checked to cover every row where asked."""
    if die.note(PIN_REJECTED) is not None:
        return "not read", "none"
    if die.figures["read_failed"] == 1:
        return "read failed", "none"
    rows = int(die.figures["rows_read"])
    if die.run.corner in all_rows and rows != ROWS:
        raise LogError(f"{die.run.name}: {rows} rows read, all {ROWS} needed at {die.run.corner}")
    return f"{die.figures['split_mv']:.2f}", str(rows)


def conditions_text(at):
    """Supply and temperature in words, as in '1.62 V and 105 C'."""
    names = [name for name in UNITS if name in at] + sorted(set(at) - set(UNITS))
    words = [f"{at[name]:g} {UNITS[name]}" if name in UNITS and isinstance(at[name], float) else f"{name} = {at[name]}"
             for name in names]
    return " and ".join(words)


def parse_conditions(settings):
    """{name: value} from NAME=VALUE settings, one value each."""
    at = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if not name or not value or "," in value or name in at:
            raise LogError(f"--at {setting}: one NAME=VALUE a condition")
        try:
            at[name] = float(value)
        except ValueError:
            at[name] = value
    return at


def document(commands, dies, all_rows, at=None):
    samples = [die for die in dies if die.run.sample is not None and is_at(die.run, at)]
    if not samples:
        raise LogError("no dies with mismatch")
    others = len(dies) - len(samples)
    corners = list(dict.fromkeys(die.run.corner for die in samples))
    seeds = sorted({die.seed for die in samples})
    counts = " and ".join(f"{sum(die.run.corner == corner for die in samples)} at {corner}" for corner in corners)
    opening = (f"These runs are dies with mismatch from a draw of samples other than CI's, {counts}. "
               f"Their seeds run from {seeds[0]} to {seeds[-1]}, and a sample's number is its seed. "
               "Each die is searched at 1.8 V and 27 C and read at "
               + (f"{conditions_text(at)} with its corner's process and passives" if at else "its corner")
               + (f", where {' and '.join(all_rows)} {'reads' if len(all_rows) == 1 else 'read'} all {ROWS} rows"
                  if all_rows else "") + ".")
    if len(seeds) < len(samples):
        opening += " A sample's seed is the same at every corner, so the corners see the same draws."
    title = "Trim on a second seed" + (f" at {conditions_text(at)}" if at else "")
    text = [f"# {title}", "", opening, "",
            f"This record was written by benches/second_seed.py from the runs of "
            f"{'these commands' if len(commands) > 1 else 'this command'}:", "", *(f"    {command}" for command in commands), ""]
    if others:
        text += [f"The {others} runs without mismatch or at another supply and temperature are left out.", ""]

    rows, failures, results = [], [], {}
    for die in samples:
        result, causes = outcome(die)
        results[die.run.name] = result
        rejected = die.note(PIN_REJECTED) is not None
        split, rows_read = corner_split(die, all_rows)
        rows.append([die.run.corner, str(die.run.sample), "rejected" if rejected else f"{die.figures['code']:.0f}",
                     split_code(die), split, rows_read, "not printed" if rejected else f"{die.figures['trim_failed']:.0f}", result])
        failures += [f"- {die.run.corner} sample {die.run.sample}: {cause}." for cause in causes]
    text += ["## Dies", "",
             "The code from TRIM_OK is the die's code. The split code is the one that the data split alone would give. "
             "The split is the least over the rows read at the corner with the die's code, in mV.", "",
             "| Corner | Sample | Code from TRIM_OK | Code from split | Split (mV) | Rows read | trim_failed | Result |",
             "|---|---|---|---|---|---|---|---|", *("| " + " | ".join(row) + " |" for row in rows), ""]
    text += ["## Failures", "", f"Trim failures, failed reads and splits below {SPLIT_MIN_MV:.0f} mV, with their causes.", ""]
    text += (failures or ["No die failed."]) + [""]

    kinds = ["trimmed", "missed", "rejected", "search read failed"]
    header = ["Corner", "Dies", *(kind.capitalize() for kind in kinds), "Corner read failed",
              f"Split below {SPLIT_MIN_MV:.0f} mV", "Codes unlike the split's"]
    text += ["## Counts", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for corner in corners:
        group = [die for die in samples if die.run.corner == corner]
        tally = [sum(results[die.run.name] == kind for die in group) for kind in kinds]
        broken = sum(die.note(PIN_REJECTED) is None and die.figures["read_failed"] == 1 for die in group)
        unlike = sum("code" in die.figures and "split_code" in die.figures and die.figures["code"] != die.figures["split_code"]
                     for die in group)
        low = sum(low_split(die) for die in group)
        text.append(f"| {corner} | {len(group)} | " + " | ".join(map(str, tally)) + f" | {broken} | {low} | {unlike} |")
    return "\n".join(text + [""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs, for the record")
    parser.add_argument("--samples", type=int, required=True, help="the samples that each folder's corner must have")
    parser.add_argument("--all-rows", default="", help="corners whose runs must read every row, with commas between them")
    parser.add_argument("--corner", default="", help="corners that must have runs, with commas between them")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="the supply or temperature at which the dies were read, as given to signoff sim")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff/sram16x8.toml")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("runs", type=pathlib.Path, nargs="+", help="signoff sim's folder of a trim bench, one subfolder a run")
    args = parser.parse_args()
    try:
        at = parse_conditions(args.at)
        corners = corner_processes(args.config)
        dies = []
        for folder in args.runs:
            found = read_dies(folder, corners)
            check_samples(found, {die.run.corner for die in found}, args.samples, at=at)
            dies += found
        check_samples(dies, [corner for corner in args.corner.split(",") if corner], args.samples, at=at)
        text = document(args.command, dies, [corner for corner in args.all_rows.split(",") if corner], at)
    except LogError as error:
        sys.exit(f"second_seed: {error}")
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
