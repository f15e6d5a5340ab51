"""Log and table readers and the summary of the supply, temperature and code sweeps."""

from pathlib import Path

import numpy as np
import pytest

from bidiramp import sweeps, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweeps"
KEYS = [("1.5", "fwd", 0), ("1.5", "rev", 0), ("1.575", "fwd", 0), ("1.575", "rev", 0)]
FREQUENCY = np.arange(1, 61) * 1e9
GHZ = FREQUENCY / 1e9

# made-up S-parameters in dB whose band figures are worked out by hand
COLUMNS = {
    "s11_db": -12 + 0.2 * np.abs(GHZ - 20),
    "s21_db": 12 - 0.25 * np.abs(GHZ - 14),
    "s12_db": -30 + 0.1 * GHZ,
    "s22_db": -8 - 0.1 * GHZ,
}


def read(name, kind="gain", keys=KEYS):
    return sweeps.read_log(CASES / name, keys, kind)


def write_wrdata(path, columns=COLUMNS, frequency=FREQUENCY,
                 names="frequency db(S_1_1) db(S_2_1) db(S_1_2) db(S_2_2)"):
    rows = np.column_stack([frequency] + [columns[name] for name in sweeps.SPARAM_COLUMNS])
    text = f" {names}\n" + "".join(" " + " ".join(f"{value:.8e}" for value in row) + "\n"
                                   for row in rows)
    path.write_text(text)
    return path


# gain log

def test_gain_log_known_values():
    outcomes = read("gain_good.log")
    assert {key: outcome.value for key, outcome in outcomes.items()} == {
        ("1.5", "fwd", 0): 4.70022,
        ("1.5", "rev", 0): 4.69951,
        ("1.575", "fwd", 0): 9.41,
        ("1.575", "rev", 0): -2.35,
    }
    assert all(outcome.status == "ok" and not outcome.reason for outcome in outcomes.values())


def test_failed_analysis_and_stale_results_fail():
    outcomes = read("gain_failed.log")
    assert outcomes[("1.5", "fwd", 0)].status == "ok"

    aborted = outcomes[("1.5", "rev", 0)]
    assert aborted.status == "failed" and aborted.value is None
    assert "sp simulation(s) aborted" in aborted.reason

    # no error line, but the plot of the first point again
    stale = outcomes[("1.575", "fwd", 0)]
    assert stale.status == "failed"
    assert "plot sp1 was echoed before" in stale.reason

    assert outcomes[("1.575", "rev", 0)].status == "failed"
    assert "'nan' is not finite" in outcomes[("1.575", "rev", 0)].reason


def test_garbled_results_fail():
    outcomes = read("gain_garbled.log")
    assert "gain 'db(S_2_1)' is not a number" in outcomes[("1.5", "fwd", 0)].reason
    assert "does not fit" in outcomes[("1.5", "rev", 0)].reason
    assert outcomes[("1.575", "fwd", 0)].reason == "2 results echoed"
    assert [outcome.status for outcome in outcomes.values()] == ["failed"] * 3 + ["ok"]


def test_cut_log_leaves_points_not_run():
    outcomes = read("gain_cut.log")
    assert [outcome.status for outcome in outcomes.values()] == ["ok", "failed", "not run", "not run"]
    assert outcomes[("1.5", "rev", 0)].reason == "no result echoed"


def test_transient_operating_point_fails_its_point_only():
    outcomes = read("gain_transient_op.log")
    assert [outcome.status for outcome in outcomes.values()] == ["ok", "failed", "ok", "ok"]
    assert "Transient op started" in outcomes[("1.5", "rev", 0)].reason


def test_error_before_the_first_point_fails_every_point():
    outcomes = read("gain_preamble_error.log")
    assert all(outcome.status == "failed" for outcome in outcomes.values())
    assert all("unknown subckt" in outcome.reason for outcome in outcomes.values())


@pytest.mark.parametrize("name, message", [
    ("no_such.log", "no ngspice log"),
    ("gain_bad_marker.log", "code 'zero' is not an integer"),
    ("gain_started_twice.log", "started twice"),
])
def test_unreadable_log_raises(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        read(name)


def test_point_outside_the_run_raises():
    with pytest.raises(sweeps.SweepError, match="not in this run"):
        read("gain_good.log", keys=KEYS[:2])


def test_sparam_log_with_one_plot_for_two_sweeps():
    outcomes = read("sparam_stale_plot.log", kind="sparam", keys=KEYS[:2])
    assert outcomes[("1.5", "fwd", 0)].status == "ok"
    assert outcomes[("1.5", "rev", 0)].status == "failed"


# S-parameter tables

def test_sparam_table_known_columns(tmp_path):
    frequency, columns = sweeps.read_sparam_file(write_wrdata(tmp_path / "sparam_fwd_0.txt"))
    assert frequency[15] == 16e9
    assert columns["s11_db"][15] == pytest.approx(-11.2)
    assert columns["s21_db"][15] == pytest.approx(11.5)
    assert columns["s12_db"][15] == pytest.approx(-28.4)
    assert columns["s22_db"][15] == pytest.approx(-9.6)


@pytest.mark.parametrize("change, message", [
    ("swapped", "columns frequency db\\(S_1_1\\) db\\(S_1_2\\)"),
    ("short", "59 frequencies, expected 60"),
    ("shifted", "frequencies are not"),
    ("nan", "is not finite"),
    ("garbled", "is not all numbers"),
    ("empty", "is empty"),
    ("missing", "no S-parameter table"),
])
def test_bad_sparam_table_raises(tmp_path, change, message):
    path = tmp_path / "sparam_fwd_0.txt"
    if change == "swapped":
        write_wrdata(path, names="frequency db(S_1_1) db(S_1_2) db(S_2_1) db(S_2_2)")
    elif change == "short":
        write_wrdata(path, {name: values[:-1] for name, values in COLUMNS.items()}, FREQUENCY[:-1])
    elif change == "shifted":
        write_wrdata(path, frequency=FREQUENCY * 2)
    elif change == "nan":
        write_wrdata(path, dict(COLUMNS, s21_db=np.where(GHZ == 30, np.nan, COLUMNS["s21_db"])))
    elif change == "garbled":
        write_wrdata(path)
        lines = path.read_text().splitlines()
        lines[10] = lines[10].replace("e+10", "e+1O")
        path.write_text("\n".join(lines) + "\n")
    elif change == "empty":
        path.write_text("")
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_sparam_file(path)


# band figures

def test_band_figures_forward():
    figures = sweeps.band_figures(FREQUENCY, COLUMNS, "fwd")
    assert figures.gain_16g_db == pytest.approx(11.5)
    assert figures.gain_min_db == pytest.approx(9.5)    # 24 GHz, lower outside the band
    assert (figures.peak_db, figures.peak_ghz) == (pytest.approx(12.0), 14)
    assert figures.s11_max_db == pytest.approx(-9.6)    # 8 GHz
    assert figures.s22_max_db == pytest.approx(-8.8)    # 8 GHz
    assert figures.isolation_max_db == pytest.approx(-27.6)


def test_band_figures_reverse_take_the_other_transmission():
    figures = sweeps.band_figures(FREQUENCY, COLUMNS, "rev")
    assert figures.gain_16g_db == pytest.approx(-28.4)
    assert figures.gain_min_db == pytest.approx(-29.2)
    assert (figures.peak_db, figures.peak_ghz) == (pytest.approx(-24.0), 60)
    assert figures.isolation_max_db == pytest.approx(12.0)


# summaries

def ramp(step=0.3):
    return {(direction, code): 5.0 + step * code for direction in trim.DIRECTIONS for code in trim.CODES}


def test_step_figures_known_answer():
    gains = ramp()
    gains[("rev", 15)] += 0.5
    figures = sweeps.step_figures(gains)
    assert figures.step_max_db == pytest.approx(0.8)
    assert (figures.step_direction, figures.step_code) == ("rev", 14)
    assert figures.span_min_db == pytest.approx(4.5)
    assert figures.span_direction == "fwd"
    assert figures.rise_min_db == pytest.approx(0.3)
    assert figures.monotonic


@pytest.mark.parametrize("direction, other", [("fwd", "rev"), ("rev", "fwd")])
def test_step_figures_take_the_worse_direction(direction, other):
    gains = ramp()
    # a falling step is the largest, a rising one nearly as large in the other direction
    for code in range(8, 16):
        gains[(direction, code)] -= 0.9
    for code in range(3, 16):
        gains[(other, code)] += 0.25
    figures = sweeps.step_figures(gains)
    assert figures.step_max_db == pytest.approx(0.6)
    assert (figures.step_direction, figures.step_code) == (direction, 7)
    assert figures.span_min_db == pytest.approx(3.6)
    assert figures.span_direction == direction
    assert figures.rise_min_db == pytest.approx(-0.6)
    assert (figures.rise_direction, figures.rise_code) == (direction, 7)
    assert not figures.monotonic


def test_step_figures_need_every_point():
    gains = ramp()
    gains[("fwd", 4)] = None
    assert sweeps.step_figures(gains) is None


def grid(value=9.0, changes=(), failed=()):
    table = {}
    for temp in sweeps.TEMPS:
        for vdd in sweeps.SUPPLIES:
            for code in trim.CODES:
                for direction in trim.DIRECTIONS:
                    table[("tt", temp, vdd, code, direction)] = sweeps.Outcome("ok", value=value)
    for key, gain in changes:
        table[key] = sweeps.Outcome("ok", value=gain)
    for key in failed:
        table[key] = sweeps.Outcome("failed", "no result echoed")
    return table


LOW = ("tt", -40.0, 1.425, 7, "fwd")
HIGH = ("tt", 85.0, 1.575, 7, "rev")


@pytest.mark.parametrize("low, high", [(LOW, HIGH), (HIGH, LOW)])
def test_held_range_finds_both_ends_in_either_order(low, high):
    table = grid(changes=[(low, 8.1), (high, 9.8), (("tt", 27.0, 1.5, 8, "fwd"), 7.0)])
    lowest, highest, failed = sweeps.held_range(table, "tt", 7)
    assert lowest == (8.1, *low[1:3], low[4])
    assert highest == (9.8, *high[1:3], high[4])
    assert failed == 0


def test_held_range_counts_failed_points():
    lowest, highest, failed = sweeps.held_range(grid(failed=[LOW, HIGH]), "tt", 7)
    assert lowest[0] == highest[0] == 9.0
    assert failed == 2


# result files and the summary page

def result_set(folder, failed_point=None, failed_sweep=None):
    """A run of the tt corner with code 7 trimmed, written as make sweeps writes it."""
    run = {key: "test input" for key in sweeps.RUN_KEYS}
    trim_result = trim.SearchResult(code=7, table={}, gain_fwd_db=9.1, gain_rev_db=8.95,
                                    step_max_db=0.3, step_min_db=0.3, span_min_db=4.5,
                                    balance_db=0.15)
    trim_rows = [{"corner": "tt", "temp_c": 27.0, "vdd_v": 1.5, "result": trim_result,
                  "status": "ok", "reason": ""}]

    gain_rows = []
    for temp in sweeps.TEMPS:
        for vdd in sweeps.SUPPLIES:
            for code in trim.CODES:
                for direction in trim.DIRECTIONS:
                    # 0.3 dB a code, 1 dB colder, 0.5 dB for 75 mV, reverse 0.15 dB lower
                    gain = (9.1 + 0.3 * (code - 7) - (temp - 27) / 112.0
                            + (vdd - 1.5) / 0.15 - (0.15 if direction == "rev" else 0))
                    outcome = sweeps.Outcome("ok", value=gain)
                    if (temp, vdd, code, direction) == failed_point:
                        outcome = sweeps.Outcome("failed", "sp simulation(s) aborted")
                    gain_rows.append({"corner": "tt", "temp_c": temp, "vdd_v": vdd, "code": code,
                                      "direction": direction, "outcome": outcome})

    sparam_rows = []
    for code in (0, 7, 15):
        for direction in trim.DIRECTIONS:
            sweep = sweeps.Sweep("ok", "", FREQUENCY, COLUMNS)
            if (code, direction) == failed_sweep:
                sweep = sweeps.Sweep("not run", "ngspice stopped before this point")
            sparam_rows.append({"corner": "tt", "temp_c": 27.0, "vdd_v": 1.5, "code": code,
                                "direction": direction, "sweep": sweep})

    sweeps.write_table(folder / sweeps.TRIM_CSV, run, sweeps.TRIM_FIELDS,
                       sweeps.trim_table_rows(trim_rows), ROOT)
    sweeps.write_table(folder / sweeps.GAIN_CSV, run, sweeps.GAIN_FIELDS,
                       sweeps.gain_table_rows(gain_rows), ROOT)
    sweeps.write_table(folder / sweeps.SPARAM_CSV, run, sweeps.SPARAM_FIELDS,
                       sweeps.sparam_table_rows(sparam_rows), ROOT)


def test_result_files_read_back(tmp_path):
    result_set(tmp_path)
    run, names, trim_table, gain_table, sparam_table = sweeps.read_results(tmp_path)
    assert run["commit"] == "test input"
    assert names == ["tt"]
    assert trim_table["tt"].code == 7
    assert gain_table[("tt", -40.0, 1.425, 7, "rev")].value == pytest.approx(9.1 + 67 / 112 - 0.5 - 0.15)
    assert sparam_table[("tt", 15, "rev")].columns["s12_db"][0] == pytest.approx(-29.9)


def test_summary_page(tmp_path):
    result_set(tmp_path, failed_point=(85.0, 1.5, 3, "rev"), failed_sweep=(15, "rev"))
    page = tmp_path / "sweeps.rst"
    failed = sweeps.write_summary(tmp_path, page, ROOT)
    text = page.read_text()

    # trimmed gain: lowest hot at low supply in reverse, highest cold at high supply forward
    assert "7.93 (reverse, 85 C, 1.425 V)" in text
    assert "10.20 (forward, -40 C, 1.575 V)" in text
    line = next(line for line in text.splitlines() if line.startswith("tt") and "(reverse, 85 C" in line)
    assert line.split()[-1] == "met"

    # the failed point leaves its grid point's step unknown, and both failures are listed
    step_table = text.split("Step and span")[1].split("Band")[0]
    line = next(line for line in step_table.splitlines() if line.startswith("85        1.5 "))
    assert line.split()[2:4] == ["failed", "failed"]
    assert [row[2] for row in failed] == ["85 C, 1.5 V, code 3 rev", "code 15 rev"]
    flat = " ".join(text.split())
    assert "2 of 295 points and sweeps gave no result" in flat
    assert "No output P1dB sweep was run at" in flat


def p1db_rows(skip=None):
    lines = ["# generated by: python3 -m bidiramp.model --p1db-sweep", "# commit: abc1234",
             "# date: 2026-12-20", "# core netlist: cells.spice (sha256 0)", "# runs: 1 s",
             ",".join(sweeps.P1DB_FIELDS)]
    for direction in ("fwd", "rev"):
        for code in range(16):
            if (direction, code) == skip:
                continue
            checked = code in (0, 13, 15)
            model = 2.0 + 0.25 * code + (0.5 if direction == "rev" else 0.0)
            lines.append(f"tt,{direction},{code},{5 + 0.3 * code:.3f},{model:.2f},"
                         + (f"{model - 0.1:.2f},0.10,fit" if checked else ",,"))
    return "\n".join(lines) + "\n"


def test_p1db_section_gives_every_code_and_the_checks(tmp_path):
    (tmp_path / "p1db_tt.csv").write_text(p1db_rows())
    lines = sweeps.p1db_section(tmp_path, ["tt", "slow"])
    text = "\n".join(lines)
    assert "No output P1dB sweep was run at slow." in " ".join(text.split())
    row = next(line for line in lines if line.startswith("15 "))
    assert row.split()[1:] == ["5.75", "6.25"]
    checks = [line.split() for line in lines if line.startswith("tt ")]
    assert [check[1:5] for check in checks] == [
        ["forward", "0", "fit", "2.00"], ["forward", "13", "fit", "5.25"], ["forward", "15", "fit", "5.75"],
        ["reverse", "0", "fit", "2.50"], ["reverse", "13", "fit", "5.75"], ["reverse", "15", "fit", "6.25"]]


def test_p1db_section_refuses_a_missing_code(tmp_path):
    (tmp_path / "p1db_tt.csv").write_text(p1db_rows(skip=("rev", 7)))
    with pytest.raises(sweeps.SweepError, match="code 7"):
        sweeps.p1db_section(tmp_path, ["tt"])


CSV_CASES = [
    ("gain_no_run_lines.csv", "no generated by, commit, date, core netlist, runs"),
    ("gain_wrong_columns.csv", "columns"),
    ("gain_short_row.csv", "7 fields, expected 8"),
    ("gain_ok_without_value.csv", "gain_db '' is not a number"),
    ("gain_garbled_value.csv", "gain_db '4.700.22' is not a number"),
    ("gain_failed_without_reason.csv", "failed without a reason"),
    ("gain_failed_with_value.csv", "values on a point that failed"),
    ("gain_unknown_status.csv", "unknown status 'passed'"),
    ("gain_unknown_corner.csv", "unknown corner 'typical'"),
    ("gain_repeated_row.csv", "second row for the same point"),
    ("gain_incomplete.csv", "no gain row for tt at -40 C, 1.425 V, code 0 fwd"),
    ("no_such.csv", "no result file"),
]


@pytest.mark.parametrize("name, message", CSV_CASES)
def test_bad_gain_file_raises(name, message):
    with pytest.raises(sweeps.SweepError, match=message):
        _, rows = sweeps.read_table(CASES / name, sweeps.GAIN_FIELDS)
        sweeps.parse_gain(rows)


def test_result_files_of_different_runs_raise(tmp_path):
    result_set(tmp_path)
    path = tmp_path / sweeps.SPARAM_CSV
    path.write_text(path.read_text().replace("# commit: test input", "# commit: other input"))
    with pytest.raises(sweeps.SweepError, match="different runs"):
        sweeps.read_results(tmp_path)
