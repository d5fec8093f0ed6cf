# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import measure  # noqa: E402
import chain  # noqa: E402
import offset_post  # noqa: E402
import precal_post  # noqa: E402
import startup_post  # noqa: E402
import held_post  # noqa: E402
import temperature  # noqa: E402
import mismatch_summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "a.dat"
    write(path, ["time", "v(x)"], [[0, 1e-6, 2e-6], [0.5, -0.25, 1.0]])
    data = measure.read_wrdata(path)
    assert data["v(x)"][1] == pytest.approx(-0.25)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")


def test_read_wrdata_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.dat"))


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(x)\n0 1\n1e-6\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_tagged_needs_its_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("bankphase 0 12.5 3.0\nother 1\nbankphase 1 -2.0 3.1\n")
    assert measure.read_tagged(path, "bankphase", 3)[1] == [1.0, -2.0, 3.1]
    with pytest.raises(measure.MeasureError):
        measure.read_tagged(path, "sweepcode", 1)
    path.write_text("bankphase 0 nan-ish 3.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_tagged(path, "bankphase", 3)


# ----------------------------------------------------------------------------
# Time-domain figures
# ----------------------------------------------------------------------------

def test_window_mean_of_chopped_square_is_its_offset():
    time = np.linspace(0, 40e-6, 40001)
    value = 1e-3 + 0.2 * np.sign(np.sin(2 * math.pi * 250e3 * time))
    assert measure.window_mean(time, value, 8e-6, 24e-6) == pytest.approx(1e-3, abs=2e-5)


def test_window_mean_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 0.5)


def test_crossing_edges_and_numbers():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time)
    assert measure.crossing(time, value, 0.0, "rise", number=2) == pytest.approx(1.0, abs=1e-3)
    assert measure.crossing(time, value, 0.0, "fall", number=1) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 2.0, "rise")


def test_sine_fit_amplitude_not_peak_to_peak():
    time = np.linspace(0, 400e-6, 4001)
    value = 0.25 * np.sin(2 * math.pi * 5e3 * time + 0.7) - 0.01
    amplitude, offset = measure.sine_fit(time, value, 5e3, 100e-6, 300e-6)
    assert amplitude == pytest.approx(0.25, rel=1e-6)
    assert offset == pytest.approx(-0.01, abs=1e-6)


def test_settle_time_of_exponential():
    time = np.linspace(0, 40e-6, 4001)
    value = 0.9 - 0.9 * np.exp(-time / 2e-6)
    # |v - 0.9| <= 20 mV from 2 us * ln(45) = 7.61 us
    assert measure.settle_time(time, value, 0.0, 20e-3, 2e-6) == pytest.approx(7.61e-6, rel=0.01)


def test_settle_time_not_settled_fails():
    time = np.linspace(0, 10e-6, 1001)
    value = time * 1e5
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 1e-3, 1e-6)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.3, -0.5]) == -0.5
    assert measure.worst([-0.5, 0.3]) == -0.5
    assert measure.worst([0.6, -0.5]) == 0.6
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ----------------------------------------------------------------------------
# Sampled output
# ----------------------------------------------------------------------------

def sampling_record():
    # drive high from 0.5 to 1.0 us of every microsecond, value a ramp of 1 V/us
    time = np.arange(0, 16.001e-6, 0.01e-6)
    drive = np.where(np.mod(time + 0.005e-6, 1e-6) >= 0.505e-6, 1.8, 0.0)
    return time, time * 1e6, drive


def test_sampled_reads_at_the_falling_edge():
    time, value, drive = sampling_record()
    times, values = measure.sampled(time, value, drive, 0.9)
    # the last point before each fall at whole microseconds, never the rise at the half
    assert times[:3] == pytest.approx([0.99e-6, 1.99e-6, 2.99e-6], abs=1e-12)
    assert values[:3] == pytest.approx([0.99, 1.99, 2.99], abs=1e-9)


def test_phase_starts_are_the_rises_not_the_falls():
    time, _, drive = sampling_record()
    starts = measure.phase_starts(time, drive, 0.9)
    assert starts[:2] == pytest.approx([0.50e-6, 1.50e-6], abs=0.011e-6)
    with pytest.raises(measure.MeasureError):
        measure.phase_starts(time, np.full_like(time, 1.8), 0.9)


def test_sampled_without_a_fall_fails():
    time, value, _ = sampling_record()
    with pytest.raises(measure.MeasureError):
        measure.sampled(time, value, np.zeros_like(time), 0.9)


def test_sampled_mean_and_period_means():
    # four samples a 4 us period: 1+2+3+4 over the first, 5..8 over the second
    time, value, drive = sampling_record()
    times, values = measure.sampled(time, value, drive, 0.9)
    assert measure.sampled_mean(times, values, 0.5e-6, 8.5e-6, 4e-6) == pytest.approx(4.49, abs=1e-6)
    assert measure.sampled_period_means(times, values, 0.5e-6, 8.5e-6, 4e-6) == pytest.approx([2.49, 6.49], abs=1e-6)


def test_sampled_window_of_part_periods_fails():
    time, value, drive = sampling_record()
    times, values = measure.sampled(time, value, drive, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.sampled_mean(times, values, 0.5e-6, 6.5e-6, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.sampled_mean(times, values, 14.5e-6, 22.5e-6, 4e-6)


def test_sampled_spread_takes_the_worst_period_in_either_order():
    times = np.arange(1, 9) * 1e-6
    wide_first = np.array([0.0, 3.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    wide_last = wide_first[::-1].copy()
    assert measure.sampled_spread(times, wide_first, 0.5e-6, 8.5e-6, 4e-6) == pytest.approx(3.0)
    assert measure.sampled_spread(times, wide_last, 0.5e-6, 8.5e-6, 4e-6) == pytest.approx(3.0)


def test_running_period_means_known_answer():
    # samples 1, 2, 3, ... at every microsecond: four-sample means 2.5, 3.5, ...
    times = np.arange(1, 11) * 1e-6
    stamps, means = measure.running_period_means(times, np.arange(1.0, 11.0), 4e-6)
    assert stamps == pytest.approx(times[3:])
    assert means == pytest.approx(np.arange(2.5, 9.0))


def test_running_period_means_refuse_bad_spacing_or_period():
    times = np.arange(1, 11) * 1e-6
    with pytest.raises(measure.MeasureError):
        measure.running_period_means(times, np.ones(10), 4.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.running_period_means(np.delete(times, 5), np.ones(9), 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.running_period_means(times[:3], np.ones(3), 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.running_period_means(times, np.ones(9), 4e-6)


# ----------------------------------------------------------------------------
# Linearity and recovery
# ----------------------------------------------------------------------------

LEVELS = [-5e-3, -2.5e-3, 0.0, 2.5e-3, 5e-3]


def test_endpoint_nonlinearity_of_cubic_bow():
    # y = g x (1 - c x^2), 1.2 % compression at 5 mV: the line through the end
    # points misses +-2.5 mV by g c x (25e-6 - x^2), 0.2277 % of the span
    gain, cubic = 100.0, 480.0
    readings = [gain * x * (1 - cubic * x * x) for x in LEVELS]
    departure, slope = measure.endpoint_nonlinearity(LEVELS, readings)
    assert abs(departure) == pytest.approx(cubic * 2.5e-3 * 18.75e-6 / (1e-2 * (1 - cubic * 25e-6)), rel=1e-9)
    assert abs(departure) == pytest.approx(2.277e-3, rel=1e-3)
    assert slope == pytest.approx(gain * (1 - cubic * 25e-6), rel=1e-9)


def test_endpoint_nonlinearity_sign_follows_the_bow():
    # expansion bows the other way; an offset and an inverted output change nothing
    bowed = [100 * x * (1 + 480 * x * x) + 0.02 for x in LEVELS]
    departure, _ = measure.endpoint_nonlinearity(LEVELS, bowed)
    assert abs(departure) == pytest.approx(2.223e-3, rel=1e-3)
    inverted, slope = measure.endpoint_nonlinearity(LEVELS, [-y for y in bowed])
    assert inverted == pytest.approx(departure)
    assert slope < 0


def test_endpoint_nonlinearity_takes_the_worst_in_either_order():
    # departures of +0.3 % and -0.5 % of a 1 V span, then swapped between levels
    line = [100 * x for x in LEVELS]
    first = [line[0], line[1] + 3e-3, line[2], line[3] - 5e-3, line[4]]
    second = [line[0], line[1] - 5e-3, line[2], line[3] + 3e-3, line[4]]
    assert measure.endpoint_nonlinearity(LEVELS, first)[0] == pytest.approx(-5e-3)
    assert measure.endpoint_nonlinearity(LEVELS, second)[0] == pytest.approx(-5e-3)
    # levels in falling order read the same
    assert measure.endpoint_nonlinearity(LEVELS[::-1], first[::-1])[0] == pytest.approx(-5e-3)


def test_endpoint_nonlinearity_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(LEVELS[:2], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(LEVELS, [0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(LEVELS, [0.0, 1.0, float("nan"), 3.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(LEVELS, [0.2, 0.1, 0.0, 0.1, 0.2])


def exponential_recovery(amplitude, tau, start=100e-6, stop=300e-6):
    """Samples at every microsecond: amplitude until start, then a decay of tau to zero."""
    times = np.arange(1, int(round(stop * 1e6)) + 1) * 1e-6
    values = np.where(times < start, amplitude, amplitude * np.exp(-(times - start) / tau))
    return times, values


def test_recovery_time_of_exponential():
    # A four-sample mean of the decay is amplitude K exp(-t/tau) with
    # K = (1 + e^(1/10) + e^(2/10) + e^(3/10)) / 4, inside 1 mV from
    # t = tau ln(K amplitude / 1 mV), on the next whole microsecond.
    for amplitude in (-1.4, 1.4):
        times, values = exponential_recovery(amplitude, 10e-6)
        stamps, means = measure.running_period_means(times, values + 0.5, 4e-6)
        gain = sum(math.exp(m / 10) for m in range(4)) / 4
        bound = 10e-6 * math.log(gain * 1.4 / 1e-3)
        expected = math.ceil(bound * 1e6 - 1e-9) * 1e-6
        assert measure.recovery_time(stamps, means, 100e-6, 0.5, 1e-3) == pytest.approx(expected, abs=1e-12)
        assert expected == pytest.approx(75e-6, abs=1.5e-6)


def test_recovery_time_waits_for_the_last_exit():
    # a late excursion of 2 mV at 250 us sets the time, whatever its sign
    times, values = exponential_recovery(1.4, 10e-6)
    late = values + np.where(np.abs(times - 250e-6) < 0.5e-6, 2e-3, 0.0)
    assert measure.recovery_time(times, late, 100e-6, 0.0, 1e-3) == pytest.approx(151e-6)
    early = values + np.where(np.abs(times - 250e-6) < 0.5e-6, -2e-3, 0.0)
    assert measure.recovery_time(times, early, 100e-6, 0.0, 1e-3) == pytest.approx(151e-6)


def test_recovery_time_not_recovered_or_garbled_fails():
    times, values = exponential_recovery(1.4, 100e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(times, values, 100e-6, 0.0, 1e-3)
    times, values = exponential_recovery(1.4, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(times, values, 400e-6, 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(times, values, 100e-6, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(times, values[:-1], 100e-6, 0.0, 1e-3)
    values[150] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(times, values, 100e-6, 0.0, 1e-3)


# ----------------------------------------------------------------------------
# Code, phase and band-pass figures
# ----------------------------------------------------------------------------

def test_code_at_msb_first():
    data = {"time": np.array([0.0, 1.0]),
            "b4": np.array([1.8, 1.8]), "b3": np.array([0.0, 0.0]), "b2": np.array([1.8, 1.8]),
            "b1": np.array([1.8, 1.8]), "b0": np.array([0.0, 0.0])}
    assert measure.code_at(data, ["b4", "b3", "b2", "b1", "b0"], 0.5, 1.8) == 22
    assert measure.code_at(data, ["b0", "b1", "b2", "b3", "b4"], 0.5, 1.8) == 13


def test_code_at_between_levels_fails():
    data = {"time": np.array([0.0, 1.0]), "b0": np.array([0.9, 0.9])}
    with pytest.raises(measure.MeasureError):
        measure.code_at(data, ["b0"], 0.5, 1.8)


def test_nearest_zero_phase_either_sign():
    assert measure.nearest_zero_phase([30.0, 12.0, -3.0, -15.0]) == 2
    assert measure.nearest_zero_phase([15.0, 3.0, -12.0, -30.0]) == 1


def test_band_q_of_second_order_band_pass():
    frequency = np.logspace(np.log10(50e3), np.log10(1.25e6), 2000)
    ratio = frequency / 250e3
    magnitude = 6.5 / np.sqrt(1 + 25 * (ratio - 1 / ratio) ** 2)
    assert measure.band_q(frequency, magnitude) == pytest.approx(5.0, rel=0.01)


def test_band_q_peak_at_edge_fails():
    frequency = np.linspace(1, 10, 10)
    with pytest.raises(measure.MeasureError):
        measure.band_q(frequency, frequency)


def test_demodulated_means_in_phase_quadrature_and_sign():
    time = np.linspace(0, 16e-6, 16001)
    node = 0.3 * np.sin(2 * math.pi * 250e3 * time)
    in_phase = np.where(np.sin(2 * math.pi * 250e3 * time) > 0, 1.8, 0.0)
    quadrature = np.where(np.cos(2 * math.pi * 250e3 * time) > 0, 1.8, 0.0)
    means = measure.demodulated_means(time, node, in_phase, 0.9, 16e-6, 4e-6, 3)
    assert means == pytest.approx([0.6 / math.pi] * 3, rel=1e-3)
    inverted = measure.demodulated_means(time, node, 1.8 - in_phase, 0.9, 16e-6, 4e-6, 3)
    assert inverted == pytest.approx([-0.6 / math.pi] * 3, rel=1e-3)
    assert measure.demodulated_means(time, node, quadrature, 0.9, 16e-6, 4e-6, 2) == pytest.approx([0, 0], abs=1e-3)


def test_settled_value_extrapolates_both_signs():
    falling = [5 + 3 * 0.5 ** n for n in range(4)]
    rising = [5 - 3 * 0.5 ** n for n in range(4)]
    assert measure.settled_value(falling) == pytest.approx(5.0)
    assert measure.settled_value(rising) == pytest.approx(5.0)


def test_settled_value_takes_last_when_not_decaying():
    assert measure.settled_value([1.0, 2.0, 1.5]) == 1.5
    assert measure.settled_value([1.0, 1.0, 1.2]) == 1.2
    with pytest.raises(measure.MeasureError):
        measure.settled_value([1.0, 2.0])


def quadrature_record(settle_step, residue_step, tau=5.6e-6):
    """Five search steps: node 1 quadrature levels, one step unsettled, one with a dump residue."""
    vdd = 1.8
    time = np.arange(0, 170e-6, 5e-9)
    levels = [0.20, -0.10, 0.05, 0.02, -0.01]
    pq = np.where(np.sin(2 * math.pi * 250e3 * (time - 1e-6)) >= 0, vdd, 0.0)
    sign = np.where(pq > vdd / 2, 1.0, -1.0)
    node = np.zeros_like(time)
    q = np.zeros_like(time)
    dump = np.full_like(time, vdd)
    strobes = []
    for k, level in enumerate(levels):
        start = 32e-6 * k
        step = (time >= start) & (time < start + 32e-6)
        tail = 0.1 * np.exp(-(time - start) / tau) if k == settle_step else 0.0
        node = np.where(step, (level + tail) * sign, node)
        opened = start + 23.5e-6
        strobe = start + 31.5e-6
        strobes.append(strobe)
        dump = np.where((time >= opened) & (time < strobe + 1e-6), 0.0, dump)
        residue = 0.05 if k == residue_step else 0.0
        window = (time >= opened - 1e-6) & (time < start + 32e-6)
        q = np.where(window, residue + 2 * level * np.clip(time - opened, 0, None) / 8e-6, q)
    data = {"v(xdut.n1p)": node / 2, "v(xdut.n1n)": -node / 2, "v(pq)": pq, "v(dump)": dump}
    return data, time, q, strobes, vdd


def test_quadrature_margins_known_answers():
    data, time, q, strobes, vdd = quadrature_record(settle_step=None, residue_step=None)
    margins = chain.quadrature_margins(data, time, q, strobes, vdd)
    assert margins["q_settle_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert margins["q_dump_lsb"] == pytest.approx(0.0, abs=1e-3)

    # A 0.1 tail of 5.6 us, averaged over 23.5 to 31.5 us, in an LSB of 0.03
    data, time, q, strobes, vdd = quadrature_record(settle_step=2, residue_step=1)
    margins = chain.quadrature_margins(data, time, q, strobes, vdd)
    tail = 0.1 * 5.6e-6 / 8e-6 * (math.exp(-23.5 / 5.6) - math.exp(-31.5 / 5.6))
    assert margins["q_settle_lsb"] == pytest.approx(tail / 0.03, rel=0.05)
    # 0.05 V of residue against readings that differ by 2 x 0.03 V
    assert margins["q_dump_lsb"] == pytest.approx(0.05 / 0.06, rel=0.02)


def test_quadrature_margins_dump_outside_window_fails():
    data, time, q, strobes, vdd = quadrature_record(settle_step=None, residue_step=None)
    data["v(dump)"] = np.full_like(time, vdd)
    with pytest.raises(measure.MeasureError):
        chain.quadrature_margins(data, time, q, strobes, vdd)


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------

def sample_drive(time):
    """Sampling drive on a 0.1 us grid whose last high point is 0.1 us before each whole microsecond."""
    tenth = np.round(time * 1e7).astype(int) % 10
    return np.where((tenth >= 5) & (tenth <= 9), 1.8, 0.0)


def offset_record(zero, high, done=160e-6, common=0.0):
    time = np.linspace(0, 344e-6, 3441)
    # a 500 kHz ripple that the samples see at alternate signs, so it averages out
    out = np.where(time < 208.5e-6, high, zero) + 0.01 * np.sin(2 * math.pi * 500e3 * time)
    done_level = np.where(time > done, 1.8, 0.0)
    # common-mode shift at full scale only, with a 500 kHz kick that whole periods cancel
    shift = np.where(time < 208.5e-6, common, 0.0) + 0.02 * np.cos(2 * math.pi * 500e3 * time)
    data = {"time": time, "v(outp)": 0.9 + shift + 0.8 * out / 2, "v(outn)": 0.9 + shift - 0.8 * out / 2,
            "v(sp)": 0.9 + out / 2, "v(sn)": 0.9 - out / 2, "v(sample)": sample_drive(time), "v(done)": done_level}
    for name, level in zip(offset_post.BITS, [0, 1, 1, 0, 0]):
        data[name] = np.full_like(time, 1.8 * level)
    return data


def test_offset_divides_by_the_calibrated_gain():
    # 2 mV out at zero, 0.5 V more at +5 mV: gain 100, offset +20 uV
    result = offset_post.offsets(offset_record(2e-3, 0.502), 1.8)
    assert result["gain_cal"] == pytest.approx(100, rel=1e-3)
    assert result["vos_uv"] == pytest.approx(20, rel=1e-2)
    assert result["cal_code"] == 12


def test_offset_reads_the_zero_after_the_step_rings_out():
    # a ringing tail of 0.5 V from the step, 11 us decay, is below 0.1 uV at the input in the window
    data = offset_record(2e-3, 0.502)
    time = data["time"]
    after = np.clip(time - 208e-6, 0, None)
    tail = np.where(time > 208e-6, 0.5 * np.exp(-after / 11.25e-6) * np.cos(2 * math.pi * 14e3 * after), 0.0)
    data["v(sp)"] = data["v(sp)"] + tail / 2
    data["v(sn)"] = data["v(sn)"] - tail / 2
    result = offset_post.offsets(data, 1.8)
    assert result["vos_uv"] == pytest.approx(20, abs=0.1)


def test_offset_sign_follows_the_output():
    result = offset_post.offsets(offset_record(-1e-3, 0.499), 1.8)
    assert result["vos_uv"] == pytest.approx(-10, rel=1e-2)


def test_offset_output_common_mode_at_full_scale():
    # 12 mV above VDD/2 at +5 mV, nothing at zero: the reading is the full-scale one
    result = offset_post.offsets(offset_record(2e-3, 0.502, common=12e-3), 1.8)
    assert result["ocm_mv"] == pytest.approx(12, abs=0.05)
    result = offset_post.offsets(offset_record(2e-3, 0.502, common=-7e-3), 1.8)
    assert result["ocm_mv"] == pytest.approx(-7, abs=0.05)


def test_offset_common_mode_is_against_half_the_supply():
    # the same outputs read against a 1.62 V supply sit 90 mV above its half
    result = offset_post.offsets(offset_record(2e-3, 0.502), 1.62)
    assert result["ocm_mv"] == pytest.approx(90, abs=0.05)


def test_offset_without_continuous_output_fails():
    data = offset_record(2e-3, 0.502)
    del data["v(outn)"]
    with pytest.raises(measure.MeasureError):
        offset_post.offsets(data, 1.8)


def test_offset_late_calibration_fails():
    with pytest.raises(measure.MeasureError):
        offset_post.offsets(offset_record(0, 0.5, done=175e-6), 1.8)


def precal_record(zero, high, code=16, done=False):
    time = np.linspace(0, 200e-6, 2001)
    out = np.where(time < 101e-6, zero, high) + 0.1 * np.sin(2 * math.pi * 250e3 * time)
    data = {"time": time, "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2,
            "v(sp)": 0.9 + out / 2, "v(sn)": 0.9 - out / 2, "v(sample)": sample_drive(time),
            "v(done)": np.full_like(time, 1.8 if done else 0.0)}
    for index, name in enumerate(precal_post.BITS):
        data[name] = np.full_like(time, 1.8 * ((code >> (4 - index)) & 1))
    return data


def test_precal_divides_by_the_code_16_gain():
    # code 16: gain 40, 10 mV out at zero gives 250 uV, not 100 uV
    result = precal_post.offsets(precal_record(10e-3, 0.21), 1.8)
    assert result["gain_precal"] == pytest.approx(40, rel=1e-3)
    assert result["vos_precal_uv"] == pytest.approx(250, rel=1e-2)
    result = precal_post.offsets(precal_record(-10e-3, 0.19), 1.8)
    assert result["vos_precal_uv"] == pytest.approx(-250, rel=1e-2)


def test_precal_at_another_code_or_after_done_fails():
    with pytest.raises(measure.MeasureError):
        precal_post.offsets(precal_record(0, 0.2, code=12), 1.8)
    with pytest.raises(measure.MeasureError):
        precal_post.offsets(precal_record(0, 0.2, done=True), 1.8)


def startup_record(taus):
    time = np.linspace(0, 40e-6, 8001)
    vdd = np.clip(time / 10e-6, 0, 1) * 1.8
    data = {"time": time, "v(vdd)": vdd}
    for (positive, negative), tau in zip(startup_post.PAIRS, taus):
        level = 0.9 * (1 - np.exp(-np.clip(time - 9e-6, 0, None) / tau)) * (time > 9e-6)
        data[positive] = level
        data[negative] = level
    return data


def test_startup_takes_the_slowest_node_in_either_order():
    # tau 2 us settles to 20 mV in 7.61 us after VDD reaches 90 %
    slow_first = startup_record([2e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6])
    slow_last = startup_record([0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 2e-6])
    assert startup_post.settle_us(slow_first, 1.8) == pytest.approx(7.61, rel=0.01)
    assert startup_post.settle_us(slow_last, 1.8) == pytest.approx(7.61, rel=0.01)


def test_startup_missing_node_fails():
    data = startup_record([1e-6] * 5)
    del data["v(xdut.qn)"]
    with pytest.raises(measure.MeasureError):
        startup_post.settle_us(data, 1.8)


def chain_folder(folder, high, low, code=12, phase_zero=12, swept=12, ripple=0.0):
    """A chain run folder: record, supply line, bank phases and band-pass sweep.

    The converter's caps hold the output plus a 500 kHz ripple of the given
    amplitude, which the samples 0.1 us before whole microseconds see at its
    peaks. The
    continuous output carries a kick that the samples must not see.
    """
    time = np.arange(0, 458.55e-6, 0.1e-6)
    out = np.select([time < 256e-6, time < 348e-6], [np.full_like(time, low), np.full_like(time, high)],
                    0.25 + 0.25 * np.cos(2 * math.pi * 5e3 * (time - 348e-6)))
    held = out + ripple * np.sin(2 * math.pi * 500e3 * time - 0.4 * math.pi)
    sample = sample_drive(time)
    q = np.zeros_like(time)
    node = np.zeros_like(time)
    strobe = np.zeros_like(time)
    dump = np.full_like(time, 1.8)
    pq = np.where(np.sin(2 * math.pi * 250e3 * (time - 1e-6)) >= 0, 1.8, 0.0)
    for k in range(5):
        at = 35e-6 + 32e-6 * k
        strobe[(time > at) & (time < at + 1e-6)] = 1.8
        dump[(time > at - 8e-6) & (time <= at + 1e-6)] = 0.0
        q[(time > at - 4e-6) & (time <= at + 1e-6)] = 0.02 * (k - 4)
        step = (time > at - 31e-6) & (time <= at + 1e-6)
        node[step] = (0.03 * (k - 4) + 0.01) * np.where(pq[step] > 0.9, 1.0, -1.0)
    kicked = 0.8 * out
    names = ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)", "v(sample)", "v(xdut.qp)", "v(xdut.qn)",
             "v(xdut.n1p)", "v(xdut.n1n)", "v(pq)", "v(dump)", "v(rst_n)", "v(done)", "v(strobe)"]
    columns = [time, 0.9 + kicked / 2, 0.9 - kicked / 2, 0.9 + held / 2, 0.9 - held / 2, sample,
               0.9 + q / 2, 0.9 - q / 2, 1.0 + node / 2, 1.0 - node / 2,
               pq, dump, np.where(time > 5e-6, 1.8, 0.0), np.where(time > 167.5e-6, 1.8, 0.0), strobe]
    for index, name in enumerate(chain.BITS):
        names.append(name)
        columns.append(np.full_like(time, 1.8 * ((code >> (4 - index)) & 1)))
    write(folder / "chain_tran.dat", names, columns)
    with open(folder / "chain.log", "w") as handle:
        handle.write("supply 312.5\n")
    with open(folder / "chain_bank.log", "w") as handle:
        for bank in range(32):
            handle.write(f"bankphase {bank} {3.0 * (bank - phase_zero) + 0.5} 1.0\n")
        handle.write(f"sweepcode {swept}\n")
    frequency = np.linspace(200e3, 300e3, 2001)
    x = frequency / 250e3
    magnitude = 1 / np.sqrt(1 + 25 * (x - 1 / x) ** 2)
    write(folder / "chain_bp.dat", ["frequency", "mag"], [frequency, magnitude])


def test_chain_figures_known_answer(tmp_path):
    # +5 mV gives 0.505 V, -5 mV gives -0.49 V: gain 99.5, worst error 10 mV = 2 %
    chain_folder(tmp_path, 0.505, -0.49)
    result = chain.figures(str(tmp_path), 1.8)
    assert result["idd_ua"] == pytest.approx(312.5)
    assert result["cal_time_us"] == pytest.approx(162.5, abs=0.2)
    assert result["cal_code"] == 12
    assert result["ac_code"] == 12
    assert result["code_error_lsb"] == 0
    assert result["gain_dc"] == pytest.approx(99.5, rel=1e-3)
    assert result["fullscale_error_pct"] == pytest.approx(2.0, rel=1e-2)
    assert result["gain_5k"] == pytest.approx(100, rel=1e-2)
    assert result["bp_q"] == pytest.approx(5.0, rel=0.02)
    assert result["q_settle_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["q_dump_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert result["ripple_pct"] == pytest.approx(0.0, abs=1e-6)


def test_chain_ripple_is_the_worst_window_spread(tmp_path):
    # 1 mV at the sampled peaks: 2 mV p-p on 0.49 V is 0.408 %, on 0.505 V 0.396 %
    chain_folder(tmp_path, 0.505, -0.49, ripple=1e-3)
    result = chain.figures(str(tmp_path), 1.8)
    assert result["ripple_pct"] == pytest.approx(0.408, rel=1e-2)
    assert result["gain_dc"] == pytest.approx(99.5, rel=1e-3)
    chain_folder(tmp_path, 0.49, -0.505, ripple=1e-3)
    assert chain.figures(str(tmp_path), 1.8)["ripple_pct"] == pytest.approx(0.408, rel=1e-2)


def test_chain_without_samples_fails(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5)
    data = measure.read_wrdata(tmp_path / "chain_tran.dat")
    names = [name for name in data if name != "v(sample)"]
    write(tmp_path / "chain_tran.dat", names, [data[name] for name in names])
    with pytest.raises(measure.MeasureError):
        chain.figures(str(tmp_path), 1.8)


def test_chain_error_takes_the_worst_side_in_either_order(tmp_path):
    # the 15 mV miss is on the -5 mV side here, on the +5 mV side below
    chain_folder(tmp_path, 0.505, -0.485)
    assert chain.figures(str(tmp_path), 1.8)["fullscale_error_pct"] == pytest.approx(3.0, rel=1e-2)
    chain_folder(tmp_path, 0.485, -0.505)
    assert chain.figures(str(tmp_path), 1.8)["fullscale_error_pct"] == pytest.approx(3.0, rel=1e-2)


def test_chain_code_error_sign(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5, code=14, phase_zero=12, swept=12)
    assert chain.figures(str(tmp_path), 1.8)["code_error_lsb"] == 2
    chain_folder(tmp_path, 0.5, -0.5, code=10, phase_zero=12, swept=12)
    assert chain.figures(str(tmp_path), 1.8)["code_error_lsb"] == -2


def test_chain_inverted_output_gives_negative_gain(tmp_path):
    chain_folder(tmp_path, -0.5, 0.5)
    assert chain.figures(str(tmp_path), 1.8)["gain_dc"] == pytest.approx(-100, rel=1e-3)


def test_chain_sweep_at_another_code_fails(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5, swept=13)
    with pytest.raises(measure.MeasureError):
        chain.figures(str(tmp_path), 1.8)


def test_chain_missing_phases_fail(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5)
    with open(tmp_path / "chain_bank.log", "w") as handle:
        handle.write("bankphase 0 1.0 1.0\n")
    with pytest.raises(measure.MeasureError):
        chain.figures(str(tmp_path), 1.8)


# ----------------------------------------------------------------------------
# Temperature after calibration
# ----------------------------------------------------------------------------

def test_printed_figures_reads_the_bench_line():
    text = "chain slow_cold: idd_ua=284.7, cal_code=3, gain_dc=96..96.1\nrow gain_dc, met\n"
    figures = temperature.printed_figures(text, "chain", "slow_cold")
    assert figures["cal_code"] == 3
    assert figures["gain_dc"] == pytest.approx(96.0)
    text = "chain slow_cold temp=-30.0: cal_code=4, gain_dc=97\n"
    assert temperature.printed_figures(text, "chain", "slow_cold")["cal_code"] == 4


def test_printed_figures_garbled_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        temperature.printed_figures("chain typical: cal_code=twelve\n", "chain", "typical")
    with pytest.raises(measure.MeasureError):
        temperature.printed_figures("loops typical: pm=60\n", "chain", "typical")


def test_phase_per_degree_sign_and_scale():
    assert temperature.phase_per_degree(1.0, 6.0, 27, 37) == pytest.approx(0.5)
    assert temperature.phase_per_degree(1.0, 6.0, 37, 27) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        temperature.phase_per_degree(1.0, 6.0, 27, 27)


def test_recalibration_span_known_answer():
    # tuned 100 V/V allows acos(sqrt(0.9)) = 18.43 degrees; 5 are used by the
    # calibration, so 13.43 degrees at 0.5 degree per kelvin is 26.9 K
    assert temperature.recalibration_span(100.0, 0.0, 5.0, 0.5) == pytest.approx(26.87, rel=1e-3)
    assert temperature.recalibration_span(100.0, 0.0, 5.0, -0.5) == pytest.approx(26.87, rel=1e-3)
    # the same run read 10 degrees off tune gives the same tuned gain
    gain = 100.0 * math.cos(math.radians(10.0)) ** 2
    assert temperature.recalibration_span(gain, 10.0, 5.0, 0.5) == pytest.approx(26.87, rel=1e-3)
    assert temperature.recalibration_span(89.0, 0.0, 5.0, 0.5) == 0.0


def test_held_code_reads_one_parameter(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param code = 23\n.end\n")
    assert held_post.held_code(str(deck)) == 23
    deck.write_text("title\n.param code = 23\n.param code = 4\n")
    with pytest.raises(measure.MeasureError):
        held_post.held_code(str(deck))
    deck.write_text("title\n.param code = 40\n")
    with pytest.raises(measure.MeasureError):
        held_post.held_code(str(deck))


# ----------------------------------------------------------------------------
# Mismatch summary
# ----------------------------------------------------------------------------

def test_statistics_known_answer_and_worst_in_either_order():
    mean, sigma, worst = mismatch_summary.statistics([1.0, 3.0, -5.0])
    assert mean == pytest.approx(-1 / 3)
    assert sigma == pytest.approx(math.sqrt((16 / 9 + 100 / 9 + 196 / 9) / 2))
    assert worst == -5.0
    assert mismatch_summary.statistics([-5.0, 3.0, 1.0])[2] == -5.0
    with pytest.raises(measure.MeasureError):
        mismatch_summary.statistics([1.0])


def test_sample_figures_reads_and_refuses_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nvos_uv = -1.25\ngain_cal = 99.5\n")
    assert mismatch_summary.sample_figures(str(log), ["vos_uv", "gain_cal"]) == {"vos_uv": -1.25, "gain_cal": 99.5}
    log.write_text("vos_uv = nan?\n")
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_figures(str(log), ["vos_uv"])
    log.write_text("gain_cal = 99.5\n")
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_figures(str(log), ["vos_uv"])


def make_samples(folder, corner, values, log_name="run.log"):
    for number, value in enumerate(values, start=1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir()
        (sample / log_name).write_text(f"vg_late             =  4.8e-01 from=  1.84e-04\ngain_path = {value:.10e}\n")


def test_sample_logs_in_order_from_run_log(tmp_path):
    make_samples(tmp_path, "slow_cold", [1.30, 1.20, 1.25])
    logs = mismatch_summary.sample_logs(str(tmp_path), "slow_cold", 3, "run.log")
    values = [mismatch_summary.sample_figures(log, ["gain_path"])["gain_path"] for log in logs]
    assert values == pytest.approx([1.30, 1.20, 1.25])
    mean, sigma, _ = mismatch_summary.statistics(values)
    assert mean == pytest.approx(1.25)
    assert sigma == pytest.approx(0.05)


def test_sample_logs_refuse_missing_extra_and_wrong_log(tmp_path):
    make_samples(tmp_path, "typical", [1.0, 1.1, 1.2])
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_logs(str(tmp_path), "typical", 4, "run.log")
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_logs(str(tmp_path), "typical", 2, "run.log")
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_logs(str(tmp_path), "typical", 3, "post.log")
    with pytest.raises(measure.MeasureError):
        mismatch_summary.sample_logs(str(tmp_path), "slow_cold", 3, "run.log")


def test_summary_command_reads_run_log_and_fails_without_it(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "records", "mismatch_summary.py")
    make_samples(tmp_path, "slow_cold", [1.30, 1.20, 1.25])
    result = subprocess.run([sys.executable, script, "--log", "run.log", str(tmp_path), "slow_cold", "3", "gain_path"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[2].split() == ["gain_path", "1.25", "0.05", "1.3"]
    result = subprocess.run([sys.executable, script, str(tmp_path), "slow_cold", "3", "gain_path"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
