# ============================================================================
# test_measure.py  measurement code against signals with known answers
# ============================================================================
import math

import numpy as np
import pytest

from nasbiquad import measure
from nasbiquad.measure import MeasurementError

TONES = [50.0, 100.0, 150.0, 200.0, 250.0, 300.0]


def lowpass(frequency, f0, q, gain=1.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return gain / (1 + s / (w0 * q) + (s / w0) ** 2)


def multitone(f0, q, gain=1.0, amplitude=5e-3, points=20000, duration=0.04):
    # Irregular steps, as a simulator writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= duration / time[-1]
    vin = np.full_like(time, 0.9)
    vout = np.full_like(time, 0.9 * gain)
    for index, frequency in enumerate(TONES):
        phase = 0.7 * index
        response = lowpass(frequency, f0, q, gain)
        vin += amplitude * np.sin(2 * math.pi * frequency * time + phase)
        vout += amplitude * abs(response) * np.sin(2 * math.pi * frequency * time + phase + np.angle(response))
    return time, vin, vout


# ----------------------------------------------------------------------------
# Cutoff
# ----------------------------------------------------------------------------

def test_cutoff_of_butterworth_is_f0():
    assert measure.cutoff_hz(150.0, 1 / math.sqrt(2)) == pytest.approx(150.0, rel=1e-12)


def test_cutoff_of_critically_damped_pair():
    assert measure.cutoff_hz(100.0, 0.5) == pytest.approx(100.0 * math.sqrt(math.sqrt(2) - 1), rel=1e-12)


@pytest.mark.parametrize("f0", [75.0, 150.0, 300.0])
def test_cutoff_from_tones(f0):
    time, vin, vout = multitone(f0, 1 / math.sqrt(2))
    fit = measure.cutoff_from_tones(time, vin, vout, TONES, 0.02, 0.04)
    assert fit["fc_hz"] == pytest.approx(f0, rel=2e-3)
    assert fit["q"] == pytest.approx(1 / math.sqrt(2), rel=5e-3)


def test_cutoff_reads_q_and_gain():
    time, vin, vout = multitone(140.0, 0.9, gain=0.98)
    fit = measure.cutoff_from_tones(time, vin, vout, TONES, 0.02, 0.04)
    assert fit["q"] == pytest.approx(0.9, rel=5e-3)
    assert fit["gain"] == pytest.approx(0.98, rel=2e-3)
    assert fit["fc_hz"] == pytest.approx(measure.cutoff_hz(140.0, 0.9), rel=2e-3)


def test_phasor_is_amplitude_and_phase_of_a_sine():
    time = np.linspace(0.0, 0.04, 20001)
    signal = 0.9 + 3e-3 * np.sin(2 * math.pi * 100.0 * time + 0.6)
    phasor = measure.phasors(time, signal, [100.0], 0.0, 0.04)[0]
    assert abs(phasor) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.6, abs=1e-3)


def test_swapped_input_and_output_fails():
    time, vin, vout = multitone(150.0, 1 / math.sqrt(2))
    with pytest.raises(MeasurementError):
        measure.cutoff_from_tones(time, vout, vin, TONES, 0.02, 0.04)


def test_inverted_output_fails():
    time, vin, vout = multitone(150.0, 1 / math.sqrt(2))
    with pytest.raises(MeasurementError):
        measure.cutoff_from_tones(time, vin, 1.8 - vout, TONES, 0.02, 0.04)


def test_missing_tone_fails():
    time, vin, vout = multitone(150.0, 1 / math.sqrt(2))
    with pytest.raises(MeasurementError):
        measure.cutoff_from_tones(time, vin, vout, TONES + [400.0], 0.02, 0.04)


def test_window_outside_record_fails():
    time, vin, vout = multitone(150.0, 1 / math.sqrt(2))
    with pytest.raises(MeasurementError):
        measure.cutoff_from_tones(time, vin, vout, TONES, 0.03, 0.05)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def distorted(second, third, frequency=20.0, duration=0.13, points=30000):
    time = np.linspace(0, duration, points)
    phase = 2 * math.pi * frequency * time
    return time, 0.9 + 0.025 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) - third * np.cos(3 * phase))


def test_thd_of_one_percent_second_harmonic():
    time, signal = distorted(0.01, 0.0)
    assert measure.thd_db(time, signal, 20.0, 0.02, 2) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_harmonics_in_power():
    time, signal = distorted(0.01, 0.01)
    expected = 20 * math.log10(math.sqrt(2) * 0.01)
    assert measure.thd_db(time, signal, 20.0, 0.02, 2) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("frequency, periods", [(40.0, 4), (10.0, 1)])
def test_thd_at_wrong_frequency_fails(frequency, periods):
    time, signal = distorted(0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, frequency, 0.02, periods)


def test_thd_needs_whole_periods():
    time, signal = distorted(0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, 20.0, 0.02, 1.5)


def test_thd_window_past_record_fails():
    time, signal = distorted(0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.thd_db(time, signal, 20.0, 0.02, 3)


# ----------------------------------------------------------------------------
# Phase margin and worst pick
# ----------------------------------------------------------------------------

def two_pole_loop(frequencies, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequencies
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    frequencies = np.logspace(0, 6, 2000)
    loop = two_pole_loop(frequencies, 1000.0, 10.0, 10000.0)
    margin, crossing = measure.phase_margin_deg(frequencies, loop)
    # Unity crossing near 7.86 kHz, so 180 - 90 - atan(0.786)
    exact_crossing = 10000.0 * math.sqrt((math.sqrt(1 + 4 * (1000.0 * 10.0 / 10000.0) ** 2) - 1) / 2)
    assert crossing == pytest.approx(exact_crossing, rel=1e-2)
    expected = 180 - math.degrees(math.atan(exact_crossing / 10.0) + math.atan(exact_crossing / 10000.0))
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_sign_of_positive_feedback():
    frequencies = np.logspace(0, 6, 2000)
    loop = -two_pole_loop(frequencies, 1000.0, 10.0, 10000.0)
    margin, _ = measure.phase_margin_deg(frequencies, loop)
    assert margin < 0 or margin > 180


def band_pass_loop(frequencies, f0, q_loss, gain_high):
    # s C1 Gm2 / (s^2 C1 C2 + s loss + Gm1 Gm2), the second OTA's loop in place
    s = 2j * np.pi * frequencies / (2 * np.pi * f0)
    return gain_high * s / (s * s + s / q_loss + 1)


def test_phase_margin_of_loop_rising_through_unity():
    frequencies = np.logspace(-1, 5, 3000)
    loop = band_pass_loop(frequencies, 150.0, 30.0, 2.0) / (1 + 1j * frequencies / 5000.0)
    margin, crossing = measure.phase_margin_deg(frequencies, loop)
    assert crossing > 150.0
    assert 60.0 < margin < 95.0


@pytest.mark.parametrize("phases, worst_hz", [((-120.0, -150.0), 3.0e5), ((-150.0, -120.0), 3.0e1)])
def test_phase_margin_picks_worst_of_two_falling_crossings(phases, worst_hz):
    # |T| falls through unity twice, each crossing half way between points
    frequencies = np.logspace(0, 6, 7)
    magnitude_db = np.array([20, 10, -10, 10, 20, 10, -10], dtype=float)
    phase_deg = np.array([phases[0]] * 4 + [phases[1]] * 3)
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    margin, crossing = measure.phase_margin_deg(frequencies, loop)
    assert margin == pytest.approx(30.0)
    assert crossing == pytest.approx(worst_hz, rel=0.1)


def test_phase_margin_without_crossing_fails():
    frequencies = np.logspace(0, 3, 100)
    with pytest.raises(MeasurementError):
        measure.phase_margin_deg(frequencies, two_pole_loop(frequencies, 1000.0, 10.0, 1e6))


def probe_runs(gain, output_impedance, input_impedance):
    # Amplifier -gain * v(b) behind output_impedance at node a, input_impedance
    # from b to ground, probe source from a (-) to b (+), current into b.
    matrix = np.array([[1 / output_impedance, gain / output_impedance, -1],
                       [0, 1 / input_impedance, 1],
                       [-1, 1, 0]], dtype=complex)
    run1 = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
    run2 = np.linalg.solve(matrix, np.array([0, 1, 0], dtype=complex))
    return run1[1], run1[2], run2[1], run2[2]


def test_tian_formula_recovers_loaded_loop_gain():
    gain = 50.0 * np.exp(-0.4j)
    output_impedance, input_impedance = 3.0 + 1.0j, 7.0 - 2.0j
    expected = gain * input_impedance / (input_impedance + output_impedance)
    loop = complex(measure.tian_loop_gain(*probe_runs(gain, output_impedance, input_impedance)))
    assert loop == pytest.approx(expected, rel=1e-9)


def test_tian_formula_with_runs_swapped_is_wrong():
    gain = 50.0 * np.exp(-0.4j)
    v1, i1, v2, i2 = probe_runs(gain, 3.0 + 1.0j, 7.0 - 2.0j)
    loop = complex(measure.tian_loop_gain(v2, i2, v1, i1))
    assert abs(loop - gain * (7.0 - 2.0j) / (10.0 - 1.0j)) > 1.0


@pytest.mark.parametrize("order", [("otap1", "otap2"), ("otap2", "otap1")])
def test_worst_margin_in_both_orders(order):
    figures = dict(zip(order, (61.0, 54.0) if order[0] == "otap1" else (54.0, 61.0)))
    assert measure.worst(figures, min) == ("otap2", 54.0)


@pytest.mark.parametrize("values", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_settling_in_both_orders(values):
    figures = {"tail1": values[0], "tail2": values[1]}
    assert measure.worst(figures, max)[1] == 1.3


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst({}, min)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_of_exponential():
    time = np.linspace(0, 10e-3, 20001)
    signal = 120e-9 * (1 - np.exp(-np.clip(time - 1e-3, 0, None) / 0.5e-3))
    signal[time < 1e-3] = 0
    settle = measure.settling_time(time, signal, 1e-3, 8e-3, 0.02)
    assert settle == pytest.approx(0.5e-3 * math.log(50), rel=2e-3)


def test_settling_of_falling_signal():
    time = np.linspace(0, 10e-3, 20001)
    signal = 100e-9 + 50e-9 * np.exp(-time / 1e-3)
    settle = measure.settling_time(time, signal, 0.0, 8e-3, 0.02)
    assert settle == pytest.approx(1e-3 * math.log(50e-9 / (0.02 * 100e-9)), rel=2e-2)


def test_settling_to_absolute_band():
    time = np.linspace(0, 20e-3, 40001)
    signal = 0.9 - 0.3 * np.exp(-time / 1e-3)
    settle = measure.settling_time(time, signal, 0.0, 18e-3, 1e-3, absolute=True)
    assert settle == pytest.approx(1e-3 * math.log(0.3 / 1e-3), rel=2e-3)


def test_settling_absolute_band_is_not_a_share():
    time = np.linspace(0, 20e-3, 40001)
    signal = 0.9 - 0.3 * np.exp(-time / 1e-3)
    share = measure.settling_time(time, signal, 0.0, 18e-3, 1e-3)
    band = measure.settling_time(time, signal, 0.0, 18e-3, 1e-3, absolute=True)
    assert share == pytest.approx(1e-3 * math.log(0.3 / 0.9e-3), rel=2e-3)
    assert band < share


def test_settling_needs_a_positive_tolerance():
    time = np.linspace(0, 20e-3, 401)
    signal = 0.9 - 0.3 * np.exp(-time / 1e-3)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, signal, 0.0, 18e-3, 0.0, absolute=True)


def test_settling_unsettled_fails():
    time = np.linspace(0, 10e-3, 2001)
    signal = 1 + time
    with pytest.raises(MeasurementError):
        measure.settling_time(time, signal, 0.0, 5e-3, 0.001)


# ----------------------------------------------------------------------------
# Mean level
# ----------------------------------------------------------------------------

def test_mean_level_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 20e-3], rng.uniform(0, 20e-3, 4000)]))
    signal = 0.9 + 0.005 * np.sin(2 * np.pi * 50 * time) + 0.002
    assert measure.mean_level(time, signal, 0.0, 20e-3) == pytest.approx(0.902, abs=2e-5)


def test_mean_level_of_step_weighs_time_not_points():
    time = np.concatenate([np.linspace(0, 1e-3, 1000, endpoint=False), np.linspace(1e-3, 4e-3, 20)])
    signal = np.where(time < 1e-3, 1.0, 0.0)
    assert measure.mean_level(time, signal, 0.0, 4e-3) == pytest.approx(0.25, abs=0.01)


def test_mean_level_outside_record_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasurementError):
        measure.mean_level(time, np.ones_like(time), 0.0, 2e-3)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    name = write(tmp_path / "a.dat", " time v(out)\n 0.0 0.9\n 1e-3 0.91\n 2e-3 0.92\n")
    columns = measure.read_wrdata(name)
    assert list(columns) == ["time", "v(out)"]
    assert columns["v(out)"][2] == pytest.approx(0.92)


def test_read_wrdata_complex_columns(tmp_path):
    name = write(tmp_path / "ac.dat", " frequency v(o) v(o) i(v1) i(v1)\n 10 1.0 -0.5 2e-6 3e-6\n 100 0.5 -0.25 1e-6 4e-6\n")
    columns = measure.read_wrdata(name)
    assert columns["v(o)"][1] == pytest.approx(0.5 - 0.25j)
    assert columns["i(v1)"][0] == pytest.approx(2e-6 + 3e-6j)


def test_read_wrdata_repeated_column_fails(tmp_path):
    name = write(tmp_path / "ac.dat", " frequency v(o) i(v1) v(o)\n 10 1 2 3\n 100 1 2 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(name)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(str(tmp_path / "absent.dat"))


@pytest.mark.parametrize("text", [
    " time v(out)\n 0.0 0.9\n 1e-3 garbage\n 2e-3 0.92\n",
    " time v(out)\n 0.0 0.9\n 1e-3\n 2e-3 0.92\n",
    " time v(out)\n 0.0 0.9\n 0.0 0.91\n 2e-3 0.92\n",
    " time v(out)\n 0.0 nan\n 1e-3 0.91\n 2e-3 0.92\n",
    " time v(out)\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(write(tmp_path / "bad.dat", text))
