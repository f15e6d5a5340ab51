"""Results and trim tables of the datasheet, from the figures of one sign-off run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from bidiramp import bench, trim
from bidiramp.sweeps import rst_table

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


def core_source(run):
    """What the run simulated for the core: its extraction where the run holds one."""
    netlists = Path(run) / "netlists"
    if (netlists / "bda_core.spice").is_file() and not (netlists / "bda_core.schematic.spice").is_file():
        return "extracted"
    return None


def source_text(row, figures, core=None):
    about = row.get("about", "")
    if "(model)" in about:
        return "model"
    if row.get("figure", "").startswith("model."):
        return f"model, {core}" if core else "model"
    return core or ", ".join(sorted({netlist for _, _, _, netlist in figures}))


def summary(figures):
    """Least and greatest figure with where each was found."""
    least = min(figures, key=lambda figure: figure[1])
    greatest = max(figures, key=lambda figure: figure[1])
    return least, greatest


def number(value):
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def results_table(rows, values, core=None):
    header = ("figure", "limit", "least (where)", "greatest (where)", "source")
    body = []
    missing = []
    for row in rows:
        figures = values.get(row["name"])
        if not figures:
            missing.append(row["name"])
            continue
        least, greatest = summary(figures)
        # a bare |S11| would be read as an RST substitution
        about = row.get("about", row["name"]).replace("|", "\\|")
        if row.get("stretch"):
            about += " (stretch)"
        body.append((about, limit_text(row), f"{number(least[1])} ({least[0]})",
                     f"{number(greatest[1])} ({greatest[0]})", source_text(row, figures, core)))
    return rst_table(header, body)[:-1], missing


def trim_runs(run, corner):
    """The nominal trim run folder of a corner and its mismatch sample folders."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise DatasheetError(f"no trim runs in {folder}")
    own = [path for path in folder.iterdir() if path.name == corner or path.name.startswith(corner + "_")]
    nominal = [path for path in own if "sample" not in path.name]
    if len(nominal) != 1:
        raise DatasheetError(f"expected one nominal trim run for {corner} in {folder}, found {len(nominal)}")
    return nominal[0], sorted(path for path in own if "sample" in path.name)


def trim_tables(run):
    """Gain of every code at each corner from the trim bench of the run, with the direction
    balance at the trimmed code of each mismatch sample."""
    tables, balances = {}, {}
    for corner in CORNERS:
        nominal, samples = trim_runs(run, corner)
        table, _ = trim.read_table(nominal / trim.TRIM_TABLE)
        tables[corner] = trim.summarize(table)
        balances[corner] = [trim.summarize(trim.read_table(path / trim.TRIM_TABLE)[0]).balance_db
                            for path in samples]
    return tables, balances


def trim_lines(tables, balances):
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
    lines = rst_table(header, body)
    lines.append("The trimmed code of each corner is marked *. Step, span and direction balance (forward")
    lines.append("less reverse gain at the trimmed code) at each corner:")
    lines.append("")
    for corner in CORNERS:
        result = tables[corner]
        line = (f"- {corner}: code {result.code}, largest step {result.step_max_db:.2f} dB, "
                f"span {result.span_min_db:.2f} dB")
        if balances[corner]:
            line += (f", balance {min(balances[corner]):+.2f} to {max(balances[corner]):+.2f} dB over "
                     f"{len(balances[corner])} samples")
        lines.append(line)
    return lines


BEGIN = ".. begin generated results"
END = ".. end generated results"


MODEL_FIGURES = ("code", "gain_fwd_db", "gain_rev_db", "error_db", "error_codes_db",
                 "codes_s21_error_db", "codes_s11_error_db", "codes_s22_error_db", "op1db_dbm", "iptat_v")


def model_lines(run, label):
    """The model against the transistors at each corner, from the model bench's own printout."""
    header = ("corner", "code", "gain (dB)", "error at 16 GHz", "error over codes",
              "S21, S11, S22 error at unfitted codes", "output P1dB model", "IPTAT pin")
    body = []
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"no model bench printout at {log}")
        try:
            figures = bench.read_figures(log, MODEL_FIGURES)
        except (bench.BenchError, OSError) as problem:
            raise DatasheetError(str(problem)) from None
        body.append((corner, f"{figures['code']:.0f}",
                     f"{figures['gain_fwd_db']:.2f}, {figures['gain_rev_db']:.2f}",
                     f"{figures['error_db']:.3f} dB", f"{figures['error_codes_db']:.3f} dB",
                     ", ".join(f"{figures[f'codes_{name}_error_db']:.2f}" for name in ("s21", "s11", "s22"))
                     + " dB", f"{figures['op1db_dbm']:.2f} dBm", f"{figures['iptat_v']:.3f} V"))
    lines = rst_table(header, body)[:-1]
    return ["Model against transistors",
            "-------------------------",
            "",
            f"From the model bench of the same run ({label}), at each corner's own supply and",
            "temperature. The gain is the model's, forward then reverse, at the trimmed code. The",
            "errors are the larger direction's, those at unfitted codes the largest from 8 to 24 GHz",
            "at codes 3 and 12 in dB, and the P1dB the lower direction's. The IPTAT pin voltage is the",
            "transistors' with the bench's reference sink.",
            "",
            *lines,
            ""]


def generated_lines(run, limit_files, label):
    rows = read_rows(limit_files)
    values = read_values(Path(run) / "spec" / "values.csv")
    core = core_source(run)
    table, missing = results_table(rows, values, core)
    tables, balances = trim_tables(run)
    lines = [f".. Written by python3 -m bidiramp.datasheet (make datasheet) from {label}.",
             "",
             "Results",
             "-------",
             "",
             f"Every figure of the sign-off run ({label}), each over the corners and, where the row",
             "asks for it, the 8 mismatch samples of each corner. The sign-off report of that run",
             "judges each row against its limit, and this table gives the spread. Where the source",
             "reads extracted, the run simulated the extracted core with the control block as a",
             "schematic leaf, which is why the report itself labels those rows as schematic.",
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
              *trim_lines(tables, balances),
              ""]
    lines += model_lines(run, label)
    return lines


def write(run, limit_files, out, label):
    """Replace the generated part of the datasheet, between its two marker comments."""
    text = Path(out).read_text()
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise DatasheetError(f"{out} needs one '{BEGIN}' line and one '{END}' line after it")
    start, end = lines.index(BEGIN), lines.index(END)
    lines[start + 1:end] = [""] + generated_lines(run, limit_files, label)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidiramp.datasheet",
                                     description="Write the datasheet's results from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/bidiramp", help="sign-off run folder")
    parser.add_argument("--label", required=True, help="the run, for example 'commit abc1234, 2026-12-20'")
    parser.add_argument("--out", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.run, LIMITS, arguments.out, arguments.label)
    except (DatasheetError, trim.TrimError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
