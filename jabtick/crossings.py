"""Crossings table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CROSSINGS = ("slow_cold", "fast_hot")
OTHER_CROSSINGS = ("fast_hot_low", "slow_small_rc", "fast_large_rc")
NORMAL = ("tt", "ss", "ff")
TITLES = {"tt": "tt", "ss": "ss", "ff": "ff", "slow_cold": "slow-cold", "fast_hot": "fast-hot",
          "fast_hot_low": "fast-hot at 0.665 V", "slow_small_rc": "ss, RC 0.8", "fast_large_rc": "ff, RC 1.2"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# signoff sim prints a figure with several values as its least and greatest, joined by two dots
VALUE = rf"{NUMBER}(?:\.\.{NUMBER})?"
FIGURES = re.compile(rf"\w+={VALUE}(?:, \w+={VALUE})*")
FAILED = "the command of bench"


class CrossingsError(RuntimeError):
    """Input that the table cannot be made from."""


def read_rows(config, seen=None):
    """Specification rows of a signoff configuration and the files that it includes, in order."""
    config = Path(config)
    seen = set() if seen is None else seen
    if config.resolve() in seen:
        raise CrossingsError(f"{config} includes itself")
    seen.add(config.resolve())
    if not config.is_file():
        raise CrossingsError(f"{config} does not exist")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{config} is not valid TOML: {error}") from None
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        # Included paths are relative to the project root, which holds signoff/
        rows += read_rows(config.resolve().parent.parent / include, seen)
    for row in data.get("spec", []):
        if "name" not in row or "." not in row.get("figure", "") or not ("min" in row or "max" in row):
            raise CrossingsError(f"{config} has a row without a name, a BENCH.NAME figure or a limit: {row}")
        rows.append(row)
    return rows


def read_figures(log, bench):
    """The values that signoff sim printed under each figure name of bench in log, or None when the bench's
    command failed."""
    log = Path(log)
    if not log.is_file():
        raise CrossingsError(f"{log} does not exist")
    lines = [line for line in log.read_text().splitlines()
             if re.match(rf"{re.escape(bench)} \S+( \w+=\S+)*: ", line)]
    if len(lines) != 1:
        raise CrossingsError(f"{log} holds {len(lines)} lines of figures of {bench}, not one")
    text = lines[0].split(": ", 1)[1].strip()
    if text.startswith(FAILED):
        return None
    if not FIGURES.fullmatch(text):
        raise CrossingsError(f"{log} has a garbled line of figures: {lines[0]}")
    figures = {}
    for name, value in (item.split("=") for item in text.split(", ")):
        figures.setdefault(name, []).extend(float(part) for part in value.split(".."))
    return figures


def read_run(folder):
    """Commit, date and command forms of the run, from the run.txt that make crossings writes."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise CrossingsError(f"{path} does not exist")
    commit, date, commands = None, None, []
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "commit":
            # A run made in parts names each part's commit
            commit = value if commit in (None, value) else f"{commit} and {value}"
        elif key == "date":
            date = value
        elif key == "command":
            # Name the bench generically so that each form is listed once
            words = value.split()
            if len(words) < 4 or words[:2] != ["signoff", "sim"]:
                raise CrossingsError(f"{path} has a garbled command: {line}")
            form = " ".join(words[:3] + ["BENCH"] + words[4:])
            if form not in commands:
                commands.append(form)
        elif line.strip():
            raise CrossingsError(f"{path} has an unknown line: {line}")
    if not commit or not date or not commands:
        raise CrossingsError(f"{path} lacks its commit, date or commands")
    return commit, date, commands


def margin(row, value):
    """Distance of value inside the row's nearer limit, in the row's unit; negative outside."""
    sides = [value - row[key] if key == "min" else row[key] - value for key in ("min", "max") if key in row]
    if not sides:
        raise CrossingsError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, values):
    """The value of least margin."""
    if not values:
        raise CrossingsError(f"row {row['name']} has no value to judge")
    return min(values, key=lambda value: margin(row, value))


def verdict(row, value):
    """True when value lies inside the row's limits."""
    return margin(row, value) >= 0


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def collect(folder, rows):
    """Figures by bench and case from folder/BENCH.CASE.log. Every bench found must have both crossings."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingsError(f"{folder} does not exist")
    benches = sorted({path.name.split(".")[0] for path in folder.glob("*.*.log")})
    if not benches:
        raise CrossingsError(f"{folder} holds no BENCH.CASE.log of signoff sim")
    figures = {}
    for bench in benches:
        for case in CROSSINGS + OTHER_CROSSINGS + NORMAL:
            log = folder / f"{bench}.{case}.log"
            if log.is_file() or case in CROSSINGS:
                figures[bench, case] = read_figures(log, bench)
    judged = [row for row in rows if row["figure"].split(".")[0] in benches]
    if not judged:
        raise CrossingsError(f"no row of the configuration reads the benches in {folder}")
    return figures, judged


def cell(row, figures, case):
    """Text of one cell and whether it counts against the row (a miss or a missing figure)."""
    bench, name = row["figure"].split(".", 1)
    if (bench, case) not in figures:
        return "not run", case in CROSSINGS
    found = figures[bench, case]
    if found is None:
        return "bench failed", not row.get("stretch")
    if name not in found:
        return "no figure", not row.get("stretch")
    value = worst(row, found[name])
    if verdict(row, value):
        return f"{value:.4g}", False
    return f"{value:.4g} (miss)", not row.get("stretch")


def table(folder, config):
    """The reST text of the table, and the number of rows missed or not measured."""
    rows = read_rows(config)
    figures, judged = collect(folder, rows)
    commit, date, commands = read_run(folder)

    # Show the normal corners that were run, both crossings, and the other crossings that were run
    run = {case for _, case in figures}
    cases = [case for case in NORMAL if case in run] + list(CROSSINGS) + [case for case in OTHER_CROSSINGS if case in run]

    # Name the run
    lines = [
        ".. Generated by python -m jabtick.crossings from the logs of make crossings. Do not edit by hand.",
        "",
        f"Figures of make crossings at commit {commit} on {date}, which ran every block bench as follows.",
        "",
    ]
    lines += [f"- ``{command}``" for command in commands]

    # Write one row of the table for each specification row
    lines += [
        "",
        ".. list-table:: Block rows at the normal corners and at the crossings",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
    ]
    lines += [f"     - {TITLES[case]}" for case in cases]
    lines.append("     - At the crossings")
    failing = 0
    for row in judged:
        cells = [cell(row, figures, case) for case in cases]
        missed = [TITLES[case] for case, (_, bad) in zip(cases, cells) if bad and case not in NORMAL]
        failing += any(bad for _, bad in cells)
        status = "stretch" if row.get("stretch") else ("missed at " + " and ".join(missed) if missed else "met")
        lines += [f"   * - {row['name']}", f"     - ``{row['figure']}``", f"     - {limit_text(row)}"]
        lines += [f"     - {text}" for text, _ in cells]
        lines.append(f"     - {status}")
    return "\n".join(lines) + "\n", failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the table of the block benches at the crossings.")
    parser.add_argument("folder", help="folder of BENCH.CASE.log files and run.txt from make crossings")
    parser.add_argument("--config", default="signoff/jabtick.toml")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text, failing = table(arguments.folder, arguments.config)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"crossings: wrote {arguments.output}, {failing} rows missed or not measured", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    raise SystemExit(main())
