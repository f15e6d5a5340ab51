"""Verilog-A model of bidiramp: block simulations, fit, and the model against the transistors."""

import argparse
import math
import os
import shlex
import time
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bidiramp import bench, corners, hierarchy, ngspice, sweeps, toggle, trim, va
from bidiramp.va import fitted_two_port, interpolated, sections_response

FREQUENCY = trim.FREQUENCY
BAND = (8e9, 24e9)
Z0 = 50.0
CODES = trim.CODES
DIRECTIONS = (trim.FORWARD, trim.REVERSE)

# Two-ports fitted at these codes with common poles and interpolated between them, and the
# codes that the model is checked at, which the fit never sees
FIT_CODES = va.FIT_CODES
CHECK_CODES = (3, 12)

# A compression run costs 2 to 6 minutes of CPU on the extracted core, so only the forward
# direction is run, at each fitted code and at the trimmed code. The nominal core draws its
# two stages as a half-turn of each other, and both directions' limits are set to the forward
# output P1dB.
COMPRESSED = trim.FORWARD

# wideband sweep of each fitted code, and the fit
SWEEP = (120, 0.5e9, 60e9)
W0 = 2 * math.pi * 20e9
SECTIONS = va.SECTIONS
FIT_ITERATIONS = 15
BAND_WEIGHT = 3.0

# Amplitude steps of the compression runs: available power at the active input, the tone
# read over the last four periods of each step. The first step is the small-signal
# reference, held longer while the port networks and the base bias settle, so that the
# reading of the tone in a transient cancels out of the compression. At the slow corner the
# gain falls by 1 dB well below the hard limit, so the steps start low.
REFERENCE_DBM = -35.0
# Past the 1 dB point the stage clips and ngspice takes steps of a quarter of a picosecond,
# so the run stops at the first step whose tone has fallen 1 dB (read as RMS in ngspice),
# and goes on to +12 dBm only for the low codes at the fast corner that need it.
LEVELS_DBM = (REFERENCE_DBM,) + tuple(-20.0 + 2.0 * step for step in range(17))
MODEL_LEVELS_DBM = (REFERENCE_DBM,) + tuple(-24.0 + 0.5 * step for step in range(77))
FIRST_STEP = 1.0e-9
STEP = 0.5e-9
READ_PERIODS = 4
COMPRESSION_DB = 1.0

OSDI = "build/model/bidiramp.osdi"
MODEL_NAME = "bidiramp_fit"
BLOCKS_TABLE = "model_table.txt"
PORT_DECK = "benches/model_port.cir"
VA_DECK = "benches/model_va.cir"
VA_CODES_DECK = "benches/model_va_codes.cir"

TERMS = va.TERMS
SUFFIX = va.SUFFIX
PORT_NODES = ("rfa", "rfb")


class ModelError(RuntimeError):
    pass


class ShortOfCompression(ModelError):
    pass


# two-port conversions

def s_to_y(s_matrices, z0=Z0):
    identity = np.eye(2)
    return np.array([(identity - s) @ np.linalg.inv(identity + s) / z0 for s in s_matrices])


def y_to_s(y_matrices, z0=Z0):
    identity = np.eye(2)
    return np.array([(identity - z0 * y) @ np.linalg.inv(identity + z0 * y) for y in y_matrices])


def db(value):
    return 20 * np.log10(np.abs(value))


# vector fitting with poles common to every response

def basis(s, poles):
    """Real basis of partial fractions: a real pole gives one column, a complex pair two."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def _pole_matrix(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix = np.zeros((size, size))
    gain = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[index, index] = pole.real
            gain[index] = 1
            index += 1
        else:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            gain[index] = 2
            index += 2
    return matrix, gain


def _solve(matrix, right):
    """Least squares on stacked real and imaginary parts, columns scaled to unit norm."""
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([right.real, right.imag])
    norms = np.linalg.norm(stacked, axis=0)
    norms[norms == 0] = 1
    return np.linalg.lstsq(stacked / norms, target, rcond=None)[0] / norms


def _sorted_poles(values):
    """One pole of each conjugate pair, unstable poles flipped into the left half-plane."""
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    poles = []
    for value in sorted(values, key=lambda pole: (pole.imag, pole.real)):
        if abs(value.imag) <= 1e-9 * max(1.0, abs(value)):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles.append(complex(value))
    return poles


def vector_fit(s, responses, weights, pairs=SECTIONS, iterations=FIT_ITERATIONS, capacitive=None):
    """Fit responses[:, m] ~ sum of partial fractions + d + e s, with common poles.

    s is normalised complex frequency. Returns the poles and, for each response, the basis
    coefficients followed by d and e. A response marked in capacitive gets e of 0 where its
    own e would come out negative.
    """
    s = np.asarray(s)
    responses = np.asarray(responses)
    count = responses.shape[1]
    top = float(np.max(np.abs(s.imag)))
    poles = [complex(-beta / 100, beta) for beta in np.linspace(top / 60, top, pairs)]

    for _ in range(iterations):
        phi = basis(s, poles)
        order = phi.shape[1]
        rows = len(s)
        matrix = np.zeros((count * rows, count * (order + 2) + order), complex)
        right = np.zeros(count * rows, complex)
        for index in range(count):
            weight = weights[:, index]
            block = slice(index * rows, (index + 1) * rows)
            first = index * (order + 2)
            matrix[block, first:first + order] = phi * weight[:, None]
            matrix[block, first + order] = weight
            matrix[block, first + order + 1] = s * weight
            matrix[block, count * (order + 2):] = -(responses[:, index] * weight)[:, None] * phi
            right[block] = responses[:, index] * weight
        sigma = _solve(matrix, right)[count * (order + 2):]
        pole_matrix, gain = _pole_matrix(poles)
        poles = _sorted_poles(np.linalg.eigvals(pole_matrix - np.outer(gain, sigma)))

    phi = basis(s, poles)
    coefficients = []
    for index in range(count):
        weight = weights[:, index]
        matrix = np.hstack([phi, np.ones((len(s), 1)), s[:, None]]) * weight[:, None]
        solved = _solve(matrix, responses[:, index] * weight)
        if capacitive is not None and capacitive[index] and solved[-1] < 0:
            solved = np.append(_solve(matrix[:, :-1], responses[:, index] * weight), 0.0)
        coefficients.append(solved)
    return poles, np.array(coefficients)


def evaluate(s, poles, coefficients):
    phi = basis(np.asarray(s), poles)
    order = phi.shape[1]
    return np.array([phi @ c[:order] + c[order] + np.asarray(s) * c[order + 1] for c in coefficients]).T


def second_order_sections(poles, coefficients):
    """Each pole pair as s^2 + a1 s + a0 with numerators b1 s + b0, one per response.

    Returns [(a0, a1)] and, per response, [(b0, b1)]. Two real poles share a section.
    """
    order = sum(1 if pole.imag == 0 else 2 for pole in poles)
    denominators = []
    numerators = [[] for _ in coefficients]
    column = 0
    real = []
    for pole in poles:
        if pole.imag == 0:
            real.append((pole.real, column))
            column += 1
            continue
        denominators.append((abs(pole) ** 2, -2 * pole.real))
        for index, c in enumerate(coefficients):
            c1, c2 = c[column], c[column + 1]
            numerators[index].append((-2 * (c1 * pole.real + c2 * pole.imag), 2 * c1))
        column += 2
    if len(real) % 2:
        raise ModelError(f"the fit left {len(real)} real poles, which do not pair into sections")
    for (p, first), (q, second) in zip(real[0::2], real[1::2]):
        denominators.append((p * q, -(p + q)))
        for index, c in enumerate(coefficients):
            r1, r2 = c[first], c[second]
            numerators[index].append((-(r1 * q + r2 * p), r1 + r2))
    if column != order:
        raise ModelError("pole bookkeeping went wrong")
    return denominators, numerators


# compression

def tanh_fundamental(x, points=4096):
    """Fundamental amplitude of tanh(x sin t)."""
    theta = (np.arange(points) + 0.5) * math.pi / points
    return 2 / points * float(np.sum(np.tanh(x * np.sin(theta)) * np.sin(theta)))


def tanh_ratio(drive):
    """Fundamental gain of tanh at each drive amplitude."""
    return np.array([tanh_fundamental(x) / x for x in np.atleast_1d(drive)])


def ports(direction):
    """Input and output port index of a direction."""
    return (0, 1) if direction == trim.FORWARD else (1, 0)


def code_scale(admittance, direction, gain_db):
    """Scale of the transfer admittance that gives gain_db of transmission."""
    source, load = ports(direction)
    target = 10 ** (gain_db / 20)

    def gain(scale):
        scaled = np.array(admittance, complex)
        scaled[load, source] *= scale
        return abs(y_to_s(scaled[None])[0][load, source])

    low, high = 1e-3, 1e3
    if not gain(low) < target < gain(high):
        raise ModelError(f"no transfer scale gives {gain_db:.3f} dB {direction}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if gain(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def limiter_curve(admittance, direction, limit, drives=np.logspace(-3, 1.5, 400), z0=Z0):
    """Available input and output power in dBm as the limiter's drive rises.

    The model's two-port at one frequency between a z0 source and a z0 load, with the
    transfer current limited by tanh and taken at its fundamental (describing function).
    For each drive the limiter is a fixed gain, so the two-port is solved for a unit EMF and
    the EMF that gives that drive follows.
    """
    source, load = ports(direction)
    conductance = 1 / z0
    ratio = tanh_ratio(drives)
    forward = admittance[load, source]
    determinant = ((admittance[source, source] + conductance) * (admittance[load, load] + conductance)
                   - admittance[source, load] * ratio * forward)
    v_in = conductance * (admittance[load, load] + conductance) / determinant
    v_out = -ratio * forward * v_in / (admittance[load, load] + conductance)
    emf = drives * limit / np.abs(forward * v_in)
    if np.any(np.diff(emf) <= 0):
        raise ModelError(f"the limiter's drive does not rise with the input {direction}")
    available = 10 * np.log10(emf ** 2 / (8 * z0) / 1e-3)
    output = 10 * np.log10(np.abs(v_out * emf) ** 2 / (2 * z0) / 1e-3)
    return list(zip(available, output))


def limit_for_p1db(admittance, direction, p1db_dbm):
    """Transfer current limit that puts the model's output P1dB at p1db_dbm.

    Every current and voltage scales with the limit, so the P1dB moves by 20 log10 of it.
    """
    curve = limiter_curve(admittance, direction, 1.0)
    unit = output_p1db(curve)
    return 10 ** ((p1db_dbm - unit) / 20)


def level_amplitude(level_dbm, z0=Z0):
    """Source EMF amplitude that makes level_dbm available into z0."""
    return math.sqrt(8 * z0 * 1e-3 * 10 ** (level_dbm / 10))


def step_times(levels=LEVELS_DBM):
    """Start and end of each amplitude step."""
    ends = np.cumsum([FIRST_STEP] + [STEP] * (len(levels) - 1))
    return list(zip([0.0, *ends[:-1]], ends))


def stimulus_lines(levels=LEVELS_DBM):
    """The stepped EMF amplitude as a PWL source on node amp, with 10 ps edges."""
    points = []
    for (start, end), level in zip(step_times(levels), levels):
        amplitude = level_amplitude(level)
        begin = start if start == 0 else start + 10e-12
        points.append(f"{begin * 1e9:.3f}n {amplitude:.6f} {end * 1e9:.3f}n {amplitude:.6f}")
    return ["* amplitude steps, available power " + " ".join(f"{level:g}" for level in levels) + " dBm",
            "VAMP amp 0 PWL(" + " ".join(points) + ")"]


def compression_curve(time, output, levels=LEVELS_DBM, frequency=FREQUENCY, z0=Z0):
    """Available input power and output power of each step that the run reached, both in dBm."""
    curve = []
    period = 1 / frequency
    for (start, end), level in zip(step_times(levels), levels):
        if end > time[-1] + 1e-15:
            break
        _, amplitude = toggle.tone_amplitude(time, output, frequency, periods=READ_PERIODS,
                                             start=end - READ_PERIODS * period, stop=end)
        power = amplitude[-1] ** 2 / (2 * z0)
        if not power > 0:
            raise ModelError(f"no tone at the output in the step ending at {end * 1e9:g} ns")
        curve.append((level, 10 * math.log10(power / 1e-3)))
    return curve


def output_p1db(curve, compression_db=COMPRESSION_DB):
    """Output power where the gain has fallen compression_db below that of the first point.

    The first point is the small-signal reference. The first step that reaches the
    compression is interpolated against the one before it.
    """
    if len(curve) < 3:
        raise ModelError(f"{len(curve)} compression steps, a reference and two steps are needed")
    reference = curve[0][1] - curve[0][0]
    compression = [reference - (output - level) for level, output in curve[1:]]
    if compression[0] >= compression_db:
        raise ModelError(f"already {compression[0]:.2f} dB compressed at the lowest step "
                         f"({curve[1][0]:g} dBm available)")
    for index in range(1, len(compression)):
        if compression[index] >= compression_db:
            low, high = compression[index - 1], compression[index]
            share = (compression_db - low) / (high - low)
            before, after = curve[index][1], curve[index + 1][1]
            return before + share * (after - before)
    raise ShortOfCompression(f"only {max(compression):.2f} dB of compression up to "
                             f"{curve[-1][0]:g} dBm available")


# simulator results

SPARAMETER_NAMES = [f"{part}(s_{row}_{column})" for column in (1, 2) for row in (1, 2) for part in ("real", "imag")]


def read_sparameters(path, points=SWEEP[0]):
    """Frequencies and 2x2 S matrices from a wrdata file of real and imaginary parts."""
    names = SPARAMETER_NAMES
    try:
        waves = toggle.read_waveforms(path, names)
    except toggle.ToggleDataError as problem:
        raise ModelError(str(problem)) from None
    frequency = waves["time"]
    if frequency.size != points:
        raise ModelError(f"{path}: {frequency.size} frequencies, expected {points}")
    matrices = np.zeros((frequency.size, 2, 2), complex)
    for row in (0, 1):
        for column in (0, 1):
            name = f"s_{row + 1}_{column + 1}"
            matrices[:, row, column] = waves[f"real({name})"] + 1j * waves[f"imag({name})"]
    if not np.all(np.isfinite(matrices)):
        raise ModelError(f"{path}: an S parameter is not finite")
    return frequency, matrices


def at_frequency(frequency, values, target=FREQUENCY):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ModelError(f"no point at {target / 1e9:g} GHz in the sweep")
    return values[index]


# fit

@dataclass
class Blocks:
    """What the transistors give at one corner."""
    code: int
    search: object
    gain: dict          # (direction, code) -> dB at 16 GHz, run's supply and temperature
    currents: dict      # figure name -> value
    frequency: np.ndarray
    sparameters: dict   # (direction, code) -> S matrices, fitted and check codes
    curves: dict        # (direction, code) -> [(available dBm, output dBm)], compression runs
    p1db: dict          # (direction, code) -> output P1dB in dBm, compression runs


def fit_parameters(blocks):
    """Every parameter of the Verilog-A model from the block simulations."""
    frequency = blocks.frequency
    s = 1j * 2 * math.pi * frequency / W0
    band = (frequency >= BAND[0] - 1e9) & (frequency <= BAND[1] + 1e9)

    # one response per fitted code, direction and term, weighted to its own size and to the band
    responses, keys = [], []
    for slot, code in enumerate(FIT_CODES):
        for direction in DIRECTIONS:
            admittance = s_to_y(blocks.sparameters[(direction, code)])
            for term, (row, column) in TERMS.items():
                responses.append(admittance[:, row, column])
                keys.append(f"{term}_{SUFFIX[direction]}{slot}")
    responses = np.array(responses).T
    weights = np.ones(responses.shape) / np.sqrt(np.mean(np.abs(responses) ** 2, axis=0))
    weights[band] *= BAND_WEIGHT
    # A negative capacitance at a port makes the model's transient diverge step by step.
    poles, coefficients = vector_fit(s, responses, weights,
                                     capacitive=[key[:3] in ("yaa", "ybb") for key in keys])
    denominators, numerators = second_order_sections(poles, coefficients)
    if len(denominators) != SECTIONS:
        raise ModelError(f"the fit gave {len(denominators)} sections, the model has {SECTIONS}")

    parameters = {"w0": W0, **{f"fit_{slot}": code for slot, code in enumerate(FIT_CODES)}}
    for index, (a0, a1) in enumerate(denominators, start=1):
        parameters.update({f"a0_{index}": a0, f"a1_{index}": a1})
    order = coefficients.shape[1] - 2
    for name, c, numerator in zip(keys, coefficients, numerators):
        parameters.update({f"{name}_d": c[order], f"{name}_e": c[order + 1]})
        for index, (b0, b1) in enumerate(numerator, start=1):
            parameters.update({f"{name}_b0_{index}": b0, f"{name}_b1_{index}": b1})

    # Transfer scale of every code for its gain at 16 GHz, solved on the transistors' own
    # two-ports interpolated to the code, so that the fit's error at 16 GHz stays in the
    # comparison
    for direction in DIRECTIONS:
        fitted = [at_frequency(frequency, s_to_y(blocks.sparameters[(direction, code)]))
                  for code in FIT_CODES]
        for code in CODES:
            parameters[f"scale_{SUFFIX[direction]}_{code}"] = code_scale(
                interpolated(fitted, code), direction, blocks.gain[(direction, code)])

    # supply current, a straight line through codes 0 and 15
    for direction in DIRECTIONS:
        low, high = (blocks.currents[f"idd_{direction}_code{code}"] for code in (CODES[0], CODES[-1]))
        parameters.update({f"idd_{SUFFIX[direction]}_0": low, f"idd_{SUFFIX[direction]}_1": (high - low) / CODES[-1]})
    parameters["idd_idle"] = blocks.currents["idd_idle"]
    vdd, pin_voltage, pin_current = (blocks.currents[name] for name in ("vdd", "v_iptat", "i_iptat"))
    if not pin_current > 0 or not vdd > pin_voltage:
        raise ModelError(f"reference pin at {pin_voltage:g} V with {pin_current:g} A cannot be a resistor to VDD")
    parameters["r_iptat"] = (vdd - pin_voltage) / pin_current

    # transfer current limit of each fitted code and of the trimmed code from its own output P1dB
    parameters["below_t"], parameters["above_t"] = va.trim_knot(blocks.code)
    parameters["code_t"] = blocks.code
    for direction in DIRECTIONS:
        suffix = SUFFIX[direction]
        limits = {code: limit_for_p1db(fitted_two_port(parameters, direction, code), direction,
                                       blocks.p1db[(COMPRESSED, code)]) for code in compression_codes(blocks.code)}
        fitted = [limits[code] for code in FIT_CODES]
        parameters.update({f"isat_{suffix}{slot}": limit for slot, limit in enumerate(fitted)})
        parameters[f"isat_ratio_{suffix}"] = limits[blocks.code] / interpolated(fitted, blocks.code)

    # fit quality on the transistors' own sweeps of the fitted codes
    quality = {}
    for direction in DIRECTIONS:
        pairs = [(y_to_s(fitted_two_port(parameters, direction, code, frequency, scaled=False)),
                  blocks.sparameters[(direction, code)]) for code in FIT_CODES]
        quality[f"fit_gain_band_{direction}_db"] = max(
            worst_in_band(frequency, fitted, measured, *ports(direction)[::-1])[0] for fitted, measured in pairs)
        quality[f"fit_s_max_{direction}"] = float(max(np.max(np.abs(fitted - measured)) for fitted, measured in pairs))
    return parameters, quality


def card_text(parameters, title):
    lines = [f"* {title}", f".model {MODEL_NAME} bidiramp_va"]
    for name, value in parameters.items():
        text = str(value) if isinstance(value, int) else f"{value:.12g}"
        lines.append(f"+ {name}={text}")
    return "\n".join(lines) + "\n"


# decks

def blocks_control(table_name, hold_at):
    """The trimmed code at 27 C and 1.5 V, every code both ways at the run's own supply and
    temperature, and the currents the model needs."""
    vdd, temp = hold_at
    lines = [".control", *trim.SETUP_LINES]
    at_trim = (vdd, temp) == (trim.TRIM_VDD, trim.TRIM_TEMP)
    if not at_trim:
        lines += trim.search_lines(table_name)
        lines.append(f"alterparam vdd = {vdd:g}")
    # The fitted and check codes are swept wideband, and their gain is the 16 GHz point of the
    # sweep, so that each code takes one operating point.
    at_16 = round((FREQUENCY - SWEEP[1]) / (SWEEP[2] - SWEEP[1]) * (SWEEP[0] - 1))
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        for direction in DIRECTIONS:
            point = trim.point_lines("trim" if at_trim else "corner", direction, code, temp, table_name)
            if code in (*FIT_CODES, *CHECK_CODES):
                _, transmission = trim.DIRECTIONS[direction]
                point[4:6] = [f"sp lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}",
                              f"wrdata {wide_file(direction, code)} " + " ".join(SPARAMETER_NAMES),
                              f"let gain = db({transmission}[{at_16}])"]
            lines += point

    # supply current at the end codes, then idle
    for direction in DIRECTIONS:
        level, _ = trim.DIRECTIONS[direction]
        for code in (CODES[0], CODES[-1]):
            lines += [f"alterparam code = {code}", f"alterparam dir = {level}", "reset",
                      f"option temp = {temp:g}", "op",
                      "let idd = -i(vvdd)",
                      f'echo "idd_{direction}_code{code} = $&idd"']
    lines += ["alterparam en = 0", "reset", f"option temp = {temp:g}", "op",
              "let idd = -i(vvdd)", "let v_iptat = v(iptat)", "let i_iptat = i(viptat)",
              'echo "idd_idle = $&idd"', 'echo "v_iptat = $&v_iptat"', 'echo "i_iptat = $&i_iptat"',
              f'echo "vdd = {vdd:g}"', "quit", ".endc"]
    return lines


CURRENT_FIGURES = tuple(
    f"idd_{direction}_code{code}" for direction in DIRECTIONS for code in (CODES[0], CODES[-1])
) + ("idd_idle", "v_iptat", "i_iptat", "vdd")


def stop_time(levels=LEVELS_DBM):
    return f"{step_times(levels)[-1][1] * 1e9:.3f}n"


def compression_lines(direction, levels=LEVELS_DBM):
    """The amplitude-stepped transient, stopped after each step and resumed only while the
    output tone's RMS over the step's last periods stays within 1 dB of the first step's."""
    node = PORT_NODES[ports(direction)[1]]
    window = READ_PERIODS / FREQUENCY
    steps = list(zip(step_times(levels), map(level_amplitude, levels)))
    (_, first_end), first_amplitude = steps[0]
    lines = ["set going = 1", f"stop when time > {first_end:.4g}", f"tran 2p {stop_time(levels)} 0 2p",
             f"meas tran level_0 rms v({node}) from={first_end - window:.4g} to={first_end:.4g}",
             f"let limit = {10 ** (-COMPRESSION_DB / 20):.6f}*level_0/{first_amplitude:.6g}"]
    for index, ((_, end), amplitude) in enumerate(steps[1:], start=1):
        lines += ["if $going = 1", "  delete all"]
        if index + 1 < len(steps):
            lines.append(f"  stop when time > {end:.4g}")
        lines += ["  resume", f"  meas tran level_{index} rms v({node}) from={end - window:.4g} to={end:.4g}",
                  f"  if level_{index}/{amplitude:.6g} < limit", "    set going = 0", "  end", "end"]
    return lines + ["wrdata compress.txt v(rfa) v(rfb) v(amp)"]


def port_deck(template, direction, code, header, netlist, root):
    """The compression run of one direction at one code on the transistors."""
    level, _ = trim.DIRECTIONS[direction]
    text = Path(template).read_text().replace("$COMPRESSION", "\n".join(compression_lines(direction)))
    cells = [netlist] + [Path(root) / path for path in trim.MACRO_FILES]
    composed = bench.compose(text, header, netlist, root, code, hierarchy.thermal_nodesets(cells),
                             hierarchy.core_is_flat(cells))
    extra = [f".param dir={level}", *stimulus_lines()]
    return composed.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")


def wide_codes(code):
    """Codes that the model is swept at: the trimmed, the check and the fitted codes."""
    return sorted({code, *CHECK_CODES, *FIT_CODES})


def model_deck(template, card, osdi, code, hold_at, root):
    """The Verilog-A model in the same pins, ports and tone as the transistors, with finer
    amplitude steps because it runs fast."""
    vdd, temp = hold_at
    text = Path(template).read_text()
    for key, value in (("$ROOT", str(root)), ("$OSDI", str(osdi)), ("$CODE", str(code)),
                       ("$WIDE_CODES", " ".join(map(str, wide_codes(code)))),
                       ("$STOP", stop_time(MODEL_LEVELS_DBM))):
        text = text.replace(key, value)
    lines = text.splitlines()
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    composed = [lines[0], f".temp {temp:g}", f".param vdd={vdd:g} code={code} dir=1 en=1",
                f".include {card}", *body, *stimulus_lines(MODEL_LEVELS_DBM), ".end", ""]
    return "\n".join(composed)


def read_output(path, direction, levels=LEVELS_DBM):
    try:
        waves = toggle.read_waveforms(path, ["v(rfa)", "v(rfb)"])
    except toggle.ToggleDataError as problem:
        raise ModelError(str(problem)) from None
    _, load = ports(direction)
    return compression_curve(waves["time"], waves[f"v({PORT_NODES[load]})"], levels)


# runs

def compression_codes(trimmed):
    return sorted({*FIT_CODES, trimmed})


def wide_file(direction, code):
    return f"wide_{direction}_{code}.txt"


def port_folder(run_dir, direction, code):
    return Path(run_dir) / f"port_{direction}_code{code}"


def compression_run(run_dir, direction, code, header, netlist, root):
    folder = port_folder(run_dir, direction, code)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "compress.txt").unlink(missing_ok=True)
    deck = folder / "model_port.cir"
    deck.write_text(port_deck(Path(root) / PORT_DECK, direction, code, header, netlist, root))
    ngspice.run(deck, folder)


def read_compression(folder, direction):
    """Compression curve and output P1dB of a port folder."""
    curve = read_output(Path(folder) / "compress.txt", direction)
    return curve, output_p1db(curve)


def simulate_blocks(run_dir, header, netlist, root, hold_at):
    """The code tables with the wideband sweeps, then the fitted and trimmed codes in compression."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / BLOCKS_TABLE).unlink(missing_ok=True)
    for old in run_dir.glob("wide_*.txt"):
        old.unlink()
    macro_files = [Path(root) / path for path in trim.MACRO_FILES]
    deck = run_dir / "model_blocks.cir"
    deck.write_text(trim.deck_text(header, netlist, macro_files, Path(root) / trim.FIXTURE, BLOCKS_TABLE,
                                   control=blocks_control(BLOCKS_TABLE, hold_at),
                                   title="bidiramp model blocks: trimmed code and every code both ways"))
    ngspice.run(deck, run_dir)
    trimmed = read_tables(run_dir)[0].code
    compression_runs(run_dir, [(COMPRESSED, code) for code in compression_codes(trimmed)], header, netlist, root)
    return read_blocks(run_dir)


def compression_runs(run_dir, runs, header, netlist, root):
    """Compression runs of (direction, code), as many at once as there are cores."""
    # the macro deck names nested includes by $ROOT, which ngspice reads from the environment
    os.environ["ROOT"] = str(root)
    with ThreadPoolExecutor(max_workers=min(len(runs), os.cpu_count() or 1)) as pool:
        for future in [pool.submit(compression_run, run_dir, *run, header, netlist, root) for run in runs]:
            future.result()


def read_tables(run_dir):
    """The trimmed code's search and the gain of every code at the run's condition."""
    tables = trim.read_points(Path(run_dir) / BLOCKS_TABLE, ("trim", "corner"))
    corner_table = tables["corner"] or tables["trim"]
    trim.check_complete(corner_table)
    search = trim.replay_search(tables["trim"]) if tables["corner"] else trim.summarize(tables["trim"])
    return search, corner_table


def read_blocks(run_dir):
    """The block simulations of a run folder, as the fit takes them."""
    run_dir = Path(run_dir)
    search, corner_table = read_tables(run_dir)
    currents = bench.read_figures(run_dir / "model_blocks.log", CURRENT_FIGURES)
    frequency = None
    sparameters, curves, p1db = {}, {}, {}
    for code in (*FIT_CODES, *CHECK_CODES):
        for direction in DIRECTIONS:
            sweep, sparameters[(direction, code)] = read_sparameters(run_dir / wide_file(direction, code))
            if frequency is None:
                frequency = sweep
            elif not np.array_equal(sweep, frequency):
                raise ModelError("the wideband sweeps are at different frequencies")
    for code in compression_codes(search.code):
        curves[(COMPRESSED, code)], p1db[(COMPRESSED, code)] = read_compression(
            port_folder(run_dir, COMPRESSED, code), COMPRESSED)
    return Blocks(search.code, search, corner_table, currents, frequency, sparameters, curves, p1db)


def model_deck_run(folder, template, card, osdi, code, hold_at, root):
    """One deck of the Verilog-A model in its own folder, and the gain of every code it echoed."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = folder / Path(template).name
    deck.write_text(model_deck(Path(root) / template, card, osdi, code, hold_at, root))
    ngspice.run(deck, folder)
    return trim.read_points(folder / "codes.txt", ("model",))["model"]


def model_run(run_dir, card, osdi, code, hold_at, root):
    """The model's gain of every code, its sweeps at the trimmed, check and fitted codes, and
    its compression at the trimmed code."""
    folder = Path(run_dir) / "model"
    gains = model_deck_run(folder, VA_DECK, card, osdi, code, hold_at, root)
    sweeps, curves = {}, {}
    for direction in DIRECTIONS:
        for wide in wide_codes(code):
            sweeps[(direction, wide)] = read_sparameters(folder / wide_file(direction, wide))
        curves[direction] = read_output(folder / f"compress_{direction}.txt", direction, MODEL_LEVELS_DBM)
    return gains, sweeps, curves


def worst_in_band(frequency, model_s, transistor_s, row, column):
    """Largest dB difference of one S parameter from 8 to 24 GHz, and its frequency."""
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    difference = np.abs(db(model_s[inside, row, column]) - db(transistor_s[inside, row, column]))
    index = int(np.argmax(difference))
    return float(difference[index]), float(frequency[inside][index])


def compare(blocks, model_results):
    """Model against transistors: the figures of the model bench."""
    gains, sweeps, curves = model_results
    figures = {"code": blocks.code}
    errors, code_errors, p1db = [], [], {}
    for direction in DIRECTIONS:
        for code in CODES:
            if (direction, code) not in gains:
                raise ModelError(f"the model run has no {direction} gain for code {code}")
            code_errors.append(abs(gains[(direction, code)] - blocks.gain[(direction, code)]))
        gain = gains[(direction, blocks.code)]
        errors.append(abs(gain - blocks.gain[(direction, blocks.code)]))
        figures[f"gain_{direction}_db"] = gain
        figures[f"error_{direction}_db"] = errors[-1]
        p1db[direction] = output_p1db(curves[direction])
        figures[f"op1db_{direction}_dbm"] = p1db[direction]

    # codes the fit never used, across the band
    for label, cell in (("s21", None), ("s11", (0, 0)), ("s22", (1, 1))):
        worst = (-1.0, None, None, None)
        for direction in DIRECTIONS:
            for code in CHECK_CODES:
                frequency, model_s = sweeps[(direction, code)]
                if not np.array_equal(frequency, blocks.frequency):
                    raise ModelError("the model was swept at other frequencies than the transistors")
                error, at = worst_in_band(frequency, model_s, blocks.sparameters[(direction, code)],
                                          *(cell or ports(direction)[::-1]))
                if error > worst[0]:
                    worst = (error, direction, code, at)
        error, direction, code, at = worst
        figures.update({f"codes_{label}_error_db": error, f"codes_{label}_code": code,
                        f"codes_{label}_ghz": at / 1e9, f"codes_{label}_reverse": int(direction == trim.REVERSE)})

    figures["error_db"] = max(errors)
    figures["error_codes_db"] = max(code_errors)
    figures["op1db_dbm"] = min(p1db.values())
    return figures


def run_bench(run_dir, header, netlist, root, hold_at, osdi, label):
    """Figures of the model bench, the block simulations and the fitted card."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model at {osdi}, so run `make model` first")
    blocks = simulate_blocks(run_dir, header, netlist, root, hold_at)
    parameters, quality = fit_parameters(blocks)
    card = Path(run_dir) / "bidiramp_fit.spice"
    fitted = f"at codes {', '.join(map(str, FIT_CODES))}"
    card.write_text(card_text(parameters, f"bidiramp model, corner {label} at {hold_at[0]:g} V and "
                                          f"{hold_at[1]:g} C, two-ports fitted {fitted} by bidiramp.model"))
    model_results = model_run(run_dir, card, osdi.resolve(), blocks.code, hold_at, root)
    figures = compare(blocks, model_results)
    figures.update(quality)
    figures["iptat_v"] = blocks.currents["v_iptat"]

    lines = blocks.search.table_lines()
    lines.append(f"trimmed code {blocks.code}, model fitted at {hold_at[0]:g} V and {hold_at[1]:g} C {fitted}, "
                 f"checked at codes {', '.join(map(str, CHECK_CODES))}")
    for (direction, code), curve in blocks.curves.items():
        steps = ", ".join(f"{level:g}:{output:.2f}" for level, output in curve)
        lines.append(f"compression {direction} code {code}, P1dB {blocks.p1db[(direction, code)]:.2f} dBm, "
                     f"available dBm:output dBm  {steps}")
    lines += [trim.format_figure(name, value) for name, value in figures.items()]
    return lines, blocks, parameters, card


# compression of every code, for make sweeps

def p1db_sweep(run_dir, blocks, card, osdi, header, netlist, root, hold_at, label):
    """The model's output P1dB of every code, against the transistors at the fitted and check
    codes in both directions, each run here in compression that the bench did not run. Returns
    CSV rows."""
    runs = [(direction, code) for code in (*FIT_CODES, *CHECK_CODES) for direction in DIRECTIONS
            if not (direction == COMPRESSED and code in compression_codes(blocks.code))]
    compression_runs(run_dir, runs, header, netlist, root)
    transistors = dict(blocks.p1db)
    for direction, code in runs:
        transistors[(direction, code)] = read_compression(port_folder(run_dir, direction, code), direction)[1]

    folder = Path(run_dir) / "model_codes"
    gains = model_deck_run(folder, VA_CODES_DECK, card, osdi, blocks.code, hold_at, root)

    rows = []
    for direction in DIRECTIONS:
        for code in CODES:
            curve = read_output(folder / f"compress_{direction}_{code}.txt", direction, MODEL_LEVELS_DBM)
            modelled = output_p1db(curve)
            measured = transistors.get((direction, code))
            role = "fit" if code in FIT_CODES else "check" if code in CHECK_CODES else ""
            rows.append({
                "corner": label, "direction": direction, "code": code,
                "gain_db": f"{gains[(direction, code)]:.3f}",
                "op1db_model_dbm": f"{modelled:.2f}",
                "op1db_transistors_dbm": "" if measured is None else f"{measured:.2f}",
                "difference_db": "" if measured is None else f"{modelled - measured:.2f}",
                "role": role,
            })
    return rows


# command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bidiramp.model",
                                     description="Fit the bidiramp Verilog-A model and compare it with the transistors.")
    parser.add_argument("--corner", choices=sorted(corners.ALL_CORNERS), default="tt",
                        help="corner when SIGNOFF_HEADER is unset")
    parser.add_argument("--netlist", help="leaf cell netlist (default: SIGNOFF_NETLIST)")
    parser.add_argument("--run-dir", help="run folder (default: SIGNOFF_DIR or build/model/CORNER)")
    parser.add_argument("--osdi", default=OSDI, help="compiled model")
    parser.add_argument("--card", help="also copy the fitted model card here")
    parser.add_argument("--p1db-sweep", metavar="CSV",
                        help="also write the output P1dB of every code (model) against the transistors")
    return parser.parse_args(argv)


def main(argv=None):
    argv_used = sys.argv[1:] if argv is None else list(argv)
    arguments = parse_arguments(argv_used)
    started = time.monotonic()
    root = Path.cwd().resolve()
    try:
        netlist, header, run_dir = corners.run_inputs(
            arguments.netlist, arguments.run_dir, arguments.corner, None, root / "build" / "model")
        run_dir = run_dir.resolve()
        if os.environ.get("SIGNOFF_HEADER"):
            hold_at = (trim.number_from_environment("SIGNOFF_VDD"),
                       trim.number_from_environment("SIGNOFF_TEMP"))
        else:
            corner = corners.ALL_CORNERS[arguments.corner]
            hold_at = (corner.vdd, corner.temp)
        label = os.environ.get("SIGNOFF_CORNER") or arguments.corner
        osdi = (root / arguments.osdi).resolve()
        lines, blocks, parameters, card = run_bench(run_dir, header.resolve(), netlist.resolve(), root, hold_at,
                                        osdi, label)
        if arguments.p1db_sweep:
            rows = p1db_sweep(run_dir, blocks, card, osdi, header.resolve(),
                              netlist.resolve(), root, hold_at, label)
            run = {"generated by": shlex.join(["python3", "-m", "bidiramp.model", *argv_used]),
                   "commit": sweeps.git_commit(root), "date": time.strftime("%Y-%m-%d"),
                   "core netlist": sweeps.netlist_text(netlist, "core", root),
                   "runs": f"model bench and compression runs, {time.monotonic() - started:.0f} s of wall time"}
            sweeps.write_table(Path(arguments.p1db_sweep), run, list(rows[0]),
                               [list(row.values()) for row in rows], root)
        if arguments.card:
            Path(arguments.card).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.card).write_text(card.read_text())
    except (ModelError, trim.TrimError, bench.BenchError, toggle.ToggleDataError,
            ngspice.SimulationError, hierarchy.HierarchyError, sweeps.SweepError, OSError, RuntimeError,
            ValueError, np.linalg.LinAlgError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
