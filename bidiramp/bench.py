"""Run a bench deck on the bidiramp macro, at the trimmed code where it asks."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from bidiramp import corners, hierarchy, ngspice, toggle, trim

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WINDOW_LINE = re.compile(r"^\*\s*window\s+(\S+)\s+(\S+)\s+(fwd|rev)\s+(driven|quiet)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BenchError(RuntimeError):
    pass


def deck_option(text, key):
    """Words after `* key:` in the deck's leading comments."""
    for line in text.splitlines():
        match = re.match(rf"^\*\s*{key}:\s*(.*)$", line)
        if match:
            return match.group(1).split()
    return []


def seconds(text):
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def windows(text):
    found = []
    for line in text.splitlines():
        match = WINDOW_LINE.match(line)
        if match:
            edge, end, direction, kind = match.groups()
            found.append((seconds(edge), seconds(end), direction, kind == "driven"))
    return found


def compose(deck_text, header, netlist, root, code, nodesets=(), flat_core=False):
    """The deck as ngspice runs it: header first, project paths resolved, code last.

    nodesets are added after the deck's own lines. With flat_core, probes of the core's
    inner nets take the names of an extracted core.
    """
    lines = deck_text.splitlines()
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]]
    if flat_core:
        body = [hierarchy.flatten_probes(line) for line in body]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    composed = [lines[0], f".include {header}", f".include {netlist}"] + body
    if nodesets:
        composed += ["* every npn13G2 unit starts cold"] + list(nodesets)
    if code is not None:
        composed += ["* trimmed code, after the deck's own", f".param code={code}"]
    composed += [".end", ""]
    return "\n".join(composed)


def read_figures(log, expected):
    """Every expected figure, printed once as `name = number` and finite."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{log}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{log}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{log}: no value printed for {', '.join(missing)}")
    return found


def run_bench(deck, run_dir, header, netlist, root, trimmed, code=None):
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"no deck at {deck}")
    text = deck.read_text()
    expected = deck_option(text, "figures")
    waveform = deck_option(text, "waveform")
    if not expected and not waveform:
        raise BenchError(f"{deck} names no figures and no waveform")

    lines = []
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if trimmed and code is None:
        result = trim.find_code(run_dir / "search", header, netlist, root=root)
        code = result.code
        lines += result.table_lines()
        lines.append(f"trimmed code {code}")

    # nested includes name the project as $ROOT, which ngspice reads from the environment
    os.environ["ROOT"] = str(root)
    cells = [netlist] + [Path(root) / path for path in trim.MACRO_FILES]
    composed = run_dir / deck.name
    # unit names are filled in after the inner nets were renamed, so they keep their dots
    composed.write_text(hierarchy.expand_stage_tokens(
        compose(text, header, netlist, root, code,
                hierarchy.thermal_nodesets(cells), hierarchy.core_is_flat(cells)), cells))
    if waveform:
        # a waveform left by an earlier run must not pass for this one's
        (run_dir / waveform[0]).unlink(missing_ok=True)
    log = ngspice.run(composed, run_dir)
    figures = read_figures(log, expected)

    # Figures that come from the waveforms rather than from ngspice itself
    if waveform:
        names = dict(pair.split("=", 1) for pair in deck_option(text, "columns"))
        waves = toggle.read_waveforms(run_dir / waveform[0], names.values())
        figures.update(toggle.analyse(waves, windows(text), names=names))

    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bidiramp.bench",
                                     description="Run a bidiramp bench deck.")
    parser.add_argument("deck", help="bench deck, for example benches/sparam.cir")
    parser.add_argument("--trimmed", action="store_true",
                        help="find the trimmed code first and set it")
    parser.add_argument("--code", type=int, help="fixed code instead of the search")
    parser.add_argument("--corner", choices=sorted(corners.ALL_CORNERS), default="tt",
                        help="corner when SIGNOFF_HEADER is unset")
    parser.add_argument("--seed", type=int, help="mismatch seed when SIGNOFF_HEADER is unset")
    parser.add_argument("--netlist", help="leaf cell netlist (default: SIGNOFF_NETLIST)")
    parser.add_argument("--run-dir", help="run folder (default: SIGNOFF_DIR or build/bench/...)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    root = Path.cwd().resolve()
    try:
        netlist, header, run_dir = corners.run_inputs(
            arguments.netlist, arguments.run_dir, arguments.corner, arguments.seed,
            root / "build" / "bench" / Path(arguments.deck).stem)
        lines = run_bench(arguments.deck, run_dir, header.resolve(), netlist.resolve(), root,
                          arguments.trimmed, arguments.code)
    except (BenchError, trim.TrimError, toggle.ToggleDataError, ngspice.SimulationError,
            OSError, RuntimeError, ValueError) as problem:
        print(f"bench: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
