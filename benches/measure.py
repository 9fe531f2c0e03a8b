import math
from pathlib import Path

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)  # the -3 dB edge, 3.0103 dB under the peak
POINTS_PER_PERIOD = 64  # resampling density for the highest tone
CYCLE_TOLERANCE = 1e-6  # allowed distance of window * f from a whole number


# ERRORS

class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


class NotSettled(MeasureError):
    """The value is still outside the band at the last sample."""

    def __init__(self, lower_bound):
        super().__init__(f"not settled within the {lower_bound:.6g} s of data after t_start")
        self.lower_bound = lower_bound  # seconds of data after t_start


# INPUT CHECKS

def _vector(name, values, kind=float, minimum_length=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "biufc":
        raise MeasureError(f"{name} is not numeric")
    if raw.dtype.kind == "c" and kind is not complex:
        raise MeasureError(f"{name} must be real")
    array = raw.astype(kind)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise MeasureError(f"{name} has {array.size} points, needs at least {minimum_length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _scalar(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, (str, bytes)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a real number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _same_length(name_a, a, name_b, b):
    if a.size != b.size:
        raise MeasureError(f"{name_a} has {a.size} points but {name_b} has {b.size}")


def _ascending(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not strictly ascending")


def _sweep(freq, response, name, kind=float):
    freq = _vector("freq", freq, minimum_length=2)
    response = _vector(name, response, kind=kind, minimum_length=2)
    _same_length("freq", freq, name, response)
    _ascending("freq", freq)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    return freq, response


def _waveform(time, signal, name):
    time = _vector("time", time, minimum_length=2)
    signal = _vector(name, signal, minimum_length=2)
    _same_length("time", time, name, signal)
    _ascending("time", time)
    return time, signal


# FILTER RESPONSE

def _crossing(x0, y0, x1, y1, level):
    if not (math.isfinite(y0) and math.isfinite(y1)):
        raise MeasureError("a sample bracketing the -3 dB level has zero magnitude")
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def f0_bw(freq, mag):
    """Centre and -3 dB bandwidth of a bandpass response, in Hz."""
    freq, mag = _sweep(freq, mag, "mag")
    if np.any(mag < 0):
        raise MeasureError("mag holds negative values")

    peak = int(np.argmax(mag))
    if mag[peak] == 0:
        raise MeasureError("mag is zero everywhere")
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(mag)
    edge = level[peak] - HALF_POWER_DB

    below = np.flatnonzero(level[:peak] < edge)
    if below.size == 0:
        raise MeasureError("response does not fall 3 dB below the peak under it")
    low = below[-1]
    f_low = _crossing(freq[low], level[low], freq[low + 1], level[low + 1], edge)

    above = np.flatnonzero(level[peak + 1:] < edge)
    if above.size == 0:
        raise MeasureError("response does not fall 3 dB below the peak above it")
    high = peak + 1 + above[0]
    f_high = _crossing(freq[high - 1], level[high - 1], freq[high], level[high], edge)

    return 0.5 * (f_low + f_high), f_high - f_low


def peak_frequency(freq, mag):
    """Frequency of the response's peak, in Hz.

    1/mag^2 of a single complex pole is a parabola in f, so a parabola through the sample at the
    maximum and its two neighbours gives the pole's centre exactly, between sweep points.
    """
    freq, mag = _sweep(freq, mag, "mag")
    if np.any(mag <= 0):
        raise MeasureError("mag holds zero or negative values")
    peak = int(np.argmax(mag))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("the peak lies at an end of the sweep")

    x = freq[peak - 1:peak + 2]
    y = 1.0 / mag[peak - 1:peak + 2] ** 2
    curvature, slope, _ = np.polyfit(x - x[1], y, 2)
    if curvature <= 0:
        raise MeasureError("the response has no rounded peak")
    return float(x[1] - slope / (2.0 * curvature))


def _magnitude(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "biufc":
        raise MeasureError(f"{name} is not numeric")
    if raw.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{name} holds NaN or inf")
    magnitude = np.abs(raw).astype(float)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name} holds a zero")
    return magnitude


def image_rejection_db(wanted, image):
    """20 log10(|wanted| / |image|), in dB."""
    wanted = _magnitude("wanted", wanted)
    image = _magnitude("image", image)
    if wanted.shape != image.shape:
        raise MeasureError(f"wanted has shape {wanted.shape} but image has {image.shape}")
    rejection = 20.0 * np.log10(wanted / image)
    return float(rejection) if rejection.ndim == 0 else rejection


def relative_change_pct(value, reference):
    """value against a positive reference, in %."""
    value, reference = _scalar("value", value), _scalar("reference", reference)
    if not reference > 0:
        raise MeasureError(f"reference {reference:g} is not positive")
    return 100.0 * (value / reference - 1.0)


def worst(values, sense):
    """Lowest value for sense 'min', highest for sense 'max'."""
    values = _vector("values", values)
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")


# NOISE

def integrated_noise(freq, density, f_lo, f_hi):
    """RMS voltage of a V/sqrt(Hz) density over [f_lo, f_hi]."""
    freq, density = _sweep(freq, density, "density")
    if np.any(density < 0):
        raise MeasureError("density holds negative values")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if f_lo >= f_hi:
        raise MeasureError(f"f_lo {f_lo:g} Hz is not below f_hi {f_hi:g} Hz")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")

    power = density ** 2
    inside = (freq > f_lo) & (freq < f_hi)
    band_freq = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_power = np.concatenate(([np.interp(f_lo, freq, power)], power[inside],
                                 [np.interp(f_hi, freq, power)]))

    trapezoids = 0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band_freq)
    return math.sqrt(np.sum(trapezoids))


# TRANSIENT

def tone_amplitudes(time, signal, freqs, window):
    """Peak amplitude of each tone over the last window seconds."""
    time, signal = _waveform(time, signal, "signal")
    freqs = _vector("freqs", freqs)
    if np.any(freqs <= 0):
        raise MeasureError("freqs must be positive")
    window = _scalar("window", window)
    if window <= 0:
        raise MeasureError("window must be positive")

    # Allow rounding in the last digits of a window equal to the whole record.
    span = time[-1] - time[0]
    if window > span * (1.0 + 1e-9):
        raise MeasureError(f"window {window:g} s is longer than the data, {span:g} s")
    cycles = window * freqs
    if np.any(np.abs(cycles - np.round(cycles)) > CYCLE_TOLERANCE):
        raise MeasureError("window does not hold a whole number of periods of every frequency")

    # Uniform resampling
    start = max(time[-1] - window, time[0])
    points = math.ceil(POINTS_PER_PERIOD * freqs.max() * window)
    offset = window * np.arange(points) / points
    samples = np.interp(start + offset, time, signal)

    # Single-bin DFT
    kernel = np.exp(-2j * np.pi * np.outer(freqs, offset))
    return 2.0 * np.abs(kernel @ samples) / points


def im3_dbc(time, signal, f1, f2, window):
    """Largest third-order product against the weaker tone, in dB."""
    f1 = _scalar("f1", f1)
    f2 = _scalar("f2", f2)
    if not 0 < f1 < f2:
        raise MeasureError(f"tones must satisfy 0 < f1 < f2, got {f1:g} and {f2:g} Hz")
    if 2 * f1 - f2 <= 0:
        raise MeasureError("product 2*f1 - f2 is not a positive frequency")

    tone_1, tone_2, product_low, product_high = tone_amplitudes(
        time, signal, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], window)
    weaker_tone = min(tone_1, tone_2)
    larger_product = max(product_low, product_high)
    if weaker_tone == 0 or larger_product == 0:
        raise MeasureError("a tone or both products have zero amplitude")

    return 20.0 * math.log10(larger_product / weaker_tone)


def settle_time(time, value, target, tol, t_start):
    """Seconds after t_start from which value stays within tol*|target| of target."""
    time, value = _waveform(time, value, "value")
    target = _scalar("target", target)
    tol = _scalar("tol", tol)
    t_start = _scalar("t_start", t_start)
    if target == 0:
        raise MeasureError("target is zero, so the band tol*|target| is empty")
    if tol <= 0:
        raise MeasureError("tol must be positive")
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"t_start {t_start:g} s is outside the data")
    band = tol * abs(target)

    later = time > t_start
    t = np.concatenate(([t_start], time[later]))
    v = np.concatenate(([np.interp(t_start, time, value)], value[later]))
    outside = np.abs(v - target) > band
    if outside[-1]:
        raise NotSettled(time[-1] - t_start)
    if not outside.any():
        return 0.0

    k = np.flatnonzero(outside)[-1]
    edge = target + band if v[k] > target else target - band
    crossing = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return crossing - t_start


# OSCILLATION

def rising_crossings(time, signal, t_start, level=0.0):
    """Times at which signal rises through level after t_start, interpolated between samples."""
    time, signal = _waveform(time, signal, "signal")
    t_start, level = _scalar("t_start", t_start), _scalar("level", level)
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"t_start {t_start:g} s is outside the data")
    below = signal[:-1] < level
    rising = np.flatnonzero(below & (signal[1:] >= level) & (time[:-1] >= t_start))
    t0, t1 = time[rising], time[rising + 1]
    y0, y1 = signal[rising], signal[rising + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def oscillation_frequency(time, signal, t_start, cycles_min=8):
    """Mean frequency over the whole cycles between the first and last rising zero crossings after t_start."""
    crossings = rising_crossings(time, signal, t_start)
    if crossings.size < cycles_min + 1:
        raise MeasureError(f"{max(crossings.size - 1, 0)} whole cycles after t_start, needs {cycles_min}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def trapezoidal_correction(frequency, time, t_start):
    """The frequency of a linear oscillation whose trapezoidal simulation on the steps of time after t_start
    rang at frequency. Each step h turns the simulated phasor by 2 atan(omega h / 2) instead of omega h,
    so the simulated frequency lies under the true one by about (omega h)^2 / 12."""
    frequency, t_start = _scalar("frequency", frequency), _scalar("t_start", t_start)
    time = _vector("time", time, minimum_length=2)
    _ascending("time", time)
    steps = np.diff(time[time >= t_start])
    if steps.size == 0:
        raise MeasureError("no step after t_start")
    if frequency <= 0 or np.pi * frequency * steps.max() >= np.pi / 2:
        raise MeasureError(f"{frequency:g} Hz is not resolved by steps up to {steps.max():g} s")
    phase = 2 * np.pi * frequency * steps.sum()

    def turned(true):
        return np.sum(2 * np.arctan(np.pi * true * steps)) - phase

    low, high = frequency, frequency
    while turned(high) < 0:
        high *= 1.01
    for _ in range(80):
        middle = 0.5 * (low + high)
        if turned(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def cycle_amplitudes(time, signal, t_start):
    """Half the peak-to-peak swing of each whole cycle between rising zero crossings, at the cycle's end."""
    time, signal = _waveform(time, signal, "signal")
    crossings = rising_crossings(time, signal, t_start)
    if crossings.size < 2:
        raise MeasureError("no whole cycle after t_start")
    amplitudes = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = signal[(time >= begin) & (time <= end)]
        amplitudes.append(0.5 * (inside.max() - inside.min()) if inside.size else 0.0)
    return crossings[1:], np.array(amplitudes)


def envelope_start(time, envelope, t_enable, tol, settled_span):
    """Seconds from t_enable until envelope stays within tol of its final value, the mean of its last
    settled_span. An envelope whose straight-line trend still moves by a quarter of tol across that span has
    not settled, because the run's end would then be no final value."""
    time, envelope = _waveform(time, envelope, "envelope")
    t_enable, tol, settled_span = _scalar("t_enable", t_enable), _scalar("tol", tol), _scalar("settled_span", settled_span)
    if settled_span <= 0 or time[-1] - settled_span <= t_enable:
        raise MeasureError(f"settled_span {settled_span:g} s does not fit after t_enable")
    last = time >= time[-1] - settled_span
    final = float(np.mean(envelope[last]))
    if final <= 0:
        raise MeasureError("the envelope ends at zero")
    slope = np.polyfit(time[last] - time[-1], envelope[last], 1)[0]
    if abs(slope) * settled_span > 0.25 * tol * final:
        raise NotSettled(time[-1] - t_enable)
    return settle_time(time, envelope, final, tol, t_enable)


def edge_errors(reference, edges):
    """Cycles of reference (its rising crossings) that hold other than one of edges, after edges are shifted
    back by their median delay behind reference."""
    reference = _vector("reference", reference, minimum_length=3)
    edges = _vector("edges", edges, minimum_length=1)
    _ascending("reference", reference)
    following = np.searchsorted(edges, reference)
    delays = [edges[k] - t for k, t in zip(following, reference) if k < edges.size]
    if not delays:
        raise MeasureError("no edge follows the reference")
    # each edge is put half a cycle into its own cycle, away from the cycle's bounds
    shifted = edges - float(np.median(delays)) + 0.5 * float(np.median(np.diff(reference)))
    counts = np.histogram(shifted, bins=reference)[0]
    return int(np.sum(counts != 1))


# LOOP STABILITY

def phase_margin(freq, loop_gain):
    """180 degrees plus the phase of L where |L| first falls through 1."""
    freq, loop_gain = _sweep(freq, loop_gain, "loop_gain", kind=complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop_gain holds a zero")
    if magnitude[0] <= 1:
        raise MeasureError("|L| is not above 1 at the lowest frequency")
    at_or_below = np.flatnonzero(magnitude <= 1)
    if at_or_below.size == 0:
        raise MeasureError("|L| does not fall through 1 within the sweep")
    k = at_or_below[0]

    # Take the starting phase in [-270, 90) rather than [-180, 180). A loop with
    # L(0) negative sits just under +180 at the first sample, and it has to start
    # near -180 for its margin to come out at or below zero.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    start = (phase[0] + 270.0) % 360.0 - 270.0
    phase += start - phase[0]

    # A loop whose low-frequency gain has a negative real part regulates the wrong way,
    # whatever its phase does later, so it has no margin.
    if start <= -90.0:
        return 90.0 + start

    # Unity crossing
    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[k - 1] / (log_magnitude[k - 1] - log_magnitude[k])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    return 180.0 + crossing_phase


# The bench breaks the loop between x, on the driving side, and y, on the
# loaded side, and runs two AC analyses:
#   Vi x y DC 0 AC 1 in run 1, AC 0 in run 2   (positive terminal at x)
#   Ii 0 x DC 0 AC 0 in run 1, AC 1 in run 2   (current from ground into x)
# i(Vi) is ngspice's source current, flowing into x's terminal and through Vi to y.
def tian_loop_gain(v_y_run1, i_vi_run2):
    """Loop gain L(jw) from V(y) of run 1 and i(Vi) of run 2."""
    v_y = _vector("v_y_run1", v_y_run1, kind=complex)
    i_vi = _vector("i_vi_run2", i_vi_run2, kind=complex)
    _same_length("v_y_run1", v_y, "i_vi_run2", i_vi)

    # Run 1 gives 1/(1 + Tv) = -V(y) and run 2 gives 1/(1 + Ti) = i(Vi), the
    # current into the loaded side. They combine as 1/(1 + L) = 1/(1 + Tv) + 1/(1 + Ti).
    inverse_return_difference = i_vi - v_y
    if np.any(inverse_return_difference == 0):
        raise MeasureError("i(Vi) of run 2 equals V(y) of run 1, so L is unbounded")

    return 1.0 / inverse_return_difference - 1.0


# FILES

def read_table(path, columns):
    """Numeric table as ngspice's wrdata writes it, one row a line."""
    if path is None:
        raise MeasureError("path is missing")
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise MeasureError(f"columns must be a positive whole number, got {columns!r}")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasureError(f"{path} line {number}: {len(tokens)} fields, expected {columns}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or inf")
    return table
