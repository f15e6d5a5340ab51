"""Gain trim picker for bidiramp at 16 GHz, and the gain of every code at one condition."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from bidiramp import corners, hierarchy, ngspice

TARGET_DB = 9.0
FREQUENCY = 16e9
CODES = tuple(range(16))
TRIM_VDD = 1.5
TRIM_TEMP = 27

# direction name, DIR level, transmission of the active direction
FORWARD = "fwd"
REVERSE = "rev"
DIRECTIONS = {FORWARD: (1, "S_2_1"), REVERSE: (0, "S_1_2")}

MACRO_FILES = (
    "spice/inductor.spice",
    "spice/bidiramp.spice",
)
FIXTURE = "benches/fixture.spice"

TRIM_DECK = "trim.cir"
TRIM_TABLE = "trim_table.txt"
FIND_DECK = "find.cir"
FIND_TABLE = "find_table.txt"
HOLD_DECK = "hold.cir"
HOLD_TABLE = "hold_table.txt"
SWEEP_DECK = "sweep.cir"
SWEEP_TABLE = "sweep_table.txt"

# every deck's solver set-up, as sign-off runs it
SETUP_LINES = ("set num_threads=1", "option method=gear reltol=1e-4")

# ngspice may settle a near-tie differently in the last bit, so a held code
# this close to our own choice is accepted
TIE_TOLERANCE_DB = 1e-9


class TrimError(RuntimeError):
    pass


def gain_lines(table, chosen):
    """One line for each code in the table, both directions, the chosen code marked."""
    lines = []
    for code in sorted({code for _, code in table}):
        line = f"code {code:2d}  fwd {table[(FORWARD, code)]:8.3f} dB  rev {table[(REVERSE, code)]:8.3f} dB"
        lines.append(line + ("  chosen" if code == chosen else ""))
    return lines


@dataclass(frozen=True)
class SearchResult:
    code: int
    table: dict
    gain_fwd_db: float
    gain_rev_db: float
    step_max_db: float
    step_min_db: float
    span_min_db: float
    balance_db: float

    def figures(self):
        return {
            "code": self.code,
            "gain_fwd_db": self.gain_fwd_db,
            "gain_rev_db": self.gain_rev_db,
            "step_max_db": self.step_max_db,
            "step_min_db": self.step_min_db,
            "span_min_db": self.span_min_db,
            "balance_db": self.balance_db,
        }

    def table_lines(self):
        return gain_lines(self.table, self.code)


@dataclass(frozen=True)
class HoldResult:
    code: int
    gain_fwd_db: float
    gain_rev_db: float
    vdd: float
    temp: float
    search: SearchResult

    def figures(self):
        return {
            "code": self.code,
            "gain_fwd_db": self.gain_fwd_db,
            "gain_rev_db": self.gain_rev_db,
        }


@dataclass(frozen=True)
class ShortResult:
    """The code of a short search, with the points it ran."""
    code: int
    table: dict

    @property
    def gain_fwd_db(self):
        return self.table[(FORWARD, self.code)]

    @property
    def gain_rev_db(self):
        return self.table[(REVERSE, self.code)]

    def figures(self):
        return {
            "code": self.code,
            "gain_fwd_db": self.gain_fwd_db,
            "gain_rev_db": self.gain_rev_db,
            "balance_db": self.gain_fwd_db - self.gain_rev_db,
        }

    def table_lines(self):
        return gain_lines(self.table, self.code)


@dataclass(frozen=True)
class SweepResult:
    table: dict
    vdd: float
    temp: float
    step_min_db: float
    step_min_fwd_db: float
    step_min_rev_db: float
    step_max_db: float
    lowest: tuple

    def figures(self):
        return {
            "step_min_db": self.step_min_db,
            "step_min_fwd_db": self.step_min_fwd_db,
            "step_min_rev_db": self.step_min_rev_db,
            "step_max_db": self.step_max_db,
        }

    def table_lines(self):
        steps = signed_steps(self.table)
        lines = []
        for code in CODES:
            line = f"code {code:2d}"
            for direction in DIRECTIONS:
                line += f"  {direction} {self.table[(direction, code)]:8.3f} dB"
                line += f" {steps[direction][code - 1]:+7.3f}" if code else " " * 8
            lines.append(line.rstrip())
        direction, code = self.lowest
        lines.append(f"swept at {self.vdd:g} V and {self.temp:g} C, "
                     f"smallest step {direction} code {code} to {code + 1}")
        return lines


# choice rule

def check_complete(table):
    missing = [
        f"{direction} code {code}"
        for code in CODES
        for direction in DIRECTIONS
        if (direction, code) not in table
    ]
    if missing:
        raise TrimError(
            f"gain table lacks {len(missing)} of {2 * len(CODES)} points, first {missing[0]}"
        )


def worst_error(table, code):
    return max(abs(table[(direction, code)] - TARGET_DB) for direction in DIRECTIONS)


def choose_code(table):
    """Return the code whose worse direction lies nearest 9 dB, the lower code on a tie."""
    check_complete(table)
    best_code = CODES[0]
    best_error = worst_error(table, best_code)
    for code in CODES[1:]:
        error = worst_error(table, code)
        if error < best_error:
            best_code, best_error = code, error
    return best_code


def short_search(gain_of, target=TARGET_DB):
    """The code that choose_code would pick from the full table, found from few codes.

    gain_of(code) gives (forward, reverse) in dB. The mean of the two directions must rise
    with the code, so a bisection finds where it crosses the target. The worse direction's
    miss is never less than the mean's, so a code beyond the neighbours can only win while
    the mean there still lies closer to the target than the best miss so far. Returns the
    code and the points run, keyed (code).
    """
    points = {}

    def point(code):
        if code not in points:
            points[code] = tuple(gain_of(code))
        return points[code]

    def mean(code):
        forward, reverse = point(code)
        return (forward + reverse) / 2

    def miss(code):
        forward, reverse = point(code)
        return max(abs(forward - target), abs(reverse - target))

    # bisection: mean(low) < target <= mean(high)
    low, high = CODES[0] - 1, CODES[-1] + 1
    while high - low > 1:
        middle = (low + high) // 2
        if mean(middle) < target:
            low = middle
        else:
            high = middle
    if low < CODES[0]:
        low = high
    if high > CODES[-1]:
        high = low

    # neighbours, the lower code on a tie
    best = low
    if miss(high) < miss(best):
        best = high
    while low > CODES[0] and target - mean(low) < miss(best):
        low -= 1
        if miss(low) <= miss(best):
            best = low
    while high < CODES[-1] and mean(high) - target < miss(best):
        high += 1
        if miss(high) < miss(best):
            best = high

    check_rising(points)
    return best, points


def check_rising(points):
    """Refuse points whose gain does not rise with the code in either direction."""
    codes = sorted(points)
    for index, direction in enumerate(DIRECTIONS):
        for lower, upper in zip(codes, codes[1:]):
            if not points[upper][index] > points[lower][index]:
                raise TrimError(
                    f"{direction} gain does not rise from code {lower} ({points[lower][index]:.4f} dB) "
                    f"to code {upper} ({points[upper][index]:.4f} dB), so the short search "
                    "cannot stand in for the full table")


def replay_search(table):
    """The short search on the points that ngspice ran, which must be exactly those it asks for."""
    def gain_of(code):
        missing = [direction for direction in DIRECTIONS if (direction, code) not in table]
        if missing:
            raise TrimError(f"the short search needs {missing[0]} code {code}, which the table lacks")
        return tuple(table[(direction, code)] for direction in DIRECTIONS)

    code, points = short_search(gain_of)
    extra = sorted({code for _, code in table} - set(points))
    if extra:
        raise TrimError(f"the table has code {extra[0]}, which the short search never asks for")
    return ShortResult(code=code, table=dict(table))


def signed_steps(table):
    """g(c+1) - g(c) of each direction, listed by the lower code c."""
    return {
        direction: [table[(direction, code + 1)] - table[(direction, code)] for code in CODES[:-1]]
        for direction in DIRECTIONS
    }


def summarize(table):
    code = choose_code(table)
    steps = [step for direction_steps in signed_steps(table).values() for step in direction_steps]
    spans = [table[(direction, CODES[-1])] - table[(direction, CODES[0])] for direction in DIRECTIONS]
    return SearchResult(
        code=code,
        table=dict(table),
        gain_fwd_db=table[(FORWARD, code)],
        gain_rev_db=table[(REVERSE, code)],
        step_max_db=max(abs(step) for step in steps),
        step_min_db=min(steps),
        span_min_db=min(spans),
        balance_db=table[(FORWARD, code)] - table[(REVERSE, code)],
    )


def summarize_sweep(table, vdd, temp):
    """Step figures of every code at one supply and temperature.

    A negative step_min_db means a code that lowers the gain. step_max_db is the
    largest step in size, as the trim search reports it.
    """
    check_complete(table)
    steps = signed_steps(table)
    lowest = min(
        ((steps[direction][code], direction, code) for direction in DIRECTIONS for code in CODES[:-1]),
        key=lambda item: item[0],
    )
    return SweepResult(
        table=dict(table),
        vdd=float(vdd),
        temp=float(temp),
        step_min_db=lowest[0],
        step_min_fwd_db=min(steps[FORWARD]),
        step_min_rev_db=min(steps[REVERSE]),
        step_max_db=max(abs(step) for direction in DIRECTIONS for step in steps[direction]),
        lowest=lowest[1:],
    )


# table reader

def read_points(path, modes):
    """Read the gain lines that a deck echoes, one analysis a line.

    A line reads `mode direction code gain plot`, for example
    `trim fwd 3 8.91234 sp7`. Returns a dict for each mode, keyed (direction, code).
    """
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no gain table at {path}, so ngspice wrote no results")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise TrimError(f"gain table {path} is empty")

    tables = {mode: {} for mode in modes}
    plots = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 5:
            raise TrimError(f"{where}: expected 5 fields, read {line!r}")
        mode, direction, code_text, gain_text, plot = fields

        if mode not in tables:
            raise TrimError(f"{where}: unknown mode {mode!r}")
        if direction not in DIRECTIONS:
            raise TrimError(f"{where}: unknown direction {direction!r}")
        try:
            code = int(code_text)
        except ValueError:
            raise TrimError(f"{where}: code {code_text!r} is not an integer") from None
        if code not in CODES:
            raise TrimError(f"{where}: code {code} is out of range")
        try:
            gain = float(gain_text)
        except ValueError:
            raise TrimError(f"{where}: gain {gain_text!r} is not a number") from None
        if not math.isfinite(gain):
            raise TrimError(f"{where}: gain {gain_text!r} is not finite")

        # A failed analysis leaves the previous plot current, so a repeated
        # plot name means an old result was echoed again.
        if plot in plots:
            raise TrimError(f"{where}: plot {plot} already read at line {plots[plot]}")
        plots[plot] = number

        key = (direction, code)
        if key in tables[mode]:
            raise TrimError(f"{where}: second {mode} result for {direction} code {code}")
        tables[mode][key] = gain
    return tables


def read_table(path, hold=False):
    """The search table and the held points of a trim or hold run."""
    tables = read_points(path, ("trim", "hold"))
    table, held = tables["trim"], tables["hold"]
    if hold:
        held_codes = {code for _, code in held}
        held_directions = sorted(direction for direction, _ in held)
        if len(held_codes) != 1 or held_directions != sorted(DIRECTIONS):
            raise TrimError(f"{path}: expected one held point per direction at one code, read {sorted(held)}")
    elif held:
        raise TrimError(f"{path}: unexpected hold results in a search table")
    return table, held


def read_full(path):
    """Every code both ways, from a full search."""
    table, _ = read_table(path)
    check_complete(table)
    return table


def read_sweep(path):
    """The gain of every code in both directions, from a sweep run."""
    table = read_points(path, ("sweep",))["sweep"]
    check_complete(table)
    return table


# deck

def resolve(path, root):
    path = Path(path)
    return path if path.is_absolute() else Path(root) / path


def point_lines(mode, direction, code, temp, table_name, indent=""):
    level, transmission = DIRECTIONS[direction]
    lines = [
        f"alterparam code = {code}",
        f"alterparam dir = {level}",
        "reset",
        f"option temp = {temp:g}",
        f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let gain = db({transmission})",
        f"echo {mode} {direction} {code} $&gain $curplot >> {table_name}",
    ]
    return [indent + line for line in lines]


def search_lines(table_name):
    """The short search in ngspice's control language, leaving its code in $best_code.

    It runs the steps of short_search in the same order and compares the echoed strings,
    which Python reads back, so both sides decide on the same numbers. The gains are kept in
    the constants plot, because every analysis makes a plot of its own.
    """
    target = f"{TARGET_DB:g}"
    last = CODES[-1]

    def run(code):
        lines = [f"  if ran[{code}] < 1"]
        for direction in DIRECTIONS:
            lines += point_lines("trim", direction, f"$&{code}", TRIM_TEMP, table_name, "    ")
            lines += ['    set gain_text = "$&gain"', "    setplot const",
                      f"    let {direction}_gain[{code}] = $gain_text"]
        return lines + [f"    let ran[{code}] = 1", "  end"]

    def miss(code):
        return [f"  let miss = abs(fwd_gain[{code}] - {target})",
                f"  if abs(rev_gain[{code}] - {target}) > miss",
                f"    let miss = abs(rev_gain[{code}] - {target})",
                "  end"]

    def mean(code):
        return f"(fwd_gain[{code}] + rev_gain[{code}])/2"

    lines = [f"let {name} = vector({len(CODES)})*0" for name in ("fwd_gain", "rev_gain", "ran")]

    # bisection on the mean gain
    lines += [f"let low = {CODES[0] - 1}", f"let high = {last + 1}",
              "while high - low > 1",
              "  let middle = floor((low + high)/2)",
              *run("middle"),
              f"  if {mean('middle')} < {target}",
              "    let low = middle",
              "  else",
              "    let high = middle",
              "  end",
              "end",
              f"if low < {CODES[0]}", "  let low = high", "end",
              f"if high > {last}", "  let high = low", "end"]

    # neighbours, the lower code on a tie
    lines += ["let best = low", *[line[2:] for line in miss("low")], "let best_miss = miss",
              *[line[2:] for line in miss("high")],
              "if miss < best_miss", "  let best = high", "  let best_miss = miss", "end"]
    lines += [f"while low > {CODES[0]}",
              f"  if {target} - {mean('low')} >= best_miss", "    break", "  end",
              "  let low = low - 1", *run("low"), *miss("low"),
              "  if miss <= best_miss", "    let best = low", "    let best_miss = miss", "  end",
              "end"]
    lines += [f"while high < {last}",
              f"  if {mean('high')} - {target} >= best_miss", "    break", "  end",
              "  let high = high + 1", *run("high"), *miss("high"),
              "  if miss < best_miss", "    let best = high", "    let best_miss = miss", "  end",
              "end",
              'set best_code = "$&best"']
    return lines


def control_block(table_name, hold_at=None, short=False):
    """Every code both ways, or the short search and, with hold_at, its code held there."""
    lines = [".control", *SETUP_LINES]
    if short or hold_at:
        lines += search_lines(table_name)
    else:
        lines.append("foreach code " + " ".join(str(code) for code in CODES))
        for direction in DIRECTIONS:
            lines += point_lines("trim", direction, "$code", TRIM_TEMP, table_name, "  ")
        lines.append("end")

    # hold at the run's own supply and temperature
    if hold_at:
        vdd, temp = hold_at
        for direction in DIRECTIONS:
            lines.append(f"alterparam vdd = {vdd:g}")
            lines += point_lines("hold", direction, "$best_code", temp, table_name)

    lines += ["quit", ".endc"]
    return lines


def sweep_block(table_name, vdd, temp):
    lines = [".control", *SETUP_LINES]
    lines.append("foreach code " + " ".join(str(code) for code in CODES))
    for direction in DIRECTIONS:
        lines.append(f"  alterparam vdd = {vdd:g}")
        lines += point_lines("sweep", direction, "$code", temp, table_name, "  ")
    lines += ["end", "quit", ".endc"]
    return lines


def deck_text(header, netlist, macro_files, fixture, table_name, hold_at=None, control=None,
              title=None):
    """The trim deck, or with control and title the same circuit under other .control lines."""
    if title is None:
        title = "bidiramp gain trim at 16 GHz" + (", then held" if hold_at else "")
    lines = [
        f"* {title}",
        f".include {header}",
        "",
        "* search supply, after the header's own",
        f".param vdd={TRIM_VDD:g}",
        "* trim code, direction and enable",
        ".param code=0 dir=1 en=1",
        "",
        "* cells, macro and bench fixture",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in macro_files]
    lines += [
        f".include {fixture}",
        "",
        # In the forward state norm in bda_bias is held by leakage alone, about 50 fA at the
        # slow corner. The last 1 pS step of dynamic gmin stepping leaves it near 50 mV instead
        # of 0.48 V, and the final solve fails, so every forward point fell back to true gmin
        # or source stepping. A tenth of the default gmin lets the stepping finish, and the
        # gain table moves by less than 0.001 dB.
        "* gmin stepping ends at 0.1 pS",
        ".option gmin=1e-13",
        "",
        "XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp",
        "",
        "* every npn13G2 unit starts cold",
        *hierarchy.thermal_nodesets([netlist, *macro_files]),
        "",
        "* direction and enable",
        "VDIR dir_drive 0 {dir*vdd}",
        "RDIR dir_drive DIR 1k",
        "VEN en_drive 0 {en*vdd}",
        "REN en_drive EN 1k",
        "",
        "* 50 ohm ports",
        "VPA RFA 0 dc 0 ac 1 portnum 1 z0 50",
        "VPB RFB 0 dc 0 ac 1 portnum 2 z0 50",
        "",
    ]
    lines += control_block(table_name, hold_at) if control is None else list(control)
    lines += [".end", ""]
    return "\n".join(lines)


def simulate(run_dir, header, netlist, macro_files, root, fixture, command, hold_at, sweep_at=None,
             short=False):
    root = Path(root or Path.cwd()).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    header = resolve(header, root)
    netlist = resolve(netlist, root)
    macro_files = [resolve(path, root) for path in (macro_files or MACRO_FILES)]
    fixture = resolve(fixture or FIXTURE, root)
    for label, path in [("header", header), ("cell netlist", netlist), ("fixture", fixture)] + [
        ("macro file", path) for path in macro_files
    ]:
        if not path.is_file():
            raise TrimError(f"{label} {path} not found")
        if any(character.isspace() for character in str(path)):
            raise TrimError(f"{label} path {path} contains white space, which .include cannot take")

    control = title = None
    if sweep_at:
        deck_name, table_name = SWEEP_DECK, SWEEP_TABLE
        control = sweep_block(table_name, *sweep_at)
        title = f"bidiramp gain of every code at 16 GHz, {sweep_at[0]:g} V and {sweep_at[1]:g} C"
    elif hold_at:
        deck_name, table_name = HOLD_DECK, HOLD_TABLE
    elif short:
        deck_name, table_name = FIND_DECK, FIND_TABLE
        control = control_block(table_name, short=True)
        title = "bidiramp trim code at 16 GHz, short search"
    else:
        deck_name, table_name = TRIM_DECK, TRIM_TABLE
    deck = run_dir / deck_name
    table = run_dir / table_name

    # the deck appends to the table, so a stale one must go first
    table.unlink(missing_ok=True)
    deck.write_text(deck_text(header, netlist, macro_files, fixture, table_name, hold_at,
                              control=control, title=title))
    ngspice.run(deck, run_dir, command)
    return table


def search(run_dir, header, netlist, macro_files=None, root=None, fixture=None, command="ngspice"):
    """Step every code in both directions at 27 C and 1.5 V and choose one."""
    table_path = simulate(run_dir, header, netlist, macro_files, root, fixture, command, None)
    return summarize(read_full(table_path))


def find_code(run_dir, header, netlist, macro_files=None, root=None, fixture=None, command="ngspice"):
    """The code that search would choose, from the short search at 27 C and 1.5 V."""
    table_path = simulate(run_dir, header, netlist, macro_files, root, fixture, command, None,
                          short=True)
    table, _ = read_table(table_path)
    return replay_search(table)


def hold(run_dir, header, netlist, vdd, temp, macro_files=None, root=None, fixture=None, command="ngspice"):
    """The short search, then its code run at vdd and temp in the same process."""
    hold_at = (float(vdd), float(temp))
    table_path = simulate(run_dir, header, netlist, macro_files, root, fixture, command, hold_at)
    table, held = read_table(table_path, hold=True)
    result = replay_search(table)

    held_code = next(iter(held))[1]
    if held_code != result.code:
        searched = (FORWARD, held_code) in table and (REVERSE, held_code) in table
        if not searched or abs(worst_error(table, held_code) - worst_error(table, result.code)) > TIE_TOLERANCE_DB:
            raise TrimError(
                f"{table_path}: ngspice held code {held_code}, but the search table gives code {result.code}"
            )

    return HoldResult(
        code=held_code,
        gain_fwd_db=held[(FORWARD, held_code)],
        gain_rev_db=held[(REVERSE, held_code)],
        vdd=hold_at[0],
        temp=hold_at[1],
        search=result,
    )


def sweep(run_dir, header, netlist, vdd, temp, macro_files=None, root=None, fixture=None,
          command="ngspice"):
    """Every code in both directions at vdd and temp, with no search."""
    sweep_at = (float(vdd), float(temp))
    table_path = simulate(run_dir, header, netlist, macro_files, root, fixture, command, None,
                          sweep_at)
    return summarize_sweep(read_sweep(table_path), *sweep_at)


# command line

def number_from_environment(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise TrimError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{name}={text!r} is not finite")
    return value


def format_figure(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m bidiramp.trim",
        description="Choose the bidiramp gain trim code at 16 GHz, hold it, or sweep every code.",
    )
    parser.add_argument("mode", choices=("trim", "hold", "sweep"))
    parser.add_argument("--corner", choices=sorted(corners.ALL_CORNERS), default="tt",
                        help="process corner when SIGNOFF_HEADER is unset")
    parser.add_argument("--seed", type=int, help="mismatch seed when SIGNOFF_HEADER is unset")
    parser.add_argument("--root", default=".", help="project root (default: current folder)")
    parser.add_argument("--macro", action="append", metavar="FILE",
                        help="macro netlist file, repeated in include order")
    parser.add_argument("--netlist", help="leaf cell netlist (default: SIGNOFF_NETLIST)")
    parser.add_argument("--fixture", default=FIXTURE)
    parser.add_argument("--run-dir", help="run folder (default: SIGNOFF_DIR or build/trim/CORNER)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice command")
    return parser.parse_args(argv)


def run_command(arguments):
    root = Path(arguments.root).resolve()

    try:
        netlist, header, run_dir = corners.run_inputs(
            arguments.netlist, arguments.run_dir, arguments.corner, arguments.seed,
            root / "build" / "trim")
    except (RuntimeError, ValueError) as problem:
        raise TrimError(str(problem)) from None

    # hold and sweep run at the run's own supply and temperature
    if os.environ.get("SIGNOFF_HEADER"):
        condition = None
        if arguments.mode != "trim":
            condition = (number_from_environment("SIGNOFF_VDD"), number_from_environment("SIGNOFF_TEMP"))
    else:
        corner = corners.ALL_CORNERS[arguments.corner]
        condition = (corner.vdd, corner.temp)

    common = dict(
        macro_files=arguments.macro,
        root=root,
        fixture=arguments.fixture,
        command=arguments.ngspice,
    )
    if arguments.mode == "trim":
        result = search(run_dir, header, netlist, **common)
        lines = result.table_lines()
    elif arguments.mode == "sweep":
        result = sweep(run_dir, header, netlist, *condition, **common)
        lines = result.table_lines()
    else:
        result = hold(run_dir, header, netlist, *condition, **common)
        lines = result.search.table_lines()
        lines.append(f"held at {result.vdd:g} V and {result.temp:g} C")
    lines += [format_figure(name, value) for name, value in result.figures().items()]
    return lines


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        lines = run_command(arguments)
    except (TrimError, hierarchy.HierarchyError, ngspice.SimulationError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
