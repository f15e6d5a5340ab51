import math
from pathlib import Path

import numpy as np
import pytest

from bidiramp import model, trim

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
        rebuilt = model.sections_response(s, denominators, numerators[index], c[order], c[order + 1])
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


def stepped_tone(output_dbm, frequency=model.FREQUENCY, step=0.5e-12):
    stop = model.step_times()[-1][1]
    time = np.arange(0, stop + step / 2, step)
    output = np.zeros_like(time)
    for (start, end), power in zip(model.step_times(), output_dbm):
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


# agreement

def two_port(gain_db, match=0.1):
    through = 10 ** (gain_db / 20)
    return np.array([[match, 0.05], [through, match]], complex)


def fake_blocks(gain_fwd, gain_rev, p1db_fwd, p1db_rev):
    frequency = np.array([8e9, 16e9, 24e9])
    forward = np.array([two_port(gain_fwd)] * 3)
    reverse = np.array([two_port(gain_rev).T] * 3)
    table = {(direction, code): 5.0 + 0.3 * code for direction in model.DIRECTIONS for code in model.CODES}
    return model.Blocks(code=13, search=None, gain=table, currents={}, frequency=frequency,
                        sparameters={trim.FORWARD: forward, trim.REVERSE: reverse}, curves={},
                        p1db={trim.FORWARD: p1db_fwd, trim.REVERSE: p1db_rev})


def fake_model(gain_fwd, gain_rev, p1db_fwd, p1db_rev, blocks):
    results = []
    for direction, gain, p1db in ((trim.FORWARD, gain_fwd, p1db_fwd), (trim.REVERSE, gain_rev, p1db_rev)):
        matrix = two_port(gain) if direction == trim.FORWARD else two_port(gain).T
        curve = [(-30.0, -30.0 + gain), (-10.0, -10.0 + gain), (p1db - gain + 1, p1db),
                 (10.0, 10.0 + gain - 3)]
        results.append((blocks.frequency, np.array([matrix] * 3), dict(blocks.gain), curve))
    return results


@pytest.mark.parametrize("forward_off, reverse_off", [(0.3, -0.1), (0.1, -0.3)])
def test_agreement_takes_the_larger_error(forward_off, reverse_off):
    blocks = fake_blocks(9.0, 9.1, 7.0, 6.0)
    figures = model.compare(blocks, fake_model(9.0 + forward_off, 9.1 + reverse_off, 7.0, 6.0, blocks))
    assert figures["error_db"] == pytest.approx(max(abs(forward_off), abs(reverse_off)), abs=1e-9)
    assert figures["gain_fwd_db"] == pytest.approx(9.0 + forward_off)


@pytest.mark.parametrize("forward, reverse", [(7.0, 6.0), (6.0, 7.0)])
def test_op1db_takes_the_lower_direction(forward, reverse):
    blocks = fake_blocks(9.0, 9.0, forward, reverse)
    figures = model.compare(blocks, fake_model(9.0, 9.0, forward, reverse, blocks))
    assert figures["op1db_dbm"] == pytest.approx(6.0)
    assert figures["op1db_transistors_dbm"] == pytest.approx(6.0)


def test_a_code_missing_from_the_model_run_fails():
    blocks = fake_blocks(9.0, 9.0, 7.0, 7.0)
    results = fake_model(9.0, 9.0, 7.0, 7.0, blocks)
    del results[0][2][(trim.FORWARD, 4)]
    with pytest.raises(model.ModelError, match="code 4"):
        model.compare(blocks, results)
