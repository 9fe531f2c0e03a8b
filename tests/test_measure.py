import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, NotSettled, relative_change_pct, f0_bw, peak_frequency, im3_dbc, image_rejection_db,
                     integrated_noise, phase_margin, read_table, settle_time,
                     tian_loop_gain, tone_amplitudes, worst, rising_crossings, oscillation_frequency,
                     cycle_amplitudes, envelope_start, edge_errors, trapezoidal_correction)

F_CENTRE = 4.092e6
BANDWIDTH = 2.518e6
F1, F2 = 3.7e6, 4.3e6
WINDOW = 10e-6


# SIGNALS

def butterworth(freq):
    s = 1j * (freq - F_CENTRE) / (BANDWIDTH / 2)
    return 1.0 / (s ** 3 + 2 * s ** 2 + 2 * s + 1)


def ragged_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones(time, amplitudes):
    signal = np.full_like(time, 0.1)
    for k, (freq, amplitude) in enumerate(amplitudes.items()):
        signal += amplitude * np.cos(2 * np.pi * freq * time + 0.7 * k + 0.3)
    return signal


def two_pole_loop(freq, gain, pole_1, pole_2):
    return gain / ((1 + 1j * freq / pole_1) * (1 + 1j * freq / pole_2))


def two_pole_margin(gain, pole_1, pole_2):
    # |L|^2 = 1 is a quadratic in w^2
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))


# FILTER RESPONSE

def test_f0_bw_butterworth():
    # Offset the 1 kHz grid so the edges fall between samples.
    freq = 1e3 * np.arange(1000, 8001) + 370.0
    f0, bw = f0_bw(freq, np.abs(butterworth(freq)))
    assert f0 == pytest.approx(F_CENTRE, rel=1e-5)
    assert bw == pytest.approx(BANDWIDTH, rel=1e-5)


def test_f0_bw_takes_nearest_crossings_of_skewed_response():
    # Slopes of 1 and 2 dB per 100 kHz about a peak at 4 MHz, with side lobes
    # at 3 and 5 MHz that climb back above the -3 dB level.
    freq = np.arange(2.0e6, 6.0e6 + 1, 10e3)
    main = np.where(freq < 4e6, -(4e6 - freq) / 1e5, -2 * (freq - 4e6) / 1e5)
    lobes = np.maximum(-1 - np.abs(freq - 3e6) / 2e4, -1 - np.abs(freq - 5e6) / 2e4)
    mag = 10 ** (np.maximum(main, lobes) / 20)
    half_power_db = 10 * math.log10(2)
    f_low = 4e6 - half_power_db * 1e5
    f_high = 4e6 + half_power_db * 0.5e5
    f0, bw = f0_bw(freq, mag)
    assert f0 == pytest.approx(0.5 * (f_low + f_high), rel=1e-9)
    assert bw == pytest.approx(f_high - f_low, rel=1e-9)


def test_f0_bw_raises_when_no_edge_in_sweep():
    freq = 1e3 * np.arange(3500, 8001)
    with pytest.raises(MeasureError):
        f0_bw(freq, np.abs(butterworth(freq)))


def complex_pole(freq, centre, half_width):
    return np.abs(1.0 / (1j * (freq - centre) + half_width))


def test_peak_frequency_finds_the_centre_between_points():
    freq = np.arange(2.0e6, 6.5e6, 50e3)
    mag = complex_pole(freq, 4.1234e6, 1.26e6)
    assert peak_frequency(freq, mag) == pytest.approx(4.1234e6, abs=1.0)
    assert f0_bw(freq, mag)[1] == pytest.approx(2 * 1.26e6, rel=2e-3)


def test_peak_frequency_follows_the_higher_of_two_poles():
    freq = np.arange(1.0e6, 9.0e6, 50e3)
    low, high = complex_pole(freq, 3.0e6, 0.4e6), complex_pole(freq, 6.0e6, 0.4e6)
    assert peak_frequency(freq, low + 2.0 * high) == pytest.approx(6.0e6, rel=2e-3)
    assert peak_frequency(freq, 2.0 * low + high) == pytest.approx(3.0e6, rel=2e-3)


@pytest.mark.parametrize("freq, mag", [
    (None, [1.0, 2.0, 1.0]),
    ([1.0, 2.0, 3.0], "peak"),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]),            # falling over the whole sweep
    ([1.0, 2.0, 3.0], [1.0, 0.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 1.0]),
])
def test_peak_frequency_refuses_bad_input(freq, mag):
    with pytest.raises(MeasureError):
        peak_frequency(freq, mag)


def test_image_rejection_of_butterworth():
    w = (-F_CENTRE - F_CENTRE) / (BANDWIDTH / 2)
    expected = 10 * math.log10(1 + w ** 6)
    assert 48.7 < expected < 48.9
    rejection = image_rejection_db(butterworth(F_CENTRE), butterworth(-F_CENTRE))
    assert rejection == pytest.approx(expected, rel=1e-9)


def test_image_rejection_sign():
    assert image_rejection_db(0.5, 0.005) == pytest.approx(40.0)
    assert image_rejection_db(0.005, 0.5) == pytest.approx(-40.0)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst(values):
    assert worst(values, "min") == 1.0
    assert worst(values, "max") == 2.0


# NOISE

def test_integrated_noise_flat():
    freq = np.linspace(1e3, 10e6, 1001)
    density = np.full_like(freq, 20e-9)
    rms = integrated_noise(freq, density, 2.8e6, 5.4e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(2.6e6), rel=1e-12)


def test_integrated_noise_interpolates_band_edges():
    # density^2 linear in f is integrated exactly by the trapezoids
    freq = np.linspace(1e3, 10e6, 101)
    slope = 1e-22
    density = np.sqrt(slope * freq)
    f_lo, f_hi = 2.83e6, 5.351e6
    rms = integrated_noise(freq, density, f_lo, f_hi)
    assert rms == pytest.approx(math.sqrt(slope * (f_hi ** 2 - f_lo ** 2) / 2), rel=1e-12)


def test_integrated_noise_outside_band_only():
    freq = np.arange(0.0, 10e6 + 1, 10e3) + 10e3
    density = np.where((freq >= 1e6) & (freq <= 3e6), 0.0, 1e-6)
    assert integrated_noise(freq, density, 1e6, 3e6) == 0.0
    assert integrated_noise(freq, density, 0.5e6, 3e6) > 0.0


def test_integrated_noise_band_outside_sweep():
    freq = np.linspace(1e3, 10e6, 101)
    density = np.full_like(freq, 1e-9)
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, 500.0, 1e6)
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, 1e6, 11e6)
    with pytest.raises(MeasureError):
        integrated_noise(freq, density, 2e6, 2e6)


# TRANSIENT

def test_tone_amplitudes():
    time = ragged_time(12e-6, 1e-9, seed=1)
    amplitudes = {1e6: 1.0, 2.5e6: 0.25, 4.9e6: 0.01}
    measured = tone_amplitudes(time, tones(time, amplitudes), list(amplitudes), WINDOW)
    assert measured == pytest.approx(list(amplitudes.values()), rel=1e-3)


def test_tone_amplitudes_rejects_bad_window():
    time = ragged_time(12e-6, 1e-9, seed=1)
    signal = tones(time, {1e6: 1.0})
    with pytest.raises(MeasureError):
        tone_amplitudes(time, signal, [1e6], 13e-6)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, signal, [1.05e6], WINDOW)


@pytest.mark.parametrize("tone_1, tone_2", [(1.0, 0.8), (0.8, 1.0)])
@pytest.mark.parametrize("product_low, product_high", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_im3_picks_largest_product_and_weaker_tone(tone_1, tone_2, product_low, product_high):
    time = ragged_time(12e-6, 1e-9, seed=2)
    signal = tones(time, {F1: tone_1, F2: tone_2,
                          2 * F1 - F2: product_low, 2 * F2 - F1: product_high})
    expected = 20 * math.log10(max(product_low, product_high) / min(tone_1, tone_2))
    assert im3_dbc(time, signal, F1, F2, WINDOW) == pytest.approx(expected, abs=0.02)


def test_settle_time_first_order():
    tau, tol, target, t_step = 1e-6, 0.01, 1.2, 2e-6
    time = ragged_time(20e-6, 1e-9, seed=3)
    value = np.where(time < t_step, 0.0, target * (1 - np.exp(-(time - t_step) / tau)))
    assert settle_time(time, value, target, tol, t_step) == pytest.approx(-math.log(tol) * tau,
                                                                         rel=1e-4)


def test_settle_time_from_above():
    time = np.linspace(0.0, 10e-6, 10001)
    value = 1.0 + np.exp(-time / 1e-6)
    assert settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(-math.log(0.05) * 1e-6,
                                                                    rel=1e-4)


def test_settle_time_stuck_at_zero():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(NotSettled) as caught:
        settle_time(time, np.zeros_like(time), 1.2, 0.01, 2e-6)
    assert caught.value.lower_bound == pytest.approx(8e-6)


def test_settle_time_wrong_final_value():
    time = np.linspace(0.0, 20e-6, 2001)
    value = 0.9 * 1.2 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(NotSettled):
        settle_time(time, value, 1.2, 0.01, 0.0)


# LOOP STABILITY

def test_phase_margin_two_pole():
    freq = np.logspace(3, 10, 1401)
    loop = two_pole_loop(freq, 100.0, 1e6, 50e6)
    assert phase_margin(freq, loop) == pytest.approx(two_pole_margin(100.0, 1e6, 50e6), abs=0.01)


def test_phase_margin_positive_feedback_fails():
    freq = np.logspace(3, 10, 1401)
    assert phase_margin(freq, -two_pole_loop(freq, 100.0, 1e6, 50e6)) <= 0


def test_phase_margin_positive_feedback_with_rising_phase_fails():
    # A wrong-sign loop whose phase climbs back towards -90 before the crossover,
    # as a lead zero below the unity frequency makes it, must still show no margin.
    freq = np.logspace(3, 10, 1401)
    s = 2j * np.pi * freq
    loop = -12.0 * (1 + s / (2 * np.pi * 1e4)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e7)))
    assert phase_margin(freq, loop) <= 0
    assert phase_margin(freq, -loop) > 45


def test_phase_margin_raises_below_unity_at_start():
    freq = np.logspace(3, 10, 1401)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole_loop(freq, 0.5, 1e6, 50e6))


def test_phase_margin_raises_without_crossover():
    freq = np.logspace(3, 5, 201)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole_loop(freq, 100.0, 1e6, 50e6))


def break_point_runs(freq, gm, r_out, c_out, r_series, r_in, c_in):
    # Modified nodal analysis of an inverting transconductor driving, through
    # r_series, a load r_in || c_in whose voltage controls it. Unknowns are
    # v(n1), v(x), v(y) and i(Vi); Vi x y and Ii 0 x break the loop at x | y.
    v_y_run1, v_x_run1, i_vi_run2 = [], [], []
    for f in freq:
        w = 2 * np.pi * f
        y_out = 1 / r_out + 1j * w * c_out
        y_in = 1 / r_in + 1j * w * c_in
        g_series = 1 / r_series
        matrix = np.array([
            [y_out + g_series, -g_series, gm, 0],
            [-g_series, g_series, 0, 1],
            [0, 0, y_in, -1],
            [0, 1, -1, 0],
        ], dtype=complex)
        run1 = np.linalg.solve(matrix, [0, 0, 0, 1])
        run2 = np.linalg.solve(matrix, [0, 1, 0, 0])
        v_x_run1.append(run1[1])
        v_y_run1.append(run1[2])
        i_vi_run2.append(run2[3])
    return np.array(v_y_run1), np.array(v_x_run1), np.array(i_vi_run2)


def true_return_ratio(freq, gm, r_out, c_out, r_series, r_in, c_in):
    z_out = 1 / (1 / r_out + 2j * np.pi * freq * c_out)
    z_in = 1 / (1 / r_in + 2j * np.pi * freq * c_in)
    return gm * z_out * z_in / (z_out + r_series + z_in)


LOOPS = {
    "stiff source": dict(gm=5e-3, r_out=1e3, c_out=1e-12, r_series=10.0, r_in=1e6, c_in=50e-15),
    "comparable impedances": dict(gm=1e-3, r_out=10e3, c_out=1e-12, r_series=10e3, r_in=20e3,
                                  c_in=0.5e-12),
}


@pytest.mark.parametrize("name", LOOPS)
def test_tian_recovers_return_ratio(name):
    freq = np.logspace(3, 11, 401)
    v_y, v_x, i_vi = break_point_runs(freq, **LOOPS[name])
    expected = true_return_ratio(freq, **LOOPS[name])
    loop = tian_loop_gain(v_y, i_vi)
    assert np.max(np.abs(loop / expected - 1)) < 1e-6
    assert phase_margin(freq, loop) == pytest.approx(phase_margin(freq, expected), abs=1e-6)


def test_voltage_injection_alone_is_wrong_at_comparable_impedances():
    freq = np.logspace(3, 11, 401)
    v_y, v_x, i_vi = break_point_runs(freq, **LOOPS["comparable impedances"])
    expected = true_return_ratio(freq, **LOOPS["comparable impedances"])
    assert abs(-v_x[0] / v_y[0] / expected[0] - 1) > 0.2


def test_tian_flipped_loop_fails_phase_margin():
    freq = np.logspace(3, 11, 401)
    flipped = dict(LOOPS["comparable impedances"], gm=-1e-3)
    v_y, v_x, i_vi = break_point_runs(freq, **flipped)
    loop = tian_loop_gain(v_y, i_vi)
    assert loop[0].real < 0
    assert phase_margin(freq, loop) <= 0


# FILES

def test_read_table(tmp_path):
    path = tmp_path / "two_vectors.txt"
    path.write_text(" 1.00000000e+03  2.50000000e-01  1.00000000e+03 -3.00000000e-02 \n"
                    " 2.00000000e+03  2.40000000e-01  2.00000000e+03 -2.90000000e-02 \n")
    table = read_table(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 0] == 2e3
    assert table[0, 3] == -3e-2


@pytest.mark.parametrize("text", [
    "",
    " 1.0 2.0 3.0\n 2.0 2.5\n",
    " 1.0 2.0 3.0\n 2.0 volts 3.0\n",
    " 1.0 2.0 nan\n",
])
def test_read_table_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, 3)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", 3)
    with pytest.raises(MeasureError):
        read_table(None, 3)


# MISSING AND GARBLED INPUT

GOOD = np.linspace(1.0, 2.0, 5)
NAN = np.array([1.0, np.nan, 1.5, 1.7, 2.0])
SHORT = GOOD[:4]
UNSORTED = GOOD[[0, 2, 1, 3, 4]]
BAD_CALLS = {
    "f0_bw none": lambda: f0_bw(None, GOOD),
    "f0_bw empty": lambda: f0_bw([], []),
    "f0_bw nan": lambda: f0_bw(GOOD, NAN),
    "f0_bw lengths": lambda: f0_bw(GOOD, SHORT),
    "f0_bw unsorted": lambda: f0_bw(UNSORTED, GOOD),
    "rejection none": lambda: image_rejection_db(None, 1.0),
    "rejection zero": lambda: image_rejection_db(1.0, 0.0),
    "rejection nan": lambda: image_rejection_db(np.nan, 1.0),
    "rejection empty": lambda: image_rejection_db([], []),
    "rejection lengths": lambda: image_rejection_db(GOOD, SHORT),
    "worst none": lambda: worst(None, "min"),
    "worst empty": lambda: worst([], "max"),
    "worst nan": lambda: worst(NAN, "min"),
    "worst inf": lambda: worst([1.0, np.inf], "max"),
    "worst sense": lambda: worst(GOOD, "mean"),
    "noise none": lambda: integrated_noise(GOOD, None, 1.2, 1.8),
    "noise empty": lambda: integrated_noise([], [], 1.2, 1.8),
    "noise nan": lambda: integrated_noise(GOOD, NAN, 1.2, 1.8),
    "noise lengths": lambda: integrated_noise(GOOD, SHORT, 1.2, 1.8),
    "noise unsorted": lambda: integrated_noise(UNSORTED, GOOD, 1.2, 1.8),
    "noise band nan": lambda: integrated_noise(GOOD, GOOD, np.nan, 1.8),
    "tones none": lambda: tone_amplitudes(None, GOOD, [1.0], 1.0),
    "tones empty": lambda: tone_amplitudes([], [], [1.0], 1.0),
    "tones nan": lambda: tone_amplitudes(GOOD, NAN, [1.0], 1.0),
    "tones lengths": lambda: tone_amplitudes(GOOD, SHORT, [1.0], 1.0),
    "tones unsorted": lambda: tone_amplitudes(UNSORTED, GOOD, [1.0], 1.0),
    "tones no freqs": lambda: tone_amplitudes(GOOD, GOOD, [], 1.0),
    "im3 none": lambda: im3_dbc(GOOD, None, 3.0, 4.0, 1.0),
    "im3 nan": lambda: im3_dbc(GOOD, NAN, 3.0, 4.0, 1.0),
    "im3 lengths": lambda: im3_dbc(GOOD, SHORT, 3.0, 4.0, 1.0),
    "im3 tone order": lambda: im3_dbc(GOOD, GOOD, 4.0, 3.0, 1.0),
    "margin none": lambda: phase_margin(None, GOOD),
    "margin empty": lambda: phase_margin([], []),
    "margin nan": lambda: phase_margin(GOOD, NAN * 10),
    "margin lengths": lambda: phase_margin(GOOD, SHORT * 10),
    "margin unsorted": lambda: phase_margin(UNSORTED, 10 / GOOD),
    "tian none": lambda: tian_loop_gain(None, GOOD),
    "tian empty": lambda: tian_loop_gain([], []),
    "tian nan": lambda: tian_loop_gain(NAN, GOOD),
    "tian lengths": lambda: tian_loop_gain(GOOD, SHORT),
    "settle none": lambda: settle_time(GOOD, None, 1.0, 0.1, 1.0),
    "settle empty": lambda: settle_time([], [], 1.0, 0.1, 1.0),
    "settle nan": lambda: settle_time(GOOD, NAN, 1.0, 0.1, 1.0),
    "settle lengths": lambda: settle_time(GOOD, SHORT, 1.0, 0.1, 1.0),
    "settle unsorted": lambda: settle_time(UNSORTED, GOOD, 2.0, 0.1, 1.0),
    "settle zero target": lambda: settle_time(GOOD, GOOD, 0.0, 0.1, 1.0),
    "settle start outside": lambda: settle_time(GOOD, GOOD, 2.0, 0.1, 3.0),
    "table columns": lambda: read_table(Path(__file__), 0),
}


@pytest.mark.parametrize("name", BAD_CALLS)
def test_bad_input_raises(name):
    with pytest.raises(MeasureError):
        BAD_CALLS[name]()


def test_errors_are_value_errors():
    assert issubclass(MeasureError, ValueError)
    assert issubclass(NotSettled, MeasureError)


# RELATIVE CHANGE

def test_relative_change_known_answer():
    assert relative_change_pct(0.99e-6, 1.0e-6) == pytest.approx(-1.0)
    assert relative_change_pct(2.0, 1.0) == pytest.approx(100.0)


def test_relative_change_is_against_the_reference_not_the_value():
    assert relative_change_pct(1.0, 2.0) == pytest.approx(-50.0)
    assert relative_change_pct(2.0, 1.0) == pytest.approx(100.0)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -1.0), (None, 1.0), (1.0, None), ("1", 1.0),
                                              (float("nan"), 1.0), (1.0, float("inf"))])
def test_relative_change_refuses_a_bad_input(value, reference):
    with pytest.raises(MeasureError):
        relative_change_pct(value, reference)


# OSCILLATION

F_OSC = 4.7e6


def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    time = ragged_time(3e-6, 1e-9, 7)
    crossings = rising_crossings(time, np.sin(2 * np.pi * F_OSC * time), 0.1e-6)
    periods = crossings * F_OSC
    assert np.allclose(periods, np.round(periods), atol=2e-3)
    assert crossings[0] == pytest.approx(1 / F_OSC, rel=2e-3)


def test_rising_crossings_skip_falling_ones():
    # a cosine rises through zero at three quarters of a period, not at a quarter
    time = ragged_time(2e-6, 1e-9, 8)
    crossings = rising_crossings(time, np.cos(2 * np.pi * F_OSC * time), 0.0)
    assert crossings[0] * F_OSC == pytest.approx(0.75, abs=2e-3)


def test_oscillation_frequency_of_a_growing_sine():
    time = ragged_time(6e-6, 1e-9, 9)
    signal = (1 + time / 2e-6) * np.sin(2 * np.pi * F_OSC * time + 0.4)
    assert oscillation_frequency(time, signal, 1e-6) == pytest.approx(F_OSC, rel=2e-5)


def test_oscillation_frequency_needs_enough_cycles():
    time = ragged_time(1e-6, 1e-9, 10)
    with pytest.raises(MeasureError):
        oscillation_frequency(time, np.sin(2 * np.pi * F_OSC * time), 0.0)


def test_oscillation_frequency_refuses_a_garbled_signal():
    time = ragged_time(4e-6, 1e-9, 11)
    signal = np.sin(2 * np.pi * F_OSC * time)
    signal[100] = np.nan
    with pytest.raises(MeasureError):
        oscillation_frequency(time, signal, 0.0)
    with pytest.raises(MeasureError):
        oscillation_frequency(time, None, 0.0)


def test_cycle_amplitudes_follow_the_envelope():
    time = ragged_time(4e-6, 0.5e-9, 12)
    envelope = 0.01 * (1 + time / 1e-6)
    ends, amplitudes = cycle_amplitudes(time, envelope * np.sin(2 * np.pi * F_OSC * time), 0.0)
    # within a cycle the envelope grows by a quarter period's worth between the peaks and the cycle's end
    assert np.allclose(amplitudes, 0.01 * (1 + (ends - 0.5 / F_OSC) / 1e-6), rtol=0.05)


def test_envelope_start_of_a_first_order_envelope():
    tau, enable = 1.5e-6, 0.5e-6
    time = ragged_time(22e-6, 5e-9, 13)
    envelope = np.where(time < enable, 0.001, 0.01 * (1 - 0.8 * np.exp(-(time - enable) / tau)))
    expected = enable + tau * math.log(0.8 / 0.05) - enable
    assert envelope_start(time, envelope, enable, 0.05, 3e-6) == pytest.approx(expected, rel=0.01)


def test_envelope_start_takes_the_last_excursion():
    # a dip late in the run sets the start, whichever of the two excursions is larger
    enable = 0.2e-6
    time = ragged_time(16e-6, 5e-9, 14)
    for early, late in ((0.5, 0.2), (0.2, 0.5)):
        envelope = np.full_like(time, 0.01)
        envelope[(time > 2e-6) & (time < 3e-6)] *= early
        envelope[(time > 8e-6) & (time < 9e-6)] *= late
        assert 8.7e-6 < envelope_start(time, envelope, enable, 0.05, 3e-6) < 8.9e-6


@pytest.mark.parametrize("sign", [+1, -1])
def test_envelope_start_refuses_a_slow_envelope(sign):
    # with a 40 us time constant the run's end is no settled value, growing or decaying
    time = ragged_time(22e-6, 5e-9, 15)
    envelope = 0.01 * (1 + sign * 0.5 * np.exp(-time / 40e-6))
    with pytest.raises(NotSettled):
        envelope_start(time, envelope, 0.2e-6, 0.05, 3e-6)


def test_envelope_start_refuses_a_dead_or_short_run():
    time = ragged_time(10e-6, 5e-9, 16)
    with pytest.raises(MeasureError):
        envelope_start(time, np.zeros_like(time), 0.2e-6, 0.05, 3e-6)
    with pytest.raises(MeasureError):
        envelope_start(time, np.ones_like(time), 8e-6, 0.05, 3e-6)


def test_edge_errors_of_one_delayed_edge_a_cycle():
    reference = np.arange(20) / F_OSC + 0.3e-6
    assert edge_errors(reference, reference + 7e-9) == 0


def test_edge_errors_count_a_missing_and_an_extra_edge():
    reference = np.arange(20) / F_OSC + 0.3e-6
    edges = reference + 7e-9
    assert edge_errors(reference, np.delete(edges, 9)) == 1
    assert edge_errors(reference, np.sort(np.append(edges, edges[4] + 0.4 / F_OSC))) == 1
    # a missing and an extra edge in different cycles do not cancel
    both = np.sort(np.append(np.delete(edges, 9), edges[4] + 0.4 / F_OSC))
    assert edge_errors(reference, both) == 2


def test_edge_errors_refuse_no_edges():
    with pytest.raises(MeasureError):
        edge_errors(np.arange(5) * 1e-7, [])


def trapezoidal_ring(f_true, steps):
    """A lossless oscillator y' = j omega y integrated by the trapezoidal rule on the given steps."""
    omega = 2 * np.pi * f_true
    time = np.concatenate(([0.0], np.cumsum(steps)))
    turn = np.concatenate(([1.0], (1 + 0.5j * omega * steps) / (1 - 0.5j * omega * steps)))
    return time, np.real(np.cumprod(turn))


def test_trapezoidal_correction_of_a_constant_step():
    # 2 ns at 8 MHz rings 0.13 % slow, and the correction takes the known tan back exactly
    f_num, h = 8e6, 2e-9
    time = np.arange(0, 5e-6, h)
    expected = np.tan(np.pi * f_num * h) / (np.pi * h)
    assert trapezoidal_correction(f_num, time, 1e-6) == pytest.approx(expected, rel=1e-9)
    assert expected / f_num - 1 == pytest.approx((2 * np.pi * f_num * h) ** 2 / 12, rel=0.01)


def test_trapezoidal_correction_of_a_simulated_ring_on_ragged_steps():
    f_true = 6.5e6
    rng = np.random.default_rng(21)
    steps = 2.5e-9 * rng.uniform(0.6, 1.0, 6000)
    time, signal = trapezoidal_ring(f_true, steps)
    simulated = oscillation_frequency(time, signal, 2e-6)
    assert simulated / f_true - 1 < -5e-4                      # the ring is measurably slow
    corrected = trapezoidal_correction(simulated, time, 2e-6)
    assert corrected == pytest.approx(f_true, rel=2e-5)


def test_trapezoidal_correction_refuses_unresolved_steps():
    with pytest.raises(MeasureError):
        trapezoidal_correction(8e6, np.arange(0, 2e-6, 70e-9), 0.0)
    with pytest.raises(MeasureError):
        trapezoidal_correction(8e6, [0.0, 1e-9, np.nan], 0.0)
