import numpy as np
import pytest

import make_cases as cases
from orgion import post
from orgion.measure import (
    ELECTRONS_PER_FC, MeasurementError, edges, enc_electrons, event_heights, gain_line, inl_percent, onset, pulse_peak,
    settled_start, worst_deviation,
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


def test_post_reads_events(tmp_path, capsys):
    charges = [0.8, 20.0, 160.0]
    record = cases.channel_record([6e-6, 11e-6, 16e-6], charges)
    cases.write_record(tmp_path / "linearity.raw", record)
    printed = run_post("linearity", tmp_path, capsys)
    assert float(printed["inl_pct"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["full_scale_v"]) == pytest.approx(1.28, rel=1e-3)


def test_post_refuses_a_record_without_boost_or_shape(folder, tmp_path):
    (tmp_path / "linearity.raw").write_bytes((folder / "events.raw").read_bytes())
    assert post.main(["linearity", str(tmp_path)]) == 1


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


def run_post(bench, folder, capsys):
    status = post.main([bench, str(folder)])
    output = capsys.readouterr()
    assert status == 0, output.err
    return dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)


def rest_of(record, onset_time=6e-6):
    return settled_start(record["time"], record["boost"], record["v(xdut.shape)"], onset_time)


# settled start

@pytest.mark.parametrize("drift", [0.06e3, -0.06e3])
def test_settled_start_known_boost_and_drift(drift):
    record = cases.channel_record([6e-6], [20.0], drift=drift, rest_boost=0.05e-6)
    boost, slope = rest_of(record)
    assert boost == pytest.approx(0.05e-6, rel=1e-9)
    assert slope == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("drift, rest_boost", [(0.15e3, 0.0), (-0.15e3, 0.0), (0.0, 0.15e-6), (0.0, -0.15e-6)])
def test_settled_start_refuses_a_moving_channel(drift, rest_boost):
    record = cases.channel_record([6e-6], [20.0], drift=drift, rest_boost=rest_boost)
    with pytest.raises(MeasurementError):
        rest_of(record)


@pytest.mark.parametrize("before, passes", [(1.03e-6, True), (1.01e-6, False), (25e-9, False), (15e-9, True)])
def test_settled_start_window_edges(before, passes):
    record = cases.channel_record([6e-6], [20.0])
    record["boost"][np.argmin(np.abs(record["time"] - (6e-6 - before)))] = 1e-6
    if passes:
        assert rest_of(record)[0] == pytest.approx(0, abs=1e-15)
    else:
        with pytest.raises(MeasurementError):
            rest_of(record)


@pytest.mark.parametrize("first, second", [(0.03e-6, 0.07e-6), (0.07e-6, 0.03e-6)])
def test_settled_start_reports_the_largest_boost(first, second):
    record = cases.channel_record([6e-6], [20.0])
    for when, value in ((5.2e-6, first), (5.7e-6, second)):
        record["boost"][np.argmin(np.abs(record["time"] - when))] = value
    assert rest_of(record)[0] == pytest.approx(0.07e-6, rel=1e-9)


def test_settled_start_ignores_settling_before_the_window():
    record = cases.channel_record([6e-6], [20.0])
    early = record["time"] < 4.95e-6
    record["v(xdut.shape)"][early] += 0.05 * (4.95e-6 - record["time"][early]) / 4.95e-6
    assert rest_of(record)[1] == pytest.approx(0, abs=1e-9)
    late = record["time"] > 5.5e-6
    record["v(xdut.shape)"][late] += 1e3 * (record["time"][late] - 5.5e-6)
    with pytest.raises(MeasurementError):
        rest_of(record)


@pytest.mark.parametrize("first, passes", [(1.0e-6, False), (1.05e-6, True)])
def test_settled_start_needs_the_rest_window_in_the_record(first, passes):
    record = cases.channel_record([first], [20.0], release=0.5e-6)
    if passes:
        rest_of(record, first)
    else:
        with pytest.raises(MeasurementError):
            rest_of(record, first)


def test_settled_start_boost_held_checks_only_the_drift():
    record = cases.channel_record([6e-6], [20.0], rest_boost=50e-6, drift=0.05e3)
    time, shape = record["time"], record["v(xdut.shape)"]
    assert settled_start(time, None, shape, 6e-6, boost_held=True) == (None, pytest.approx(0.05, rel=1e-6))
    assert settled_start(time, record["boost"], shape, 6e-6, boost_held=True)[0] == pytest.approx(50e-6)
    with pytest.raises(MeasurementError):
        settled_start(time, None, shape, 6e-6)
    with pytest.raises(MeasurementError):
        settled_start(time, None, shape + 0.15e3 * time, 6e-6, boost_held=True)


def test_settled_start_refuses_sparse_or_broken_records():
    record = cases.channel_record([6e-6], [20.0])
    time, shape, boost = record["time"], record["v(xdut.shape)"], record["boost"]
    sparse = np.array([0.0, 4.9e-6, 5.5e-6, 6.5e-6])
    with pytest.raises(MeasurementError):
        settled_start(sparse, np.zeros(4), np.full(4, 0.6), 6e-6)
    broken = shape.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        settled_start(time, boost, broken, 6e-6)


def test_onset_is_the_first_tenth_and_needs_a_current():
    time = np.arange(10) * 1.0
    assert onset(time, [0, 0, 0.05, 0.2, 1, 0.5, 0, 0, 0, 0]) == 3.0
    assert onset(time, [0, 0, -0.05, -0.2, -1, 0, 0, 0, 0, 0]) == 3.0
    with pytest.raises(MeasurementError):
        onset(time, np.zeros(10))


# heights against the rest baseline

def record_heights(record, **options):
    return event_heights(record["time"], record["v(peak)"], record["v(reset)"], record["i(vsense)"], 0.6, **options)


def test_heights_are_read_from_the_rest_baseline():
    offsets = [0.0, 0.6e-3, -0.6e-3]
    record = cases.channel_record([6e-6, 11e-6, 16e-6], [2.0, 20.0, 160.0], offsets=offsets)
    found = record_heights(record)
    expected = cases.GAIN * np.array([2.0, 20.0, 160.0]) + offsets
    assert [event["height_v"] for event in found] == pytest.approx(expected, abs=1e-7)
    assert [event["baseline_v"] for event in found] == pytest.approx(cases.BASELINE + np.array(offsets), abs=1e-7)
    assert [event["rest_v"] for event in found] == pytest.approx([cases.BASELINE] * 3, abs=1e-9)
    assert [event["time_s"] for event in found] == pytest.approx([6e-6, 11e-6, 16e-6], abs=1e-12)


@pytest.mark.parametrize("offsets", [[0, 1.5e-3, 0], [0, -1.5e-3, 0], [0, 0, 1.5e-3], [1.5e-3, 0, 0]])
def test_heights_refuse_a_peak_not_back_at_rest(offsets):
    record = cases.channel_record([6e-6, 11e-6, 16e-6], [2.0, 20.0, 160.0], offsets=offsets)
    with pytest.raises(MeasurementError):
        record_heights(record)
    assert len(record_heights(record, tolerance=2e-3)) == 3


def test_heights_without_the_return_check_keep_the_rest_baseline():
    offsets = [0.0, 20e-3, -10e-3]
    record = cases.channel_record([6e-6, 11e-6, 16e-6], [2.0, 20.0, 160.0], offsets=offsets)
    found = record_heights(record, check_return=False)
    assert [event["baseline_v"] - cases.BASELINE for event in found] == pytest.approx(offsets, abs=1e-7)
    expected = cases.GAIN * np.array([2.0, 20.0, 160.0]) + offsets
    assert [event["height_v"] for event in found] == pytest.approx(expected, abs=1e-7)


def test_heights_against_a_given_rest():
    record = cases.channel_record([6e-6, 11e-6], [20.0, 160.0], offsets=[0.5e-3, 0.5e-3])
    found = record_heights(record, rest=cases.BASELINE)
    assert [event["height_v"] for event in found] == pytest.approx([0.1605, 1.2805], abs=1e-7)
    with pytest.raises(MeasurementError):
        record_heights(record, rest=cases.BASELINE - 1e-3)


# gain line

@pytest.mark.parametrize("pedestal", [3.0, -3.0])
def test_gain_line_slope_and_pedestal_sign(pedestal):
    charges = np.array([20.0, 100.0])
    slope, found = gain_line(charges, 8e-3 * (charges + pedestal))
    assert slope == pytest.approx(8e-3, rel=1e-9)
    assert found == pytest.approx(pedestal, rel=1e-9)
    assert gain_line(charges[::-1], 8e-3 * (charges[::-1] + pedestal)) == pytest.approx((slope, found), rel=1e-9)


def test_gain_line_least_squares_over_many_points():
    # the bow is orthogonal to a line on evenly spaced charges, so the fit sees only the line
    charges = np.array([10.0, 60.0, 110.0])
    slope, pedestal = gain_line(charges, 8e-3 * (charges + 2.0) + np.array([1e-3, -2e-3, 1e-3]))
    assert slope == pytest.approx(8e-3, rel=1e-9)
    assert pedestal == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("charges, heights", [([20.0], [0.16]), ([20.0, 20.0], [0.16, 0.17]), ([20.0, 100.0], [0.16, np.nan]),
                                              ([20.0, 100.0], [0.8, 0.16]), ([20.0, 100.0, 160.0], [0.16, 0.8])])
def test_gain_line_refuses_bad_input(charges, heights):
    with pytest.raises(MeasurementError):
        gain_line(charges, heights)


# channel posts

@pytest.mark.parametrize("pedestal", [3.0, -3.0])
def test_post_gain_is_the_slope_with_its_pedestal(tmp_path, capsys, pedestal):
    record = cases.channel_record([6e-6, 11e-6], [20.0, 100.0], pedestal=pedestal, rest_boost=0.02e-6, drift=-0.03e3)
    cases.write_record(tmp_path / "gain.raw", record)
    printed = run_post("gain", tmp_path, capsys)
    assert float(printed["gain_mv_fc"]) == pytest.approx(8.0, rel=1e-4)
    assert float(printed["pedestal_fc"]) == pytest.approx(pedestal, abs=1e-3)
    assert float(printed["height_at_20fc_mv"]) == pytest.approx(8 * (20 + pedestal), rel=1e-4)
    assert float(printed["height_at_100fc_mv"]) == pytest.approx(8 * (100 + pedestal), rel=1e-4)
    assert float(printed["rest_boost_ua"]) == pytest.approx(0.02, rel=1e-4)
    assert float(printed["shape_drift_mv_us"]) == pytest.approx(0.03, rel=1e-4)


@pytest.mark.parametrize("change", ["boost", "drift", "early", "no boost", "no shape", "not back"])
def test_post_gain_fails_on_an_unsettled_or_incomplete_record(tmp_path, change):
    options = {"boost": {"rest_boost": 0.2e-6}, "drift": {"drift": 0.2e3}, "not back": {"offsets": [0, 2e-3]}}
    onsets = [0.9e-6, 6e-6] if change == "early" else [6e-6, 11e-6]
    record = cases.channel_record(onsets, [20.0, 100.0], release=0.5e-6, **options.get(change, {}))
    record.pop({"no boost": "boost", "no shape": "v(xdut.shape)"}.get(change, "none"), None)
    cases.write_record(tmp_path / "gain.raw", record)
    assert post.main(["gain", str(tmp_path)]) == 1


def test_post_linearity_prints_the_line_beside_the_inl(tmp_path, capsys):
    charges = np.array([0.8, 2.0, 8.0, 40.0, 160.0])
    bow = np.array([0.0, 1.0, -2.0, 1.0, 0.0]) * 1e-3
    record = cases.channel_record(6e-6 + 5e-6 * np.arange(5), charges, heights=8e-3 * (charges + 2.0) + bow)
    cases.write_record(tmp_path / "linearity.raw", record)
    printed = run_post("linearity", tmp_path, capsys)
    slope, intercept = np.polyfit(charges, bow, 1)
    residual = bow - (slope * charges + intercept)
    full_scale = 8e-3 * 162.0
    assert float(printed["inl_pct"]) == pytest.approx(np.abs(residual).max() / full_scale * 100, rel=1e-3)
    assert float(printed["gain_mv_fc"]) == pytest.approx(8.0 + slope * 1e3, rel=1e-4)
    assert float(printed["pedestal_fc"]) == pytest.approx((16e-3 + intercept) / (8e-3 + slope), abs=1e-3)
    assert float(printed["full_scale_v"]) == pytest.approx(full_scale, rel=1e-4)
    assert "gain_small_mv_fc" not in printed


LEAKAGE_CHARGES = np.array([0.8, 20.0, 160.0])
LEAKAGE_ONSETS = [6e-6, 11e-6, 16e-6]


def write_leakage(folder, scale, offset, x_gap=5e-3, **options):
    """X stands x_gap above IN from 0.5 us after the largest event for 1 us, and 1 mV above it elsewhere."""
    clean = cases.channel_record(LEAKAGE_ONSETS, LEAKAGE_CHARGES)
    leaky = cases.channel_record(LEAKAGE_ONSETS, LEAKAGE_CHARGES, heights=scale * 8e-3 * LEAKAGE_CHARGES + offset,
                                 **options)
    for record in (clean, leaky):
        time = record["time"]
        record["v(in)"] = np.full_like(time, 1.0)
        excursion = (time >= LEAKAGE_ONSETS[-1] + 0.5e-6) & (time < LEAKAGE_ONSETS[-1] + 1.5e-6)
        record["v(xdut.x)"] = 1.0 + np.where(excursion, x_gap, 1e-3)
    cases.write_record(folder / "leakage_0.raw", clean)
    cases.write_record(folder / "leakage_100n.raw", leaky)


# worst at the largest charge, then at the smallest
@pytest.mark.parametrize("scale, offset, worst", [(1.015, 2e-3, 21.2e-3 / 1.28), (0.985, 25e-3, 24.904e-3 / 1.28)])
def test_post_leakage_slope_change_and_height_shift(tmp_path, capsys, scale, offset, worst):
    write_leakage(tmp_path, scale, offset)
    printed = run_post("leakage", tmp_path, capsys)
    assert float(printed["gain_change_pct"]) == pytest.approx(1.5, rel=1e-4)
    assert float(printed["height_shift_pct"]) == pytest.approx(worst * 100, rel=1e-4)
    shifts = np.abs((scale - 1) * 8e-3 * LEAKAGE_CHARGES + offset) / 1.28 * 100
    for label, shift in zip(["0p8", "20", "160"], shifts):
        assert float(printed[f"height_shift_at_{label}fc_pct"]) == pytest.approx(shift, rel=1e-4)
    assert float(printed["baseline_shift_mv"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["x_in_mv"]) == pytest.approx(5.0, rel=1e-6)
    for suffix in ("_0", "_100n"):
        assert float(printed[f"rest_boost_ua{suffix}"]) == pytest.approx(0, abs=1e-9)
        assert float(printed[f"shape_drift_mv_us{suffix}"]) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("options", [{"drift": 0.2e3}, {"rest_boost": 0.2e-6}, {"offsets": [0, 0, 2e-3]}])
def test_post_leakage_fails_when_the_leaky_run_is_unsettled(tmp_path, options):
    write_leakage(tmp_path, 1.0, 0.0, **options)
    assert post.main(["leakage", str(tmp_path)]) == 1


@pytest.mark.parametrize("gap", [-7e-3, 7e-3])
def test_post_leakage_x_excursion_either_sign(tmp_path, capsys, gap):
    write_leakage(tmp_path, 1.0, 0.0, x_gap=gap)
    assert float(run_post("leakage", tmp_path, capsys)["x_in_mv"]) == pytest.approx(7.0, rel=1e-6)


def test_post_leakage_fails_without_x(tmp_path):
    write_leakage(tmp_path, 1.0, 0.0)
    record = cases.channel_record(LEAKAGE_ONSETS, LEAKAGE_CHARGES)
    record["v(in)"] = np.full_like(record["time"], 1.0)
    cases.write_record(tmp_path / "leakage_100n.raw", record)
    assert post.main(["leakage", str(tmp_path)]) == 1


def test_post_leakage_fails_on_a_missing_run_or_other_charges(tmp_path):
    write_leakage(tmp_path, 1.0, 0.0)
    cases.write_record(tmp_path / "leakage_100n.raw", cases.channel_record(LEAKAGE_ONSETS, [0.8, 40.0, 160.0]))
    assert post.main(["leakage", str(tmp_path)]) == 1
    (tmp_path / "leakage_100n.raw").unlink()
    assert post.main(["leakage", str(tmp_path)]) == 1


RATE_ONSETS = [6e-6, 30e-6, 32.5e-6, 35e-6]


def write_rate(folder, offsets, deltas, **options):
    """A lone 160 fC event, then three train events whose PEAK starts offsets away from rest and holds deltas
    away from the lone event's held value."""
    lone = 8e-3 * 160
    heights = [lone] + [lone + delta - offset for offset, delta in zip(offsets, deltas)]
    record = cases.channel_record(RATE_ONSETS, [160.0] * 4, heights=heights, offsets=[0.0] + list(offsets),
                                  release=0.2e-6, hold=1.3e-6, **options)
    record["v(reset)"][(record["time"] >= 5e-6) & (record["time"] < 5.8e-6)] = 0.0  # lone event: 1 us release
    time = record["time"]
    record["i(vsupply)"] = -np.where(time < 30e-6, 15e-6, 35e-6)  # 15 uA at rest, 35 uA on the train
    cases.write_record(folder / "rate.raw", record)


@pytest.mark.parametrize("offsets, deltas", [([5e-3, 20e-3, -10e-3], [1e-3, -16e-3, 8e-3]),
                                             ([20e-3, 5e-3, -10e-3], [-16e-3, 1e-3, 8e-3]),
                                             ([5e-3, -20e-3, 10e-3], [1e-3, 8e-3, 16e-3])])
def test_post_rate_reports_the_train_baseline_as_its_figure(tmp_path, capsys, offsets, deltas):
    write_rate(tmp_path, offsets, deltas)
    printed = run_post("rate", tmp_path, capsys)
    assert float(printed["lone_height_v"]) == pytest.approx(1.28, rel=1e-5)
    assert float(printed["baseline_shift_pct"]) == pytest.approx(20e-3 / 1.28 * 100, rel=1e-4)
    assert float(printed["peak_shift_pct"]) == pytest.approx(16e-3 / 1.28 * 100, rel=1e-4)
    assert float(printed["rest_boost_ua"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["supply_ua"]) == pytest.approx(35.0, rel=1e-3)


def test_post_rate_fails_when_the_lone_event_is_unsettled(tmp_path):
    write_rate(tmp_path, [0, 0, 0], [0, 0, 0], rest_boost=0.2e-6)
    assert post.main(["rate", str(tmp_path)]) == 1


def write_testpulse(folder, ratio, injection_offset=0.0, capacitance=100e-15, drop=None):
    """External 80 fC at 6 us; 0.8 V on the test capacitor at 11 us holds ratio times the external height."""
    external = 8e-3 * 80
    record = cases.channel_record([6e-6, 11e-6], [80.0, 0.0], heights=[external, external * ratio],
                                  offsets=[0.0, injection_offset])
    time = record["time"]
    record["v(inject)"] = np.where((time >= 11e-6) & (time < 13e-6), 1.2, 0.0)
    record["v(vstep)"] = np.full_like(time, 0.8)
    record["v(ramp)"] = 0.1e6 * time
    record["i(vramp)"] = np.full_like(time, -capacitance * 0.1e6)
    if drop:
        record.pop(drop)
    cases.write_record(folder / "testpulse.raw", record)


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_post_testpulse_error(tmp_path, capsys, ratio):
    write_testpulse(tmp_path, ratio)
    printed = run_post("testpulse", tmp_path, capsys)
    assert float(printed["ctest_ff"]) == pytest.approx(100, rel=1e-6)
    assert float(printed["external_gain_mv_fc"]) == pytest.approx(8.0, rel=1e-4)
    assert float(printed["test_gain_mv_fc"]) == pytest.approx(8.0 * ratio, rel=1e-4)
    assert float(printed["error_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(printed["shape_drift_mv_us"]) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("change", [{"injection_offset": 2e-3}, {"injection_offset": -2e-3}, {"drop": "v(ramp)"},
                                    {"drop": "boost"}, {"capacitance": 0.0}])
def test_post_testpulse_fails(tmp_path, change):
    write_testpulse(tmp_path, 1.0, **change)
    assert post.main(["testpulse", str(tmp_path)]) == 1


def test_post_noise_checks_the_drift_before_the_held_pulse(tmp_path, capsys):
    cases.write_noise_case(tmp_path, drift=0.05e3)
    printed = run_post("noise", tmp_path, capsys)
    assert float(printed["shape_drift_mv_us"]) == pytest.approx(0.05, rel=1e-4)
    cases.write_noise_case(tmp_path, drift=0.15e3)
    assert post.main(["noise", str(tmp_path)]) == 1


def test_post_noise_baseline_comes_from_the_rest_window(tmp_path, capsys):
    cases.write_noise_case(tmp_path)
    pulse = read_raw(tmp_path / "noise_pulse.raw")[0]
    shape = pulse["v(xdut.shape)"].copy()
    shape[pulse["time"] < 0.5e-6] += 0.1
    write_raw(tmp_path / "noise_pulse.raw", "Transient Analysis",
              {"time": pulse["time"], "v(xdut.shape)": shape, "i(vsense)": pulse["i(vsense)"]})
    printed = run_post("noise", tmp_path, capsys)
    expected = cases.PULSE_HEIGHT / (cases.PULSE_CHARGE_FC * ELECTRONS_PER_FC) * 1e6
    assert float(printed["shape_peak_uv_e"]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("change", ["no current", "no pulse vector", "late start"])
def test_post_noise_fails_on_a_bad_pulse(tmp_path, change):
    cases.write_noise_case(tmp_path)
    pulse = read_raw(tmp_path / "noise_pulse.raw")[0]
    time, shape, current = pulse["time"], pulse["v(xdut.shape)"], pulse["i(vsense)"]
    vectors = {"time": time, "v(xdut.shape)": shape, "i(vsense)": current}
    if change == "no current":
        vectors["i(vsense)"] = np.zeros_like(current)
    elif change == "no pulse vector":
        vectors.pop("v(xdut.shape)")
    else:
        vectors = {name: values[time >= 1.5e-6] for name, values in vectors.items()}
    write_raw(tmp_path / "noise_pulse.raw", "Transient Analysis", vectors)
    assert post.main(["noise", str(tmp_path)]) == 1


# idle power and the self-test record

def write_quiescent(folder, analog=13e-6, logic=0.2e-6, boost=0.0, drift=0.0, end=20e-6):
    time = np.linspace(0, end, 2001)
    record = {"time": time, "i(vsupply)": np.full_like(time, -analog), "i(vlogic)": np.full_like(time, -logic),
              "v(vdd)": np.full_like(time, 3.3), "v(vddl)": np.full_like(time, 1.2),
              "v(xdut.shape)": cases.BASELINE + drift * time, "boost": np.full_like(time, boost)}
    cases.write_record(folder / "quiescent.raw", record)


def test_post_quiescent_power_from_both_supplies(tmp_path, capsys):
    write_quiescent(tmp_path)
    printed = run_post("quiescent", tmp_path, capsys)
    assert float(printed["power_uw"]) == pytest.approx(13 * 3.3 + 0.2 * 1.2, rel=1e-6)
    assert float(printed["supply_ua"]) == pytest.approx(13.0, rel=1e-6)


@pytest.mark.parametrize("change", [{"boost": 0.2e-6}, {"drift": -0.2e3}, {"end": 5e-6}])
def test_post_quiescent_fails_when_not_idle(tmp_path, change):
    write_quiescent(tmp_path, **change)
    assert post.main(["quiescent", str(tmp_path)]) == 1


def test_post_quiescent_fails_on_a_boost_early_in_the_window(tmp_path):
    write_quiescent(tmp_path)
    plot = read_raw(tmp_path / "quiescent.raw")[0]
    record = {name: plot[name] for name in plot.variables}
    record["boost"] = np.where((record["time"] > 11e-6) & (record["time"] < 12e-6), 50e-6, 0.0)
    cases.write_record(tmp_path / "quiescent.raw", record)
    assert post.main(["quiescent", str(tmp_path)]) == 1


def write_system(folder, first=8e-6, boost=0.0, drift=0.0, reset=True):
    time = np.linspace(0, 20e-6, 4001)
    inject = np.where(((time >= first) & (time < first + 1e-6)) | ((time >= first + 5e-6) & (time < first + 6e-6)),
                      3.3, 0.0)
    boost_vector = np.where(time >= first, 100e-6, boost)

    # sequencer's peak reset 1 to 0.5 us before each injection, with a 2 mV kick on SHAPE at its release
    resetting = ((time >= first - 1e-6) & (time < first - 0.5e-6)) if reset else np.zeros_like(time, dtype=bool)
    kick = np.where((time >= first - 0.5e-6) & (time < first), -2e-3, 0.0)
    record = {"time": time, "v(vdd)": np.full_like(time, 3.3), "v(xdut.inject_hv)": inject,
              "v(reset)": np.where(resetting, 1.2, 0.0), "v(xdut.shape)": cases.BASELINE + drift * time + kick,
              "boost": boost_vector}
    cases.write_record(folder / "system.raw", record)


def test_post_system_settle_before_the_first_peak_reset(tmp_path, capsys):
    write_system(tmp_path, drift=0.05e3)
    printed = run_post("system", tmp_path, capsys)
    assert float(printed["shape_drift_mv_us"]) == pytest.approx(0.05, rel=1e-3)
    assert float(printed["rest_boost_ua"]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("change", [{"boost": 0.2e-6}, {"drift": 0.2e3}, {"first": 0.5e-6}, {"first": 30e-6},
                                    {"reset": False}])
def test_post_system_fails(tmp_path, change):
    write_system(tmp_path, **change)
    assert post.main(["system", str(tmp_path)]) == 1
