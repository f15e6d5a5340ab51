from pathlib import Path

import pytest

from bidiramp import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def table_rows():
    rows = datasheet.read_rows([CASES / "limits.toml"])
    values = datasheet.read_values(CASES / "values_good.csv")
    lines, missing = datasheet.results_table(rows, values)
    return {line.split("  ")[0]: line for line in lines[3:-1]}, missing


def test_spread_is_least_and_greatest_with_their_corners():
    rows, _ = table_rows()
    assert "8.66 (fast)" in rows["trimmed S21 at 16 GHz"]
    assert "9.48 (slow)" in rows["trimmed S21 at 16 GHz"]
    assert "4.20 (slow)" in rows["noise figure at 16 GHz"]
    assert "4.98 (fast)" in rows["noise figure at 16 GHz"]


def test_limits_and_sources_are_written():
    rows, _ = table_rows()
    assert "8.5 to 9.5 dB" in rows["trimmed S21 at 16 GHz"]
    assert "at most 6 dB" in rows["noise figure at 16 GHz"]
    assert rows["noise figure at 16 GHz"].rstrip().endswith("extracted")


def test_bars_in_a_row_are_escaped_for_rst():
    rows, _ = table_rows()
    assert "-6.88 (slow)" in rows[r"highest \|S11\| from 8 to 24 GHz"]


def test_a_row_without_figures_is_listed():
    _, missing = table_rows()
    assert missing == ["output_p1db"]


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_not_finite.csv",
                                  "values_wrong_columns.csv", "values_empty.csv", "values_missing.csv"])
def test_bad_figures_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


def test_generated_part_needs_its_markers(tmp_path):
    page = tmp_path / "datasheet.rst"
    page.write_text("Datasheet\n=========\n\nno markers here\n")
    with pytest.raises(datasheet.DatasheetError, match="marker|needs"):
        datasheet.write(tmp_path, [CASES / "limits.toml"], page, "a run")


MODEL_LOG = """code 13  fwd 9.078 dB  rev 9.077 dB  chosen
code = 13
gain_fwd_db = 9.0802
gain_rev_db = 9.0777
error_db = 0.0027
error_codes_db = 0.0030
codes_s21_error_db = 0.2113
codes_s11_error_db = 0.4521
codes_s22_error_db = 0.3876
op1db_dbm = 6.7903
iptat_v = 0.5314
"""


def model_run(tmp_path, log=MODEL_LOG):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return tmp_path


def test_model_table_reads_each_corner(tmp_path):
    lines = datasheet.model_lines(model_run(tmp_path), "a run")
    rows = [line for line in lines if line.startswith(datasheet.CORNERS)]
    assert [row.split()[0] for row in rows] == list(datasheet.CORNERS)
    assert "0.003 dB" in rows[0] and "6.79 dBm" in rows[0] and "0.21, 0.45, 0.39 dB" in rows[0]
    assert "0.531 V" in rows[0]


def test_model_table_needs_every_figure(tmp_path):
    run = model_run(tmp_path, MODEL_LOG.replace("iptat_v = 0.5314\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="iptat_v"):
        datasheet.model_lines(run, "a run")


TRIM_CASES = Path(__file__).parent / "cases" / "trim"


def trim_run(tmp_path, samples):
    """A sign-off run folder with a nominal trim run at every corner and the given samples."""
    for corner in datasheet.CORNERS:
        nominal = tmp_path / "spec" / "trim" / f"{corner}_temp_27_vdd_1.5"
        nominal.mkdir(parents=True)
        (nominal / "trim_table.txt").write_text((TRIM_CASES / "known_best.txt").read_text())
        for number, name in enumerate(samples, start=1):
            sample = tmp_path / "spec" / "trim" / f"{corner}_temp_27_vdd_1.5_sample_{number}"
            sample.mkdir()
            (sample / "trim_table.txt").write_text((TRIM_CASES / name).read_text())
    return tmp_path


def test_trim_lines_give_the_balance_range_of_the_samples(tmp_path):
    run = trim_run(tmp_path, ["forward_worse.txt", "reverse_worse.txt"])
    tables, balances = datasheet.trim_tables(run)
    low, high = sorted(balances["tt"])
    assert low < 0 < high
    text = "\n".join(datasheet.trim_lines(tables, balances))
    assert f"balance {low:+.2f} to {high:+.2f} dB over 2 samples" in text


def test_trim_lines_without_samples_give_no_balance(tmp_path):
    tables, balances = datasheet.trim_tables(trim_run(tmp_path, []))
    assert "samples" not in "\n".join(datasheet.trim_lines(tables, balances))


def test_trim_tables_fail_on_a_garbled_sample(tmp_path):
    run = trim_run(tmp_path, ["non_numeric.txt"])
    with pytest.raises(datasheet.trim.TrimError):
        datasheet.trim_tables(run)
