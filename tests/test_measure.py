import numpy as np
import pytest

import make_cases as cases
from orgion import post
from orgion.measure import (
    ELECTRONS_PER_FC, MeasurementError, edges, enc_electrons, event_heights, inl_percent, pulse_peak, worst_deviation,
)
from orgion.raw import RawFileError, read_raw, write_raw


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return cases.write_cases(tmp_path_factory.mktemp("cases"))


# held peak

def test_crrc_pulse_height_and_time(folder):
    plot = read_raw(folder / "crrc_pulse.raw")[0]
    height, when = pulse_peak(plot["time"], plot["v(shape)"], 0.4e-6)
    assert height == pytest.approx(cases.HEIGHT, rel=1e-4)
    assert when == pytest.approx(0.5e-6 + cases.TAU, abs=2e-9)


def test_inverted_pulse_reads_negative(folder):
    plot = read_raw(folder / "crrc_pulse.raw")[0]
    height, _ = pulse_peak(plot["time"], 2 * cases.BASELINE - plot["v(shape)"], 0.4e-6)
    assert height == pytest.approx(0.0, abs=1e-6)


def test_event_heights_known_charges(folder):
    plot = read_raw(folder / "events.raw")[0]
    found = event_heights(plot["time"], plot["v(peak)"], plot["v(reset)"], plot["i(vsense)"], 0.6)
    assert [event["charge_fc"] for event in found] == pytest.approx([2.0, 20.0, 160.0], rel=1e-3)
    assert [event["height_v"] for event in found] == pytest.approx([0.016, 0.16, 1.28], rel=1e-3)
    assert [event["baseline_v"] for event in found] == pytest.approx([cases.BASELINE] * 3, abs=1e-9)


def test_event_heights_negative_current_gives_same_charge(folder):
    plot = read_raw(folder / "events.raw")[0]
    found = event_heights(plot["time"], plot["v(peak)"], plot["v(reset)"], -plot["i(vsense)"], 0.6)
    assert [event["charge_fc"] for event in found] == pytest.approx([2.0, 20.0, 160.0], rel=1e-3)


def test_event_heights_falling_peak_is_negative():
    time, peak, reset, current = cases.event_record()
    found = event_heights(time, 2 * cases.BASELINE - peak, reset, current, 0.6)
    assert [event["height_v"] for event in found] == pytest.approx([-0.016, -0.16, -1.28], rel=1e-3)


def test_event_heights_needs_falling_reset():
    time, peak, reset, current = cases.event_record()
    with pytest.raises(MeasurementError):
        event_heights(time, peak, np.zeros_like(reset), current, 0.6)


def test_edges_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert edges(time, values, 0.5) == pytest.approx([0.5])
    assert edges(time, values, 0.5, rising=False) == pytest.approx([2.5])


# INL

GRID = np.array([1.0, 2.0, 3.0, 4.0]) * 40.0


@pytest.mark.parametrize("bow", [[2, -3, 0, 1], [1, 0, -3, 2], [-2, 3, 0, -1], [-1, 0, 3, -2]])
def test_inl_known_bow_both_orders_and_signs(bow):
    scale = 0.004  # V for each unit of bow
    heights = 8e-3 * GRID + scale * np.array(bow)
    assert inl_percent(GRID, heights) == pytest.approx(3 * scale / heights[-1] * 100, rel=1e-9)


def test_inl_symmetric_bow():
    charges = np.array([0.8, 80.4, 160.0])
    heights = 8e-3 * charges + np.array([0, 0.03, 0])
    assert inl_percent(charges, heights) == pytest.approx(0.02 / heights[-1] * 100, rel=1e-9)


def test_inl_of_a_line_is_zero():
    assert inl_percent(GRID, 8e-3 * GRID + 0.1) == pytest.approx(0, abs=1e-9)


def test_inl_full_scale_is_the_largest_charge_in_any_order():
    heights = 8e-3 * GRID + 0.004 * np.array([2, -3, 0, 1])
    order = [3, 1, 0, 2]
    assert inl_percent(GRID[order], heights[order]) == pytest.approx(inl_percent(GRID, heights), rel=1e-12)


@pytest.mark.parametrize("charges, heights", [([1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [1, 2, np.nan]),
                                              ([1, 2, 3], [1, 2, -1])])
def test_inl_refuses_bad_input(charges, heights):
    with pytest.raises(MeasurementError):
        inl_percent(charges, heights)


# worst

@pytest.mark.parametrize("values, index", [([1.01, 1.05, 0.99], 1), ([1.05, 1.01, 0.99], 0), ([0.99, 1.01, 0.93], 2)])
def test_worst_deviation_both_orders(values, index):
    worst, where = worst_deviation(values, 1.0)
    assert where == index
    assert worst == pytest.approx(abs(values[index] - 1.0))


# ENC

def test_enc_flat_density(folder):
    plot = read_raw(folder / "noise_flat.raw")[0]
    per_electron = cases.GAIN / ELECTRONS_PER_FC
    expected = cases.NOISE_DENSITY * np.sqrt(cases.NOISE_BAND[1] - cases.NOISE_BAND[0]) / per_electron
    assert enc_electrons(plot["frequency"], plot["onoise_spectrum"], per_electron) == pytest.approx(expected, rel=1e-3)
    half = enc_electrons(plot["frequency"], plot["onoise_spectrum"], per_electron, np.full(len(plot["frequency"]), 0.5))
    assert half == pytest.approx(expected / 2, rel=1e-3)


def test_enc_refuses_bad_input():
    frequency = np.array([1e3, 1e4, 1e5])
    with pytest.raises(MeasurementError):
        enc_electrons(frequency, np.array([1e-9, -1e-9, 1e-9]), 1e-6)
    with pytest.raises(MeasurementError):
        enc_electrons(frequency, np.full(3, 1e-9), 0.0)
    with pytest.raises(MeasurementError):
        enc_electrons(frequency[::-1], np.full(3, 1e-9), 1e-6)


# raw files

def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", "AC Analysis", {"frequency": [1.0, 10.0], "v(out)": [1 + 2j, 3 - 4j]}, complex_values=True)
    plot = read_raw(tmp_path / "a.raw")[0]
    assert plot.complex and plot["v(out)"] == pytest.approx([1 + 2j, 3 - 4j])
    assert plot["frequency"] == pytest.approx([1.0, 10.0])


def test_raw_ascii(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t1.5\n1\t1e-9\n\t2.5\n")
    (tmp_path / "a.raw").write_text(text)
    plot = read_raw(tmp_path / "a.raw")[0]
    assert plot["v(a)"] == pytest.approx([1.5, 2.5])
    (tmp_path / "b.raw").write_text(text.replace("\t2.5\n", ""))
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "b.raw")


@pytest.mark.parametrize("name", ["garbled_cut.raw", "garbled_header.raw", "garbled_text.raw", "absent.raw"])
def test_garbled_raw_fails(folder, name):
    with pytest.raises(RawFileError):
        read_raw(folder / name)


def test_post_reads_events(folder, tmp_path, capsys):
    (tmp_path / "linearity.raw").write_bytes((folder / "events.raw").read_bytes())
    assert post.main(["linearity", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inl_pct"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["full_scale_v"]) == pytest.approx(1.28, rel=1e-3)


def test_post_fails_on_garbled_raw(folder, tmp_path):
    (tmp_path / "gain.raw").write_bytes((folder / "garbled_cut.raw").read_bytes())
    assert post.main(["gain", str(tmp_path)]) == 1
    assert post.main(["gain", str(tmp_path / "nothing")]) == 1


def test_event_heights_skip_solver_noise():
    time, peak, reset, current = cases.event_record()
    noisy = current + 1e-12 * np.sin(np.arange(len(time)))
    found = event_heights(time, peak, reset, noisy, 0.6)
    assert [event["charge_fc"] for event in found] == pytest.approx([2.0, 20.0, 160.0], rel=1e-3)


def test_post_noise_rescales_only_the_core(tmp_path, capsys):
    cases.write_noise_case(tmp_path)
    assert post.main(["noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    per_electron = cases.PULSE_HEIGHT / (cases.PULSE_CHARGE_FC * ELECTRONS_PER_FC)
    band = np.sqrt(cases.NOISE_BAND[1] - cases.NOISE_BAND[0])
    core = cases.BOOST_RATIO * cases.FRONT_DENSITY * band / per_electron
    rest = cases.BACK_DENSITY * band / per_electron
    assert float(printed["enc_core_e"]) == pytest.approx(core, rel=2e-3)
    assert float(printed["enc_after_core_e"]) == pytest.approx(rest, rel=2e-3)
    assert float(printed["enc_e"]) == pytest.approx(np.hypot(core, rest), rel=2e-3)


def test_post_noise_needs_device_spectra(tmp_path):
    cases.write_noise_case(tmp_path)
    plot = read_raw(tmp_path / "noise_spectrum.raw")[0]
    write_raw(tmp_path / "noise_spectrum.raw", "Noise Spectral Density Curves",
              {"frequency": plot["frequency"], "inoise_spectrum": plot["inoise_spectrum"], "onoise_spectrum": plot["onoise_spectrum"]})
    assert post.main(["noise", str(tmp_path)]) == 1
