# ============================================================================
# measure.py  cutoff and distortion from simulated waveforms
# ============================================================================
"""Cutoff and THD measurements on ngspice transient results.

Every function raises MeasurementError when its input cannot give a
trustworthy answer, so a bench never prints a figure from bad data.
"""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")

    # A complex vector is written as two columns of the same name
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasurementError(f"{path}: column {name} repeated")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    time = columns[names[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def window(time, signal, start, stop):
    """Samples of signal with start <= time <= stop, with the window fully covered."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if not stop > start:
        raise MeasurementError("empty window")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"window {start:g} to {stop:g} s not covered by {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return time[keep], signal[keep]


def resample(time, signal, start, stop, points):
    """Uniform samples over [start, stop), linear between simulator points."""
    time, signal = window(time, signal, start, stop)
    if len(time) < 16:
        raise MeasurementError("too few simulator points in the window")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def mean_level(time, signal, start, stop, points=8192):
    """Time average of signal over [start, stop), on a uniform grid."""
    _, uniform = resample(time, signal, start, stop, points)
    return uniform.mean()


# ----------------------------------------------------------------------------
# Tone phasors
# ----------------------------------------------------------------------------

def phasors(time, signal, frequencies, start, stop, points=8192):
    """Complex amplitude A*exp(j*phi) of each tone A*sin(2*pi*f*t + phi).

    The amplitudes come from a least-squares fit over the window of a
    constant term and a sine and cosine for each tone, so the tones need not
    be exact bins of the window.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise MeasurementError("tone frequencies must be positive")
    grid, values = resample(time, signal, start, stop, points)

    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tones cannot be told apart in this window")
    cosine = coefficients[1::2]
    sine = coefficients[2::2]
    return sine + 1j * cosine


def tone_gains(time, vin, vout, frequencies, start, stop):
    """Complex gain vout/vin at each tone."""
    source = phasors(time, vin, frequencies, start, stop)
    response = phasors(time, vout, frequencies, start, stop)
    if np.any(np.abs(source) < 1e-9):
        raise MeasurementError("a tone is missing from the input")
    return response / source


# ----------------------------------------------------------------------------
# Second-order fit and cutoff
# ----------------------------------------------------------------------------

def fit_lowpass(frequencies, gains):
    """K, f0 and Q of a second-order low-pass fitted to the gains' magnitudes.

    1/|H|^2 = a + b w^2 + c w^4 is linear in a, b and c, so the fit is a
    linear least-squares problem, weighted so that every tone counts by its
    relative error. Phase is left out because the OTAs' own poles add lag
    above the cutoff that a second-order model cannot hold.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.shape != gains.shape or frequencies.size < 3:
        raise MeasurementError("at least three tones are needed")
    if np.any(np.abs(gains) == 0) or not np.all(np.isfinite(gains)):
        raise MeasurementError("gains must be finite and nonzero")

    u = (2 * math.pi * frequencies) ** 2
    target = 1 / np.abs(gains) ** 2
    basis = np.column_stack([np.ones_like(u), u, u * u]) / target[:, None]
    (a, b, c), _, _, _ = np.linalg.lstsq(basis, np.ones_like(u), rcond=None)
    if a <= 0 or c <= 0:
        raise MeasurementError(f"gains are not a second-order low-pass (a = {a:g}, c = {c:g})")

    omega0 = (a / c) ** 0.25
    inverse_q2 = b / math.sqrt(a * c) + 2
    if inverse_q2 <= 0:
        raise MeasurementError("gains peak more than any second-order low-pass can")
    fitted = 1 / np.sqrt(a + b * u + c * u * u)
    residual = np.max(np.abs(fitted - np.abs(gains)) / np.abs(gains))
    f0_hz = omega0 / (2 * math.pi)
    q = 1 / math.sqrt(inverse_q2)
    return {
        "gain": 1 / math.sqrt(a),
        "f0_hz": f0_hz,
        "q": q,
        "fc_hz": cutoff_hz(f0_hz, q),
        "residual": float(residual),
    }


def cutoff_hz(f0_hz, q):
    """Frequency where a second-order low-pass is 3 dB below its DC gain."""
    if f0_hz <= 0 or q <= 0:
        raise MeasurementError("f0 and Q must be positive")
    a = 1 - 1 / (2 * q * q)
    return f0_hz * math.sqrt(a + math.sqrt(a * a + 1))


def cutoff_from_tones(time, vin, vout, frequencies, start, stop, max_residual=0.02):
    """Cutoff of a low-pass from a multitone transient, with the fit's figures.

    The lowest tone must lag by less than 60 degrees and lead by less than
    10, as a non-inverting low-pass does well below its cutoff.
    """
    order = np.argsort(frequencies)
    frequencies = np.asarray(frequencies, dtype=float)[order]
    gains = tone_gains(time, vin, vout, frequencies, start, stop)
    lowest_phase = math.degrees(np.angle(gains[0]))
    if not -60.0 < lowest_phase < 10.0:
        raise MeasurementError(f"lowest tone is shifted by {lowest_phase:.0f} degrees, so the output is not a low-pass of the input")
    fit = fit_lowpass(frequencies, gains)
    if fit["residual"] > max_residual:
        raise MeasurementError(f"second-order fit misses a tone by {100 * fit['residual']:.1f}%")
    fit["gains"] = gains
    return fit


# ----------------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------------

def thd_db(time, signal, frequency, start, periods, harmonics=9, points_per_period=512):
    """THD in dB over a whole number of periods, from harmonics 2 to harmonics.

    The window holds exactly `periods` periods, so each harmonic is one FFT bin.
    """
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("a positive frequency and a whole number of periods are needed")
    if harmonics < 2 or harmonics >= points_per_period // 2:
        raise MeasurementError("harmonic count out of range")
    periods = int(periods)
    stop = start + periods / frequency
    points = periods * points_per_period
    _, values = resample(time, signal, start, stop, points)

    spectrum = np.abs(np.fft.rfft(values - values.mean())) * 2 / points
    fundamental = spectrum[periods]
    if fundamental ** 2 < 0.5 * np.sum(spectrum ** 2):
        raise MeasurementError(f"no tone at {frequency:g} Hz holds most of the signal")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]
    return 20 * math.log10(math.sqrt(np.sum(distortion ** 2)) / fundamental)


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------

def tian_loop_gain(v_run1, i_run1, v_run2, i_run2):
    """Loop gain of a Tian probe from its two AC runs.

    The probe is a voltage source in series with the loop, its positive
    terminal on the side that feeds the amplifier's input (the probe node)
    and a current source into the probe node. Run 1 sets the voltage source
    to 1 and the current to 0, run 2 the other way round. v is the probe
    node's voltage and i the current into the voltage source's positive
    terminal, as ngspice reports it.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v_run1, i_run1, v_run2, i_run2))
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / denominator)


def phase_margin_deg(frequencies, loop_gain):
    """Least phase margin over the crossings where |T| falls through unity.

    A loop in a resonant filter can rise through unity and fall again, so
    every falling crossing is judged and the worst one is returned with its
    frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequencies.shape != loop_gain.shape or frequencies.size < 2:
        raise MeasurementError("loop gain needs matching frequency points")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasurementError("loop gain is not finite and nonzero")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies do not increase")
    magnitude = np.log(np.abs(loop_gain))
    above = magnitude > 0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls through unity")

    phase = np.unwrap(np.angle(loop_gain))
    results = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        crossing_hz = math.exp(math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k]))
        wrapped = math.degrees(crossing_phase) % 360.0
        results.append((wrapped - 180.0 if wrapped > 0 else 180.0, crossing_hz))
    return min(results)


def worst(values, pick):
    """The worst of named figures: pick is min or max."""
    if not values:
        raise MeasurementError("nothing to pick from")
    if pick not in (min, max):
        raise MeasurementError("pick must be min or max")
    name = pick(values, key=values.get)
    return name, values[name]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(time, signal, start, final_start, tolerance, absolute=False):
    """Last time after start that signal lies outside tolerance of its final value.

    The final value is the mean from final_start to the end of the record,
    and the result is measured from start. The tolerance is a share of the
    final value, or a band in the signal's own unit when absolute is true.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if not start < final_start < time[-1]:
        raise MeasurementError("the record must run past final_start, which must follow start")
    if not tolerance > 0:
        raise MeasurementError("the tolerance must be positive")
    _, tail = window(time, signal, final_start, time[-1])
    final = tail.mean()
    if absolute:
        band = tolerance
    else:
        if final == 0:
            raise MeasurementError("final value is zero")
        band = tolerance * abs(final)
    if np.max(np.abs(tail - final)) > band:
        raise MeasurementError("signal has not settled by the end of the record")

    after = time >= start
    outside = np.abs(signal - final) > band
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    return time[min(k + 1, len(time) - 1)] - start
