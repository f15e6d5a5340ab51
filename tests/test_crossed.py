"""Figure reading and row status of the crossed-corner runner."""

from pathlib import Path

from bidiramp import crossed

ROOT = Path(__file__).resolve().parents[1]

EXPECTED = ["dead_fr_ns", "delay_fwd_ns"]
ROWS = [
    crossed.Row("ctrl_dead_fr", "ctrl.dead_fr_ns", 0.4, None, "ns", False, (), 0),
    crossed.Row("ctrl_delay_fwd", "ctrl.delay_fwd_ns", None, 3.0, "ns", False, (), 0),
]


def run_of(corner, text):
    run = crossed.Run(corner, "ctrl", "", EXPECTED)
    run.figures = crossed.printed_figures(text, EXPECTED)
    run.error = crossed.missing_text(run)
    return run


def test_good_log_reads_every_figure():
    run = run_of("tt", "dead_fr_ns = 1.1\ndelay_fwd_ns = 2.25\nother = 3\n")
    assert run.figures == {"dead_fr_ns": 1.1, "delay_fwd_ns": 2.25}
    assert not run.failed


def test_failed_garbled_repeated_and_missing_figures_fail():
    for text in ("dead_fr_ns = failed\ndelay_fwd_ns = 2\n",
                 "dead_fr_ns = nan\ndelay_fwd_ns = 2\n",
                 "dead_fr_ns = 1\ndead_fr_ns = 1.2\ndelay_fwd_ns = 2\n",
                 "delay_fwd_ns = 2\n",
                 ""):
        run = run_of("tt", text)
        assert run.failed
        assert "dead_fr_ns" in run.error


def test_misses_on_either_bound_and_worst_corner():
    runs = [run_of("slow", "dead_fr_ns = 0.3\ndelay_fwd_ns = 2.9\n"),
            run_of("fast", "dead_fr_ns = 0.9\ndelay_fwd_ns = 3.4\n")]
    lines = crossed.result_lines(runs, ROWS, ["slow", "fast"])
    status = {(row.name, corner): cells[corner][1] for _, row, cells in lines for corner in cells}
    assert status == {
        ("ctrl_dead_fr", "slow"): "missed",
        ("ctrl_dead_fr", "fast"): "met",
        ("ctrl_delay_fwd", "slow"): "met",
        ("ctrl_delay_fwd", "fast"): "missed",
    }
    worst = {row.name: crossed.worst(row, cells) for _, row, cells in lines}
    assert worst == {"ctrl_dead_fr": ("slow", 0.3), "ctrl_delay_fwd": ("fast", 3.4)}


def test_failed_run_is_not_judged():
    runs = [run_of("slow", "delay_fwd_ns = 2.9\n")]
    lines = crossed.result_lines(runs, ROWS, ["slow"])
    status = {row.name: cells["slow"] for _, row, cells in lines}
    assert status["ctrl_dead_fr"] == (None, "failed")
    assert status["ctrl_delay_fwd"] == (2.9, "met")


def test_stab_rows_name_the_deck_figures():
    rows = crossed.load_rows(crossed.CONFIGURATION, ROOT)
    stab_rows = {row.figure for row in rows if row.figure.startswith("stab.")}
    printed = {f"stab.{name}" for name in crossed.deck_figures(ROOT / crossed.STAB_DECK)}
    assert stab_rows == printed


def test_unjudged_figures_have_rows():
    figures = {row.figure for row in crossed.load_rows(crossed.CONFIGURATION, ROOT)}
    assert set(crossed.UNJUDGED) <= figures


def test_dac_step_has_no_row_and_stab_is_judged():
    rows = [crossed.Row("dac_monotonic_hot", "dac.step_min_db", 0.0, None, "dB", False, ("slow",), 0),
            crossed.Row("stability_k_fwd", "stab.k_min_fwd", 1.0, None, "", False, (), 0)]
    dac = crossed.Run("cold", "dac", "", ["step_min_db"])
    dac.figures = crossed.printed_figures("step_min_db = -0.09\n", dac.expected)
    stab = crossed.Run("cold", "stab", "", ["k_min_fwd"])
    stab.figures = crossed.printed_figures("k_min_fwd = 0.98\n", stab.expected)
    lines = crossed.result_lines([stab, dac], rows, ["cold"])
    assert [(figure, row.name if row else None, cells["cold"]) for figure, row, cells in lines] == [
        ("dac.step_min_db", None, (-0.09, "no row")),
        ("stab.k_min_fwd", "stability_k_fwd", (0.98, "missed")),
    ]


def test_every_corner_runs_every_bench_longest_first(monkeypatch):
    started = []

    def record(bench_name):
        def run(name, *arguments):
            started.append((bench_name, name))
            return []
        return run

    def record_deck(name, netlist, folder, root, python, deck):
        started.append((Path(deck).stem, name))
        return []

    monkeypatch.setattr(crossed, "run_trim_and_sparam", record("trim"))
    monkeypatch.setattr(crossed, "run_dac", record("dac"))
    monkeypatch.setattr(crossed, "run_ctrl", record("ctrl"))
    monkeypatch.setattr(crossed, "run_deck", record_deck)
    crossed.run_all(["one", "two"], Path("cells.spice"), Path("out"), ROOT, 1, "python3")
    benches = ["trim", "dac", "swing", "power", "stab", "ctrl"]
    assert started == [(bench, name) for bench in benches for name in ("one", "two")]
