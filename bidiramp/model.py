"""Verilog-A model of bidiramp: block simulations, fit, and the model against the transistors."""

import argparse
import math
import csv
import hashlib
import os
import shlex
import subprocess
import time
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bidiramp import bench, corners, hierarchy, ngspice, toggle, trim

FREQUENCY = trim.FREQUENCY
BAND = (8e9, 24e9)
Z0 = 50.0
CODES = trim.CODES
DIRECTIONS = (trim.FORWARD, trim.REVERSE)

# wideband sweep of the fitted code, and the fit
SWEEP = (120, 0.5e9, 60e9)
W0 = 2 * math.pi * 20e9
SECTIONS = 5
FIT_ITERATIONS = 15
BAND_WEIGHT = 3.0

# Amplitude steps of the compression runs: available power at the active input, the tone
# read over the last four periods of each step. The first step is the small-signal
# reference, held longer while the port networks and the base bias settle, so that the
# reading of the tone in a transient cancels out of the compression. At the slow corner the
# gain falls by 1 dB well below the hard limit, so the steps start low.
REFERENCE_DBM = -35.0
LEVELS_DBM = (REFERENCE_DBM,) + tuple(-20.0 + 2.0 * step for step in range(14))
# Low codes at the fast corner hold their gain beyond +6 dBm, so the sweep goes further.
SWEEP_LEVELS_DBM = (REFERENCE_DBM,) + tuple(-20.0 + 2.0 * step for step in range(17))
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

# Y parameter of each model term: current into port i for the voltage at port j
TERMS = {"yaa": (0, 0), "yba": (1, 0), "yab": (0, 1), "ybb": (1, 1)}
SUFFIX = {trim.FORWARD: "f", trim.REVERSE: "r"}
PORT_NODES = ("rfa", "rfb")


class ModelError(RuntimeError):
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


def vector_fit(s, responses, weights, pairs=SECTIONS, iterations=FIT_ITERATIONS):
    """Fit responses[:, m] ~ sum of partial fractions + d + e s, with common poles.

    s is normalised complex frequency. Returns the poles and, for each response, the basis
    coefficients followed by d and e.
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
        coefficients.append(_solve(matrix, responses[:, index] * weight))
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


def sections_response(s, denominators, numerators, constant, slope):
    """Response of one term as the Verilog-A model computes it."""
    s = np.asarray(s)
    total = constant + slope * s
    for (a0, a1), (b0, b1) in zip(denominators, numerators):
        total = total + (b0 + b1 * s) / (s * s + a1 * s + a0)
    return total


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
    times = []
    start = 0.0
    for index in range(len(levels)):
        end = start + (FIRST_STEP if index == 0 else STEP)
        times.append((start, end))
        start = end
    return times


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
    """Available input power and output power of each step, both in dBm."""
    curve = []
    period = 1 / frequency
    for (start, end), level in zip(step_times(levels), levels):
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
    raise ModelError(f"only {max(compression):.2f} dB of compression up to "
                     f"{curve[-1][0]:g} dBm available")


# simulator results

def read_sparameters(path, points=SWEEP[0]):
    """Frequencies and 2x2 S matrices from a wrdata file of real and imaginary parts."""
    names = ["real(s_1_1)", "imag(s_1_1)", "real(s_2_1)", "imag(s_2_1)",
             "real(s_1_2)", "imag(s_1_2)", "real(s_2_2)", "imag(s_2_2)"]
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
    sparameters: dict   # direction -> S matrices of the trimmed code
    curves: dict        # direction -> [(available dBm, output dBm)]
    p1db: dict          # direction -> output P1dB, dBm


def fitted_two_port(parameters, direction, code=None, frequency=FREQUENCY):
    """The model's Y matrices from its parameters, at one frequency or an array of them, the
    transfer scaled for code."""
    suffix = SUFFIX[direction]
    s = 1j * 2 * math.pi * np.asarray(frequency, float) / parameters["w0"]
    denominators = [(parameters[f"a0_{index}"], parameters[f"a1_{index}"])
                    for index in range(1, SECTIONS + 1)]
    admittance = np.zeros(s.shape + (2, 2), complex)
    for term, (row, column) in TERMS.items():
        name = f"{term}_{suffix}"
        numerators = [(parameters[f"{name}_b0_{index}"], parameters[f"{name}_b1_{index}"])
                      for index in range(1, SECTIONS + 1)]
        admittance[..., row, column] = sections_response(s, denominators, numerators,
                                                         parameters[f"{name}_d"], parameters[f"{name}_e"])
    if code is not None:
        source, load = ports(direction)
        admittance[..., load, source] *= parameters[f"scale_{suffix}_{code}"]
    return admittance


def fit_parameters(blocks):
    """Every parameter of the Verilog-A model from the block simulations."""
    frequency = blocks.frequency
    s = 1j * 2 * math.pi * frequency / W0
    band = (frequency >= BAND[0] - 1e9) & (frequency <= BAND[1] + 1e9)

    # one response per direction and term, weighted to its own size and to the band
    responses, keys = [], []
    for direction in DIRECTIONS:
        admittance = s_to_y(blocks.sparameters[direction])
        for term, (row, column) in TERMS.items():
            responses.append(admittance[:, row, column])
            keys.append((direction, term))
    responses = np.array(responses).T
    weights = np.ones(responses.shape) / np.sqrt(np.mean(np.abs(responses) ** 2, axis=0))
    weights[band] *= BAND_WEIGHT
    poles, coefficients = vector_fit(s, responses, weights)
    denominators, numerators = second_order_sections(poles, coefficients)
    if len(denominators) != SECTIONS:
        raise ModelError(f"the fit gave {len(denominators)} sections, the model has {SECTIONS}")

    parameters = {"w0": W0, "code_ref": blocks.code}
    for index, (a0, a1) in enumerate(denominators, start=1):
        parameters[f"a0_{index}"] = a0
        parameters[f"a1_{index}"] = a1
    order = coefficients.shape[1] - 2
    for (direction, term), c, numerator in zip(keys, coefficients, numerators):
        name = f"{term}_{SUFFIX[direction]}"
        parameters[f"{name}_d"] = c[order]
        parameters[f"{name}_e"] = c[order + 1]
        for index, (b0, b1) in enumerate(numerator, start=1):
            parameters[f"{name}_b0_{index}"] = b0
            parameters[f"{name}_b1_{index}"] = b1

    # Transfer scale of every code for its gain at 16 GHz, on the transistors' own two-port
    # of the fitted code, so that the fit's error at 16 GHz stays in the comparison
    for direction in DIRECTIONS:
        admittance = at_frequency(frequency, s_to_y(blocks.sparameters[direction]))
        for code in CODES:
            parameters[f"scale_{SUFFIX[direction]}_{code}"] = code_scale(
                admittance, direction, blocks.gain[(direction, code)])

    # supply current, a straight line through codes 0 and 15
    last = CODES[-1]
    for direction in DIRECTIONS:
        suffix = SUFFIX[direction]
        low = blocks.currents[f"idd_{direction}_code0"]
        high = blocks.currents[f"idd_{direction}_code{last}"]
        parameters[f"idd_{suffix}_0"] = low
        parameters[f"idd_{suffix}_1"] = (high - low) / last
    parameters["idd_idle"] = blocks.currents["idd_idle"]
    vdd, pin_voltage, pin_current = (blocks.currents[name] for name in ("vdd", "v_iptat", "i_iptat"))
    if not pin_current > 0 or not vdd > pin_voltage:
        raise ModelError(f"reference pin at {pin_voltage:g} V with {pin_current:g} A cannot be a resistor to VDD")
    parameters["r_iptat"] = (vdd - pin_voltage) / pin_current

    # Transfer current limit from the output P1dB of the fitted code, on the fitted two-port
    # at 16 GHz. Only that code is run in compression here, so the limit is the same for
    # every code until a sweep fits its slope.
    for direction in DIRECTIONS:
        suffix = SUFFIX[direction]
        parameters[f"isat_{suffix}"] = limit_for_p1db(fitted_two_port(parameters, direction),
                                                      direction, blocks.p1db[direction])
        parameters[f"isat_step_{suffix}"] = 0.0

    # fit quality on the transistors' own sweep
    quality = {}
    for direction in DIRECTIONS:
        fitted_s = y_to_s(fitted_two_port(parameters, direction, frequency=frequency))
        measured = blocks.sparameters[direction]
        inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
        source, load = ports(direction)
        quality[f"fit_gain_band_{direction}_db"] = float(np.max(np.abs(
            db(fitted_s[inside, load, source]) - db(measured[inside, load, source]))))
        quality[f"fit_s_max_{direction}"] = float(np.max(np.abs(fitted_s - measured)))
    return parameters, quality


def card_text(parameters, title):
    lines = [f"* {title}", f".model {MODEL_NAME} bidiramp_va"]
    for name, value in parameters.items():
        text = str(value) if isinstance(value, int) else f"{value:.12g}"
        lines.append(f"+ {name}={text}")
    return "\n".join(lines) + "\n"


# decks

def blocks_control(table_name, hold_at):
    """Every code both ways at 27 C and 1.5 V, again at the run's own supply and temperature
    where they differ, and the currents the model needs."""
    vdd, temp = hold_at
    lines = [".control", *trim.SETUP_LINES]
    lines.append("foreach code " + " ".join(str(code) for code in CODES))
    for direction in DIRECTIONS:
        lines += trim.point_lines("trim", direction, "$code", trim.TRIM_TEMP, table_name, "  ")
    lines.append("end")
    lines.append(f"alterparam vdd = {vdd:g}")
    if (vdd, temp) != (trim.TRIM_VDD, trim.TRIM_TEMP):
        lines.append("foreach code " + " ".join(str(code) for code in CODES))
        for direction in DIRECTIONS:
            lines += trim.point_lines("corner", direction, "$code", temp, table_name, "  ")
        lines.append("end")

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


def port_deck(template, direction, code, header, netlist, root, levels=LEVELS_DBM):
    """The wideband sweep and the compression run of one direction on the transistors."""
    level, _ = trim.DIRECTIONS[direction]
    text = Path(template).read_text().replace("$STOP", stop_time(levels))
    cells = [netlist] + [Path(root) / path for path in trim.MACRO_FILES]
    composed = bench.compose(text, header, netlist, root, code, hierarchy.thermal_nodesets(cells),
                             hierarchy.core_is_flat(cells))
    extra = [f".param dir={level}", *stimulus_lines(levels)]
    return composed.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")


def model_deck(template, card, osdi, code, hold_at, root):
    """The Verilog-A model in the same pins, ports and tone as the transistors, with finer
    amplitude steps because it runs fast."""
    vdd, temp = hold_at
    text = Path(template).read_text()
    for key, value in (("$ROOT", str(root)), ("$OSDI", str(osdi)), ("$CODE", str(code)),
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

def run_parallel(jobs):
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def port_folder(run_dir, direction, code=None):
    return Path(run_dir) / (f"port_{direction}" + ("" if code is None else f"_code{code}"))


def port_run(run_dir, direction, code, header, netlist, root, folder=None, levels=LEVELS_DBM):
    folder = folder or port_folder(run_dir, direction)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model_port.cir"
    for name in ("wide.txt", "compress.txt"):
        (folder / name).unlink(missing_ok=True)
    deck.write_text(port_deck(Path(root) / PORT_DECK, direction, code, header, netlist, root, levels))
    ngspice.run(deck, folder)


def simulate_blocks(run_dir, header, netlist, root, hold_at):
    """Every code both ways, then the trimmed code wideband and in compression, both
    directions at once."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / BLOCKS_TABLE).unlink(missing_ok=True)
    macro_files = [Path(root) / path for path in trim.MACRO_FILES]
    deck = run_dir / "model_blocks.cir"
    deck.write_text(trim.deck_text(header, netlist, macro_files, Path(root) / trim.FIXTURE, BLOCKS_TABLE,
                                   control=blocks_control(BLOCKS_TABLE, hold_at),
                                   title="bidiramp model blocks: every code both ways"))
    ngspice.run(deck, run_dir)
    code = read_tables(run_dir)[0].code

    # the macro deck names nested includes by $ROOT, which ngspice reads from the environment
    os.environ["ROOT"] = str(root)
    run_parallel([lambda direction=direction: port_run(run_dir, direction, code, header, netlist, root)
                  for direction in DIRECTIONS])
    return read_blocks(run_dir)


def read_tables(run_dir):
    tables = trim.read_points(Path(run_dir) / BLOCKS_TABLE, ("trim", "corner"))
    search = trim.summarize(tables["trim"])
    corner_table = tables["corner"] if tables["corner"] else tables["trim"]
    trim.check_complete(corner_table)
    return search, corner_table


def read_blocks(run_dir):
    """The block simulations of a run folder, as the fit takes them."""
    run_dir = Path(run_dir)
    search, corner_table = read_tables(run_dir)
    currents = bench.read_figures(run_dir / "model_blocks.log", CURRENT_FIGURES)
    frequency = None
    sparameters, curves, p1db = {}, {}, {}
    for direction in DIRECTIONS:
        folder = port_folder(run_dir, direction)
        sweep, matrices = read_sparameters(folder / "wide.txt")
        if frequency is None:
            frequency = sweep
        elif not np.array_equal(sweep, frequency):
            raise ModelError("the two directions were swept at different frequencies")
        sparameters[direction] = matrices
        curves[direction] = read_output(folder / "compress.txt", direction)
        p1db[direction] = output_p1db(curves[direction])
    return Blocks(search.code, search, corner_table, currents, frequency, sparameters, curves, p1db)


def model_run(run_dir, card, osdi, code, hold_at, root):
    folder = Path(run_dir) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    outputs = ["codes.txt"] + [f"{kind}_{direction}.txt" for kind in ("wide", "compress")
                               for direction in DIRECTIONS]
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    deck = folder / "model_va.cir"
    deck.write_text(model_deck(Path(root) / VA_DECK, card, osdi, code, hold_at, root))
    ngspice.run(deck, folder)
    codes = trim.read_points(folder / "codes.txt", ("model",))["model"]
    results = []
    for direction in DIRECTIONS:
        frequency, matrices = read_sparameters(folder / f"wide_{direction}.txt")
        curve = read_output(folder / f"compress_{direction}.txt", direction, MODEL_LEVELS_DBM)
        results.append((frequency, matrices, codes, curve))
    return results


def compare(blocks, model_results):
    """Model against transistors: the figures of the model bench."""
    figures = {"code": blocks.code}
    errors, band_errors, code_errors, match_errors, p1db = [], [], [], [], {}
    for direction, (frequency, matrices, codes, curve) in zip(DIRECTIONS, model_results):
        if not np.array_equal(frequency, blocks.frequency):
            raise ModelError("the model was swept at other frequencies than the transistors")
        source, load = ports(direction)
        transistors = blocks.sparameters[direction]
        gain_model = float(db(at_frequency(frequency, matrices[:, load, source])))
        gain_transistors = float(db(at_frequency(frequency, transistors[:, load, source])))
        error = abs(gain_model - gain_transistors)
        errors.append(error)
        figures[f"gain_{direction}_db"] = gain_model
        figures[f"error_{direction}_db"] = error

        inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
        band_errors.append(float(np.max(np.abs(db(matrices[inside, load, source])
                                                - db(transistors[inside, load, source])))))
        match_errors.append(float(np.max(np.abs(matrices[inside] - transistors[inside]))))
        for code in CODES:
            if (direction, code) not in codes:
                raise ModelError(f"the model run has no {direction} gain for code {code}")
            code_errors.append(abs(codes[(direction, code)] - blocks.gain[(direction, code)]))

        p1db[direction] = output_p1db(curve)
        figures[f"op1db_{direction}_dbm"] = p1db[direction]
        figures[f"op1db_transistors_{direction}_dbm"] = blocks.p1db[direction]

    figures["error_db"] = max(errors)
    figures["error_band_db"] = max(band_errors)
    figures["s_error_band"] = max(match_errors)
    figures["error_codes_db"] = max(code_errors)
    figures["op1db_dbm"] = min(p1db.values())
    figures["op1db_transistors_dbm"] = min(blocks.p1db.values())
    return figures


def run_bench(run_dir, header, netlist, root, hold_at, osdi, label):
    """Figures of the model bench, the block simulations and the fitted card."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model at {osdi}, so run `make model` first")
    blocks = simulate_blocks(run_dir, header, netlist, root, hold_at)
    parameters, quality = fit_parameters(blocks)
    card = Path(run_dir) / "bidiramp_fit.spice"
    card.write_text(card_text(parameters, f"bidiramp model, corner {label} at {hold_at[0]:g} V and "
                                          f"{hold_at[1]:g} C, fitted at code {blocks.code} by bidiramp.model"))
    model_results = model_run(run_dir, card, osdi.resolve(), blocks.code, hold_at, root)
    figures = compare(blocks, model_results)
    figures.update(quality)
    figures["iptat_v"] = blocks.currents["v_iptat"]

    lines = blocks.search.table_lines()
    lines.append(f"trimmed code {blocks.code}, model fitted at {hold_at[0]:g} V and {hold_at[1]:g} C")
    for direction in DIRECTIONS:
        steps = ", ".join(f"{level:g}:{output:.2f}" for level, output in blocks.curves[direction])
        lines.append(f"compression {direction}, available dBm:output dBm  {steps}")
    lines += [trim.format_figure(name, value) for name, value in figures.items()]
    return lines, blocks, parameters, card


# compression of every code, for make sweeps

SWEEP_FIT_CODES = (CODES[0], CODES[-1])
SWEEP_CHECK_CODES = (7, 8)


def p1db_sweep(run_dir, blocks, parameters, card, osdi, header, netlist, root, hold_at, label):
    """Fit the slope of the transfer limit and take the output P1dB of every code.

    The transistors are run in compression at codes 0 and 15 besides the fitted code, and the
    limit becomes the least-squares line through the three. One more code, which the line
    never saw, checks it. The card is written again with the slope. Returns CSV rows.
    """
    check = next(code for code in SWEEP_CHECK_CODES if code != blocks.code)
    fit_codes = sorted({*SWEEP_FIT_CODES, blocks.code})
    jobs = [(direction, code) for direction in DIRECTIONS for code in sorted({*fit_codes, check})
            if code != blocks.code]
    os.environ["ROOT"] = str(root)
    run_parallel([lambda direction=direction, code=code: port_run(
        run_dir, direction, code, header, netlist, root, port_folder(run_dir, direction, code),
        SWEEP_LEVELS_DBM) for direction, code in jobs])
    transistors = {(direction, blocks.code): blocks.p1db[direction] for direction in DIRECTIONS}
    for direction, code in jobs:
        curve = read_output(port_folder(run_dir, direction, code) / "compress.txt", direction,
                            SWEEP_LEVELS_DBM)
        transistors[(direction, code)] = output_p1db(curve)

    for direction in DIRECTIONS:
        suffix = SUFFIX[direction]
        limits = [limit_for_p1db(fitted_two_port(parameters, direction, code), direction,
                                 transistors[(direction, code)]) for code in fit_codes]
        offsets = np.array(fit_codes, float) - blocks.code
        step, at_reference = np.polyfit(offsets, limits, 1)
        parameters[f"isat_{suffix}"] = float(at_reference)
        parameters[f"isat_step_{suffix}"] = float(step)
    card.write_text(card_text(parameters, f"bidiramp model, corner {label} at {hold_at[0]:g} V and "
                                          f"{hold_at[1]:g} C, fitted at code {blocks.code} and its "
                                          f"limit at codes {', '.join(map(str, fit_codes))} "
                                          "by bidiramp.model --p1db-sweep"))

    folder = Path(run_dir) / "model_codes"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = folder / "model_va_codes.cir"
    deck.write_text(model_deck(Path(root) / VA_CODES_DECK, card, osdi, blocks.code, hold_at, root))
    ngspice.run(deck, folder)
    gains = trim.read_points(folder / "codes.txt", ("model",))["model"]

    rows = []
    for direction in DIRECTIONS:
        for code in CODES:
            curve = read_output(folder / f"compress_{direction}_{code}.txt", direction, MODEL_LEVELS_DBM)
            modelled = output_p1db(curve)
            measured = transistors.get((direction, code))
            role = "fit" if code in fit_codes else "check" if code == check else ""
            rows.append({
                "corner": label, "direction": direction, "code": code,
                "gain_db": f"{gains[(direction, code)]:.3f}",
                "op1db_model_dbm": f"{modelled:.2f}",
                "op1db_transistors_dbm": "" if measured is None else f"{measured:.2f}",
                "difference_db": "" if measured is None else f"{modelled - measured:.2f}",
                "role": role,
            })
    return rows


def current_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip() or "unknown"


def write_csv(path, rows, command, commit, netlist, seconds):
    """Rows in the layout of the sweep result files, with the run in the leading comments."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    run = {"generated by": command, "commit": commit, "date": time.strftime("%Y-%m-%d"),
           "core netlist": f"{netlist} (sha256 {digest})",
           "runs": f"model bench and compression runs, {seconds:.0f} s of wall time"}
    with open(path, "w", newline="") as stream:
        stream.write("".join(f"# {key}: {value}\n" for key, value in run.items()))
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(rows[0])
        writer.writerows(row.values() for row in rows)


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
    commit = current_commit()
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
            rows = p1db_sweep(run_dir, blocks, parameters, card, osdi, header.resolve(),
                              netlist.resolve(), root, hold_at, label)
            command = "python3 -m bidiramp.model " + " ".join(shlex.quote(word) for word in argv_used)
            write_csv(arguments.p1db_sweep, rows, command, commit, arguments.netlist or netlist,
                      time.monotonic() - started)
        if arguments.card:
            Path(arguments.card).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.card).write_text(card.read_text())
    except (ModelError, trim.TrimError, bench.BenchError, toggle.ToggleDataError,
            ngspice.SimulationError, hierarchy.HierarchyError, OSError, RuntimeError,
            ValueError, np.linalg.LinAlgError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
