# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import chain_post  # noqa: E402
import offset_post  # noqa: E402
import startup_post  # noqa: E402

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


def test_ripple_lsb_sign_and_scale():
    time = np.linspace(0, 40e-6, 40001)
    q = 0.05 * np.sin(2 * math.pi * 250e3 * time)
    strobes = [4.5e-6 + 4e-6 * k for k in range(5)]
    # sin at 45 degrees: 0.0354 V, in LSB of 0.1 V
    assert measure.ripple_lsb(time, q, strobes, 0.1, 4e-6) == pytest.approx(0.354, rel=0.01)
    assert measure.ripple_lsb(time, -q, strobes, 0.1, 4e-6) == pytest.approx(-0.354, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.ripple_lsb(time, q, strobes, 0.0, 4e-6)


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------

def offset_record(zero, high, pre_high, pre_zero, done=160e-6):
    time = np.linspace(0, 440e-6, 4401)
    out = np.select(
        [time < 249e-6, time < 317e-6, time < 377e-6],
        [np.full_like(time, zero), np.full_like(time, high), np.full_like(time, pre_high)],
        pre_zero)
    out = out + 0.1 * np.sin(2 * math.pi * 250e3 * time)
    done_level = np.where(time > done, 1.8, 0.0)
    data = {"time": time, "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2, "v(done)": done_level}
    for name, level in zip(offset_post.BITS, [0, 1, 1, 0, 0]):
        data[name] = np.full_like(time, 1.8 * level)
    return data


def test_offset_divides_by_the_calibrated_gain():
    # 2 mV out at zero, 0.5 V more at +5 mV: gain 100, offset +20 uV
    result = offset_post.offsets(offset_record(2e-3, 0.502, 0.05, 0.01), 1.8)
    assert result["gain_cal"] == pytest.approx(100, rel=1e-3)
    assert result["vos_uv"] == pytest.approx(20, rel=1e-2)
    assert result["cal_code"] == 12


def test_offset_before_calibration_uses_the_code_16_gain():
    # code 16: gain 8, 10 mV out at zero gives 1250 uV, not 100 uV
    result = offset_post.offsets(offset_record(-1e-3, 0.499, 0.05, 0.01), 1.8)
    assert result["gain_precal"] == pytest.approx(8, rel=1e-3)
    assert result["vos_precal_uv"] == pytest.approx(1250, rel=1e-2)
    assert result["vos_uv"] == pytest.approx(-10, rel=1e-2)


def test_offset_late_calibration_fails():
    with pytest.raises(measure.MeasureError):
        offset_post.offsets(offset_record(0, 0.5, 0.05, 0.01, done=200e-6), 1.8)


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


def chain_folder(folder, high, low, code=12, phase_zero=12, swept=12):
    """A chain run folder: record, bank phases and band-pass sweep."""
    time = np.arange(0, 530.05e-6, 0.1e-6)
    out = np.select([time < 240e-6, time < 330e-6], [np.full_like(time, low), np.full_like(time, high)],
                    0.25 * np.sin(2 * math.pi * 5e3 * time))
    q = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for k in range(5):
        at = 35e-6 + 32e-6 * k
        strobe[(time > at) & (time < at + 1e-6)] = 1.8
        q[(time > at - 4e-6) & (time <= at + 1e-6)] = 0.02 * (k - 4)
    names = ["time", "v(outp)", "v(outn)", "v(xdut.qp)", "v(xdut.qn)", "v(rst_n)", "v(done)", "v(strobe)"]
    columns = [time, 0.9 + out / 2, 0.9 - out / 2, 0.9 + q / 2, 0.9 - q / 2,
               np.where(time > 5e-6, 1.8, 0.0), np.where(time > 167.5e-6, 1.8, 0.0), strobe]
    for index, name in enumerate(chain_post.BITS):
        names.append(name)
        columns.append(np.full_like(time, 1.8 * ((code >> (4 - index)) & 1)))
    write(folder / "chain_tran.dat", names, columns)
    with open(folder / "run.log", "w") as handle:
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
    result = chain_post.figures(str(tmp_path), 1.8)
    assert result["cal_time_us"] == pytest.approx(162.5, abs=0.2)
    assert result["cal_code"] == 12
    assert result["ac_code"] == 12
    assert result["code_error_lsb"] == 0
    assert result["gain_dc"] == pytest.approx(99.5, rel=1e-3)
    assert result["fullscale_error_pct"] == pytest.approx(2.0, rel=1e-2)
    assert result["gain_5k"] == pytest.approx(100, rel=1e-2)
    assert result["bp_q"] == pytest.approx(5.0, rel=0.02)


def test_chain_error_takes_the_worst_side_in_either_order(tmp_path):
    # the 15 mV miss is on the -5 mV side here, on the +5 mV side below
    chain_folder(tmp_path, 0.505, -0.485)
    assert chain_post.figures(str(tmp_path), 1.8)["fullscale_error_pct"] == pytest.approx(3.0, rel=1e-2)
    chain_folder(tmp_path, 0.485, -0.505)
    assert chain_post.figures(str(tmp_path), 1.8)["fullscale_error_pct"] == pytest.approx(3.0, rel=1e-2)


def test_chain_code_error_sign(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5, code=14, phase_zero=12, swept=12)
    assert chain_post.figures(str(tmp_path), 1.8)["code_error_lsb"] == 2
    chain_folder(tmp_path, 0.5, -0.5, code=10, phase_zero=12, swept=12)
    assert chain_post.figures(str(tmp_path), 1.8)["code_error_lsb"] == -2


def test_chain_inverted_output_gives_negative_gain(tmp_path):
    chain_folder(tmp_path, -0.5, 0.5)
    assert chain_post.figures(str(tmp_path), 1.8)["gain_dc"] == pytest.approx(-100, rel=1e-3)


def test_chain_sweep_at_another_code_fails(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5, swept=13)
    with pytest.raises(measure.MeasureError):
        chain_post.figures(str(tmp_path), 1.8)


def test_chain_missing_phases_fail(tmp_path):
    chain_folder(tmp_path, 0.5, -0.5)
    with open(tmp_path / "run.log", "w") as handle:
        handle.write("bankphase 0 1.0 1.0\n")
    with pytest.raises(measure.MeasureError):
        chain_post.figures(str(tmp_path), 1.8)
