"""Synthetic inputs with known answers for the measurement tests, written as ngspice raw files into a folder."""

import sys
from pathlib import Path

import numpy as np

from orgion.raw import write_raw

TAU = 200e-9
HEIGHT = 0.123
BASELINE = 0.6
EVENTS = ((0.0, 2.0), (5e-6, 20.0), (10e-6, 160.0))  # reset start (s), charge (fC)
GAIN = 8e-3  # V/fC
RESET_HIGH = 1.2
NOISE_DENSITY = 10e-9  # V/rtHz
NOISE_BAND = (1e3, 10e6)


def crrc(time, start, height, tau=TAU):
    """CR-RC response whose maximum, at start + tau, is exactly height."""
    delay = np.clip(time - start, 0, None) / tau
    return height * delay * np.exp(1 - delay)


def event_record(charges=EVENTS, gain=GAIN, reset_high=1.2):
    """PEAK, RESET and the detector current: each reset lasts 1 us, the 50 ns event comes 1 us later."""
    time = np.arange(0, 15e-6 + 5e-9, 10e-9)
    reset, peak, current = np.zeros_like(time), np.full_like(time, BASELINE), np.zeros_like(time)
    for start, charge in charges:
        reset[(time >= start) & (time < start + 1e-6)] = reset_high
        pulse = (time >= start + 2e-6 - 1e-12) & (time < start + 2.05e-6 - 1e-12)
        current[pulse] = charge * 1e-15 / 50e-9
        rising = (time >= start + 2e-6) & (time < start + 5.1e-6)  # held until 100 ns into the next reset
        peak[rising] = BASELINE + charge * gain * (1 - np.exp(-(time[rising] - start - 2e-6) / 100e-9))
    return time, peak, reset, current


FRONT_DENSITY = 6e-9  # V/rtHz at SHAPE from the core, at rest
BACK_DENSITY = 8e-9  # V/rtHz at SHAPE from the shaper
BOOST_RATIO = 2.0  # boosted over resting transfer
REST_TRANSFER = 5e6  # V/A at SHAPE per ampere at IN, at rest
PULSE_CHARGE_FC = 4.0
PULSE_HEIGHT = 0.032  # V at SHAPE for PULSE_CHARGE_FC
PULSE_ONSET = 2e-6


def write_noise_case(folder, drift=0.0):
    """A resting spectrum with one core device and one shaper device, a boosted transfer twice the resting
    one, and a 4 fC pulse of known height on SHAPE, which drifts by drift (V/s): the ENC is known in closed
    form."""
    folder = Path(folder)
    frequency = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 401)
    front = np.full_like(frequency, FRONT_DENSITY)
    back = np.full_like(frequency, BACK_DENSITY)
    total = np.hypot(front, back)
    write_raw(folder / "noise_spectrum.raw", "Noise Spectral Density Curves", {
        "frequency": frequency, "inoise_spectrum": total / REST_TRANSFER, "onoise_spectrum": total,
        "onoise_n.xdut.xcore.xamp.xm1.nsg13_hv_pmos": front,
        "onoise_n.xdut.xcore.xamp.xm1.nsg13_hv_pmos_idid": front,
        "onoise_n.xdut.xshaper.xr1.nr1": back,
        "onoise_n.xdut.xshaper.xr1.nr1_thermal": back})
    write_raw(folder / "noise_boost_ac.raw", "AC Analysis",
              {"frequency": frequency, "v(xdut.shape)": np.full_like(frequency, BOOST_RATIO * REST_TRANSFER) + 0j},
              complex_values=True)
    time = np.arange(0, 4e-6, 1e-9)
    current = np.where((time >= PULSE_ONSET) & (time < PULSE_ONSET + 50e-9), PULSE_CHARGE_FC * 1e-15 / 50e-9, 0.0)
    write_raw(folder / "noise_pulse.raw", "Transient Analysis",
              {"time": time, "v(xdut.shape)": BASELINE + drift * time + crrc(time, PULSE_ONSET + 50e-9, PULSE_HEIGHT),
               "i(vsense)": current})
    return folder


HELD_TAU = 100e-9
BOOST_PEAK = 100e-6  # A
BOOST_DECAY = 1e-6


def channel_record(onsets, charges, heights=None, gain=GAIN, pedestal=0.0, offsets=None, release=1e-6,
                   hold=2.5e-6, drift=0.0, rest_boost=0.0, end=None, step=5e-9):
    """Vectors of a channel deck's record, in the order the decks write them.

    The peak hold is released `release` before each event and reset `hold` after it. While released, PEAK
    sits at BASELINE plus the event's offset (V) and then rises by the event's height, which defaults to
    gain * (charge + pedestal). It keeps the held value for 100 ns into the next reset, as the hold capacitor
    does. The detector current carries each charge in 50 ns from the onset. SHAPE rests at BASELINE with a
    slope of drift (V/s) and carries a CR-RC pulse of the event's height. The boost rests at rest_boost and
    jumps to 100 uA at each onset, decaying over 1 us.
    """
    onsets, charges = np.asarray(onsets, dtype=float), np.asarray(charges, dtype=float)
    heights = gain * (charges + pedestal) if heights is None else np.asarray(heights, dtype=float)
    offsets = np.zeros_like(onsets) if offsets is None else np.asarray(offsets, dtype=float)
    end = onsets[-1] + hold + 1e-6 if end is None else end
    time = np.arange(round(end / step) + 1) * step

    reset = np.full_like(time, RESET_HIGH)
    peak = np.full_like(time, BASELINE)
    current = np.zeros_like(time)
    shape = BASELINE + drift * time
    boost = np.full_like(time, rest_boost)
    for when, charge, height, offset in zip(onsets, charges, heights, offsets):
        reset[(time >= when - release - step / 2) & (time < when + hold - step / 2)] = 0.0
        held = (time >= when - release - step / 2) & (time < when + hold + 100e-9)
        after = np.clip(time[held] - when, 0, None)
        peak[held] = BASELINE + offset + height * (1 - np.exp(-after / HELD_TAU))
        current[(time >= when - step / 2) & (time < when + 50e-9 - step / 2)] = charge * 1e-15 / 50e-9
        shape += crrc(time, when, height)
        boost += np.where(time >= when - step / 2, BOOST_PEAK * np.exp(-np.clip(time - when, 0, None) / BOOST_DECAY), 0)
    return {"time": time, "v(peak)": peak, "v(reset)": reset, "i(vsense)": current, "v(xdut.shape)": shape,
            "boost": boost}


def write_record(path, record):
    write_raw(path, "Transient Analysis", record)
    return path


def write_cases(folder):
    folder = Path(folder)
    time = np.linspace(0, 2e-6, 2001)
    write_raw(folder / "crrc_pulse.raw", "Transient Analysis", {"time": time, "v(shape)": BASELINE + crrc(time, 0.5e-6, HEIGHT)})

    time, peak, reset, current = event_record()
    write_raw(folder / "events.raw", "Transient Analysis", {"time": time, "v(peak)": peak, "v(reset)": reset, "i(vsense)": current})

    frequency = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 401)
    write_raw(folder / "noise_flat.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, NOISE_DENSITY)})

    good = (folder / "crrc_pulse.raw").read_bytes()
    (folder / "garbled_cut.raw").write_bytes(good[: len(good) // 2])
    (folder / "garbled_header.raw").write_bytes(good.replace(b"No. Points: 2001", b"No. Points: 2O01"))
    (folder / "garbled_text.raw").write_bytes(b"this is not a raw file\n")
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
