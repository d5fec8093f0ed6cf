# ----------------------------------------------------------------------------
# test_model.py  known answers for the model and its bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import naichop_model as model  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402

F = model.F_CHOP


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_fundamental_gain_is_eight_over_pi_squared():
    gain = model.chopped_gain(lambda f: 1.0, lambda fm: 1.0, harmonics=(1,))
    assert gain.real == pytest.approx(8 / math.pi ** 2)
    inverted = model.chopped_gain(lambda f: -1.0, lambda fm: 2.0, harmonics=(1,))
    assert inverted.real == pytest.approx(-16 / math.pi ** 2)


def test_flat_path_keeps_the_harmonics():
    gain = model.chopped_gain(lambda f: 1.0, lambda fm: 1.0)
    expected = sum(8 / (math.pi * k) ** 2 for k in (1, 3, 5, 7, 9))
    assert gain.real == pytest.approx(expected)
    assert model.square_wave_power(2) == 0


def test_zero_detuning():
    assert model.bandpass(F, 6.5, F, 5) == pytest.approx(6.5)
    assert model.detuning_phase(F, F, 5) == pytest.approx(0)
    assert model.detuned_gain(0) == pytest.approx(1)


def test_cos_squared_at_thirty_degrees():
    # f0 placed so that Q(f/f0 - f0/f) = -tan(30 deg): the band-pass leads by 30 deg
    x = (-math.tan(math.radians(30)) / 5 + math.sqrt((math.tan(math.radians(30)) / 5) ** 2 + 4)) / 2
    f0 = F / x
    assert math.degrees(model.detuning_phase(F, f0, 5)) == pytest.approx(30)
    h = model.bandpass(F, 6.5, f0, 5)
    gain = model.chopped_gain(lambda f: model.bandpass(f, 6.5, f0, 5), lambda fm: 1.0, harmonics=(1,))
    assert gain.real == pytest.approx(8 / math.pi ** 2 * 6.5 * 0.75)
    assert abs(h) == pytest.approx(6.5 * math.cos(math.radians(30)))
    assert model.detuned_gain(math.radians(30)) == pytest.approx(0.75)


def test_fit_bandpass_recovers_its_parameters():
    points = [245e3, 250e3, 255e3]
    peak, f0, q = model.fit_bandpass(points, [model.bandpass(f, 6.4, 240e3, 4.9) for f in points])
    assert (peak, f0, q) == pytest.approx((6.4, 240e3, 4.9), rel=1e-9)


def test_fit_bandpass_rejects_a_low_pass():
    points = [245e3, 250e3, 255e3]
    with pytest.raises(ValueError):
        model.fit_bandpass(points, [1 / (1 + 1j * f / 1e5) for f in points])


def test_loop_split_known_loop():
    # beta 0.1 and amplifier gain 100: ideal gain 9, loop gain 10
    beta, amplifier = 0.1, 100.0
    vo = amplifier * (1 - beta) / (1 + beta * amplifier)
    ideal, loop = model.loop_split(1.0, vo / amplifier, vo)
    assert ideal == pytest.approx(9)
    assert loop == pytest.approx(10)
    assert model.closed_loop(ideal, loop) == pytest.approx(vo)


def test_bank_law_and_nearest_code():
    p0, p1 = 3.2e-6, 0.05e-6
    codes = np.arange(32)
    fitted = model.fit_bank(codes, model.bank_f0(codes, p0, p1))
    assert fitted == pytest.approx((p0, p1), rel=1e-9)
    assert model.zero_phase_code(p0, p1) == pytest.approx((4e-6 - p0) / p1)
    assert model.nearest_code(p0, p1) == 16
    assert model.nearest_code(p0, -p1) == 0


def test_residual_ratio_is_two_tau_over_t():
    wide = model.residual_wideband(20e-9, 4e-6, 2.5e-3)
    selective = model.residual_bandpass(20e-9, 4e-6, 2.5e-3)
    assert wide == pytest.approx(25e-6)
    assert selective / wide == pytest.approx(0.01)


def test_chopped_noise_of_the_fundamental_alone():
    # A flat path that passes only the fundamental: pi/(2 sqrt 2) times the density
    referred = model.chopped_noise(lambda f: 10e-9, lambda f: 6.5, 1e3, harmonics=(1,))
    assert referred == pytest.approx(10e-9 * math.pi / (2 * math.sqrt(2)), rel=1e-6)


def test_flicker_density():
    assert model.flicker_density(1e3, 10e-9, 1e3) == pytest.approx(10e-9 * math.sqrt(2))
    assert model.flicker_density(1e6, 10e-9, 1e3) == pytest.approx(10e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class IdealBlocks:
    """Gain stage of 10, Q 5 band-pass on the bank law, demodulator gain 2."""

    def __init__(self, p0=3.5e-6, p1=0.04e-6):
        self.p0, self.p1 = p0, p1
        self.ideal_dc, self.loop_dc = 10.0, 20.0

    def gain_stage(self, code, frequency):
        return 10.0

    def bandpass(self, code, frequency):
        return model.bandpass(frequency, 6.5, model.bank_f0(code, self.p0, self.p1), 5.0)

    def demod_gain(self, frequency):
        return 2.0


def test_predict_ideal_blocks():
    # zero phase at code 12.5 of the bank law; code 12 is 0.5 LSB away
    blocks = IdealBlocks()
    result = bench.predict(blocks)
    assert result["zero_phase_code_model"] == pytest.approx(12.5)
    assert result["code_model"] in (12, 13)
    phi = model.detuning_phase(F, model.bank_f0(result["code_model"], blocks.p0, blocks.p1), 5.0)
    fundamental = 2 * 8 / math.pi ** 2 * 10 * 6.5 * math.cos(phi) ** 2
    assert result["gain_model"] == pytest.approx(fundamental, rel=0.01)
    assert result["q_model"] == pytest.approx(5.0)
    assert result["peak_gain_model"] == pytest.approx(6.5)


def test_predict_at_a_detuned_code_loses_gain():
    blocks = IdealBlocks()
    tuned = bench.predict(blocks)["gain_model"]
    result = bench.predict(blocks, code=20)
    phi = model.detuning_phase(F, model.bank_f0(20, blocks.p0, blocks.p1), 5.0)
    assert result["phase_deg_model"] == pytest.approx(math.degrees(phi))
    assert result["gain_model"] / tuned == pytest.approx(math.cos(phi) ** 2 / result_share(blocks), rel=0.01)


def result_share(blocks):
    tuned = bench.predict(blocks)
    return math.cos(math.radians(tuned["phase_deg_model"])) ** 2


def transient_record(low, high, cal=0.0):
    # samples at every half microsecond; the continuous output is kicked to 0.8
    time = np.linspace(0, 184e-6, 18401)
    out = np.where(time < 92e-6, low, high) + 0.05 * np.sin(2 * math.pi * 500e3 * time)
    hundredth = np.round(time * 1e8).astype(int) % 100
    sample = np.where((hundredth >= 50) & (hundredth <= 99), 1.8, 0.0)
    return {"time": time, "v(outp)": 0.9 + 0.8 * out / 2, "v(outn)": 0.9 - 0.8 * out / 2,
            "v(sp)": 0.9 + out / 2, "v(sn)": 0.9 - out / 2, "v(sample)": sample, "v(cal)": np.full_like(time, cal)}


def test_transistor_gain_known_answer_and_sign():
    assert bench.transistor_gain(transient_record(-0.5, 0.52), 1.8) == pytest.approx(102, rel=1e-3)
    assert bench.transistor_gain(transient_record(0.52, -0.5), 1.8) == pytest.approx(-102, rel=1e-3)


def test_transistor_gain_without_samples_fails():
    record = transient_record(-0.5, 0.5)
    del record["v(sample)"]
    with pytest.raises(measure.MeasureError):
        bench.transistor_gain(record, 1.8)


def test_transistor_gain_fails_if_cal_rose():
    with pytest.raises(bench.BenchError):
        bench.transistor_gain(transient_record(-0.5, 0.5, cal=1.8), 1.8)


def test_blocks_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.Blocks(str(tmp_path))


def test_code_volts():
    assert bench.code_volts(12, 1.8) == {"T0": 0, "T1": 0, "T2": 1.8, "T3": 1.8, "T4": 0}


# ----------------------------------------------------------------------------
# Spike record
# ----------------------------------------------------------------------------

def spike_record(height, tau, sign=1):
    time = np.arange(0, 16e-6, 0.1e-9)
    edges = np.arange(2e-6, 16e-6, 2e-6)
    ph = np.where(((time - 2e-6) // 2e-6) % 2 == 0, 1.8, 0.0) * (time >= 2e-6)
    positive = np.full_like(time, 0.9)
    negative = np.full_like(time, 0.9)
    for number, edge in enumerate(edges):
        after = time >= edge
        pulse = np.where(after, np.exp(-(time - edge) / tau), 0.0)
        polarity = sign if number % 2 == 0 else -sign
        positive = positive + polarity * height * pulse
        negative = negative + polarity * 0.8 * height * pulse
    return {"time": time, "v(ph)": ph, "v(xdut.gip)": positive, "v(xdut.gin)": negative}


def test_spike_known_height_and_time_constant():
    import spike_post
    result = spike_post.figures(spike_record(2e-3, 20e-9), 1.8)
    assert result["tau_ns"] == pytest.approx(20, rel=0.02)
    assert result["spike_se_mv"] == pytest.approx(2.0, rel=0.01)
    assert result["spike_diff_mv"] == pytest.approx(0.4, rel=0.02)
    assert result["area_diff_nvs"] == pytest.approx(0.4e-3 * 20e-9 * 1e9, rel=0.02)
    assert result["residual_wideband_uv"] == pytest.approx(2 * 20e-9 / 4e-6 * 0.4e-3 * 1e6, rel=0.03)
    flipped = spike_post.figures(spike_record(2e-3, 20e-9, sign=-1), 1.8)
    assert flipped["spike_se_mv"] == pytest.approx(-2.0, rel=0.01)


def test_spike_without_decay_fails():
    import spike_post
    data = spike_record(2e-3, 20e-6)
    with pytest.raises(measure.MeasureError):
        spike_post.figures(data, 1.8)
