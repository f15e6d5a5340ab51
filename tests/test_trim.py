"""Tests for the gain trim picker."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bidiramp import corners, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
FAKE_NGSPICE = f"{sys.executable} {CASES / 'fake_ngspice.py'}"
STUB = dict(
    header=CASES / "stub_header.spice",
    netlist=CASES / "stub_cells.spice",
    macro_files=[CASES / "stub_macro.spice"],
    root=ROOT,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")

BAD_TABLES = [
    ("missing.txt", "no gain table"),
    ("empty.txt", "is empty"),
    ("truncated.txt", "lacks 11 of 32 points, first rev code 10"),
    ("truncated_line.txt", "expected 5 fields"),
    ("non_numeric.txt", "gain 'db\\(S_2_1\\)' is not a number"),
    ("not_finite.txt", "gain 'nan' is not finite"),
    ("repeated_plot.txt", "plot sp13 already read at line 13"),
]

BAD_SWEEPS = [
    ("missing.txt", "no gain table"),
    ("sweep_truncated.txt", "lacks 5 of 32 points, first rev code 13"),
    ("sweep_garbled.txt", "gain 'failed' is not a number"),
    ("sweep_mixed_mode.txt", "unknown mode 'hold'"),
    ("known_best.txt", "unknown mode 'trim'"),
]


def table_of(name):
    return trim.read_full(CASES / name)


def run_command(mode, run_dir, extra_env=None, ngspice=FAKE_NGSPICE):
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(STUB["header"]),
        SIGNOFF_NETLIST=str(STUB["netlist"]),
        SIGNOFF_DIR=str(run_dir),
        SIGNOFF_CORNER="tt",
        SIGNOFF_TEMP="-40",
        SIGNOFF_VDD="1.425",
        SIGNOFF_SEED="",
    )
    environment.update(extra_env or {})
    return subprocess.run(
        [sys.executable, "-m", "bidiramp.trim", mode, "--macro", str(STUB["macro_files"][0]),
         "--ngspice", ngspice],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures
            figures[match.group(1)] = float(match.group(2))
    return figures


# choice rule

def test_known_best_code():
    result = trim.summarize(table_of("known_best.txt"))
    assert result.code == 7
    assert result.gain_fwd_db == pytest.approx(9.15)
    assert result.gain_rev_db == pytest.approx(9.09)
    assert result.step_max_db == pytest.approx(0.47)
    assert result.step_min_db == pytest.approx(0.45)
    assert result.span_min_db == pytest.approx(6.75)
    assert result.balance_db == pytest.approx(0.06)


def test_tie_goes_to_lower_code():
    table = table_of("tie.txt")
    assert trim.worst_error(table, 5) == trim.worst_error(table, 6)
    assert trim.choose_code(table) == 5


@pytest.mark.parametrize("name, worse", [("forward_worse.txt", "fwd"), ("reverse_worse.txt", "rev")])
def test_worse_direction_decides(name, worse):
    table = table_of(name)
    code = trim.choose_code(table)
    assert code == 3

    # the chosen code has its larger error in the expected direction
    errors = {direction: abs(table[(direction, code)] - 9) for direction in trim.DIRECTIONS}
    assert max(errors, key=errors.get) == worse

    # either direction alone would have picked another code
    for direction in trim.DIRECTIONS:
        alone = min(trim.CODES, key=lambda c: abs(table[(direction, c)] - 9))
        assert alone != code


def test_incomplete_table_is_refused():
    table = table_of("known_best.txt")
    del table[("rev", 15)]
    with pytest.raises(trim.TrimError, match="lacks 1 of 32 points, first rev code 15"):
        trim.choose_code(table)


def swapped(table):
    """The same table with forward and reverse exchanged."""
    other = {trim.FORWARD: trim.REVERSE, trim.REVERSE: trim.FORWARD}
    return {(other[direction], code): gain for (direction, code), gain in table.items()}


# short search

FULL_TABLES = ["known_best.txt", "tie.txt", "forward_worse.txt", "reverse_worse.txt",
               "extracted_tt.txt", "extracted_slow.txt"]


def gains(table, asked=None):
    def gain_of(code):
        if asked is not None:
            asked.append(code)
        return table[("fwd", code)], table[("rev", code)]
    return gain_of


@pytest.mark.parametrize("name", FULL_TABLES)
@pytest.mark.parametrize("order", ["as read", "directions swapped"])
def test_short_search_picks_the_full_choice(name, order):
    table = table_of(name)
    if order == "directions swapped":
        table = swapped(table)
    asked = []
    code, points = trim.short_search(gains(table, asked))
    assert code == trim.choose_code(table)
    assert len(asked) == len(set(asked)) == len(points)
    assert len(points) <= 8


def test_short_search_keeps_the_lower_code_of_a_tie():
    table = table_of("tie.txt")
    code, points = trim.short_search(gains(table))
    assert code == 5
    assert {5, 6} <= set(points)


@pytest.mark.parametrize("shift, code", [(-20.0, 15), (20.0, 0)])
def test_short_search_at_the_ends_of_the_range(shift, code):
    table = {key: gain + shift for key, gain in table_of("known_best.txt").items()}
    assert trim.choose_code(table) == code
    assert trim.short_search(gains(table))[0] == code


def test_short_search_refuses_a_falling_gain():
    table = table_of("known_best.txt")
    table[("fwd", 6)] = 8.0
    with pytest.raises(trim.TrimError, match="fwd gain does not rise from code 5 .* to code 6"):
        trim.short_search(gains(table))
    table = swapped(table)
    with pytest.raises(trim.TrimError, match="rev gain does not rise from code 5 .* to code 6"):
        trim.short_search(gains(table))


def test_replay_needs_exactly_the_points_asked_for():
    points, _ = trim.read_table(CASES / "hold_good.txt", hold=True)
    assert trim.replay_search(points).code == 7

    missing = dict(points)
    del missing[("rev", 6)]
    with pytest.raises(trim.TrimError, match="needs rev code 6, which the table lacks"):
        trim.replay_search(missing)

    extra = dict(points)
    extra[("fwd", 12)] = extra[("rev", 12)] = 11.4
    with pytest.raises(trim.TrimError, match="has code 12, which the short search never asks for"):
        trim.replay_search(extra)


# step figures

def test_falling_step_is_found():
    result = trim.summarize_sweep(trim.read_sweep(CASES / "sweep_falling.txt"), 1.425, 85)
    assert result.step_min_db == pytest.approx(-0.09)
    assert result.step_min_fwd_db == pytest.approx(0.12)
    assert result.step_min_rev_db == pytest.approx(-0.09)
    assert result.step_max_db == pytest.approx(0.52)
    assert result.lowest == ("rev", 7)


def test_worst_step_in_either_direction():
    table = trim.read_sweep(CASES / "sweep_falling.txt")
    result = trim.summarize_sweep(swapped(table), 1.425, 85)
    assert result.step_min_db == pytest.approx(-0.09)
    assert result.step_min_fwd_db == pytest.approx(-0.09)
    assert result.step_min_rev_db == pytest.approx(0.12)
    assert result.lowest == ("fwd", 7)

    # the search reports the same signed and absolute steps
    for order in (table, swapped(table)):
        search = trim.summarize(order)
        assert search.step_min_db == pytest.approx(-0.09)
        assert search.step_max_db == pytest.approx(0.52)


def test_largest_step_counts_a_fall():
    table = trim.read_sweep(CASES / "sweep_falling.txt")
    for code in range(10, 16):
        table[("fwd", code)] -= 1.0
    result = trim.summarize_sweep(table, 1.5, 27)
    assert result.step_min_db == pytest.approx(-0.6)
    assert result.step_max_db == pytest.approx(0.6)
    assert result.lowest == ("fwd", 9)


def test_incomplete_sweep_is_refused():
    table = trim.read_sweep(CASES / "sweep_falling.txt")
    del table[("fwd", 0)]
    with pytest.raises(trim.TrimError, match="lacks 1 of 32 points, first fwd code 0"):
        trim.summarize_sweep(table, 1.5, 27)


# table reader

@pytest.mark.parametrize("name, message", BAD_TABLES)
def test_bad_table_raises(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_full(CASES / name)


@pytest.mark.parametrize("name, message", BAD_SWEEPS)
def test_bad_sweep_raises(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_sweep(CASES / name)


def test_sweep_is_no_search_table():
    with pytest.raises(trim.TrimError, match="unknown mode 'sweep'"):
        trim.read_table(CASES / "sweep_falling.txt")


def test_hold_rows_read():
    table, held = trim.read_table(CASES / "hold_good.txt", hold=True)
    assert held == {("fwd", 7): 8.71, ("rev", 7): 8.52}
    with pytest.raises(trim.TrimError, match="unexpected hold results"):
        trim.read_table(CASES / "hold_good.txt")
    with pytest.raises(trim.TrimError, match="one held point per direction"):
        trim.read_table(CASES / "known_best.txt", hold=True)


# command line on a prepared table

def test_command_prints_figures(tmp_path):
    completed = run_command("trim", tmp_path, {"FAKE_TABLE": str(CASES / "known_best.txt")})
    assert completed.returncode == 0, completed.stderr
    figures = figures_of(completed.stdout)
    assert set(figures) == {"code", "gain_fwd_db", "gain_rev_db", "step_max_db", "step_min_db",
                            "span_min_db", "balance_db"}
    assert figures["code"] == 7
    assert figures["step_min_db"] == pytest.approx(0.45)
    assert figures["gain_fwd_db"] == pytest.approx(9.15)
    assert figures["balance_db"] == pytest.approx(0.06)

    # one table line per code, none of them read as a figure
    table_lines = [line for line in completed.stdout.splitlines() if line.startswith("code ") and "=" not in line]
    assert len(table_lines) == 16


@pytest.mark.parametrize(
    "mode, name, message",
    [("trim", name, message) for name, message in BAD_TABLES]
    + [("sweep", name, message) for name, message in BAD_SWEEPS],
)
def test_command_fails_on_bad_table(tmp_path, mode, name, message):
    completed = run_command(mode, tmp_path, {"FAKE_TABLE": str(CASES / name)})
    assert completed.returncode != 0
    assert re.search(message, completed.stderr)
    assert figures_of(completed.stdout) == {}


@pytest.mark.parametrize(
    "mode, table, earlier",
    [("trim", trim.TRIM_TABLE, "known_best.txt"), ("sweep", trim.SWEEP_TABLE, "sweep_falling.txt")],
)
def test_command_fails_on_stale_table(tmp_path, mode, table, earlier):
    # a table left by an earlier run must not be read when ngspice writes none
    shutil.copyfile(CASES / earlier, tmp_path / table)
    completed = run_command(mode, tmp_path, {"FAKE_TABLE": str(CASES / "missing.txt")})
    assert completed.returncode != 0
    assert "no gain table" in completed.stderr


@pytest.mark.parametrize(
    "extra_env, message",
    [
        ({"FAKE_STATUS": "3"}, "exited with status 3"),
        ({"FAKE_LOG": "Error: no such vector S_2_1"}, "reported errors"),
        ({"FAKE_LOG": "sp simulation(s) aborted"}, "reported errors"),
        ({"FAKE_LOG": "Note: Transient op started"}, "reported errors"),
    ],
)
def test_command_fails_on_ngspice_failure(tmp_path, extra_env, message):
    extra_env = dict(extra_env, FAKE_TABLE=str(CASES / "known_best.txt"))
    completed = run_command("trim", tmp_path, extra_env)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert figures_of(completed.stdout) == {}


def test_command_fails_without_ngspice(tmp_path):
    completed = run_command("trim", tmp_path, ngspice=str(tmp_path / "no_such_ngspice"))
    assert completed.returncode != 0
    assert "cannot start" in completed.stderr


def test_command_hold(tmp_path):
    completed = run_command("hold", tmp_path, {"FAKE_TABLE": str(CASES / "hold_good.txt")})
    assert completed.returncode == 0, completed.stderr
    assert figures_of(completed.stdout) == {"code": 7, "gain_fwd_db": 8.71, "gain_rev_db": 8.52}


def test_command_hold_fails_on_other_code(tmp_path):
    completed = run_command("hold", tmp_path, {"FAKE_TABLE": str(CASES / "hold_wrong_code.txt")})
    assert completed.returncode != 0
    assert "held code 9, but the search table gives code 7" in completed.stderr


def test_command_hold_needs_supply(tmp_path):
    completed = run_command("hold", tmp_path, {"FAKE_TABLE": str(CASES / "hold_good.txt"), "SIGNOFF_VDD": ""})
    assert completed.returncode != 0
    assert "SIGNOFF_VDD is not set" in completed.stderr


def test_command_sweep(tmp_path):
    completed = run_command("sweep", tmp_path, {"FAKE_TABLE": str(CASES / "sweep_falling.txt")})
    assert completed.returncode == 0, completed.stderr
    assert figures_of(completed.stdout) == {
        "step_min_db": -0.09, "step_min_fwd_db": 0.12, "step_min_rev_db": -0.09, "step_max_db": 0.52}
    assert "swept at 1.425 V and -40 C, smallest step rev code 7 to 8" in completed.stdout
    table_lines = [line for line in completed.stdout.splitlines() if line.startswith("code ")]
    assert len(table_lines) == 16
    assert "-0.090" in table_lines[8]

    deck = (tmp_path / trim.SWEEP_DECK).read_text()
    assert "alterparam vdd = 1.425" in deck
    assert "option temp = -40" in deck
    assert "option temp = 27" not in deck




@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_command_sweep_needs_condition(tmp_path, name):
    extra_env = {"FAKE_TABLE": str(CASES / "sweep_falling.txt"), name: ""}
    completed = run_command("sweep", tmp_path, extra_env)
    assert completed.returncode != 0
    assert f"{name} is not set" in completed.stderr


# own header for make trim

def test_corner_header(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    text = corners.header_text("slow", seed=5, pdk_root=tmp_path)
    assert f".lib {models / 'cornerMOShv.lib'} mos_ss_mismatch" in text
    assert f".lib {models / 'cornerHBT.lib'} hbt_wcs_mismatch" in text
    assert f".lib {models / 'cornerDIO.lib'} dio_ss" in text
    assert ".option seed=5" in text
    assert ".temp -40" in text
    assert ".param vdd=1.425" in text

    text = corners.header_text("fast", pdk_root=tmp_path)
    assert f".lib {models / 'cornerRES.lib'} res_bcs\n" in text
    assert "seed" not in text
    assert ".temp 85" in text


# end to end on the stub macro

def test_stub_end_to_end(tmp_path):
    start = time.monotonic()

    # the header asks for 85 C and 1.575 V, which the search must override
    result = trim.search(tmp_path / "search", **STUB)
    assert result.code == 8
    assert result.gain_fwd_db == pytest.approx(9.2, abs=1e-3)
    assert result.gain_rev_db == pytest.approx(9.0, abs=1e-3)
    assert result.step_max_db == pytest.approx(0.5, abs=1e-3)
    assert result.span_min_db == pytest.approx(7.5, abs=1e-3)
    for code in trim.CODES:
        assert result.table[("fwd", code)] == pytest.approx(5.2 + 0.5 * code, abs=1e-3)
        assert result.table[("rev", code)] == pytest.approx(5.0 + 0.5 * code, abs=1e-3)

    deck = (tmp_path / "search" / trim.TRIM_DECK).read_text()
    assert deck.count(".control") == 1
    assert "set num_threads=1" in deck

    # held at -40 C and 1.425 V, 0.01 dB/K and 2 dB/V in the stub
    completed = run_command("hold", tmp_path / "hold", ngspice="ngspice")
    assert completed.returncode == 0, completed.stderr
    figures = figures_of(completed.stdout)
    assert figures["code"] == 8
    assert figures["gain_fwd_db"] == pytest.approx(9.2 - 0.67 - 0.15, abs=1e-3)
    assert figures["gain_rev_db"] == pytest.approx(9.0 - 0.67 - 0.15, abs=1e-3)

    # every code at -40 C and 1.425 V, with no search
    completed = run_command("sweep", tmp_path / "sweep", ngspice="ngspice")
    assert completed.returncode == 0, completed.stderr
    assert figures_of(completed.stdout) == pytest.approx(
        {"step_min_db": 0.5, "step_min_fwd_db": 0.5, "step_min_rev_db": 0.5, "step_max_db": 0.5},
        abs=1e-3)
    table = trim.read_sweep(tmp_path / "sweep" / trim.SWEEP_TABLE)
    for code in trim.CODES:
        assert table[("fwd", code)] == pytest.approx(5.2 + 0.5 * code - 0.82, abs=1e-3)
        assert table[("rev", code)] == pytest.approx(5.0 + 0.5 * code - 0.82, abs=1e-3)

    assert time.monotonic() - start < 10
