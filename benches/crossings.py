"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

CONFIG = "signoff/sram16x8.toml"
LIMITS = "signoff/sram16x8.limits.toml"
# Each whole-macro run holds about 1.8 GB.
MOST_JOBS = 4
PARTS = ("trim", "ratio", "write", "snm", "offset")
OFFSET_SAMPLES = 5


# What changed in the design since the crossings were last run, written into the document as it stands
MENDED = (
    "Since the crossings were last run, the replica wordline enable's pull-down stack was narrowed from 1.68 to 0.7 um, "
    "so RWL leads the row wordline by less and the window from the row wordline to SAE holds most of the replica term, "
    "and the test column's reference node took the load of two and a half data columns in place of one, so that TRIM_OK "
    "asks for the larger split. The ratio bench now runs at every crossing too. Each crossing reads one die without "
    "mismatch. The dies with mismatch at fast_hot_low_supply, and at tt with the same supply and temperature, are read in "
    "CI by the rows split_hot_low_supply_dies and split_hot_low_supply_dies_tt, and CI runs split_tracking at every "
    "crossing of the supply and temperature ranges on tt, ss and ff (split_tracking_crossings)."
)


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    # the project's corner whose process and passives the crossing keeps, or None for a corner of its own
    base: str | None

    @property
    def corner(self):
        return self.base or self.name


CROSSINGS = [
    Crossing("fast_hot_low_supply", "ff", 1.62, 105, "low", "ff_hot"),
    Crossing("slow_hot_low_supply", "ss", 1.62, 105, "high", "ss_cold"),
    Crossing("fast_cold_high_supply", "ff", 1.98, -40, "low", "ff_hot"),
    Crossing("fs_hot_high_supply", "fs", 1.98, 105, "typ", "fs_cold"),
    Crossing("sf_cold_low_supply", "sf", 1.62, -40, "typ", "sf_hot"),
    Crossing("slow_low_passives", "ss", 1.62, -40, "low", None),
    Crossing("fast_high_passives", "ff", 1.98, 105, "high", None),
]


@dataclasses.dataclass
class Run:
    number: int
    crossing: Crossing
    part: str
    command: list
    log: pathlib.Path
    returncode: int | None = None
    output: str = ""

    @property
    def folder(self):
        """The run's --out folder."""
        return pathlib.Path(self.command[self.command.index("--out") + 1])


def own_corners(path):
    """A configuration under build/ that adds the passives crossings as corners of their own."""
    lines = [f'include = "{CONFIG}"']
    for crossing in CROSSINGS:
        if crossing.base:
            continue
        lines += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}"]
        if crossing.passives != "typ":
            lines += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def command(crossing, part, config, out):
    # Give supply and temperature every time, because the rows' own conditions
    # (read_snm at 1.98 V, split_stretch at 1.62 V and -40 C) would otherwise replace them.
    words = ["signoff", "sim", config if crossing.base is None else CONFIG, part, "--corner", crossing.corner,
             "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}", "-j", "1", "--out", str(out)]
    if part == "offset":
        words += ["--samples", str(OFFSET_SAMPLES)]
    if part == "trim":
        # one die without mismatch: the search at 1.8 V and 27 C, then the read at the crossing
        words += ["--samples", "0"]
    return words


def execute(run):
    run.log.parent.mkdir(parents=True, exist_ok=True)
    with run.log.open("w") as log:
        done = subprocess.run(run.command, stdout=log, stderr=subprocess.STDOUT, text=True)
    run.returncode = done.returncode
    run.output = run.log.read_text()
    return run


def row_figures():
    """Figure name of each [[spec]] row, from the locked limits and the project's file."""
    found = {}
    for path in (LIMITS, CONFIG):
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            found[row["name"]] = row["figure"].split(".", 1)[1]
    return found


def spread(value):
    match = re.fullmatch(r"(\S+)\.\.(\S+)\(sigma (\S+)\)", value)
    return f"{match[1]} to {match[2]}, sigma {match[3]}" if match else value


def figures_of(run, figures_of_rows):
    """(figure, value, row verdict) for each figure that the run printed, or one line that says why there is none."""
    verdicts = {}
    for name, status, text in re.findall(r"(?m)^row (\w+), ([^:]+): (.*)$", run.output):
        # drop the point, which the crossing already names
        judged = re.fullmatch(r"(.*?\)) at .*?(, \w+ of \d+ samples)?", text)
        text = judged[1] + (judged[2] or "") if judged else text
        verdicts.setdefault(figures_of_rows.get(name, ""), []).append(f"{name} {status}, {text}")
    found = []
    for summary in re.findall(rf"(?m)^{run.part} .+?: (.*)$", run.output):
        pairs = re.findall(r"(\w+)=(.+?)(?=, \w+=|$)", summary)
        if not pairs or not summary.startswith(pairs[0][0] + "="):
            found.append(("none", f"failed: {summary}", "; ".join(sum(verdicts.values(), []))))
            continue
        if re.search(r" and \d+ more$", summary):
            # signoff's line stops after so many figures, so take them all from the bench's own log
            pairs = printed_by(run)
        for figure, value in pairs:
            if value == "none":
                value = "not printed by every run"
            found.append((figure, spread(value), "; ".join(verdicts.get(figure, [])) or "printed, no row"))
    if not found:
        last = [line for line in run.output.splitlines() if line.strip()]
        reason = last[-1] if last else "no output"
        found.append(("none", f"failed with exit status {run.returncode}: {reason}", "not measured"))
    return found


def printed_by(run):
    """(figure, value) pairs that the run's one command bench printed, from its command.log."""
    logs = sorted((run.folder / "spec" / run.part).glob("*/command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{run.folder}: {len(logs)} command logs of {run.part}, expected 1")
    return re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text())


def tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    if not head:
        return "a tree outside git"
    return f"commit {head}" + " with uncommitted changes" * bool(changed)


def cell(text):
    return str(text).replace("|", "\\|")


def each_part(runs, figures_of_rows):
    """(crossing, part, run, its (figure, value, verdict) list) in the document's order; run and list are None if not run."""
    for crossing in CROSSINGS:
        for part in PARTS:
            run = runs.get((crossing.name, part))
            yield crossing, part, run, None if run is None else figures_of(run, figures_of_rows)


def summary(runs, figures_of_rows):
    """Lines of a table: each crossing's missed rows, and its trim read's split and least window."""
    lines = ["| Crossing | Rows missed | Split of the trim read (mV) | Least window, WL to SAE (ps) |", "|---|---|---|---|"]
    missed = {crossing.name: [] for crossing in CROSSINGS}
    trims = {crossing.name: {} for crossing in CROSSINGS}
    for crossing, part, run, found in each_part(runs, figures_of_rows):
        if run is None:
            missed[crossing.name].append(f"{part} not run")
            continue
        for figure, value, verdict in found:
            if figure == "none":
                missed[crossing.name].append(f"{part}: {value}")
            missed[crossing.name] += [text.split(",")[0] for text in verdict.split("; ") if " missed" in text]
            if part == "trim":
                trims[crossing.name][figure] = value
    for crossing in CROSSINGS:
        trim = trims[crossing.name]
        rows = ", ".join(dict.fromkeys(missed[crossing.name])) or "none"
        lines.append(f"| {crossing.name} | {cell(rows)} | {trim.get('split_mv', 'not printed')} | "
                     f"{trim.get('least_window_ps', 'not printed')} |")
    return lines


def write_doc(path, runs, chosen):
    figures_of_rows = row_figures()
    lines = [
        "# Crossings",
        "",
        "sram16x8 is signed off at five corners, which pair each process with one end of the supply and temperature ranges. "
        "Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the crossings "
        "that the specification's ranges also allow. `make crossings` runs them with `benches/crossings.py` and writes this file.",
        "",
        "## What the crossings show",
        "",
        *summary(runs, figures_of_rows),
        "",
        MENDED,
        "",
        "## Conditions",
        "",
        "The supply and temperature crossings run the project's configuration at the corner whose process and passives they keep, "
        "with supply and temperature given by `--at`. The passives crossings need res and cap corners that no corner of the "
        "specification pairs with their process, so the script writes a configuration under build/ that includes "
        f"{CONFIG} and adds them as corners of their own, at the supply and temperature of the corner whose process they share.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Res and cap | Run at |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | {crossing.passives} | "
                     f"{crossing.base or 'own corner'} |")
    lines += [
        "",
        "## Figures",
        "",
        f"The runs were made on {tree()}. The offset bench runs {OFFSET_SAMPLES} mismatch samples, and the trim bench runs one die "
        "without mismatch, which searches its code at 1.8 V and 27 C and then reads at the crossing. A verdict is that of the "
        "specification's row for the figure, judged here at the crossing. The split row needs five dies, so on this one die "
        "split_mv is judged by the 150 mV stretch row and by the 120 mV row of the hot low-supply crossing's die without mismatch.",
        "",
        "| Run | Crossing | Bench | Figure | Value | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    for crossing, part, run, found in each_part(runs, figures_of_rows):
        if run is None:
            lines.append(f"| none | {crossing.name} | {part} | none | not run, since this part was not chosen | not measured |")
            continue
        for figure, value, verdict in found:
            lines.append(f"| {run.number} | {crossing.name} | {part} | {figure} | {cell(value)} | {cell(verdict)} |")
    lines += ["", "## Commands", "", "| Run | Command | Exit status | Log |", "|---|---|---|---|"]
    for run in sorted(runs.values(), key=lambda one: one.number):
        lines.append(f"| {run.number} | `{shlex.join(run.command)}` | {run.returncode} | {run.log} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help=f"signoff runs at once, at most {MOST_JOBS}")
    parser.add_argument("--parts", default=",".join(PARTS), help="benches to run, with commas between them")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs and the generated configuration")
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args()
    chosen = [part for part in args.parts.split(",") if part]
    if not 1 <= args.jobs <= MOST_JOBS or not chosen or set(chosen) - set(PARTS):
        parser.error(f"--jobs takes 1 to {MOST_JOBS}, and --parts some of {','.join(PARTS)}")

    out = pathlib.Path(args.out)
    config = out / "crossings.toml"
    own_corners(config)
    runs = {}
    # whole-macro benches first, the longest leading
    for part in (part for part in PARTS if part in chosen):
        for crossing in CROSSINGS:
            folder = out / crossing.name / part
            runs[(crossing.name, part)] = Run(len(runs) + 1, crossing, part, command(crossing, part, str(config), folder),
                                              out / crossing.name / f"{part}.log")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for run in pool.map(execute, runs.values()):
            print(f"run {run.number} {run.crossing.name} {run.part}: exit status {run.returncode}", flush=True)
    write_doc(pathlib.Path(args.doc), runs, chosen)
    print(f"wrote {args.doc}")
    return int(any(run.returncode != 0 for run in runs.values()) or len(chosen) < len(PARTS))


if __name__ == "__main__":
    sys.exit(main())
