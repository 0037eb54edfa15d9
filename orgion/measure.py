"""Held peak, INL and ENC from simulated waveforms."""

import numpy as np

ELECTRONS_PER_FC = 6241.509074


class MeasurementError(ValueError):
    pass


def _series(time, values, what):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError(f"{what}: time and values need one matching dimension of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what}: the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{what}: time runs backwards")
    return time, values


def value_at(time, values, instant):
    time, values = _series(time, values, "value_at")
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, values))


def edges(time, values, level, rising=True):
    """Times where the waveform crosses level in the given sense, interpolated."""
    time, values = _series(time, values, "edges")
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_peak(time, values, baseline_until):
    """(height above the mean before baseline_until, time of the maximum)."""
    time, values = _series(time, values, "pulse_peak")
    before = time <= baseline_until
    if before.sum() < 1 or before.all():
        raise MeasurementError("the baseline window must hold some, but not all, of the record")
    baseline = float(values[before].mean())
    after = ~before
    index = np.argmax(values[after])
    return float(values[after][index] - baseline), float(time[after][index])


def event_heights(time, peak, reset, current, reset_level, lead=20e-9):
    """Charge and held height of each event between two resets.

    Each interval from a falling reset edge to the next rising one (or the record's end) holds at most one
    event. Its charge is the integral of the detector current over the interval, in fC; the baseline is PEAK
    lead seconds before the current first exceeds a tenth of its largest value; the height is PEAK at the end
    of the interval less that baseline. Intervals whose current stays below a ten-thousandth of the record's
    largest are skipped, because the solver leaves a little numerical noise on a source that is off.
    """
    time, peak = _series(time, peak, "event_heights")
    _, reset = _series(time, reset, "event_heights")
    _, current = _series(time, current, "event_heights")
    starts = list(edges(time, reset, reset_level, rising=False))
    stops = list(edges(time, reset, reset_level, rising=True))
    if not starts:
        raise MeasurementError("the reset never falls, so no event can be told apart")
    floor = 1e-4 * np.abs(current).max()
    found = []
    for start in starts:
        stop = next((edge for edge in stops if edge > start), time[-1])
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 3:
            raise MeasurementError(f"the interval after {start:g} s holds too few points")
        magnitude = np.abs(current[inside])
        if magnitude.max() <= floor:
            continue
        charge = abs(float(np.trapezoid(current[inside], time[inside]))) * 1e15
        onset = time[inside][np.argmax(magnitude > 0.1 * magnitude.max())]
        if onset - lead < start:
            raise MeasurementError(f"the event at {onset:g} s comes less than {lead:g} s after the reset falls")
        baseline = value_at(time, peak, onset - lead)
        held = value_at(time, peak, stop - 1e-12 if stop < time[-1] else stop)
        found.append({"charge_fc": charge, "baseline_v": baseline, "held_v": held, "height_v": held - baseline,
                      "time_s": float(onset)})
    if not found:
        raise MeasurementError("no interval between resets holds an event")
    return found


def inl_percent(charges, heights):
    """Largest distance from the least-squares line, in percent of the height at the largest charge."""
    charges, heights = np.asarray(charges, dtype=float), np.asarray(heights, dtype=float)
    if charges.shape != heights.shape or charges.ndim != 1 or len(charges) < 3:
        raise MeasurementError("INL needs three points or more, as matching charges and heights")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(heights))):
        raise MeasurementError("INL: a charge or height is not finite")
    if len(np.unique(charges)) < 3:
        raise MeasurementError("INL needs three distinct charges")
    full_scale = heights[np.argmax(charges)]
    if full_scale <= 0:
        raise MeasurementError("INL: the height at the largest charge is not positive")
    slope, offset = np.polyfit(charges, heights, 1)
    residual = heights - (slope * charges + offset)
    return float(np.max(np.abs(residual)) / full_scale * 100)


def worst_deviation(values, reference):
    """(largest absolute deviation from reference, its index)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise MeasurementError("worst_deviation needs finite values and reference")
    index = int(np.argmax(np.abs(values - reference)))
    return float(abs(values[index] - reference)), index


def enc_electrons(frequency, density, peak_volts_per_electron, transfer=None):
    """ENC in electrons rms: the noise density (per root hertz), weighted by the magnitude of transfer where
    given, integrated over frequency, and divided by the peak response to one electron."""
    frequency, density = _series(frequency, density, "enc")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasurementError("enc: the frequencies must rise strictly from zero or above")
    if np.any(density < 0):
        raise MeasurementError("enc: a noise density is negative")
    weight = np.ones_like(density)
    if transfer is not None:
        _, weight = _series(frequency, np.abs(np.asarray(transfer)), "enc transfer")
    if not np.isfinite(peak_volts_per_electron) or peak_volts_per_electron <= 0:
        raise MeasurementError("enc: the peak response per electron must be positive")
    power = np.trapezoid((density * weight) ** 2, frequency)
    return float(np.sqrt(power) / peak_volts_per_electron)
