"""Figures of the channel's benches, from the raw files that each deck writes into its run folder.

Run as `python3 -m orgion.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR. Every figure is printed as
`name = number`. Any missing or garbled input exits non-zero with the reason.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import ELECTRONS_PER_FC, MeasurementError, enc_electrons, event_heights, inl_percent, pulse_peak, worst_deviation
from .raw import RawFileError, read_raw


def _plot(folder, file, kind="tran"):
    plots = [plot for plot in read_raw(Path(folder) / file) if plot.name.lower().startswith(kind)]
    if len(plots) != 1:
        raise RawFileError(f"{file}: expected one {kind} plot, found {len(plots)}")
    return plots[0]


def _events(plot, peak="v(peak)", reset="v(reset)", current="i(vsense)", marker=None):
    time, level = plot["time"], plot[reset]
    signal = plot[current] if marker is None else marker
    return event_heights(time, plot[peak], level, signal, 0.5 * (level.max() + level.min()))


def _say(name, value):
    print(f"{name} = {value:.6g}")


def gain(folder):
    events = _events(_plot(folder, "gain.raw"))
    for event in events:
        _say(f"gain_at_{round(event['charge_fc'])}fc_mv_fc", event["height_v"] / event["charge_fc"] * 1e3)
    _say("gain_mv_fc", np.mean([event["height_v"] / event["charge_fc"] for event in events]) * 1e3)


def linearity(folder):
    events = _events(_plot(folder, "linearity.raw"))
    charges = [event["charge_fc"] for event in events]
    heights = [event["height_v"] for event in events]
    for charge, height in zip(charges, heights):
        print(f"point {charge:.4g} fC -> {height * 1e3:.5g} mV")
    _say("inl_pct", inl_percent(charges, heights))
    _say("full_scale_v", heights[int(np.argmax(charges))])
    _say("gain_small_mv_fc", heights[int(np.argmin(charges))] / min(charges) * 1e3)


def leakage(folder):
    """Each charge's height above the held baseline, with and without leakage; the worst change."""
    clean, leaky = _events(_plot(folder, "leakage_0.raw")), _events(_plot(folder, "leakage_100n.raw"))
    if len(clean) != len(leaky):
        raise MeasurementError(f"{len(clean)} events without leakage, {len(leaky)} with")
    changes = []
    for before, after in zip(clean, leaky):
        if abs(before["charge_fc"] / after["charge_fc"] - 1) > 0.01:
            raise MeasurementError("the two runs did not fire the same charges")
        changes.append((after["height_v"] / after["charge_fc"]) / (before["height_v"] / before["charge_fc"]) - 1)
        _say(f"change_at_{round(before['charge_fc'])}fc_pct", changes[-1] * 100)
    worst, index = worst_deviation(changes, 0.0)
    _say("gain_change_pct", worst * 100)
    _say("baseline_shift_mv", (leaky[0]["baseline_v"] - clean[0]["baseline_v"]) * 1e3)


def rate(folder):
    """The first event stands alone; the rest sit late in a periodic train."""
    events = _events(_plot(folder, "rate.raw"))
    if len(events) < 3:
        raise MeasurementError("the rate record needs a lone event and at least two events in the train")
    lone, train = events[0], events[1:]
    full_scale = lone["height_v"]
    peak, _ = worst_deviation([event["held_v"] for event in train], lone["held_v"])
    base, _ = worst_deviation([event["baseline_v"] for event in train], lone["baseline_v"])
    _say("lone_height_v", full_scale)
    _say("peak_shift_pct", peak / full_scale * 100)
    _say("baseline_shift_pct", base / full_scale * 100)


def testpulse(folder):
    """External events and test injections in one record. The test charge is VSTEP times the corner's Ctest,
    which the deck measures on a replica capacitor driven by a known ramp."""
    plot = _plot(folder, "testpulse.raw")
    time = plot["time"]
    external = _events(plot)
    inject = plot["v(inject)"]
    high = (inject > 0.5 * (inject.max() + inject.min())).astype(float)  # marks each injection from its rising edge
    injected = _events(plot, current=None, marker=high)
    slope = np.polyfit(time, plot["v(ramp)"], 1)[0]
    capacitance = abs(np.mean(plot["i(vramp)"][len(time) // 4:]) / slope)
    charge = capacitance * float(np.max(plot["v(vstep)"])) * 1e15
    external_gain = np.mean([event["height_v"] / event["charge_fc"] for event in external])
    test_gain = np.mean([event["height_v"] / charge for event in injected])
    _say("ctest_ff", capacitance * 1e15)
    _say("test_gain_mv_fc", test_gain * 1e3)
    _say("external_gain_mv_fc", external_gain * 1e3)
    _say("error_pct", abs(test_gain / external_gain - 1) * 100)


def noise(folder, front=".xdut.xcore."):
    """ENC of a boosted event, from the resting .noise run.

    Every measured event is boosted, so the CSA core's own noise reaches SHAPE through the boosted transfer:
    its resting output density is scaled by |H_boost / H_rest|. Noise that enters after the core (shaper, peak
    hold, discriminator, bias) does not care how the core is biased and is taken as it is. The sum is divided
    by the peak of the boosted channel's response to one electron."""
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
    ratio = np.interp(frequency, boosted["frequency"], np.abs(boosted["v(xdut.shape)"])) / rest
    time, shape, current = pulse["time"], pulse["v(xdut.shape)"], pulse["i(vsense)"]
    onset = time[np.argmax(np.abs(current) > 0.1 * np.abs(current).max())]
    height, _ = pulse_peak(time, shape, onset - 10e-9)
    per_electron = height / (abs(np.trapezoid(current, time)) * 1e15 * ELECTRONS_PER_FC)
    weighted = {name: square * (ratio ** 2 if front in name else 1) for name, square in squares.items()}
    electrons = {name: enc_electrons(frequency, np.sqrt(value), per_electron) for name, value in weighted.items()}
    for name in sorted(electrons, key=electrons.get, reverse=True)[:8]:
        print(f"contribution {name.removeprefix('onoise_')}: {electrons[name]:.0f} e")
    front_part = np.sqrt(sum(value for name, value in weighted.items() if front in name))
    back_part = np.sqrt(sum(value for name, value in weighted.items() if front not in name))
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


BENCHES = {function.__name__: function for function in (gain, linearity, leakage, rate, testpulse, noise, powerup)}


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
