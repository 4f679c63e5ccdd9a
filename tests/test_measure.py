import math
import os

import numpy as np
import pytest

from faiquad import measure
from faiquad.measure import MeasureError
from faiquad.spicedata import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def lowpass_db(freq, cutoff, order=1):
    # butterworth magnitude: -3.01 dB at the cutoff for any order
    return -10 * np.log10(1 + (freq / cutoff) ** (2 * order))


# cutoff

@pytest.mark.parametrize("order", [1, 4])
def test_cutoff_of_butterworth(order):
    freq = np.logspace(5, 8, 121)
    assert measure.cutoff_hz(freq, lowpass_db(freq, 10e6, order)) == pytest.approx(10e6, rel=0.01)


def test_cutoff_follows_the_dc_gain():
    freq = np.logspace(5, 8, 121)
    assert measure.cutoff_hz(freq, lowpass_db(freq, 4e6) + 6.0) == pytest.approx(4e6, rel=0.01)


def test_cutoff_of_rising_response_fails():
    freq = np.logspace(5, 8, 121)
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq, -lowpass_db(freq, 10e6))


def test_cutoff_of_unsorted_sweep_fails():
    freq = np.logspace(5, 8, 121)[::-1]
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq, lowpass_db(freq, 10e6))


def test_cutoff_with_nan_fails():
    freq = np.logspace(5, 8, 121)
    gain = lowpass_db(freq, 10e6)
    gain[50] = np.nan
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq, gain)


# settling

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_exponential_step(direction):
    tau = 20e-9
    time = np.linspace(0, 1e-6, 20001)
    start = 100e-9
    value = np.where(time < start, 0.0, direction * (1 - np.exp(-(time - start) / tau)))
    settled = measure.settling_time(time, value, direction, 0.01, start)
    assert settled == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.sin(2 * np.pi * 20e6 * time), 0.0, 0.01, 0.0)


def test_settling_start_outside_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.zeros_like(time), 0.0, 0.01, 2e-6)


# worst

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_largest_in_either_order(order):
    values = {"a": 120.0, "b": 250.0}
    figures = {name: values[name] for name in order}
    assert measure.worst(figures) == ("b", 250.0)
    assert measure.worst(figures, larger_is_worse=False) == ("a", 120.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


# tones

def test_hd3_of_known_distortion():
    frequency = 2e6
    time = np.linspace(0, 2e-6, 40001)
    phase = 2 * np.pi * frequency * time
    level = 10 ** (-55 / 20)
    value = 0.2 * np.sin(phase) + 0.2 * 0.01 * np.sin(2 * phase) + 0.2 * level * np.sin(3 * phase + 0.3)
    assert measure.hd3_dbc(time, value, frequency, 0.5e-6, 2) == pytest.approx(-55.0, abs=0.1)


def test_hd3_needs_whole_periods():
    time = np.linspace(0, 2e-6, 4001)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 0.0, 1.5)


def test_hd3_window_beyond_record_fails():
    time = np.linspace(0, 1e-6, 4001)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 0.5e-6, 2)


def test_gain_separates_two_tones():
    time = np.linspace(0, 1.2e-6, 60001)
    source = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 30e6 * time)
    output = 0.1 * np.sin(2 * np.pi * 1e6 * time - 0.2) + 0.001 * np.sin(2 * np.pi * 30e6 * time + 1.0)
    assert measure.gain_db(time, output, source, 1e6, 0.1e-6, 1) == pytest.approx(0.0, abs=0.05)
    assert measure.gain_db(time, output, source, 30e6, 0.1e-6, 30) == pytest.approx(-40.0, abs=0.05)


# noise

def test_integrated_flat_noise():
    freq = np.logspace(5, 7, 81)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(10e6 - 100e3)
    assert measure.integrated_noise(freq, density, 100e3, 10e6) == pytest.approx(expected, rel=0.001)


def test_integrated_noise_of_sloped_density():
    # density falling as 1/sqrt(f): power 1/f integrates to a logarithm
    freq = np.logspace(5, 7, 401)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(100))
    assert measure.integrated_noise(freq, density, 100e3, 10e6) == pytest.approx(expected, rel=0.01)


def test_noise_band_outside_sweep_fails():
    freq = np.logspace(5, 7, 81)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq), 10e3, 10e6)


# loop gain

def two_pole_loop(freq):
    s = 2j * np.pi * freq
    return 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))


def test_phase_margin_of_two_pole_loop():
    # crossover at 0.786 of the second pole, phase -128.10 degrees
    freq = np.logspace(3, 10, 701)
    assert measure.phase_margin_deg(freq, two_pole_loop(freq)) == pytest.approx(51.90, abs=0.3)


def test_phase_margin_of_positive_feedback_fails():
    freq = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, -two_pole_loop(freq))


def test_phase_margin_without_crossover_fails():
    freq = np.logspace(3, 5, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, two_pole_loop(freq))


def test_middlebrook_recovers_loop_gain_with_loaded_break():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    forward = 500 / (1 + s / (2 * np.pi * 1e5))
    source = 50e3 / (1 + s * 50e3 * 20e-15)
    load = 1 / (s * 100e-15)
    voltage_ratio = forward + source / load
    current_ratio = (1 + forward) * load / source
    expected = forward * load / (source + load)
    assert np.allclose(measure.middlebrook(voltage_ratio, current_ratio), expected, rtol=1e-9)


# data files

def test_read_wrdata_case():
    data = read_wrdata(os.path.join(CASES, "ac_two_points.dat"))
    assert list(data) == ["frequency", "gain_db"]
    assert data["gain_db"][1] == pytest.approx(-3.5)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "missing.dat"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, name))


# response shape

def prototype_db(freq, cutoff):
    omega = freq / cutoff * measure._prototype_cutoff()
    return measure._prototype_db(omega)


def test_shape_of_scaled_prototype_is_exact():
    freq = np.logspace(4, 8, 4001)
    assert measure.shape_error_db(freq, prototype_db(freq, 9.6e6) - 2.0) < 0.02


def test_shape_error_of_butterworth():
    # a fourth-order butterworth is flatter and steeper than the prototype
    freq = np.logspace(4, 8, 401)
    error = measure.shape_error_db(freq, lowpass_db(freq, 10e6, 4))
    assert 1.0 < error < 10.0


def test_shape_error_of_added_peak():
    freq = np.logspace(4, 8, 401)
    bump = 0.8 * np.exp(-np.log(freq / 5e6) ** 2 / 0.05)
    error = measure.shape_error_db(freq, prototype_db(freq, 10e6) + bump)
    assert 0.5 < error < 0.9


def test_shape_of_short_sweep_fails():
    freq = np.logspace(6, 7.1, 201)
    with pytest.raises(MeasureError):
        measure.shape_error_db(freq, prototype_db(freq, 10e6))


# tuning sweep

def test_smallest_step_ratio_in_either_order():
    assert measure.smallest_step_ratio([1.0, 2.0, 2.2, 4.0]) == pytest.approx(1.1)
    assert measure.smallest_step_ratio([1.0, 1.1, 2.2, 4.4]) == pytest.approx(1.1)


def test_falling_step_gives_ratio_below_one():
    assert measure.smallest_step_ratio([1.0, 2.0, 1.5]) == pytest.approx(0.75)


def test_step_ratio_of_garbage_fails():
    with pytest.raises(MeasureError):
        measure.smallest_step_ratio([1.0, float("nan")])
    with pytest.raises(MeasureError):
        measure.smallest_step_ratio([2.0])


def test_value_at_crossing_interpolates():
    levels = [8e6, 9e6, 11e6, 12e6]
    assert measure.value_at_crossing(levels, [30, 32, 36, 38], 10e6) == pytest.approx(34.0)
    assert measure.value_at_crossing(levels, [38, 36, 32, 30], 10e6) == pytest.approx(34.0)


def test_value_without_crossing_fails():
    with pytest.raises(MeasureError):
        measure.value_at_crossing([11e6, 12e6], [30, 31], 10e6)
    with pytest.raises(MeasureError):
        measure.value_at_crossing([8e6, 9e6], [30, 31], 10e6)


# step response and its phase margin

def second_order_step(time, start, zeta, omega):
    t = np.clip(time - start, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    angle = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + angle) / math.sqrt(1 - zeta ** 2)


def test_overshoot_of_a_known_second_order_step():
    time = np.linspace(0, 2e-6, 20001)
    zeta = 0.42
    value = 0.7 + 0.01 * second_order_step(time, 0.5e-6, zeta, 2 * math.pi * 20e6)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.step_overshoot(time, value, 0.5e-6) == pytest.approx(expected, rel=0.01)


def test_falling_step_reads_the_same_overshoot():
    time = np.linspace(0, 2e-6, 20001)
    rising = 0.01 * second_order_step(time, 0.5e-6, 0.3, 2 * math.pi * 20e6)
    assert measure.step_overshoot(time, 0.7 - rising, 0.5e-6) == pytest.approx(
        measure.step_overshoot(time, 0.7 + rising, 0.5e-6))


@pytest.mark.parametrize("zeta, margin", [(0.42, 45.0), (0.6, 59.2), (0.3, 33.3)])
def test_phase_margin_from_overshoot(zeta, margin):
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.second_order_phase_margin_deg(overshoot) == pytest.approx(margin, abs=0.3)


def test_no_overshoot_reads_as_a_bound():
    assert measure.second_order_phase_margin_deg(0.0) == pytest.approx(
        measure.second_order_phase_margin_deg(1e-3))


def test_unsettled_step_fails():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time > 0.5e-6, 1.0 + 0.2 * np.sin(2 * math.pi * 5e6 * time), 0.0)
    with pytest.raises(MeasureError):
        measure.step_overshoot(time, value, 0.5e-6)


def test_garbled_step_record_fails():
    with pytest.raises(MeasureError):
        measure.step_overshoot([0, 1, float("nan")], [0, 1, 1], 0.5)
