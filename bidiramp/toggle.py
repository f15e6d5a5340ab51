"""Figures of the direction toggle bench, from the ngspice waveform file."""

import math

import numpy as np


class ToggleDataError(ValueError):
    """The waveform file, the waveforms or the schedule cannot be analysed."""


# Column names as the deck writes them, by role
COLUMNS = {
    "rfa": "v(rfa)",
    "rfb": "v(rfb)",
    "srca": "v(srca)",
    "srcb": "v(srcb)",
    "i_f": "i_f",
    "i_r": "i_r",
    "vbf": "v(vbf)",
    "vbr": "v(vbr)",
}

DIRECTIONS = {
    "fwd": {"source": "srca", "output": "rfb", "base": "vbf"},
    "rev": {"source": "srcb", "output": "rfa", "base": "vbr"},
}

# Slack on window bounds, so that a window ending at tstop still fits after ngspice rounding
TIME_SLACK = 1e-15

ROWS_PER_CHUNK = 20000


def _parse_rows(lines, first_line, width, path):
    fields = [line.split() for line in lines]
    for offset, row in enumerate(fields):
        if len(row) == width:
            continue
        number = first_line + offset
        if offset == len(fields) - 1 and len(row) < width:
            raise ToggleDataError(
                f"{path}: last row (line {number}) is truncated, {len(row)} of {width} fields"
            )
        raise ToggleDataError(
            f"{path}: line {number} has {len(row)} fields, the header has {width}"
        )

    flat = [value for row in fields for value in row]
    try:
        values = np.array(flat, dtype=float)
    except ValueError:
        values = None
    if values is not None and np.all(np.isfinite(values)):
        return values.reshape(len(fields), width)

    for offset, row in enumerate(fields):
        for value in row:
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise ToggleDataError(
                    f"{path}: line {first_line + offset} holds a non-numeric value {value!r}"
                )
    raise ToggleDataError(f"{path}: unreadable rows from line {first_line}")


def _check_time(time, where):
    if time.ndim != 1 or time.size < 2:
        raise ToggleDataError(f"{where}: time needs at least two points")
    if not np.all(np.isfinite(time)):
        raise ToggleDataError(f"{where}: time holds a non-finite value")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ToggleDataError(
            f"{where}: time does not increase at point {index} "
            f"({time[index - 1]:.6e} s then {time[index]:.6e} s)"
        )


def read_waveforms(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with "time" (the first column) and one array for each name in
    columns, keyed exactly as given. Names are matched without regard to case.
    """
    try:
        with open(path, "r", encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise ToggleDataError(f"{path}: waveform file not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ToggleDataError(f"{path}: cannot read waveform file ({error})") from error

    if not text.strip():
        raise ToggleDataError(f"{path}: waveform file is empty")

    # header
    lines = text.split("\n")
    header = lines[0].split()
    if not header:
        raise ToggleDataError(f"{path}: first line holds no column names")
    try:
        [float(name) for name in header]
    except ValueError:
        pass
    else:
        raise ToggleDataError(f"{path}: first line is data, not column names (set wr_vecnames)")

    positions = {}
    for index, name in enumerate(header):
        positions.setdefault(name.lower(), []).append(index)
    wanted = {}
    for name in columns:
        found = positions.get(name.lower(), [])
        if not found:
            raise ToggleDataError(
                f"{path}: no column {name!r} (columns are {', '.join(header)})"
            )
        if len(found) > 1:
            raise ToggleDataError(f"{path}: column {name!r} appears {len(found)} times")
        wanted[name] = found[0]

    # rows
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body:
        raise ToggleDataError(f"{path}: header has no data rows")
    for offset, line in enumerate(body):
        if not line.strip():
            raise ToggleDataError(f"{path}: blank line {offset + 2} inside the data")

    # ngspice ends every row with a newline, so a missing one means the file was cut mid-row
    if not text.endswith("\n"):
        raise ToggleDataError(f"{path}: last row (line {len(body) + 1}) is truncated, no newline")

    width = len(header)
    data = np.empty((len(body), width))
    for start in range(0, len(body), ROWS_PER_CHUNK):
        chunk = body[start:start + ROWS_PER_CHUNK]
        data[start:start + len(chunk)] = _parse_rows(chunk, start + 2, width, path)

    time = np.ascontiguousarray(data[:, 0])
    _check_time(time, path)

    waves = {"time": time}
    for name, index in wanted.items():
        waves[name] = np.ascontiguousarray(data[:, index])
    return waves


def tone_amplitude(t, v, f0, periods=4, start=None, stop=None, samples_per_period=64):
    """Amplitude of the f0 component of v over a sliding window of whole periods.

    The samples are resampled onto a uniform grid of period / samples_per_period
    from start to stop. Returns the window centres and the amplitudes.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_time(t, "tone_amplitude")
    if v.shape != t.shape:
        raise ToggleDataError("tone_amplitude: t and v differ in length")
    if int(periods) != periods or periods < 1:
        raise ToggleDataError(f"tone_amplitude: periods must be a whole number, got {periods}")
    periods = int(periods)

    period = 1.0 / f0
    step = period / samples_per_period
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if start < t[0] - TIME_SLACK or stop > t[-1] + TIME_SLACK or stop <= start:
        raise ToggleDataError(
            f"tone_amplitude: span {start:.6e} to {stop:.6e} s is not inside the data "
            f"({t[0]:.6e} to {t[-1]:.6e} s)"
        )

    # Refuse coarse raw steps, because linear resampling of a tone sampled this sparsely is not a tone
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    if last > first:
        coarsest = float(np.max(np.diff(t[first:last + 1])))
        if coarsest > period / 8:
            raise ToggleDataError(
                f"tone_amplitude: time step of {coarsest * 1e12:.2f} ps near "
                f"{start:.6e} s is too coarse for {f0 / 1e9:g} GHz (limit {period / 8 * 1e12:.2f} ps)"
            )

    length = periods * samples_per_period
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    if count < length:
        raise ToggleDataError(
            f"tone_amplitude: span of {(stop - start) * 1e12:.1f} ps is shorter than "
            f"{periods} periods"
        )

    # quadrature demodulation
    grid = start + step * np.arange(count)
    samples = np.interp(grid, t, v)
    mixed = samples * np.exp(-2j * np.pi * f0 * (grid - start))
    sums = np.concatenate(([0.0], np.cumsum(mixed)))
    amplitude = 2.0 * np.abs(sums[length:] - sums[:-length]) / length
    centres = grid[:count - length + 1] + 0.5 * (length - 1) * step
    return centres, amplitude


def _box_average(t, v, width, centres):
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    return (np.interp(centres + width / 2, t, area) - np.interp(centres - width / 2, t, area)) / width


def _mean_over(t, v, start, stop):
    return float(_box_average(t, v, stop - start, np.array([0.5 * (start + stop)]))[0])


def _check_schedule(schedule, time, tail, demod_span):
    windows = []
    for index, entry in enumerate(schedule):
        try:
            t_edge, t_end, direction, driven = entry
        except (TypeError, ValueError) as error:
            raise ToggleDataError(
                f"window {index}: expected (t_edge, t_end, direction, driven), got {entry!r}"
            ) from error
        try:
            t_edge = float(t_edge)
            t_end = float(t_end)
        except (TypeError, ValueError) as error:
            raise ToggleDataError(f"window {index}: times must be numbers, got {entry!r}") from error
        if not (math.isfinite(t_edge) and math.isfinite(t_end)):
            raise ToggleDataError(f"window {index}: times must be finite, got {entry!r}")
        label = f"window {index} ({direction}, edge {t_edge:.4e} s)"
        if direction not in DIRECTIONS:
            raise ToggleDataError(f"{label}: direction must be 'fwd' or 'rev'")
        if not isinstance(driven, (bool, np.bool_)):
            raise ToggleDataError(f"{label}: driven must be True or False, got {driven!r}")
        if t_end <= t_edge:
            raise ToggleDataError(f"{label}: ends at {t_end:.6e} s, before its edge")
        if t_edge < time[0] - TIME_SLACK or t_end > time[-1] + TIME_SLACK:
            raise ToggleDataError(
                f"{label}: {t_edge:.6e} to {t_end:.6e} s lies outside the data "
                f"({time[0]:.6e} to {time[-1]:.6e} s)"
            )
        if t_end - t_edge < tail + demod_span:
            raise ToggleDataError(
                f"{label}: {(t_end - t_edge) * 1e9:.3f} ns is too short for a "
                f"{tail * 1e9:g} ns tail after one demodulation window"
            )
        windows.append((min(max(t_edge, time[0]), time[-1]), min(t_end, time[-1]),
                        direction, bool(driven), label))
    return windows


def _gain_window(waves, names, window, f0, periods, tail, band_db):
    t_edge, t_end, direction, _, label = window
    roles = DIRECTIONS[direction]
    time = waves["time"]
    source_name = names[roles["source"]]
    centres, source = tone_amplitude(time, waves[source_name], f0, periods, t_edge, t_end)
    _, output = tone_amplitude(time, waves[names[roles["output"]]], f0, periods, t_edge, t_end)

    # source tone present throughout
    reference = float(np.median(source))
    if not reference > 0 or np.any(source < 0.01 * reference):
        raise ToggleDataError(
            f"{label}: no steady {f0 / 1e9:g} GHz tone on {source_name} through the window"
        )

    gain_db = 20.0 * np.log10(np.maximum(2.0 * output / source, 1e-30))
    final = float(np.mean(gain_db[centres >= t_end - tail]))

    outside = np.flatnonzero(np.abs(gain_db - final) > band_db)
    if outside.size:
        settle = centres[outside[-1]] - t_edge
    else:
        settle = centres[0] - t_edge
    return final, float(settle)


def _base_settle(waves, names, window, f0, tail, tolerance, samples_per_period):
    t_edge, t_end, direction, _, label = window
    node = names[DIRECTIONS[direction]["base"]]
    time = waves["time"]
    voltage = waves[node]
    period = 1.0 / f0

    final = _mean_over(time, voltage, t_end - tail, t_end)
    if final == 0:
        raise ToggleDataError(f"{label}: {node} settles to 0 V, so a relative band is undefined")

    # Average over one tone period, to avoid the tone ripple on the base counting as unsettled
    start = max(t_edge, time[0] + period / 2)
    stop = t_end - period / 2
    step = period / samples_per_period
    centres = start + step * np.arange(int(math.floor((stop - start) / step)) + 1)
    averaged = _box_average(time, voltage, period, centres)

    outside = np.flatnonzero(np.abs(averaged - final) > tolerance * abs(final))
    if outside.size == 0:
        return 0.0
    return float(centres[outside[-1]] - t_edge)


def _ring(waves, names, window, tail):
    _, t_end, _, _, _ = window
    time = waves["time"]
    start = t_end - tail
    inside = (time > start) & (time < t_end)
    largest = 0.0
    for role in ("rfa", "rfb"):
        voltage = waves[names[role]]
        ends = np.interp([start, t_end], time, voltage)
        values = np.concatenate((voltage[inside], ends))
        largest = max(largest, float(values.max() - values.min()))
    return largest


def _both_on(waves, names, f0, samples_per_period):
    time = waves["time"]
    period = 1.0 / f0
    start = time[0] + period / 2
    stop = time[-1] - period / 2
    if stop < start:
        raise ToggleDataError("run is shorter than one tone period")
    step = period / samples_per_period
    centres = start + step * np.arange(int(math.floor((stop - start) / step)) + 1)

    # Magnitudes, so that the figure does not depend on the sign convention of the supply probes
    forward = np.abs(_box_average(time, waves[names["i_f"]], period, centres))
    reverse = np.abs(_box_average(time, waves[names["i_r"]], period, centres))
    return float(np.max(np.minimum(forward, reverse)))


def analyse(waves, schedule, f0=16e9, periods=4, tail=5e-9, band_db=1.0,
            vb_tolerance=0.01, names=None, samples_per_period=64):
    """Toggle bench figures from the waveforms and the window schedule.

    schedule is a list of (t_edge, t_end, direction, driven) with direction 'fwd'
    or 'rev'. Each direction needs exactly one driven window, and the run needs at
    least one undriven window. names maps the roles in COLUMNS to keys of waves.
    """
    unknown = sorted(set(names or {}) - set(COLUMNS))
    if unknown:
        raise ToggleDataError(f"unknown roles in names: {', '.join(unknown)}")
    names = dict(COLUMNS, **(names or {}))
    if "time" not in waves:
        raise ToggleDataError("waveforms have no 'time' array")
    time = np.asarray(waves["time"], dtype=float)
    _check_time(time, "waveforms")

    arrays = {"time": time}
    for role, key in names.items():
        if key not in waves:
            raise ToggleDataError(f"waveforms have no {key!r} ({role})")
        values = np.asarray(waves[key], dtype=float)
        if values.shape != time.shape:
            raise ToggleDataError(f"{key!r} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise ToggleDataError(f"{key!r} holds a non-finite value")
        arrays[key] = values

    windows = _check_schedule(schedule, time, tail, periods / f0)

    figures = {}

    # gain and settling of the driven windows
    for direction in ("fwd", "rev"):
        driven = [window for window in windows if window[2] == direction and window[3]]
        if len(driven) != 1:
            raise ToggleDataError(
                f"schedule has {len(driven)} driven {direction} windows, exactly one is needed"
            )
        gain, settle = _gain_window(arrays, names, driven[0], f0, periods, tail, band_db)
        figures[f"gain_{direction}_db"] = gain
        figures[f"settle_{direction}_ns"] = settle * 1e9

    # ringing in the undriven windows
    quiet = [window for window in windows if not window[3]]
    if not quiet:
        raise ToggleDataError("schedule has no undriven window, so ring_mv cannot be measured")
    figures["ring_mv"] = max(_ring(arrays, names, window, tail) for window in quiet) * 1e3

    # both stages on at once
    figures["both_on_ua"] = _both_on(arrays, names, f0, samples_per_period) * 1e6

    # Base bias settling is taken over every window of a direction, driven or not
    for direction in ("fwd", "rev"):
        settles = [
            _base_settle(arrays, names, window, f0, tail, vb_tolerance, samples_per_period)
            for window in windows
            if window[2] == direction
        ]
        figures[f"vb_settle_{direction}_ns"] = max(settles) * 1e9

    return figures
