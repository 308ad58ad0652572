import math
from numbers import Real

import numpy as np


class MeasureError(ValueError):
    pass


def rejection_db(freq, transfer, at):
    """20 log10 (1 / |H|) at frequency at; H = VOUT / VIN, |H| in dB interpolated in log frequency."""
    freq, transfer = _response(freq, transfer, "transfer")
    if abs(transfer[0]) >= 1:
        raise MeasureError(f"|H| is {abs(transfer[0]):.4g} at {freq[0]:.4g} Hz, not below 1: "
                           "the transfer is upside down (VIN / VOUT) or the regulator is dead")
    if transfer[0].real < 0:
        raise MeasureError(f"Re(H) is {transfer[0].real:.4g} at {freq[0]:.4g} Hz: the transfer's sign "
                           "is swapped (a regulator's output ripple is in phase at low frequency)")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.4g} Hz is outside the data ({freq[0]:.4g}-{freq[-1]:.4g} Hz)")
    gain_db = np.interp(math.log10(at), np.log10(freq), 20 * np.log10(np.abs(transfer)))
    return float(-gain_db)


def phase_margin_deg(freq, loop_gain):
    """(180 + phase of T, frequency) at the first 0 dB crossing of the return ratio T, both
    interpolated in log frequency, the phase unwrapped from the lowest frequency."""
    freq, loop_gain = _response(freq, loop_gain, "loop gain")
    if loop_gain[0].real < 0:
        raise MeasureError(f"Re(T) is {loop_gain[0].real:.4g} at {freq[0]:.4g} Hz: the loop gain's "
                           "sign is swapped (T is positive at low frequency for negative feedback)")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    below = np.flatnonzero(magnitude_db < 0)
    if magnitude_db[0] < 0 or below.size == 0:
        raise MeasureError(f"|T| does not cross 0 dB from above between {freq[0]:.4g} and "
                           f"{freq[-1]:.4g} Hz, so there is no margin to read")
    i = below[0] - 1
    fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    log_freq = np.log10(freq)
    crossing = 10 ** (log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at_crossing = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180 + np.degrees(phase_at_crossing)), float(crossing)


def integrated_noise(freq, density, f_low, f_high):
    """rms over [f_low, f_high] of a density in V/sqrt(Hz): the trapezoid rule on density squared,
    on the points inside and the end points interpolated linearly in frequency."""
    freq = _frequencies(freq)
    density = np.asarray(density)
    if np.iscomplexobj(density) or density.shape != freq.shape:
        raise MeasureError(f"density must be real and as long as freq ({freq.size} points)")
    if not np.all(np.isfinite(density)):
        raise MeasureError(f"density is not finite at {freq[~np.isfinite(density)][0]:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError(f"density is negative ({density.min():.4g}) at "
                           f"{freq[np.argmin(density)]:.4g} Hz: a noise density cannot be")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(f"range {f_low:.4g}-{f_high:.4g} Hz is empty or outside the data "
                           f"({freq[0]:.4g}-{freq[-1]:.4g} Hz)")
    power = density.astype(float) ** 2
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate([[f_low], freq[inside], [f_high]])
    p = np.concatenate([[np.interp(f_low, freq, power)], power[inside],
                        [np.interp(f_high, freq, power)]])
    return float(math.sqrt(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2)))


def triangle_ripple(f0, peak_to_peak, vdc, sample_rate, duration):
    """(t, v): a symmetric triangle of frequency f0 about vdc, rising through vdc at t = 0."""
    if min(f0, sample_rate, duration) <= 0 or peak_to_peak < 0:
        raise MeasureError("f0, sample_rate and duration must be positive, peak_to_peak not negative")
    count = int(round(duration * sample_rate))
    if count < 2:
        raise MeasureError(f"duration {duration:.4g} s holds fewer than two samples")
    t = np.arange(count) / sample_rate
    phase = (f0 * t + 0.25) % 1.0
    return t, vdc + peak_to_peak / 2 * (1 - 4 * np.abs(phase - 0.5))


def harmonic_amplitudes_triangle(peak_to_peak, n):
    """Amplitudes of harmonics 1 to n of a symmetric triangle: 8 A / (pi^2 k^2) for odd k, A its
    amplitude, and zero for even k."""
    if n < 1:
        raise MeasureError(f"n is {n}; it counts harmonics from 1")
    order = np.arange(1, n + 1)
    amplitude = peak_to_peak / 2
    return np.where(order % 2 == 1, 8 * amplitude / (np.pi ** 2 * order ** 2), 0.0)


def amplitude_spectrum(t, v):
    """(freq, amplitude), one-sided, of a uniformly sampled record with its mean removed; a sine
    of amplitude A on a bin reads A. freq starts at the DC bin, which reads zero."""
    freq, spectrum = _spectrum(t, v)
    return freq, np.abs(spectrum)


def interpolate_transfer(freq_h, transfer, freq):
    """H at freq: magnitude interpolated in log-log, unwrapped phase in log frequency."""
    freq_h, transfer = _response(freq_h, transfer, "transfer")
    freq = np.asarray(freq, dtype=float)
    if freq.min() < freq_h[0] or freq.max() > freq_h[-1]:
        raise MeasureError(f"frequencies {freq.min():.4g}-{freq.max():.4g} Hz reach outside the "
                           f"transfer's {freq_h[0]:.4g}-{freq_h[-1]:.4g} Hz")
    log_freq, log_freq_h = np.log10(freq), np.log10(freq_h)
    magnitude = 10 ** np.interp(log_freq, log_freq_h, np.log10(np.abs(transfer)))
    phase = np.interp(log_freq, log_freq_h, np.unwrap(np.angle(transfer)))
    return magnitude * np.exp(1j * phase)


def output_spectrum(t, vin, freq_h, transfer):
    """(freq, amplitude) of the output when the record vin passes through H; the DC bin is left out."""
    freq, spectrum = _spectrum(t, vin)
    freq, spectrum = freq[1:], spectrum[1:]
    return freq, np.abs(spectrum * interpolate_transfer(freq_h, transfer, freq))


def tones(freq, amplitude, f0, count):
    """Amplitudes at harmonics 1 to count of f0; each must fall on a bin."""
    freq = np.asarray(freq, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    spacing = freq[1] - freq[0]
    picked = []
    for order in range(1, count + 1):
        target = order * f0
        i = int(np.argmin(np.abs(freq - target)))
        if abs(freq[i] - target) > 1e-6 * spacing:
            raise MeasureError(f"harmonic {order} of {f0:.6g} Hz ({target:.6g} Hz) is not on a bin: "
                               "the record is not a whole number of periods, or too short a span")
        picked.append(amplitude[i])
    return np.array(picked)


def worst(values, sense):
    """(name, value) of the worst entry: the lowest for sense "min", the highest for "max"; of equal
    values, the first in the mapping's order."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense is '{sense}'; it is 'min' or 'max'")
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or math.isnan(value):
            raise MeasureError(f"value of '{name}' is {value!r}, not a number")
    name = (min if sense == "min" else max)(values, key=values.get)
    return name, values[name]


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("frequencies must be a list of at least two")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be finite, positive and increasing")
    return freq


def _response(freq, values, what):
    freq = _frequencies(freq)
    values = np.asarray(values, dtype=complex)
    if values.shape != freq.shape:
        raise MeasureError(f"{what} has {values.size} points, frequencies {freq.size}")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasureError(f"{what} is zero or not finite at some frequency")
    return freq, values


def _spectrum(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("t and v must be records of equal length, at least two samples")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasureError(f"record is not uniformly sampled (steps {step.min():.6g}-{step.max():.6g} s)")
    count = t.size
    spectrum = np.fft.rfft(v - v.mean()) / count
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return np.fft.rfftfreq(count, (t[-1] - t[0]) / (count - 1)), spectrum
