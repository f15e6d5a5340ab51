"""Every block's shortest bench at the crossed corners, outside sign-off."""

import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bidiramp import bench, corners, ngspice, trim

CONFIGURATION = "signoff/bidiramp.toml"
CTRL_DECK = "benches/ctrl.cir"
SPARAM_DECK = "benches/sparam.cir"
POWER_DECK = "benches/power.cir"
SWING_DECK = "benches/swing.cir"
STAB_DECK = "benches/stab.cir"
ECHOED_FIGURE = re.compile(r'^\s*echo\s+"(\w+) = \$&')
TABLE_NAME = "crossed_corners.md"
CSV_NAME = "crossed_corners.csv"

# The monotonic row holds at slow, 85 C and 1.425 V only, while each crossing sweeps at its own
# supply and temperature, so the figure is printed without its row.
UNJUDGED = ("dac.step_min_db",)


@dataclass
class Run:
    corner: str
    bench: str
    command: str
    expected: list
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def failed(self):
        return bool(self.error) or any(name not in self.figures for name in self.expected)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    corners: tuple
    samples: int

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"

    def margin(self, value):
        """Distance inside the nearer bound, negative outside it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0


# rows

def load_rows(configuration, root):
    """[[spec]] rows of the configuration and of every file that it includes."""
    path = Path(root) / configuration
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    rows = []
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        rows += load_rows(child, root)
    for spec in data.get("spec", []):
        rows.append(Row(
            name=spec["name"],
            figure=spec["figure"],
            minimum=spec.get("min"),
            maximum=spec.get("max"),
            unit=spec.get("unit", ""),
            stretch=bool(spec.get("stretch", False)),
            corners=tuple(spec.get("corners", ())),
            samples=int(spec.get("samples", 0)),
        ))
    return rows


def spice_options(configuration, root):
    with open(Path(root) / configuration, "rb") as stream:
        return tomllib.load(stream).get("spice", {}).get("options", "")


# runs

def deck_figures(deck):
    names = bench.deck_option(Path(deck).read_text(), "figures")
    if not names:
        raise bench.BenchError(f"{deck} names no figures")
    return names


def echoed_figures(deck):
    names = []
    for line in Path(deck).read_text().splitlines():
        match = ECHOED_FIGURE.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    if not names:
        raise bench.BenchError(f"{deck} echoes no figures")
    return names


def printed_figures(text, expected):
    """Figures printed as `name = number`. A name printed twice or not as a number is left out."""
    found, repeated = {}, set()
    for line in text.splitlines():
        match = bench.FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value_text = match.groups()
        if name in found or name in repeated:
            repeated.add(name)
            found.pop(name, None)
            continue
        try:
            value = float(value_text)
        except ValueError:
            continue
        if math.isfinite(value):
            found[name] = value
    return found


def missing_text(run):
    missing = [name for name in run.expected if name not in run.figures]
    return f"no number printed for {', '.join(missing)}" if missing else ""


def command_text(arguments, root):
    """The command line as typed in the project's root."""
    words = ["python3" if word == sys.executable else word for word in arguments]
    words = [word.removeprefix(f"{root}/") for word in words]
    return " ".join(words)


def run_command(run, arguments, run_dir, root):
    """One project command. Its command line and output go to command.log in its folder."""
    run_dir.mkdir(parents=True, exist_ok=True)
    run.command = command_text(arguments, root)
    start = time.monotonic()
    completed = subprocess.run(arguments, cwd=root, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True)
    run.seconds += time.monotonic() - start
    (run_dir / "command.log").write_text(
        f"$ {run.command}\n{completed.stdout}\n--- stderr\n{completed.stderr}")
    if completed.returncode != 0:
        last = completed.stderr.strip().splitlines()
        run.error = f"exit status {completed.returncode}: {last[0] if last else 'no message'}"
    return completed.stdout


def run_ctrl(name, netlist, folder, root, options):
    """benches/ctrl.cir composed as the bench runner composes a deck, with the sign-off options."""
    deck = Path(root) / CTRL_DECK
    run_dir = folder / "ctrl"
    run = Run(name, "ctrl", command_text(["ngspice", "-b", str(run_dir / deck.name)], root),
              echoed_figures(deck))
    run_dir.mkdir(parents=True, exist_ok=True)

    header = run_dir / "header.spice"
    header_lines = corners.header_text(name)
    if options:
        header_lines += f".option {options}\n"
    header.write_text(header_lines)
    composed = run_dir / deck.name
    composed.write_text(bench.compose(deck.read_text(), header.resolve(), netlist, root, None))

    start = time.monotonic()
    try:
        log = ngspice.run(composed, run_dir)
        run.figures = printed_figures(Path(log).read_text(errors="replace"), run.expected)
        run.error = missing_text(run)
    except ngspice.SimulationError as problem:
        run.error = str(problem).splitlines()[0]
    run.seconds = time.monotonic() - start
    return [run]


def run_trim_and_sparam(name, netlist, folder, root, python):
    """Full trim search, the code held at the corner's own supply and temperature, then
    the S-parameters at that code."""
    trim_run = Run(name, "trim", "", ["code", "gain_fwd_db", "gain_rev_db", "step_max_db",
                                      "step_min_db", "span_min_db", "balance_db"])
    hold_run = Run(name, "hold", "", ["code", "gain_fwd_db", "gain_rev_db"])
    for run in (trim_run, hold_run):
        run_dir = folder / run.bench
        output = run_command(run, [python, "-m", "bidiramp.trim", run.bench, "--corner", name,
                                   "--netlist", str(netlist), "--run-dir", str(run_dir)],
                             run_dir, root)
        if not run.error:
            run.figures = printed_figures(output, run.expected)
            run.error = missing_text(run)

    # a failed search leaves the S-parameter bench to search again on its own
    sparam_run = Run(name, "sparam", "", deck_figures(Path(root) / SPARAM_DECK))
    code = trim_run.figures.get("code")
    code_arguments = ["--trimmed"] if code is None else ["--code", str(int(code))]
    sparam_dir = folder / "sparam"
    output = run_command(sparam_run, [python, "-m", "bidiramp.bench", SPARAM_DECK, *code_arguments,
                                      "--corner", name, "--netlist", str(netlist),
                                      "--run-dir", str(sparam_dir)], sparam_dir, root)
    if not sparam_run.error:
        sparam_run.figures = printed_figures(output, sparam_run.expected)
        sparam_run.error = missing_text(sparam_run)
    return [trim_run, hold_run, sparam_run]


def run_dac(name, netlist, folder, root, python):
    """Gain of every code at the corner's own supply and temperature, no search."""
    run_dir = folder / "dac"
    run = Run(name, "dac", "", ["step_min_db"])
    output = run_command(run, [python, "-m", "bidiramp.trim", "sweep", "--corner", name,
                               "--netlist", str(netlist), "--run-dir", str(run_dir)], run_dir, root)
    if not run.error:
        run.figures = printed_figures(output, run.expected)
        run.error = missing_text(run)
    return [run]


def run_deck(name, netlist, folder, root, python, deck):
    stem = Path(deck).stem
    run_dir = folder / stem
    run = Run(name, stem, "", deck_figures(Path(root) / deck))
    output = run_command(run, [python, "-m", "bidiramp.bench", deck, "--corner", name,
                               "--netlist", str(netlist), "--run-dir", str(run_dir)], run_dir, root)
    if not run.error:
        run.figures = printed_figures(output, run.expected)
        run.error = missing_text(run)
    return [run]


def run_all(names, netlist, out, root, jobs, python):
    options = spice_options(CONFIGURATION, root)

    # longest first, so that three workers finish together
    tasks = []
    for name in names:
        folder = out / name
        tasks.append((run_trim_and_sparam, (name, netlist, folder, root, python)))
    for name in names:
        tasks.append((run_dac, (name, netlist, out / name, root, python)))
    for deck in (SWING_DECK, POWER_DECK, STAB_DECK):
        for name in names:
            tasks.append((run_deck, (name, netlist, out / name, root, python, deck)))
    for name in names:
        tasks.append((run_ctrl, (name, netlist, out / name, root, options)))

    runs = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        for future in futures:
            runs += future.result()
    return runs


# results

def figure_order(runs):
    order = []
    for bench_name in ("ctrl", "trim", "dac", "hold", "sparam", "stab", "power", "swing"):
        for run in runs:
            if run.bench != bench_name:
                continue
            for name in run.expected:
                key = f"{bench_name}.{name}"
                if key not in order:
                    order.append(key)
    return order


def result_lines(runs, rows, names):
    """One line a figure and row, with each corner's value and status."""
    by_key = {(run.corner, run.bench): run for run in runs}
    lines = []
    for figure in figure_order(runs):
        bench_name, name = figure.split(".", 1)
        figure_rows = [row for row in rows if row.figure == figure and not row.samples
                       and figure not in UNJUDGED]
        for row in figure_rows or [None]:
            cells = {}
            for corner in names:
                run = by_key.get((corner, bench_name))
                if run is None or name not in run.figures:
                    cells[corner] = (None, "failed")
                    continue
                value = run.figures[name]
                if row is None:
                    status = "no row"
                elif row.met(value):
                    status = "met"
                else:
                    status = "missed, stretch" if row.stretch else "missed"
                cells[corner] = (value, status)
            lines.append((figure, row, cells))
    return lines


def worst(row, cells):
    judged = [(row.margin(value), corner, value) for corner, (value, _) in cells.items()
              if value is not None]
    if not judged:
        return None
    margin, corner, value = min(judged)
    return corner, value


def format_value(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def corner_table(names):
    lines = ["| corner | MOS | HBT | resistors | capacitors | temperature | supply |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        corner = corners.ALL_CORNERS[name]
        lines.append(f"| {name} | {corner.mos} | {corner.hbt} | {corner.res} | {corner.cap} "
                     f"| {corner.temp:g} C | {corner.vdd:g} V |")
    return lines


def markdown(runs, rows, names, command, netlist_text):
    lines = ["# Crossed corners", "",
             f"Made by `{command}` on the {netlist_text}.", ""]
    lines += corner_table(names) + [""]

    header = "| figure | row | limit | " + " | ".join(names) + " | worst |"
    lines += [header, "|" + "---|" * (len(names) + 4)]
    for figure, row, cells in result_lines(runs, rows, names):
        entries = []
        for corner in names:
            value, status = cells[corner]
            if value is None:
                entries.append("**failed**")
            elif status.startswith("missed"):
                entries.append(f"**{format_value(value)} {status}**")
            elif status == "met":
                entries.append(f"{format_value(value)} met")
            else:
                entries.append(format_value(value))
        if row is None:
            lines.append(f"| {figure} | no row | | " + " | ".join(entries) + " | |")
            continue
        found = worst(row, cells)
        worst_text = f"{format_value(found[1])}, {found[0]}" if found else ""
        name = row.name + (" (stretch)" if row.stretch else "")
        if row.corners:
            name += f" (row holds at {', '.join(row.corners)})"
        lines.append(f"| {figure} | {name} | {row.limit_text()} | " + " | ".join(entries)
                     + f" | {worst_text} |")

    lines += ["", "## Missed rows", ""]
    missed = [(corner, row, cells[corner][0]) for _, row, cells in result_lines(runs, rows, names)
              if row is not None for corner in names
              if cells[corner][1].startswith("missed")]
    if missed:
        lines += ["| corner | row | figure | value | limit |", "|---|---|---|---|---|"]
        lines += [f"| {corner} | {row.name}{' (stretch)' if row.stretch else ''} | {row.figure} "
                  f"| {format_value(value)} | {row.limit_text()} |" for corner, row, value in missed]
    else:
        lines.append("No row was missed.")

    lines += ["", "## Failed runs", ""]
    failed = [run for run in runs if run.failed]
    if failed:
        lines += ["| corner | bench | problem |", "|---|---|---|"]
        lines += [f"| {run.corner} | {run.bench} | {run.error or missing_text(run)} |" for run in failed]
    else:
        lines.append("Every run simulated and printed every figure.")

    lines += ["", "## Run times", "",
              "| corner | bench | seconds | command |", "|---|---|---|---|"]
    # the trim figures come from the hold run, which holds its time
    lines += [f"| {run.corner} | {'trim and hold' if run.bench == 'hold' else run.bench} "
              f"| {run.seconds:.0f} | `{run.command}` |" for run in runs if run.bench != "trim"]
    return "\n".join(lines) + "\n"


def write_csv(path, runs, rows, names):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "figure", "value", "row", "min", "max", "unit", "status"])
        for figure, row, cells in result_lines(runs, rows, names):
            for corner in names:
                value, status = cells[corner]
                writer.writerow([
                    corner, figure, "" if value is None else repr(value),
                    row.name if row else "", "" if row is None or row.minimum is None else row.minimum,
                    "" if row is None or row.maximum is None else row.maximum,
                    row.unit if row else "", status])


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bidiramp.crossed",
                                     description="Run the block benches at the crossed corners.")
    parser.add_argument("--netlist", required=True, help="cells of the run, bda_ctrl and bda_core")
    parser.add_argument("--netlist-kind", default="extracted core",
                        help="words for the table, for example 'schematic core'")
    parser.add_argument("--corner", action="append", choices=sorted(corners.ALL_CORNERS),
                        help="corner to run, repeated (default: every crossed corner)")
    parser.add_argument("--out", default="build/crossed", help="folder of the runs and the table")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, at most 3")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    root = Path.cwd().resolve()
    names = arguments.corner or list(corners.CROSSED_CORNERS)
    if not 1 <= arguments.jobs <= 3:
        print("crossed: --jobs must be 1 to 3, because the machine is shared", file=sys.stderr)
        return 2
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        print(f"crossed: no netlist at {netlist}", file=sys.stderr)
        return 1
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        rows = load_rows(CONFIGURATION, root)
        corners.models_folder()
        start = time.monotonic()
        runs = run_all(names, netlist, out, root, arguments.jobs, sys.executable)
    except (OSError, RuntimeError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"crossed: {problem}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    command = shlex.join(["python3", "-m", "bidiramp.crossed", *(argv if argv is not None else sys.argv[1:])])
    text = markdown(runs, rows, names, command, f"{arguments.netlist_kind} ({arguments.netlist})")
    text += f"\nWall time {wall:.0f} s with {arguments.jobs} runs at once.\n"
    (out / TABLE_NAME).write_text(text)
    write_csv(out / CSV_NAME, runs, rows, names)

    # every miss and failure on the console as well
    for _, row, cells in result_lines(runs, rows, names):
        for corner in names:
            value, status = cells[corner]
            if row is not None and status.startswith("missed"):
                print(f"MISSED {corner} {row.name}: {format_value(value)} against {row.limit_text()}"
                      + (" (stretch)" if row.stretch else ""))
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"FAILED {run.corner} {run.bench}: {run.error or missing_text(run)}")
    print(f"table in {out / TABLE_NAME}, {len(runs)} runs, {len(failed)} failed, {wall:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
