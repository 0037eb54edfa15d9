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


def write_noise_case(folder):
    """A resting spectrum with one core device and one shaper device, a boosted transfer twice the resting
    one, and a 4 fC pulse of known height: the ENC is known in closed form."""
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
    time = np.arange(0, 3e-6, 1e-9)
    current = np.where((time >= 1e-6) & (time < 1.05e-6), PULSE_CHARGE_FC * 1e-15 / 50e-9, 0.0)
    write_raw(folder / "noise_pulse.raw", "Transient Analysis",
              {"time": time, "v(xdut.shape)": BASELINE + crrc(time, 1.05e-6, PULSE_HEIGHT), "i(vsense)": current})
    return folder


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
