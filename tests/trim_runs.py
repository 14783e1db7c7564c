"""Synthetic trim runs laid out as signoff sim leaves them, for the tests of the scripts that read them."""

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.62
temp = -40
"""


def config(folder):
    path = folder / "config.toml"
    path.write_text(CONFIG)
    return path


def search_lines(code, columns, test, reference, trim_ok):
    lines = [f"search_split_code{code}_column{c}_mv = {split:.2f}" for c, split in enumerate(columns)]
    return lines + [f"search_split_code{code}_mv = {min(columns):.2f}", f"search_test_split_code{code}_mv = {test:.2f}",
                    f"search_reference_code{code}_mv = {reference:.2f}", f"search_trim_ok_code{code} = {trim_ok}"]


def trim_log(columns, tests, references, passes, code, split_code=None, rows=2, corner_read=True, failed_codes=(),
             split_mv=180.25):
    """A trim bench's printout. columns[k] are the eight splits at code k. A code in failed_codes
    prints the failed read in place of its figures, and the die is flagged as the bench flags it."""
    lines = []
    for k in range(8):
        if k in failed_codes:
            lines.append(f"search read failed at code {k}: cycle {k + 2}: sense enable did not rise before 1e-07 s")
        else:
            lines += search_lines(k, columns[k], tests[k], references[k], passes[k])
    lines.append("target_mv = 194.15")
    if failed_codes:
        lines.append("search_read_failed = 1")
        code, trim_failed = 7, 1
    else:
        lines += [f"split_code = {split_code if split_code is not None else code}", "split_trim_failed = 0"]
        trim_failed = int(not any(passes))
    lines += [f"code = {code}", f"trim_failed = {trim_failed}"]
    if corner_read:
        lines += ["read_failed = 0", f"rows_read = {rows}", f"split_mv = {split_mv:.2f}", "access_ns = 0.8123", "lead_ps = 120.0",
                  "replica_ps = 70.0", "fixed_ps = 80.0", "window_ps = 40.0", "least_window_ps = 35.0"]
    else:
        lines += ["corner read failed: cycle 3: DOUT3 never settled", "read_failed = 1"]
    return "\n".join(lines) + "\n"


def write_run(runs, name, text, seed=None):
    folder = runs / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    switch = 0 if seed is None else 1
    (folder / "header.spice").write_text(f"* {name}\n.param MC_MM_SWITCH={switch}\n.option seed={seed or 1} reltol=1e-3\n")
    return folder


def curve(mean, pattern, slope=40.0):
    """Eight columns at each code: a mean rising by slope a code, times one plus the pattern."""
    return [[(mean + slope * k) * (1 + d) for d in pattern] for k in range(8)]
