import math
import re
from pathlib import Path

import numpy as np
import pytest

from bidiramp import model, trim, va

CASES = Path(__file__).parent / "cases" / "model"


# two-port conversions

def test_series_resistor_s_parameters():
    resistance = 50.0
    admittance = np.array([[[1 / resistance, -1 / resistance], [-1 / resistance, 1 / resistance]]])
    s = model.y_to_s(admittance)[0]
    assert s[0, 0] == pytest.approx(1 / 3)
    assert s[1, 0] == pytest.approx(2 / 3)
    assert np.allclose(model.s_to_y(model.y_to_s(admittance)), admittance)


# vector fitting

def synthetic_responses(s):
    poles = [complex(-0.05, 0.4), complex(-0.2, 1.3), complex(-0.8, 0), complex(-2.0, 0)]
    residues = [[complex(0.01, 0.002), complex(-0.004, 0.01), 0.05, 0.02],
                [complex(-0.2, 0.05), complex(0.03, -0.02), -0.3, 0.1]]
    constants = [(0.02, 0.004), (-0.01, 0.0)]
    responses = []
    for residue, (constant, slope) in zip(residues, constants):
        total = constant + slope * s
        for pole, r in zip(poles, residue):
            if pole.imag == 0:
                total = total + r / (s - pole.real)
            else:
                total = total + r / (s - pole) + np.conj(r) / (s - np.conj(pole))
        responses.append(total)
    return np.array(responses).T


def test_vector_fit_recovers_a_known_response():
    s = 1j * np.linspace(0.02, 3.0, 200)
    responses = synthetic_responses(s)
    weights = np.ones(responses.shape)
    poles, coefficients = model.vector_fit(s, responses, weights, pairs=3, iterations=20)
    fitted = model.evaluate(s, poles, coefficients)
    assert np.max(np.abs(fitted - responses)) < 1e-6 * np.max(np.abs(responses))


def test_sections_equal_the_partial_fractions():
    s = 1j * np.linspace(0.02, 3.0, 200)
    responses = synthetic_responses(s)
    poles, coefficients = model.vector_fit(s, responses, np.ones(responses.shape), pairs=3, iterations=20)
    assert sum(pole.imag == 0 for pole in poles) == 2
    fitted = model.evaluate(s, poles, coefficients)
    denominators, numerators = model.second_order_sections(poles, coefficients)
    order = coefficients.shape[1] - 2
    for index, c in enumerate(coefficients):
        rebuilt = va.sections_response(s, denominators, numerators[index], c[order], c[order + 1])
        assert np.allclose(rebuilt, fitted[:, index], rtol=1e-9, atol=1e-12)


def test_odd_real_poles_are_refused():
    poles = [complex(-0.5, 0), complex(-0.1, 1.0)]
    coefficients = np.array([[1.0, 0.5, 0.2, 0.0, 0.0]])
    with pytest.raises(model.ModelError, match="real poles"):
        model.second_order_sections(poles, coefficients)


# compression

@pytest.mark.parametrize("drive", [0.05, 0.6, 3.0])
def test_tanh_fundamental_by_direct_transform(drive):
    time = np.arange(4096) / 4096
    wave = np.tanh(drive * np.sin(2 * np.pi * time))
    fundamental = 2 * abs(np.fft.rfft(wave)[1]) / time.size
    assert model.tanh_fundamental(drive) == pytest.approx(fundamental, rel=1e-6)


def test_level_amplitude_is_the_emf_for_available_power():
    # 0 dBm available into 50 ohm: 0.316 V peak across the load, twice that as EMF
    assert model.level_amplitude(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))


def stepped_tone(output_dbm, frequency=model.FREQUENCY, step=0.5e-12, levels=model.LEVELS_DBM):
    stop = model.step_times(levels)[-1][1]
    time = np.arange(0, stop + step / 2, step)
    output = np.zeros_like(time)
    for (start, end), power in zip(model.step_times(levels), output_dbm):
        inside = (time >= start) & (time <= end)
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        output[inside] = amplitude * np.sin(2 * np.pi * frequency * time[inside])
    return time, output


def test_compression_curve_reads_output_power():
    powers = [level + 9.0 - 0.1 * index for index, level in enumerate(model.LEVELS_DBM)]
    time, output = stepped_tone(powers)
    curve = model.compression_curve(time, output)
    assert [level for level, _ in curve] == list(model.LEVELS_DBM)
    assert [output for _, output in curve] == pytest.approx(powers, abs=0.01)


def write_compression(folder, gain, limit, stop=None):
    """A port folder's compress.txt for a stage of this gain whose output clips at limit dBm,
    cut short at stop seconds as a run stopped past its 1 dB point."""
    powers = [min(level + gain, limit + 0.3 * (level + gain - limit)) for level in model.LEVELS_DBM]
    time, output = stepped_tone(powers, step=1e-12)
    if stop is not None:
        output, time = output[time <= stop + 2e-12], time[time <= stop + 2e-12]
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{t:.6e} 0 {v:.6e} 0" for t, v in zip(time, output))
    (folder / "compress.txt").write_text("time v(rfa) v(rfb) v(amp)\n" + rows + "\n")


@pytest.mark.parametrize("limit", [-2.0, 9.0, 14.0])
def test_compression_reads_a_run_stopped_past_its_1db_point(tmp_path, limit):
    steps = model.step_times()
    crossing = next(index for index, level in enumerate(model.LEVELS_DBM)
                    if index and level + 9.0 - limit > 1.0 / 0.7)
    write_compression(tmp_path, 9.0, limit, stop=steps[crossing][1])
    curve, p1db = model.read_compression(tmp_path, trim.FORWARD)
    assert len(curve) == crossing + 1
    assert limit - 1.0 < p1db < limit + 1.0


def test_compression_short_at_the_last_step_fails(tmp_path):
    write_compression(tmp_path, 9.0, 40.0)
    with pytest.raises(model.ShortOfCompression, match="up to 12 dBm"):
        model.read_compression(tmp_path, trim.FORWARD)
    with pytest.raises(model.ModelError, match="not found"):
        model.read_compression(tmp_path / "empty", trim.FORWARD)


@pytest.mark.parametrize("direction, node", [(trim.FORWARD, "rfb"), (trim.REVERSE, "rfa")])
def test_compression_run_stops_on_the_output_tone(direction, node):
    lines = model.compression_lines(direction)
    steps = model.step_times()
    assert lines[1] == f"stop when time > {steps[0][1]:.4g}"
    assert f"let limit = 0.891251*level_0/{model.level_amplitude(model.REFERENCE_DBM):.6g}" in lines
    assert sum(line.strip() == "resume" for line in lines) == len(steps) - 1
    assert sum(line.strip().startswith("stop when") for line in lines) == len(steps) - 1
    assert all(f"v({node})" in line for line in lines if " rms " in line)
    assert lines[-1].startswith("wrdata compress.txt")


def test_output_p1db_interpolates_the_first_crossing():
    curve = [(-30.0, -21.0), (-10.0, -1.0), (-8.0, 0.8), (-6.0, 2.4), (-4.0, 3.5)]
    # gain 9, 8.8, 8.4, 7.5 against 9 dB at the reference: 1 dB reached between -6 and -4 dBm
    share = (1.0 - 0.6) / (1.5 - 0.6)
    assert model.output_p1db(curve) == pytest.approx(2.4 + share * (3.5 - 2.4))


def test_output_p1db_takes_the_reference_from_the_first_step():
    curve = [(-30.0, -20.0), (-10.0, -1.0), (-8.0, 0.8), (-6.0, 2.4)]
    # against 10 dB the step at -10 dBm is already 1 dB down
    with pytest.raises(model.ModelError, match="already"):
        model.output_p1db(curve)


def test_output_p1db_takes_the_first_crossing_only():
    curve = [(-30.0, -21.0), (-10.0, -1.0), (-8.0, 0.0), (-6.0, 2.9), (-4.0, 3.5)]
    assert model.output_p1db(curve) == pytest.approx(0.0)


def test_output_p1db_refuses_a_curve_that_never_compresses():
    with pytest.raises(model.ModelError, match="only"):
        model.output_p1db([(-30.0, -21.0), (-10.0, -1.0), (-8.0, 0.9)])


def test_output_p1db_needs_a_reference_and_two_steps():
    with pytest.raises(model.ModelError, match="steps"):
        model.output_p1db([(-30.0, -21.0), (-10.0, -1.0)])


def test_limit_for_p1db_without_feedback():
    # With no reverse transfer the output fundamental is the limiter's over the output port's
    # admittance and the load, so the 1 dB point follows from tanh alone.
    admittance = np.array([[0.02, 0.0], [-0.08 + 0.03j, 0.012 - 0.004j]])
    limit = model.limit_for_p1db(admittance, trim.FORWARD, 6.5)
    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if model.tanh_fundamental(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    amplitude = limit * model.tanh_fundamental(low) / abs(admittance[1, 1] + 1 / model.Z0)
    assert 10 * math.log10(amplitude ** 2 / (2 * model.Z0) / 1e-3) == pytest.approx(6.5, abs=0.02)


def test_limit_for_p1db_reverse_uses_the_other_port():
    admittance = np.array([[0.012 - 0.004j, -0.08 + 0.03j], [0.0, 0.02]])
    forward = np.array([[0.02, 0.0], [-0.08 + 0.03j, 0.012 - 0.004j]])
    assert model.limit_for_p1db(admittance, trim.REVERSE, 6.5) == pytest.approx(
        model.limit_for_p1db(forward, trim.FORWARD, 6.5), rel=1e-9)


# simulator results

def test_sparameters_read_from_wrdata():
    frequency, matrices = model.read_sparameters(CASES / "wide_good.txt", points=3)
    assert frequency.tolist() == [8e9, 16e9, 24e9]
    assert matrices[1, 1, 0] == pytest.approx(complex(2.5, -1.5))
    assert matrices[1, 0, 1] == pytest.approx(complex(0.1, 0.02))


@pytest.mark.parametrize("name", ["wide_missing.txt", "wide_garbled.txt", "wide_not_finite.txt",
                                  "wide_no_header.txt"])
def test_bad_sparameter_files_fail(name):
    with pytest.raises(model.ModelError):
        model.read_sparameters(CASES / name, points=3)


def test_sparameter_count_is_checked():
    with pytest.raises(model.ModelError, match="frequencies"):
        model.read_sparameters(CASES / "wide_good.txt", points=120)


def test_frequency_must_be_in_the_sweep():
    with pytest.raises(model.ModelError, match="16 GHz"):
        model.at_frequency(np.array([8e9, 15e9, 24e9]), np.array([1.0, 2.0, 3.0]))


# interpolation in code

def test_code_weights_are_straight_lines_between_fitted_codes():
    assert va.code_weights(0) == [1.0, 0.0, 0.0, 0.0]
    assert va.code_weights(3) == pytest.approx([0.4, 0.6, 0.0, 0.0])
    assert va.code_weights(12) == pytest.approx([0.0, 0.0, 0.6, 0.4])
    assert va.code_weights(15) == [0.0, 0.0, 0.0, 1.0]
    for code in model.CODES:
        assert sum(va.code_weights(code)) == pytest.approx(1.0)
    assert va.interpolated([1.0, 2.0, 4.0, 8.0], 7) == pytest.approx(2.0 + 0.4 * 2.0)


def synthetic_parameters(through):
    """A model card whose transfer term is `through` S at each fitted code, flat in frequency."""
    parameters = {"w0": model.W0}
    for slot, code in enumerate(model.FIT_CODES):
        parameters[f"fit_{slot}"] = code
    for index in range(1, model.SECTIONS + 1):
        parameters[f"a0_{index}"], parameters[f"a1_{index}"] = 1.0, 2.0
    for suffix in model.SUFFIX.values():
        for slot in range(len(model.FIT_CODES)):
            for term in model.TERMS:
                name = f"{term}_{suffix}{slot}"
                parameters[f"{name}_d"] = {"yaa": 0.02, "ybb": 0.02, "yba": -through[slot],
                                           "yab": -through[slot]}[term]
                parameters[f"{name}_e"] = 0.0
                for index in range(1, model.SECTIONS + 1):
                    parameters[f"{name}_b0_{index}"] = parameters[f"{name}_b1_{index}"] = 0.0
        for code in model.CODES:
            parameters[f"scale_{suffix}_{code}"] = 1.0 + 0.01 * code
    return parameters


@pytest.mark.parametrize("direction", model.DIRECTIONS)
def test_two_port_mixes_the_fitted_codes(direction):
    parameters = synthetic_parameters([0.01, 0.02, 0.04, 0.08])
    source, load = model.ports(direction)
    plain = va.fitted_two_port(parameters, direction, 7, scaled=False)
    assert plain[load, source] == pytest.approx(-(0.6 * 0.02 + 0.4 * 0.04))
    assert plain[source, source] == pytest.approx(0.02)
    scaled = va.fitted_two_port(parameters, direction, 7)
    assert scaled[load, source] == pytest.approx(1.07 * plain[load, source])
    assert scaled[source, load] == pytest.approx(plain[source, load])


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_cards_name_only_model_parameters(corner):
    text = (Path(__file__).parents[1] / "model" / "bidiramp.va").read_text()
    declared = set(re.findall(r"(\w+) = [-0-9.e]+", text))
    card = (Path(__file__).parents[1] / "model" / "cards" / f"bidiramp_{corner}.spice").read_text()
    names = [line[2:].split("=")[0] for line in card.splitlines() if line.startswith("+ ")]
    assert len(names) > 500
    assert sorted(set(names) - declared) == []


@pytest.mark.parametrize("trimmed, knots", [(13, (10, 15)), (9, (5, 10)), (10, (9, 11)), (0, (-1, 1))])
def test_trim_knot_lies_between_fitted_codes(trimmed, knots):
    assert va.trim_knot(trimmed) == knots


def test_generated_verilog_a_is_committed():
    assert (Path(__file__).parents[1] / "model" / "bidiramp.va").read_text() == va.text()


# agreement

FREQUENCIES = np.array([8e9, 16e9, 24e9])


def two_port(gain_db, match=0.1):
    through = 10 ** (gain_db / 20)
    return np.array([[match, 0.05], [through, match]], complex)


def oriented(matrix, direction):
    return matrix if direction == trim.FORWARD else matrix.T


def fake_blocks(gain_fwd, gain_rev):
    table = {(direction, code): 5.0 + 0.3 * code for direction in model.DIRECTIONS for code in model.CODES}
    table[(trim.FORWARD, 13)], table[(trim.REVERSE, 13)] = gain_fwd, gain_rev
    sparameters = {(direction, code): np.array([oriented(two_port(table[(direction, code)]), direction)] * 3)
                   for direction in model.DIRECTIONS for code in (*model.FIT_CODES, *model.CHECK_CODES)}
    return model.Blocks(code=13, search=None, gain=table, currents={}, frequency=FREQUENCIES,
                        sparameters=sparameters, curves={}, p1db={})


def fake_model(blocks, gain_offsets=(0.0, 0.0), p1db=(6.0, 6.0), check_error=None):
    """The model's run as model_run returns it: gains, sweeps and compression curves.

    check_error=(direction, code, row, column, frequency index, dB) moves one S parameter of
    one check-code sweep by that many dB.
    """
    gains = dict(blocks.gain)
    sweeps, curves = {}, {}
    for direction, offset, compressed in zip(model.DIRECTIONS, gain_offsets, p1db):
        gains[(direction, blocks.code)] += offset
        gain = gains[(direction, blocks.code)]
        curves[direction] = [(-30.0, -30.0 + gain), (-10.0, -10.0 + gain),
                             (compressed - gain + 1, compressed), (10.0, 10.0 + gain - 3)]
        for code in (blocks.code, *model.CHECK_CODES):
            sweeps[(direction, code)] = (FREQUENCIES, blocks.sparameters.get(
                (direction, code), np.array([oriented(two_port(gain), direction)] * 3)).copy())
    if check_error:
        direction, code, row, column, index, error = check_error
        sweeps[(direction, code)][1][index, row, column] *= 10 ** (error / 20)
    return gains, sweeps, curves


@pytest.mark.parametrize("forward_off, reverse_off", [(0.3, -0.1), (0.1, -0.3)])
def test_agreement_takes_the_larger_error(forward_off, reverse_off):
    blocks = fake_blocks(9.0, 9.1)
    figures = model.compare(blocks, fake_model(blocks, (forward_off, reverse_off)))
    assert figures["error_db"] == pytest.approx(max(abs(forward_off), abs(reverse_off)), abs=1e-9)
    assert figures["gain_fwd_db"] == pytest.approx(9.0 + forward_off)
    assert figures["codes_s21_error_db"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("forward, reverse", [(7.0, 6.0), (6.0, 7.0)])
def test_op1db_takes_the_lower_direction(forward, reverse):
    blocks = fake_blocks(9.0, 9.0)
    figures = model.compare(blocks, fake_model(blocks, p1db=(forward, reverse)))
    assert figures["op1db_dbm"] == pytest.approx(6.0)


@pytest.mark.parametrize("label, direction, cell", [
    ("s21", trim.FORWARD, (1, 0)), ("s21", trim.REVERSE, (0, 1)),
    ("s11", trim.REVERSE, (0, 0)), ("s22", trim.FORWARD, (1, 1))])
@pytest.mark.parametrize("code", model.CHECK_CODES)
def test_check_codes_report_the_worst_point(label, direction, cell, code):
    blocks = fake_blocks(9.0, 9.0)
    other = model.CHECK_CODES[0] if code != model.CHECK_CODES[0] else model.CHECK_CODES[1]
    results = fake_model(blocks, check_error=(direction, code, *cell, 2, 0.7))
    results[1][(direction, other)][1][1, cell[0], cell[1]] *= 10 ** (0.4 / 20)
    figures = model.compare(blocks, results)
    assert figures[f"codes_{label}_error_db"] == pytest.approx(0.7)
    assert figures[f"codes_{label}_code"] == code
    assert figures[f"codes_{label}_ghz"] == pytest.approx(24.0)
    assert figures[f"codes_{label}_reverse"] == int(direction == trim.REVERSE)


def test_outside_the_band_is_not_judged():
    blocks = fake_blocks(9.0, 9.0)
    blocks.frequency = np.array([4e9, 16e9, 30e9])
    results = fake_model(blocks, check_error=(trim.FORWARD, model.CHECK_CODES[0], 1, 0, 2, 3.0))
    results = (results[0], {key: (blocks.frequency, value[1]) for key, value in results[1].items()},
               results[2])
    assert model.compare(blocks, results)["codes_s21_error_db"] == pytest.approx(0.0, abs=1e-12)


def test_a_code_missing_from_the_model_run_fails():
    blocks = fake_blocks(9.0, 9.0)
    results = fake_model(blocks)
    del results[0][(trim.FORWARD, 4)]
    with pytest.raises(model.ModelError, match="code 4"):
        model.compare(blocks, results)


def test_a_sweep_at_other_frequencies_fails():
    blocks = fake_blocks(9.0, 9.0)
    results = fake_model(blocks)
    key = (trim.REVERSE, model.CHECK_CODES[1])
    results[1][key] = (np.array([8e9, 16e9, 25e9]), results[1][key][1])
    with pytest.raises(model.ModelError, match="other frequencies"):
        model.compare(blocks, results)
