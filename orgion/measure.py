"""Held peak, INL and ENC from simulated waveforms."""

import numpy as np

ELECTRONS_PER_FC = 6241.509074
REST_WINDOW = 1e-6  # s of rest checked before the first event
REST_GAP = 20e-9  # s between that window and the event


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


def pulse_peak(time, values, baseline_until, baseline_from=None):
    """(height above the mean between baseline_from and baseline_until, time of the maximum after it).

    The baseline window starts with the record when baseline_from is not given.
    """
    time, values = _series(time, values, "pulse_peak")
    before = time <= baseline_until
    if baseline_from is not None:
        before &= time >= baseline_from
    if before.sum() < 1 or (time <= baseline_until).all():
        raise MeasurementError("the baseline window must hold some, but not all, of the record")
    baseline = float(values[before].mean())
    after = time > baseline_until
    index = np.argmax(values[after])
    return float(values[after][index] - baseline), float(time[after][index])


def onset(time, current, fraction=0.1):
    """First instant where the magnitude of current exceeds fraction of its largest."""
    time, current = _series(time, current, "onset")
    magnitude = np.abs(current)
    if magnitude.max() <= 0:
        raise MeasurementError("onset: the current is zero throughout the record")
    return float(time[np.argmax(magnitude > fraction * magnitude.max())])


def settled_start(time, boost, shape, first_onset, boost_held=False, boost_limit=0.1e-6, drift_limit=0.1):
    """(largest boost current in A, drift of SHAPE in mV/us) over the 1 us that ends 20 ns before first_onset.

    The drift is the absolute slope of a least-squares line through SHAPE. A boost above boost_limit, a drift
    above drift_limit (mV/us) or a record that holds less than that window before the event raises
    MeasurementError. With boost_held the boost is on by design, so only the drift is checked and boost may
    be None (the first figure is then None).
    """
    time, shape = _series(time, shape, "settled_start")
    stop = first_onset - REST_GAP
    start = stop - REST_WINDOW
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the first event at {first_onset * 1e6:.4g} us leaves less than "
                               f"{(REST_WINDOW + REST_GAP) * 1e6:.4g} us of rest at the start of the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError("the rest window before the first event holds fewer than three points")

    # ngspice steps unevenly, so the line is fitted on an even grid to weigh the window alike
    grid = np.linspace(start, stop, 201)
    slope = np.polyfit((grid - start) * 1e6, np.interp(grid, time, shape), 1)[0]
    drift = abs(float(slope)) * 1e3
    if drift > drift_limit:
        raise MeasurementError(f"SHAPE drifts by {drift:.3g} mV/us before the first event (limit {drift_limit:g})")

    if boost is None:
        if not boost_held:
            raise MeasurementError("the boost current is needed to show that the channel rests")
        return None, drift
    _, boost = _series(time, boost, "settled_start boost")
    largest = float(np.abs(boost[inside]).max())
    if largest > boost_limit and not boost_held:
        raise MeasurementError(f"the boost carries {largest * 1e6:.3g} uA before the first event "
                               f"(limit {boost_limit * 1e6:g} uA)")
    return largest, drift


def event_heights(time, peak, reset, current, reset_level, lead=20e-9, tolerance=1e-3, check_return=True,
                  rest=None):
    """Charge and held height of each event between two resets.

    Each interval from a falling reset edge to the next rising one (or the record's end) holds at most one
    event. Its charge is the integral of the detector current over the interval, in fC, and its onset is where
    the current first exceeds a tenth of its largest value. The rest baseline is PEAK lead seconds before the
    first event's onset, unless rest gives it. Every height is the held PEAK at the end of its interval less
    that rest baseline, and PEAK lead before each onset (baseline_v) must lie within tolerance of it, or the
    reset had not finished. A caller that reports baseline_v as its own figure passes check_return=False.
    Intervals whose current stays below a ten-thousandth of the record's largest are skipped, because the
    solver leaves a little numerical noise on a source that is off.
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
        if np.abs(current[inside]).max() <= floor:
            continue
        charge = abs(float(np.trapezoid(current[inside], time[inside]))) * 1e15
        begins = onset(time[inside], current[inside])
        if begins - lead < start:
            raise MeasurementError(f"the event at {begins:g} s comes less than {lead:g} s after the reset falls")
        found.append({"charge_fc": charge, "time_s": begins, "baseline_v": value_at(time, peak, begins - lead),
                      "held_v": value_at(time, peak, stop - 1e-12 if stop < time[-1] else stop)})
    if not found:
        raise MeasurementError("no interval between resets holds an event")

    rest = found[0]["baseline_v"] if rest is None else float(rest)
    if not np.isfinite(rest):
        raise MeasurementError("the rest baseline is not finite")
    for event in found:
        away = event["baseline_v"] - rest
        if check_return and abs(away) > tolerance:
            raise MeasurementError(f"PEAK is {away * 1e3:+.3g} mV from the rest baseline before the event at "
                                   f"{event['time_s'] * 1e6:.4g} us, so its reset had not finished")
        event["rest_v"] = rest
        event["height_v"] = event["held_v"] - rest
    return found


def _points(charges, heights, least, what):
    charges, heights = np.asarray(charges, dtype=float), np.asarray(heights, dtype=float)
    if charges.shape != heights.shape or charges.ndim != 1 or len(charges) < least:
        raise MeasurementError(f"{what} needs {least} points or more, as matching charges and heights")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(heights))):
        raise MeasurementError(f"{what}: a charge or height is not finite")
    if len(np.unique(charges)) < least:
        raise MeasurementError(f"{what} needs {least} distinct charges")
    return charges, heights


def gain_line(charges, heights):
    """(slope, pedestal) of the least-squares line of held height against charge.

    The slope is in the heights' unit per fC. The pedestal is the intercept over the slope, in fC, so the line
    reads height = slope * (charge + pedestal). A positive pedestal means the channel holds more than the slope
    alone would give, as if every event carried that much extra charge; the line then meets zero height at
    minus the pedestal.
    """
    charges, heights = _points(charges, heights, 2, "the gain line")
    slope, intercept = np.polyfit(charges, heights, 1)
    if not slope > 0:
        raise MeasurementError(f"the held height does not rise with charge (slope {slope:g})")
    return float(slope), float(intercept / slope)


def inl_percent(charges, heights):
    """Largest distance from the least-squares line, in percent of the height at the largest charge."""
    charges, heights = _points(charges, heights, 3, "INL")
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
