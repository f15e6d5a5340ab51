"""Figure reading and row status of the crossed-corner runner."""

from bidiramp import crossed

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
