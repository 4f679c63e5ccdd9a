import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_columns(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    if length < 2:
        raise MeasureError("too few points")
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a value is not finite")
    return arrays


def cutoff_hz(freq, gain_db, drop_db=3.0):
    """Frequency where the gain first falls drop_db below its low-frequency value."""
    freq, gain_db = _finite_columns(freq, gain_db)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db < target)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls %.1f dB" % drop_db)
    index = below[0]
    if index == 0:
        raise MeasureError("gain is below target at the first point")

    # log-frequency interpolation between the straddling points
    f1, f2 = math.log(freq[index - 1]), math.log(freq[index])
    g1, g2 = gain_db[index - 1], gain_db[index]
    return math.exp(f1 + (target - g1) * (f2 - f1) / (g2 - g1))


# denominator of the equal-ripple-delay prototype, -3 dB at 1 rad/s
PROTOTYPE_SECTIONS = ((1.929, 1.156), (1.489, 2.57))


def _prototype_db(omega):
    response = np.ones_like(omega, dtype=complex)
    for damping, constant in PROTOTYPE_SECTIONS:
        s = 1j * omega
        response *= constant / (s * s + damping * s + constant)
    return 20 * np.log10(np.abs(response))


def _prototype_cutoff():
    omega = np.logspace(-3, 1, 8001)
    return cutoff_hz(omega, _prototype_db(omega))


def shape_error_db(freq, gain_db, low=0.01, high=1.5):
    """Largest magnitude error against the prototype, both normalised to their own
    low-frequency gain and -3 dB frequency, from low to high times the cutoff."""
    freq, gain_db = _finite_columns(freq, gain_db)
    cutoff = cutoff_hz(freq, gain_db)
    if freq[0] > low * cutoff or freq[-1] < high * cutoff:
        raise MeasureError("sweep does not cover %.3g to %.3g times the cutoff" % (low, high))
    band = (freq >= low * cutoff) & (freq <= high * cutoff)
    omega = freq[band] / cutoff * _prototype_cutoff()
    error = (gain_db[band] - gain_db[0]) - _prototype_db(omega)
    return float(np.max(np.abs(error)))


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, interpolated between samples."""
    above = value > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    fraction = (threshold - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settling_time(time, value, final, tolerance, start, dwell=0.2):
    """Time after start at which value last left final +- tolerance.

    The value must then stay in the band for at least the given share of the record after start,
    otherwise the record cannot tell a settled signal from one passing through the band.
    """
    time, value = _finite_columns(time, value)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    window = time >= start
    outside = np.nonzero(window & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within the record")

    # interpolate the crossing into the band
    error1 = abs(value[last] - final) - tolerance
    error2 = abs(value[last + 1] - final) - tolerance
    fraction = error1 / (error1 - error2) if error1 != error2 else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - crossing < dwell * (time[-1] - start):
        raise MeasureError("settles too late in the record to tell")
    return crossing - start


def worst(figures, larger_is_worse=True):
    """Worst of named figures, returned as (name, value)."""
    if not figures:
        raise MeasureError("no figures")
    items = list(figures.items())
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise MeasureError("figure %s is not finite" % name)
    pick = max if larger_is_worse else min
    return pick(items, key=lambda item: item[1])


def _uniform(time, value, start, periods, frequency, points_per_period):
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("record does not cover the window")
    count = int(periods * points_per_period)
    grid = start + np.arange(count) * (stop - start) / count
    return np.interp(grid, time, value)


def tone_amplitudes(time, value, frequency, start, periods, harmonics=(1,), points_per_period=256):
    """Amplitudes of the given harmonics of frequency over whole periods from start."""
    time, value = _finite_columns(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number")
    samples = _uniform(time, value, start, periods, frequency, points_per_period)
    spectrum = np.fft.rfft(samples) * 2.0 / len(samples)
    amplitudes = []
    for harmonic in harmonics:
        index = int(harmonic * periods)
        if index >= len(spectrum):
            raise MeasureError("harmonic above the resampled band")
        amplitudes.append(abs(spectrum[index]))
    return amplitudes


def hd3_dbc(time, value, frequency, start, periods):
    """Third harmonic against the fundamental, over whole periods."""
    fundamental, third = tone_amplitudes(time, value, frequency, start, periods, harmonics=(1, 3))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


def gain_db(time, output, source, frequency, start, periods):
    """Gain of output against source at one frequency, over whole periods."""
    (out_amplitude,) = tone_amplitudes(time, output, frequency, start, periods)
    (in_amplitude,) = tone_amplitudes(time, source, frequency, start, periods)
    if in_amplitude <= 0:
        raise MeasureError("no input at %g Hz" % frequency)
    return 20 * math.log10(max(out_amplitude, 1e-30) / in_amplitude)


def integrated_noise(freq, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low to high."""
    freq, density = _finite_columns(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError("band outside the sweep")
    grid = np.unique(np.concatenate(([low, high], freq[(freq > low) & (freq < high)])))
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from voltage and current injection, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin_deg(freq, loop_gain):
    """180 degrees plus the phase of a negative-feedback loop gain where it falls through unity."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop_gain):
        raise MeasureError("too few points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("a value is not finite")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain at the lowest frequency is not positive")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below unity")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = m1 / (m1 - m2)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase


def smallest_step_ratio(values):
    """Smallest ratio of each value to the one before it."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("need at least two positive values")
    return float(np.min(values[1:] / values[:-1]))


def value_at_crossing(levels, values, target):
    """values interpolated where levels first rises through target."""
    levels, values = _finite_columns(levels, values)
    above = np.nonzero(levels >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("levels do not rise through %.4g" % target)
    index = above[0]
    share = (target - levels[index - 1]) / (levels[index] - levels[index - 1])
    return float(values[index - 1] + share * (values[index] - values[index - 1]))


def step_overshoot(time, value, start, settle_share=0.1, flat=0.02):
    """Overshoot of a step response beyond its final value, as a share of the step.

    The value before start and over the last settle_share of the record must each stay within
    flat of the step, or the record does not hold a settled step.
    """
    time, value = _finite_columns(time, value)
    if not time[0] < start < time[-1]:
        raise MeasureError("start lies outside the record")
    before = value[(time < start) & (time >= start - settle_share * (time[-1] - start))]
    tail = value[time >= time[-1] - settle_share * (time[-1] - start)]
    if len(before) < 2 or len(tail) < 2:
        raise MeasureError("too few points before the step or at its end")
    initial, final = float(np.mean(before)), float(np.mean(tail))
    step = final - initial
    if step == 0:
        raise MeasureError("no step")
    for part, name in ((before, "before the step"), (tail, "at the end of the record")):
        if np.ptp(part) > flat * abs(step):
            raise MeasureError("not settled %s" % name)
    response = (value[time >= start] - initial) / step
    return max(0.0, float(np.max(response)) - 1.0)


def second_order_phase_margin_deg(overshoot, smallest=1e-3):
    """Phase margin of the unity-feedback second-order loop with this step overshoot.

    An overshoot below smallest reads as smallest, so that figure is then a lower bound.
    """
    if not 0 <= overshoot < 1:
        raise MeasureError("overshoot %.4g is outside 0 to 1" % overshoot)
    logarithm = math.log(max(overshoot, smallest))
    zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
