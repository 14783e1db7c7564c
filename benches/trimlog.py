"""The trim bench's runs as signoff sim leaves them, read strictly: each die's search, code and corner read."""

import math
import pathlib
import re
import tomllib
from typing import NamedTuple

from sram.trim import CODES

COLUMNS = range(8)
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
# Anything else that starts like a figure is a line the bench garbled or a traceback's assignment.
LIKE_FIGURE = re.compile(r"\s*\w+\s*=")
AT = re.compile(r"(?:_[a-z]\w*?_-?[0-9.]+[a-z]*)*")
CONDITION = re.compile(r"_([a-z]\w*?)_(-?[0-9.]+[a-z]*)(?=_[a-z]|$)")
SAMPLE = re.compile(r"_sample_(\d+)")
SEED = re.compile(r"(?m)^\.option\b.*\bseed=(\d+)")
MISMATCH_ON = re.compile(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\b")
SEARCH_FAILED = re.compile(r"search read failed at code (\d+): (.*)")
PIN_REJECTED = "search on TRIM_OK rejected: "
SPLIT_REJECTED = "search on the split rejected: "
CORNER_FAILED = "corner read failed: "
CORNER_FIGURES = ("rows_read", "split_mv", "access_ns", "least_window_ps")


class LogError(ValueError):
    pass


class Log(NamedTuple):
    figures: dict
    notes: list


class Run(NamedTuple):
    name: str
    corner: str
    process: str
    sample: int | None
    at: str


class Search(NamedTuple):
    """One code's read in the search, in mV. Columns are the data columns in column order."""
    columns: tuple
    test: float
    reference: float
    trim_ok: int


class Die(NamedTuple):
    run: Run
    seed: int | None
    searches: dict
    failed_reads: dict
    figures: dict
    notes: list

    def note(self, prefix):
        return next((note[len(prefix):] for note in self.notes if note.startswith(prefix)), None)


def read_log(path):
    """Figures and other lines of one command log. Raises LogError for a line that is neither."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogError(f"{path}: missing")
    figures, notes = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        match = FIGURE.fullmatch(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise LogError(f"{path}:{number}: {name} printed twice")
            if not math.isfinite(value):
                raise LogError(f"{path}:{number}: {line}")
            figures[name] = value
        elif LIKE_FIGURE.match(line):
            raise LogError(f"{path}:{number}: not a figure: {line!r}")
        elif line.startswith("Traceback"):
            raise LogError(f"{path}:{number}: the bench crashed")
        elif line:
            notes.append(line)
    return Log(figures, notes)


def corner_processes(config):
    """{corner name: process} from the configuration and the files that it includes."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    corners = {corner["name"]: corner["process"] for corner in data.get("corner", [])}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        # from the project's root
        path = pathlib.Path(name)
        corners.update(corner_processes(path if path.is_absolute() else config.parent.parent / path))
    return corners


def parse_run(name, corners):
    """The corner, process, sample (None without mismatch) and supply and temperature suffix of a run folder."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            samples = SAMPLE.findall(rest)
            rest = SAMPLE.sub("", rest)
            if len(samples) <= 1 and AT.fullmatch(rest):
                return Run(name, corner, corners[corner], int(samples[0]) if samples else None, rest.lstrip("_"))
    raise LogError(f"run {name}: not a corner of the configuration, with or without sample and supply")


def conditions(at):
    """{name: value} of a run's supply and temperature suffix, numbers as floats."""
    found = {}
    for name, value in CONDITION.findall("_" + at if at else ""):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def is_at(run, at=None):
    """Whether the run is at the conditions given, or at its corner's own without them."""
    return conditions(run.at) == (at or {})


def figure(log, path, name):
    if name not in log.figures:
        raise LogError(f"{path}: no {name}")
    return log.figures[name]


def mismatch_seed(folder):
    """The seed of a run with mismatch, from the header that signoff wrote for it."""
    path = folder / "header.spice"
    if not path.is_file():
        raise LogError(f"{path}: missing")
    text = path.read_text()
    seed = SEED.search(text)
    if not seed or not MISMATCH_ON.search(text):
        raise LogError(f"{path}: no mismatch seed")
    return int(seed.group(1))


def read_die(folder, corners):
    """One run's search at every code, with its other figures and lines.

    A code without figures must be one that the bench reported as a failed read.
    """
    folder = pathlib.Path(folder)
    path = folder / "command.log"
    log = read_log(path)
    failed = {}
    for note in log.notes:
        match = SEARCH_FAILED.fullmatch(note)
        if match:
            failed[int(match.group(1))] = match.group(2)
    searches = {}
    for code in CODES:
        if code in failed:
            if any(name.startswith(f"search_split_code{code}_") for name in log.figures):
                raise LogError(f"{path}: code {code} has figures and a failed read")
            continue
        columns = tuple(figure(log, path, f"search_split_code{code}_column{c}_mv") for c in COLUMNS)
        least = figure(log, path, f"search_split_code{code}_mv")
        if least != min(columns):
            raise LogError(f"{path}: search_split_code{code}_mv is {least}, the least column {min(columns)}")
        trim_ok = figure(log, path, f"search_trim_ok_code{code}")
        if trim_ok not in (0, 1):
            raise LogError(f"{path}: search_trim_ok_code{code} is {trim_ok}")
        searches[code] = Search(columns, figure(log, path, f"search_test_split_code{code}_mv"),
                                figure(log, path, f"search_reference_code{code}_mv"), int(trim_ok))
    if failed and log.figures.get("search_read_failed") != 1:
        raise LogError(f"{path}: failed reads at codes {sorted(failed)} without search_read_failed = 1")
    run = parse_run(folder.name, corners)
    die = Die(run, None if run.sample is None else mismatch_seed(folder), searches, failed, log.figures, log.notes)
    if die.note(SPLIT_REJECTED) is None and not failed:
        for name in ("split_code", "split_trim_failed"):
            figure(log, path, name)
    # A rejected die ends there. Any other must have reached the end of its corner read.
    if die.note(PIN_REJECTED) is not None:
        return die
    for name in ("code", "trim_failed", "read_failed"):
        figure(log, path, name)
    if die.figures["read_failed"] == 0:
        for name in CORNER_FIGURES:
            figure(log, path, name)
    elif die.note(CORNER_FAILED) is None:
        raise LogError(f"{path}: read_failed = {die.figures['read_failed']:g} without the failed read")
    return die


def read_dies(runs, corners):
    """Every run under signoff sim's folder of one bench, in corner and sample order."""
    runs = pathlib.Path(runs)
    if not runs.is_dir():
        raise LogError(f"{runs}: no such folder")
    folders = [path for path in runs.iterdir() if path.is_dir()]
    if not folders:
        raise LogError(f"{runs}: no runs")
    dies = [read_die(folder, corners) for folder in folders]
    order = list(corners)
    return sorted(dies, key=lambda die: (order.index(die.run.corner), die.run.sample or 0, die.run.at))


def check_samples(dies, corners, samples, nominal=False, at=None):
    """Raises LogError unless every corner named has runs of as many samples, and of the die
    without mismatch if asked, at its own supply and temperature or at those given.

    A run's sample number is its seed, which is not 1 to samples on another draw.
    """
    for corner in corners:
        if nominal and not any(die.run.corner == corner and die.run.sample is None and is_at(die.run, at) for die in dies):
            raise LogError(f"{corner}: no run of the die without mismatch")
        found = {die.run.sample for die in dies
                 if die.run.corner == corner and die.run.sample is not None and is_at(die.run, at)}
        if len(found) != samples:
            raise LogError(f"{corner}: {len(found)} runs with mismatch, {samples} expected")
