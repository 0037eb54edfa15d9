"""Figures of the channel's benches, from the raw files that each deck writes into its run folder.

Run as `python3 -m orgion.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR. Every figure is printed as
`name = number`. Any missing or garbled input exits non-zero with the reason.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (
    ELECTRONS_PER_FC, REST_GAP, REST_WINDOW, MeasurementError, edges, enc_electrons, event_heights, gain_line, inl_percent,
    onset, pulse_peak, settled_start, worst_deviation,
)
from .raw import RawFileError, read_raw


def _plot(folder, file, kind="tran"):
    plots = [plot for plot in read_raw(Path(folder) / file) if plot.name.lower().startswith(kind)]
    if len(plots) != 1:
        raise RawFileError(f"{file}: expected one {kind} plot, found {len(plots)}")
    return plots[0]


def _events(plot, marker=None, **options):
    time, level = plot["time"], plot["v(reset)"]
    signal = plot["i(vsense)"] if marker is None else marker
    return event_heights(time, plot["v(peak)"], level, signal, 0.5 * (level.max() + level.min()), **options)


def _settled(plot, events, suffix=""):
    first = min(event["time_s"] for event in events)
    boost, drift = settled_start(plot["time"], plot["boost"], plot["v(xdut.shape)"], first)
    _say(f"rest_boost_ua{suffix}", boost * 1e6)
    _say(f"shape_drift_mv_us{suffix}", drift)


def _mean(time, values):
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasurementError("a mean needs a window of two points or more")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def _say(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def _labels(events):
    """Figure-name labels of each event's charge, such as 0p8 for 0.8 fC."""
    labels = [np.format_float_positional(event["charge_fc"], precision=3, fractional=False, trim="-").replace(".", "p")
              for event in events]
    if len(set(labels)) != len(labels):
        raise MeasurementError(f"two events share a charge label ({', '.join(labels)})")
    return labels


def _line(events):
    return gain_line([event["charge_fc"] for event in events], [event["height_v"] for event in events])


def gain(folder):
    """Held-peak gain as the least-squares slope of height against charge, in mV/fC. The pedestal is the
    intercept over the slope, in fC: the line reads height = gain * (charge + pedestal), so a positive
    pedestal means every event holds more than the slope alone gives."""
    plot = _plot(folder, "gain.raw")
    events = _events(plot)
    _settled(plot, events)
    slope, pedestal = _line(events)
    for label, event in zip(_labels(events), events):
        _say(f"height_at_{label}fc_mv", event["height_v"] * 1e3)
    _say("gain_mv_fc", slope * 1e3)
    _say("pedestal_fc", pedestal)


def linearity(folder):
    plot = _plot(folder, "linearity.raw")
    events = _events(plot)
    _settled(plot, events)
    charges = [event["charge_fc"] for event in events]
    heights = [event["height_v"] for event in events]
    for charge, height in zip(charges, heights):
        print(f"point {charge:.4g} fC -> {height * 1e3:.5g} mV")
    slope, pedestal = _line(events)
    _say("gain_mv_fc", slope * 1e3)
    _say("pedestal_fc", pedestal)
    _say("inl_pct", inl_percent(charges, heights))
    _say("full_scale_v", heights[int(np.argmax(charges))])


def leakage(folder):
    """The same charges without leakage and with 100 nA. gain_change_pct is the change of the fitted slope
    over every charge. height_shift_pct is the worst shift of a held height, in % of the clean height at the
    largest charge, and each charge's shift is printed beside it, all absolute."""
    runs = {}
    for suffix in ("0", "100n"):
        plot = _plot(folder, f"leakage_{suffix}.raw")
        runs[suffix] = _events(plot)
        _settled(plot, runs[suffix], f"_{suffix}")
    clean, leaky = runs["0"], runs["100n"]
    if len(clean) != len(leaky):
        raise MeasurementError(f"{len(clean)} events without leakage, {len(leaky)} with")
    for before, after in zip(clean, leaky):
        if abs(before["charge_fc"] / after["charge_fc"] - 1) > 0.01:
            raise MeasurementError("the two runs did not fire the same charges")

    full_scale = max(clean, key=lambda event: event["charge_fc"])["height_v"]
    if full_scale <= 0:
        raise MeasurementError("the clean height at the largest charge is not positive")
    shifts = [after["height_v"] - before["height_v"] for before, after in zip(clean, leaky)]
    for label, before, after, shift in zip(_labels(clean), clean, leaky, shifts):
        print(f"point {before['charge_fc']:.4g} fC -> {before['height_v'] * 1e3:.5g} mV clean, "
              f"{after['height_v'] * 1e3:.5g} mV with leakage")
        _say(f"height_shift_at_{label}fc_pct", abs(shift) / full_scale * 100)
    worst, _ = worst_deviation(shifts, 0.0)
    _say("height_shift_pct", worst / full_scale * 100)

    (clean_slope, _), (leaky_slope, _) = _line(clean), _line(leaky)
    _say("gain_change_pct", abs(leaky_slope / clean_slope - 1) * 100)
    _say("baseline_shift_mv", (leaky[0]["rest_v"] - clean[0]["rest_v"]) * 1e3)

    # X against IN through the largest event with leakage, while Mpz must copy Mf
    plot = _plot(folder, "leakage_100n.raw")
    largest = max(leaky, key=lambda event: event["charge_fc"])["time_s"]
    window = (plot["time"] >= largest) & (plot["time"] <= largest + 3e-6)
    if window.sum() < 3:
        raise MeasurementError("the record ends before the largest event has decayed")
    _say("x_in_mv", float(np.abs(plot["v(xdut.x)"] - plot["v(in)"])[window].max()) * 1e3)


def rate(folder):
    """The first event stands alone and the rest sit late in a periodic train. How far PEAK is from the lone
    event's baseline before each train event is this bench's own figure (baseline_shift_pct), so the heights
    are read with check_return=False instead of failing at 1 mV. The lone event still gets the settle check."""
    plot = _plot(folder, "rate.raw")
    events = _events(plot, check_return=False)
    _settled(plot, events)
    if len(events) < 3:
        raise MeasurementError("the rate record needs a lone event and at least two events in the train")
    lone, train = events[0], events[1:]
    full_scale = lone["height_v"]
    if full_scale <= 0:
        raise MeasurementError("the lone event holds no positive height")
    peak, _ = worst_deviation([event["held_v"] for event in train], lone["held_v"])
    base, _ = worst_deviation([event["baseline_v"] for event in train], lone["baseline_v"])
    _say("lone_height_v", full_scale)
    train_span = (plot["time"] >= train[0]["time_s"]) & (plot["time"] <= train[-1]["time_s"])
    _say("supply_ua", -_mean(plot["time"][train_span], plot["i(vsupply)"][train_span]) * 1e6)
    _say("peak_shift_pct", peak / full_scale * 100)
    _say("baseline_shift_pct", base / full_scale * 100)


def testpulse(folder):
    """External events, then test injections, in one record, all against the rest baseline before the first
    external event. The test charge is VSTEP times the corner's Ctest, which the deck measures on a replica
    capacitor driven by a known ramp."""
    plot = _plot(folder, "testpulse.raw")
    time = plot["time"]
    external = _events(plot)
    _settled(plot, external)
    inject = plot["v(inject)"]
    if np.ptp(inject) <= 0:
        raise MeasurementError("INJECT never moves")
    high = (inject > 0.5 * (inject.max() + inject.min())).astype(float)  # marks each injection from its rising edge
    injected = _events(plot, marker=high, rest=external[0]["rest_v"])
    if min(event["time_s"] for event in injected) < external[0]["time_s"]:
        raise MeasurementError("an injection comes before the first external event, which sets the rest baseline")

    slope = np.polyfit(time, plot["v(ramp)"], 1)[0]
    capacitance = abs(np.mean(plot["i(vramp)"][len(time) // 4:]) / slope)
    charge = capacitance * float(np.max(plot["v(vstep)"])) * 1e15
    if not (np.isfinite(charge) and charge > 0):
        raise MeasurementError(f"the test charge is {charge:g} fC")
    external_gain = np.mean([event["height_v"] / event["charge_fc"] for event in external])
    test_gain = np.mean([event["height_v"] / charge for event in injected])
    _say("ctest_ff", capacitance * 1e15)
    _say("test_gain_mv_fc", test_gain * 1e3)
    _say("external_gain_mv_fc", external_gain * 1e3)
    _say("error_pct", abs(test_gain / external_gain - 1) * 100)


def noise(folder, front=".xdut.xcore."):
    """ENC of a boosted event, from the resting .noise run.

    During an event the CSA core runs boosted, so its own noise reaches SHAPE through the boosted transfer:
    its resting output density is scaled by |H_boost / H_rest|. Noise that enters after the core (shaper, peak
    hold, discriminator, bias) does not care how the core is biased and is taken as it is. The sum is divided
    by the peak of the response to one electron, from a pulse recorded with the boost held on for the whole
    record, so that it carries no boost onset. SHAPE must still rest before that pulse, but the boost is on by
    design, so only the drift is checked (boost_held=True)."""
    spectrum = _plot(folder, "noise_spectrum.raw", "noise")
    boosted = _plot(folder, "noise_boost_ac.raw", "ac")
    pulse = _plot(folder, "noise_pulse.raw")
    frequency, total = spectrum["frequency"], spectrum["onoise_spectrum"]
    named = {name for name in spectrum.variables if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = sorted(name for name in named if name.rsplit("_", 1)[0] not in named)  # a component is its device's name and a suffix
    if not devices:
        raise MeasurementError("the noise spectrum holds no device contributions; run .noise with a summary interval")
    squares = {name: spectrum[name] ** 2 for name in devices}
    share = sum(squares.values()) / np.maximum(total ** 2, 1e-300)
    if np.any(np.abs(share - 1) > 0.05):
        raise MeasurementError(f"the device contributions do not add up to the total (from {share.min():.3g} to {share.max():.3g})")
    rest = total / spectrum["inoise_spectrum"]
    if not (np.all(np.isfinite(rest)) and np.all(rest > 0)):
        raise MeasurementError("the resting transfer from the noise run is not finite and positive")
    if boosted["frequency"][0] > frequency[0] or boosted["frequency"][-1] < frequency[-1]:
        raise MeasurementError("the boosted .ac run does not span the noise run's frequencies")
    ratio = np.interp(frequency, boosted["frequency"], np.abs(boosted["v(xdut.shape)"])) / rest

    time, shape, current = pulse["time"], pulse["v(xdut.shape)"], pulse["i(vsense)"]
    start = onset(time, current)
    _, drift = settled_start(time, None, shape, start, boost_held=True)
    height, _ = pulse_peak(time, shape, start - REST_GAP, baseline_from=start - REST_GAP - REST_WINDOW)
    charge = abs(np.trapezoid(current, time)) * 1e15
    if not (height > 0 and charge > 0):
        raise MeasurementError(f"the noise pulse holds {height * 1e3:.3g} mV for {charge:.3g} fC")
    per_electron = height / (charge * ELECTRONS_PER_FC)
    weighted = {name: square * (ratio ** 2 if front in name else 1) for name, square in squares.items()}
    electrons = {name: enc_electrons(frequency, np.sqrt(value), per_electron) for name, value in weighted.items()}
    for name in sorted(electrons, key=electrons.get, reverse=True)[:8]:
        print(f"contribution {name.removeprefix('onoise_')}: {electrons[name]:.0f} e")
    front_part = np.sqrt(sum(value for name, value in weighted.items() if front in name))
    back_part = np.sqrt(sum(value for name, value in weighted.items() if front not in name))
    _say("shape_drift_mv_us", drift)
    _say("shape_peak_uv_e", per_electron * 1e6)
    _say("enc_core_e", enc_electrons(frequency, front_part, per_electron))
    _say("enc_after_core_e", enc_electrons(frequency, back_part, per_electron))
    _say("enc_unweighted_e", enc_electrons(frequency, total, per_electron))
    _say("enc_e", enc_electrons(frequency, np.sqrt(front_part ** 2 + back_part ** 2), per_electron))


def powerup(folder, tolerance=5e-3):
    """Time from the start of the supply ramp until OUT, SHAPE and PEAK stay within tolerance of their final
    values for good (the record must end settled)."""
    plot = _plot(folder, "powerup.raw")
    time, supply = plot["time"], plot["v(vdd)"]
    if supply.max() <= 0:
        raise MeasurementError("the supply never rises")
    start = time[np.argmax(supply > 0.01 * supply.max())]
    latest = start
    for node in ("v(xdut.out)", "v(xdut.shape)", "v(peak)"):
        values = plot[node]
        final = values[time >= time[-1] - 0.05 * (time[-1] - start)]
        if np.ptp(final) > tolerance:
            raise MeasurementError(f"{node} is still moving at the end of the record ({np.ptp(final) * 1e3:.3g} mV)")
        away = np.nonzero(np.abs(values - final.mean()) > tolerance)[0]
        if len(away):
            latest = max(latest, time[min(away[-1] + 1, len(time) - 1)])
    _say("settle_us", (latest - start) * 1e6)


def quiescent(folder, window=10e-6):
    """Power over the last window of an idle record, with the boost off and SHAPE still at its end. Both supplies
    count, and the bias current is already in the analog supply's."""
    plot = _plot(folder, "quiescent.raw")
    time = plot["time"]
    boost, drift = settled_start(time, plot["boost"], plot["v(xdut.shape)"], time[-1] + REST_GAP)
    inside = time >= time[-1] - window
    if inside.sum() < 3 or time[0] > time[-1] - window:
        raise MeasurementError(f"the idle record is shorter than the {window * 1e6:g} us window")
    boost = max(boost, float(np.abs(plot["boost"][inside]).max()))
    if boost > 0.1e-6:
        raise MeasurementError(f"the boost carries {boost * 1e6:.3g} uA in the idle window")
    analog = -_mean(time[inside], plot["i(vsupply)"][inside] * plot["v(vdd)"][inside])
    logic = -_mean(time[inside], plot["i(vlogic)"][inside] * plot["v(vddl)"][inside])
    _say("rest_boost_ua", boost * 1e6)
    _say("shape_drift_mv_us", drift)
    _say("supply_ua", -_mean(time[inside], plot["i(vsupply)"][inside]) * 1e6)
    _say("power_uw", (analog + logic) * 1e6)


def system(folder):
    """Settle check of the self-test record before the sequencer's first peak reset; the count is the deck's.

    The sequencer resets the peak hold just before each injection, and the kicks of that reset's edges on SHAPE
    would fall inside a window that ended at the injection. The window therefore ends where that reset rises.
    """
    plot = _plot(folder, "system.raw")
    time, inject, reset = plot["time"], plot["v(xdut.inject_hv)"], plot["v(reset)"]
    fired = edges(time, inject, 0.5 * float(plot["v(vdd)"][-1]))
    if not len(fired):
        raise MeasurementError("the sequencer fired no injection")
    resets = edges(time, reset, 0.5 * (reset.max() + reset.min()))
    resets = resets[resets < fired[0]]
    if not len(resets):
        raise MeasurementError("the peak hold is never reset before the first injection")
    boost, drift = settled_start(time, plot["boost"], plot["v(xdut.shape)"], resets[-1])
    _say("rest_boost_ua", boost * 1e6)
    _say("shape_drift_mv_us", drift)


BENCHES = {function.__name__: function
           for function in (gain, linearity, leakage, rate, testpulse, noise, powerup, quiescent, system)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m orgion.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder)
    except (RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
