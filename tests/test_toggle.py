"""Tests of the toggle bench analysis on small files and synthetic runs."""

import functools
import math
from pathlib import Path

import numpy as np
import pytest

from bidiramp import toggle
from bidiramp.toggle import ToggleDataError, analyse, read_waveforms, tone_amplitude

CASES = Path(__file__).parent / "cases" / "toggle"

F0 = 16e9
OMEGA = 2 * math.pi * F0
NS = 1e-9

FWD_DRIVEN = (1 * NS, 21 * NS, "fwd", True)
REV_DRIVEN = (21 * NS, 41 * NS, "rev", True)
FWD_QUIET = (41 * NS, 61 * NS, "fwd", False)
REV_QUIET = (61 * NS, 81 * NS, "rev", False)
SCHEDULE = [FWD_DRIVEN, REV_DRIVEN, FWD_QUIET, REV_QUIET]

# source EMFs
EMF_A = 0.2
EMF_B = 0.3

# gain steps, linear S21 and S12
GAIN_FWD = 2.8
GAIN_REV = 3.2
TAU_FWD = 1.0 * NS
TAU_REV = 0.6 * NS
START_REV = 0.3

# base bias steps
VB_FWD = 0.9
VB_REV = 0.85
VB_OFF = 0.05
TAU_VBF = {"driven": 0.3 * NS, "quiet": 0.4 * NS}
TAU_VBR = {"driven": 0.5 * NS, "quiet": 0.25 * NS}
TAU_VB_OFF = 0.2 * NS

# persistent rings in the quiet windows, amplitude and frequency
RING_FWD = (0.3e-3, 13e9)
RING_REV = (0.45e-3, 11e9)

# supply currents
I_ON = 2e-3
I_OVERLAP = 50e-6
RIPPLE_ACTIVE = 0.5e-3
RIPPLE_IDLE = 20e-6


def settle_from_below(final, start, tau, band_db=1.0):
    return tau * math.log((final - start) / (final * (1 - 10 ** (-band_db / 20))))


def settle_from_above(final, start, tau, band_db=1.0):
    return tau * math.log((start - final) / (final * (10 ** (band_db / 20) - 1)))


def vb_settle(final, start, tau, tolerance=0.01):
    return tau * math.log(abs(final - start) / (tolerance * final))


def between(t, start, stop):
    return (t >= start) & (t < stop)


def approach(t, edge, start, final, tau):
    x = np.maximum(t - edge, 0.0)
    return final - (final - start) * np.exp(-x / tau)


def envelope(t, start, stop, ramp):
    up = np.clip((t - start) / ramp, 0.0, 1.0)
    down = np.clip((stop - t) / ramp, 0.0, 1.0)
    return np.sin(0.5 * np.pi * up) ** 2 * np.sin(0.5 * np.pi * down) ** 2


@functools.lru_cache(maxsize=None)
def synthetic_run(start_fwd=0.5, overlap=True, idle_ramp=2 * NS, seed=7):
    """A whole toggle run with non-uniform steps, as the deck would write it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.4e-12, size=120000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < 81 * NS]
    t = np.append(t, 81 * NS)

    fwd_on = between(t, 1 * NS, 21 * NS)
    rev_on = between(t, 21 * NS, 41 * NS)
    fwd_quiet = between(t, 41 * NS, 61 * NS)
    rev_quiet = t >= 61 * NS

    # sources and ports
    srca = np.where(fwd_on, EMF_A * np.sin(OMEGA * (t - 1 * NS)), 0.0)
    srcb = np.where(rev_on, EMF_B * np.sin(OMEGA * (t - 21 * NS)), 0.0)

    gain_fwd = approach(t, 1 * NS, start_fwd, GAIN_FWD, TAU_FWD)
    gain_rev = approach(t, 21 * NS, START_REV, GAIN_REV, TAU_REV)
    harmonic_b = 0.01 * np.sin(2 * OMEGA * t + 0.4)
    harmonic_a = 0.008 * np.sin(2 * OMEGA * t + 1.1)

    rfb = np.where(fwd_on, gain_fwd / 2 * EMF_A * np.sin(OMEGA * (t - 1 * NS) + 0.7)
                   + 0.05 + harmonic_b, 0.0)
    rfb += np.where(rev_on, EMF_B / 2 * np.sin(OMEGA * (t - 21 * NS)), 0.0)
    rfa = np.where(rev_on, gain_rev / 2 * EMF_B * np.sin(OMEGA * (t - 21 * NS) - 1.9)
                   - 0.03 + harmonic_a, 0.0)
    rfa += np.where(fwd_on, EMF_A / 2 * np.sin(OMEGA * (t - 1 * NS)), 0.0)

    # decaying ring after each quiet edge plus a persistent one of known size
    x = t - 41 * NS
    rfb += np.where(fwd_quiet, 40e-3 * np.exp(-x / NS) * np.sin(2 * math.pi * 21e9 * x)
                    + RING_FWD[0] * np.sin(2 * math.pi * RING_FWD[1] * x), 0.0)
    x = t - 61 * NS
    rfa += np.where(rev_quiet, 40e-3 * np.exp(-x / NS) * np.sin(2 * math.pi * 21e9 * x)
                    + RING_REV[0] * np.sin(2 * math.pi * RING_REV[1] * x), 0.0)

    # base bias nodes
    vbf = np.full_like(t, VB_OFF)
    vbr = np.full_like(t, VB_REV)
    for edge, kind in ((1 * NS, "driven"), (41 * NS, "quiet")):
        inside = between(t, edge, edge + 20 * NS)
        vbf = np.where(inside, approach(t, edge, VB_OFF, VB_FWD, TAU_VBF[kind]), vbf)
        vbr = np.where(inside, approach(t, edge, VB_REV, VB_OFF, TAU_VB_OFF), vbr)
    for edge, kind in ((21 * NS, "driven"), (61 * NS, "quiet")):
        inside = between(t, edge, edge + 20 * NS)
        vbr = np.where(inside, approach(t, edge, VB_OFF, VB_REV, TAU_VBR[kind]), vbr)
        vbf = np.where(inside, approach(t, edge, VB_FWD, VB_OFF, TAU_VB_OFF), vbf)
    vbf += np.where(fwd_on, 15e-3 * np.sin(OMEGA * t + 0.3), 0.0)
    vbr += np.where(rev_on, 12e-3 * np.sin(OMEGA * t - 0.8), 0.0)

    # Supply currents. Every clean handover leaves a 0.2 ns gap, and the overlap
    # run holds the forward stage at 50 uA for 1 ns after the reverse stage is on.
    rise = 21.5 * NS if overlap else 21.2 * NS
    i_f = np.where(between(t, 1.2 * NS, 21 * NS) | between(t, 41.2 * NS, 61 * NS), I_ON, 0.0)
    if overlap:
        i_f += np.where(between(t, 21 * NS, 22.5 * NS), I_OVERLAP, 0.0)
    i_r = np.where((t < 1 * NS) | between(t, rise, 41 * NS) | (t >= 61.2 * NS), I_ON, 0.0)

    # The idle stage ripple fades in and out over idle_ramp. A ripple that stops
    # abruptly leaves a partial period in the average, up to RIPPLE_IDLE / pi.
    ripple = np.sin(OMEGA * t)
    if idle_ramp:
        idle_fwd = envelope(t, 21 * NS, 41 * NS, idle_ramp)
        idle_rev = envelope(t, 1 * NS, 21 * NS, idle_ramp)
    else:
        idle_fwd = rev_on
        idle_rev = fwd_on
    i_f += ripple * (RIPPLE_ACTIVE * between(t, 1.2 * NS, 21 * NS) + RIPPLE_IDLE * idle_fwd)
    i_r += ripple * (RIPPLE_ACTIVE * between(t, rise, 41 * NS) + RIPPLE_IDLE * idle_rev)

    waves = {"time": t, "v(rfa)": rfa, "v(rfb)": rfb, "v(srca)": srca, "v(srcb)": srcb,
             "i_f": i_f, "i_r": i_r, "v(vbf)": vbf, "v(vbr)": vbr}
    for values in waves.values():
        values.setflags(write=False)
    return waves


@functools.lru_cache(maxsize=None)
def figures_of(start_fwd=0.5, overlap=True, idle_ramp=2 * NS):
    return analyse(synthetic_run(start_fwd, overlap, idle_ramp), SCHEDULE)


def write_wrdata(path, waves, header):
    columns = [waves["time"]] + [waves[name] for name in toggle.COLUMNS.values()]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ",
               header=" ".join(header), comments="")


# reading files

def test_read_small_file_matches_names_without_case():
    waves = read_waveforms(CASES / "small.txt", ["v(rfa)", "V(RFB)", "I_F"])
    assert sorted(waves) == sorted(["time", "v(rfa)", "V(RFB)", "I_F"])
    np.testing.assert_allclose(waves["time"], [0.0, 1e-12, 2.5e-12, 4e-12])
    np.testing.assert_allclose(waves["v(rfa)"], [0.0, 0.025, 0.05, -0.075])
    np.testing.assert_allclose(waves["V(RFB)"], [1e-3, -1e-3, -2e-3, 3e-3])
    np.testing.assert_allclose(waves["I_F"], [2e-3, 2.1e-3, 2.2e-3, 2.3e-3])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("truncated_row.txt", "truncated"),
    ("truncated_cut.txt", "truncated"),
    ("non_numeric.txt", "non-numeric"),
    ("not_finite.txt", "non-numeric"),
    ("time_repeats.txt", "does not increase"),
    ("no_header.txt", "not column names"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(ToggleDataError, match=message):
        read_waveforms(CASES / name, ["v(rfa)"])


def test_missing_file_raises():
    with pytest.raises(ToggleDataError, match="not found"):
        read_waveforms(CASES / "absent.txt", ["v(rfa)"])


def test_missing_column_raises():
    with pytest.raises(ToggleDataError, match="no column 'v\\(vbf\\)'"):
        read_waveforms(CASES / "small.txt", ["v(rfa)", "v(vbf)"])


def test_error_is_a_value_error():
    assert issubclass(ToggleDataError, ValueError)


def test_file_round_trip_gives_same_figures(tmp_path):
    waves = synthetic_run()
    path = tmp_path / "toggle.txt"
    header = ["time"] + [name.upper() for name in toggle.COLUMNS.values()]
    write_wrdata(path, waves, header)

    read = read_waveforms(path, list(toggle.COLUMNS.values()))
    figures = analyse(read, SCHEDULE)
    for name, value in figures_of().items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


# tone demodulation

@pytest.mark.parametrize("amplitude", [0.15, 0.3])
def test_tone_amplitude_ignores_offset_harmonic_and_phase(amplitude):
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-12, 1.5e-12, 3000))))
    v = 0.2 + amplitude * np.sin(OMEGA * t + 1.3) + 0.05 * np.sin(2 * OMEGA * t + 0.2)
    centres, found = tone_amplitude(t, v, F0, periods=4)
    assert found.size > 100
    np.testing.assert_allclose(found, amplitude, rtol=2e-3)
    assert centres[0] == pytest.approx(t[0] + 4 / F0 / 2, abs=1.5e-12)


def test_tone_amplitude_rejects_coarse_steps():
    t = np.arange(0, 2e-9, 10e-12)
    with pytest.raises(ToggleDataError, match="too coarse"):
        tone_amplitude(t, np.sin(OMEGA * t), F0)


def test_tone_amplitude_rejects_fractional_periods():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ToggleDataError, match="whole number"):
        tone_amplitude(t, np.sin(OMEGA * t), F0, periods=2.5)


# figures of a whole run

def test_settled_gains():
    figures = figures_of()
    assert figures["gain_fwd_db"] == pytest.approx(20 * math.log10(GAIN_FWD), abs=0.02)
    assert figures["gain_rev_db"] == pytest.approx(20 * math.log10(GAIN_REV), abs=0.02)


def test_gain_settling_from_below():
    figures = figures_of()
    expected_fwd = settle_from_below(GAIN_FWD, 0.5, TAU_FWD) / NS
    expected_rev = settle_from_below(GAIN_REV, START_REV, TAU_REV) / NS
    assert expected_fwd == pytest.approx(2.022, abs=1e-3)
    assert figures["settle_fwd_ns"] == pytest.approx(expected_fwd, abs=0.02)
    assert figures["settle_rev_ns"] == pytest.approx(expected_rev, abs=0.02)


def test_gain_settling_from_above():
    figures = figures_of(start_fwd=6.0)
    expected = settle_from_above(GAIN_FWD, 6.0, TAU_FWD) / NS
    assert figures["settle_fwd_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_fwd_db"] == pytest.approx(20 * math.log10(GAIN_FWD), abs=0.02)


def test_gain_already_settled_reports_first_window_centre():
    figures = figures_of(start_fwd=GAIN_FWD)
    assert figures["settle_fwd_ns"] == pytest.approx(0.125, abs=0.002)


def test_ring_is_largest_quiet_peak_to_peak():
    figures = figures_of()
    expected = 2 * max(RING_FWD[0], RING_REV[0]) * 1e3
    assert figures["ring_mv"] == pytest.approx(expected, abs=0.005)


def test_both_on_sees_one_nanosecond_overlap():
    assert figures_of(overlap=True)["both_on_ua"] == pytest.approx(50.0, abs=1.0)


def test_both_on_is_near_zero_without_overlap():
    assert figures_of(overlap=False)["both_on_ua"] < 0.5


def test_both_on_floor_from_abrupt_idle_ripple():
    figures = figures_of(overlap=False, idle_ramp=0.0)
    assert figures["both_on_ua"] == pytest.approx(RIPPLE_IDLE / math.pi * 1e6, abs=0.3)


def test_both_on_does_not_depend_on_probe_sign():
    waves = dict(synthetic_run())
    waves["i_f"] = -waves["i_f"]
    waves["i_r"] = -waves["i_r"]
    assert analyse(waves, SCHEDULE)["both_on_ua"] == pytest.approx(50.0, abs=1.0)


def test_base_bias_settling_takes_slowest_window():
    figures = figures_of()
    expected_fwd = vb_settle(VB_FWD, VB_OFF, max(TAU_VBF.values())) / NS
    expected_rev = vb_settle(VB_REV, VB_OFF, max(TAU_VBR.values())) / NS
    assert figures["vb_settle_fwd_ns"] == pytest.approx(expected_fwd, abs=0.02)
    assert figures["vb_settle_rev_ns"] == pytest.approx(expected_rev, abs=0.02)


def test_figure_names():
    assert sorted(figures_of()) == sorted([
        "gain_fwd_db", "gain_rev_db", "settle_fwd_ns", "settle_rev_ns", "ring_mv",
        "both_on_ua", "vb_settle_fwd_ns", "vb_settle_rev_ns",
    ])


# bad schedules and waveforms

@pytest.mark.parametrize("schedule, message", [
    ([(1 * NS, 21 * NS, "fwd", True), REV_DRIVEN, FWD_QUIET, (61 * NS, 82 * NS, "rev", False)],
     "outside the data"),
    ([(-1 * NS, 21 * NS, "fwd", True), REV_DRIVEN, FWD_QUIET, REV_QUIET], "outside the data"),
    ([(21 * NS, 1 * NS, "fwd", True), REV_DRIVEN, FWD_QUIET, REV_QUIET], "before its edge"),
    ([(1 * NS, 21 * NS, "rev", True), (21 * NS, 41 * NS, "fwd", True), FWD_QUIET, REV_QUIET],
     "no steady"),
    ([(1 * NS, 21 * NS, "forward", True), REV_DRIVEN, FWD_QUIET, REV_QUIET], "'fwd' or 'rev'"),
    ([(1 * NS, 21 * NS, "fwd", "True"), REV_DRIVEN, FWD_QUIET, REV_QUIET], "True or False"),
    ([FWD_DRIVEN, REV_DRIVEN, (41 * NS, 61 * NS, "fwd", True), REV_QUIET], "exactly one"),
    ([FWD_DRIVEN, FWD_QUIET, REV_QUIET], "exactly one"),
    ([FWD_DRIVEN, REV_DRIVEN], "no undriven"),
    ([(1 * NS, 4 * NS, "fwd", True), REV_DRIVEN, FWD_QUIET, REV_QUIET], "too short"),
])
def test_bad_schedules_raise(schedule, message):
    with pytest.raises(ToggleDataError, match=message):
        analyse(synthetic_run(), schedule)


def test_missing_wave_raises():
    waves = dict(synthetic_run())
    del waves["v(vbr)"]
    with pytest.raises(ToggleDataError, match="v\\(vbr\\)"):
        analyse(waves, SCHEDULE)


def test_renamed_columns_are_followed():
    waves = dict(synthetic_run())
    waves["I(VCCF)"] = waves.pop("i_f")
    figures = analyse(waves, SCHEDULE, names={"i_f": "I(VCCF)"})
    assert figures["both_on_ua"] == pytest.approx(50.0, abs=1.0)
    with pytest.raises(ToggleDataError, match="unknown roles"):
        analyse(waves, SCHEDULE, names={"iforward": "I(VCCF)"})


def test_short_wave_raises():
    waves = dict(synthetic_run())
    waves["i_r"] = waves["i_r"][:-1]
    with pytest.raises(ToggleDataError, match="points"):
        analyse(waves, SCHEDULE)


def test_non_increasing_time_in_waves_raises():
    waves = dict(synthetic_run())
    time = waves["time"].copy()
    time[5000] = time[4999]
    waves["time"] = time
    with pytest.raises(ToggleDataError, match="does not increase"):
        analyse(waves, SCHEDULE)
