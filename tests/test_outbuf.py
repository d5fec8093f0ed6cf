# ----------------------------------------------------------------------------
# test_outbuf.py  known answers for the output stage figures
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import outbuf_post  # noqa: E402


def record(resistive_share=1.0, loading=0.0, kick=0.0, tau=50e-9, ripple=5e-3):
    """Three copies of a 0.5 V output with a 500 kHz ripple.

    Copy C sits the given share above copy A and, in each sampling phase
    (0.5 to 0.95 us of every microsecond), carries a kick of the given size
    that decays with tau; kick may be an array over time. Its caps follow
    it while sampling and sit at mid-rail otherwise.
    """
    time = np.linspace(0, 120e-6, 2401)
    plain = 0.5 + ripple * np.sin(2 * math.pi * 500e3 * time + 0.3)
    twentieth = np.round(time * 2e7).astype(int) % 20
    sample = np.where((twentieth >= 10) & (twentieth <= 19), 1.8, 0.0)
    since = (twentieth - 9) * 0.05e-6
    loaded = plain * (1 + loading) - np.where(sample > 0.9, kick * np.exp(-since / tau), 0.0)
    held = np.where(sample > 0.9, loaded, 0.0)
    return {"time": time, "v(oap)": 0.9 + plain / 2, "v(oan)": 0.9 - plain / 2,
            "v(obp)": 0.9 + resistive_share * plain / 2, "v(obn)": 0.9 - resistive_share * plain / 2,
            "v(outp)": 0.9 + loaded / 2, "v(outn)": 0.9 - loaded / 2,
            "v(sp)": 0.9 + held / 2, "v(sn)": 0.9 - held / 2, "v(sample)": sample}


def test_ripple_rms_is_amplitude_over_root_two():
    # 5 mV of 500 kHz on 0.5 V: 0.707 % rms, not 1 % or 2 %
    result = outbuf_post.figures(record(), 1.8)
    assert result["ripple_rms_pct"] == pytest.approx(100 * 5e-3 / math.sqrt(2) / 0.5, rel=1e-3)
    assert result["gain_change_10meg_pct"] == pytest.approx(0, abs=1e-9)
    assert result["settle_error_pct"] == pytest.approx(0, abs=1e-6)


def test_gain_changes_keep_their_sign():
    low = outbuf_post.figures(record(resistive_share=0.997, loading=-0.001), 1.8)
    assert low["gain_change_10meg_pct"] == pytest.approx(-0.3, rel=1e-3)
    assert low["gain_change_sampler_pct"] == pytest.approx(-0.1, rel=1e-2)
    high = outbuf_post.figures(record(resistive_share=1.002, loading=0.001), 1.8)
    assert high["gain_change_10meg_pct"] == pytest.approx(0.2, rel=1e-3)
    assert high["gain_change_sampler_pct"] == pytest.approx(0.1, rel=1e-2)


def test_steady_loading_shift_is_not_a_settling_error():
    result = outbuf_post.figures(record(loading=0.002, kick=0.1, tau=50e-9), 1.8)
    assert result["gain_change_sampler_pct"] == pytest.approx(0.2, abs=0.005)
    assert result["settle_error_pct"] < 0.005


def test_settle_error_of_a_slow_recovery():
    # 0.1 V kick, 100 ns: 0.1 * exp(-5) = 0.67 mV left after 0.5 us, 0.135 % of 0.5 V
    result = outbuf_post.figures(record(kick=0.1, tau=100e-9), 1.8)
    assert result["settle_error_pct"] == pytest.approx(100 * 0.1 * math.exp(-5) / 0.5, rel=0.05)


def test_settle_error_takes_the_worst_sample_in_either_order():
    time = record()["time"]
    early = np.where((time > 104.4e-6) & (time < 105.5e-6), 0.2, 0.05)
    late = np.where((time > 117.4e-6) & (time < 118.5e-6), 0.2, 0.05)
    for kick in (early, late):
        result = outbuf_post.figures(record(kick=kick, tau=100e-9), 1.8)
        assert result["settle_error_pct"] == pytest.approx(100 * 0.2 * math.exp(-5) / 0.5, rel=0.05)


def test_missing_sampler_fails():
    data = record()
    del data["v(sp)"]
    with pytest.raises(measure.MeasureError):
        outbuf_post.figures(data, 1.8)


def test_record_too_short_fails():
    data = {name: values[:1000] for name, values in record().items()}
    with pytest.raises(measure.MeasureError):
        outbuf_post.figures(data, 1.8)
