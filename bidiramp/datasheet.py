"""Results and trim tables of the datasheet, from the figures of one sign-off run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from bidiramp import trim

CORNERS = ("tt", "slow", "fast")
LIMITS = ("signoff/bidiramp.limits.toml", "signoff/bidiramp.toml")


class DatasheetError(RuntimeError):
    pass


def read_rows(paths):
    """Every [[spec]] row of the limit files, in file order."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise DatasheetError(f"{path}: {problem}") from None
        rows += data.get("spec", [])
    if not rows:
        raise DatasheetError("no [[spec]] rows in " + ", ".join(str(path) for path in paths))
    return rows


def read_values(path):
    """Figures of the run as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no figures at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not expected <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {sorted(expected)}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
            values.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def source_text(row, figures):
    if "(model)" in row.get("about", ""):
        return "model"
    netlists = sorted({netlist for _, _, _, netlist in figures})
    return ", ".join(netlists)


def summary(figures):
    """Least and greatest figure with where each was found."""
    least = min(figures, key=lambda figure: figure[1])
    greatest = max(figures, key=lambda figure: figure[1])
    return least, greatest


def number(value):
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def results_table(rows, values):
    lines = []
    header = ("figure", "limit", "least (where)", "greatest (where)", "source")
    body = []
    missing = []
    for row in rows:
        figures = values.get(row["name"])
        if not figures:
            missing.append(row["name"])
            continue
        least, greatest = summary(figures)
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        body.append((about, limit_text(row), f"{number(least[1])} ({least[0]})",
                     f"{number(greatest[1])} ({greatest[0]})", source_text(row, figures)))
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return lines, missing


def trim_tables(run):
    """Gain of every code at each corner from the trim bench of the run."""
    tables = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "trim" / corner / trim.TRIM_TABLE
        table, _ = trim.read_table(path)
        tables[corner] = trim.summarize(table)
    return tables


def trim_lines(tables):
    header = ["code"] + [f"{corner} {direction}" for corner in CORNERS for direction in trim.DIRECTIONS]
    body = []
    for code in trim.CODES:
        cells = [str(code)]
        for corner in CORNERS:
            for direction in trim.DIRECTIONS:
                text = f"{tables[corner].table[(direction, code)]:.2f}"
                if code == tables[corner].code:
                    text += " *"
                cells.append(text)
        body.append(cells)
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip() for cells in body]
    lines.append(rule)
    lines.append("")
    lines.append("The trimmed code of each corner is marked *. Step and span at each corner:")
    lines.append("")
    for corner in CORNERS:
        result = tables[corner]
        lines.append(f"- {corner}: code {result.code}, largest step {result.step_max_db:.2f} dB, "
                     f"span {result.span_min_db:.2f} dB")
    return lines


def write(run, limit_files, out, label):
    rows = read_rows(limit_files)
    values = read_values(Path(run) / "spec" / "values.csv")
    table, missing = results_table(rows, values)
    tables = trim_tables(run)
    lines = [f".. Generated by python3 -m bidiramp.datasheet (make datasheet) from {label}.",
             "",
             "Results",
             "-------",
             "",
             f"Every figure of the sign-off run ({label}), each over the corners and, where the row",
             "asks for it, the 8 mismatch samples of each corner. The sign-off report of that run",
             "judges each row against its limit; this table gives the spread.",
             "",
             *table,
             ""]
    if missing:
        lines += ["The run printed no figure for: " + ", ".join(missing) + ".", ""]
    lines += ["Trim steps",
              "----------",
              "",
              "Gain at 16 GHz in dB for every code at each corner, 27 C and 1.5 V, from the trim bench",
              f"of the same run ({label}).",
              "",
              *trim_lines(tables),
              ""]
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidiramp.datasheet",
                                     description="Write the datasheet's results from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/bidiramp", help="sign-off run folder")
    parser.add_argument("--label", required=True, help="the run, for example 'commit abc1234, 2026-12-20'")
    parser.add_argument("--out", default="doc/results.rst")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.run, LIMITS, arguments.out, arguments.label)
    except (DatasheetError, trim.TrimError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
