# ----------------------------------------------------------------------------
# test_linearity.py  known answers for the linearity bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
import measure  # noqa: E402

STOP = 924e-6


def transfer(bridge, gain=104.3, cubic=480.0, square=0.0):
    return gain * bridge * (1 - cubic * bridge * bridge) + square * bridge * bridge


def schedule(time):
    """Bridge voltage of linearity.sp at each time."""
    bridge = np.full_like(time, linearity.LEVELS[0])
    for k, level in enumerate(linearity.LEVELS[1:]):
        bridge = np.where(time >= linearity.FIRST_STEP + k * linearity.DWELL, level, bridge)
    bridge = np.where(time >= linearity.FIRST_STEP + 4 * linearity.DWELL, linearity.OVERLOAD, bridge)
    return np.where(time >= linearity.RETURN, linearity.LEVELS[-1], bridge)


def write_record(folder, tau=10e-6, clip=-1.4, cal=0.0, shift=None, drop=None, **shape):
    """A run folder whose converter holds the settled transfer, clipped in the
    overload and recovering from the clip with one time constant."""
    time = np.arange(0, STOP + 0.05e-6, 0.1e-6)
    bridge = schedule(time)
    out = transfer(bridge, **shape)
    reference = transfer(linearity.LEVELS[-1], **shape)
    out = np.where(bridge == linearity.OVERLOAD, clip, out)
    after = time >= linearity.RETURN
    out = np.where(after, reference + (clip - reference) * np.exp(-(time - linearity.RETURN) / tau), out)
    if shift is not None:
        bridge = bridge + np.where(np.abs(time - shift) < 20e-6, 0.1e-3, 0.0)
    # the converter runs in the deck's bursts, 28.5 us before each step
    ends = [linearity.FIRST_STEP + k * linearity.DWELL for k in range(len(linearity.LEVELS))]
    running = np.zeros_like(time, dtype=bool)
    for end in ends[:-1]:
        running |= (time > end - 28.5e-6) & (time < end)
    running |= time > ends[-1] - 28.5e-6
    tenth = np.round(time * 1e7).astype(int) % 10
    columns = {"time": time, "v(bp)": 0.9 + bridge / 2, "v(bn)": 0.9 - bridge / 2,
               "v(sp)": 0.9 + out / 2, "v(sn)": 0.9 - out / 2,
               "v(sample)": np.where((tenth >= 5) & (tenth <= 9) & running, 1.8, 0.0),
               "v(cal)": np.full_like(time, cal)}
    names = [name for name in columns if name != drop]
    with open(folder / "linearity.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return reference, clip


def test_linearity_figures_known_answer(tmp_path):
    reference, clip = write_record(tmp_path)
    result = linearity.figures(str(tmp_path), 1.8)
    # cubic bow of 1.2 % at 5 mV: 0.2277 % of the span at +-2.5 mV
    assert result["inl_pct"] == pytest.approx(0.2277, abs=2e-4)
    assert result["gain_dc_lin"] == pytest.approx(104.3 * (1 - 480 * 25e-6), rel=1e-6)
    assert result["compression_pct"] == pytest.approx(100 * (1 - 0.988 / 0.997), rel=1e-4)
    assert result["overload_out_v"] == pytest.approx(clip)
    # The four-sample means settle to 0.1 % of the reference after
    # tau ln(K (reference - clip) / tolerance). Samples fall 0.9 us after
    # each whole microsecond, so the time is the first such age past it.
    scale = sum(math.exp(m / 10) for m in range(4)) / 4
    bound = 10 * math.log(scale * (reference - clip) / (1e-3 * reference))
    assert result["recovery_us"] == pytest.approx(math.ceil(bound - 0.9) + 0.9, abs=1e-6)
    assert result["recovery_us"] == pytest.approx(84, abs=1)


def test_linearity_straight_transfer_reads_zero(tmp_path):
    write_record(tmp_path, cubic=0.0)
    result = linearity.figures(str(tmp_path), 1.8)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["compression_pct"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_bow_on_either_side(tmp_path):
    # 4 x^2 departs by -75 uV at both +-2.5 mV, which adds to the cubic's
    # 2.3468 mV at -2.5 mV; -4 x^2 moves the worst to +2.5 mV. The span is
    # 1.03048 V either way.
    write_record(tmp_path, square=4.0)
    first = linearity.figures(str(tmp_path), 1.8)["inl_pct"]
    write_record(tmp_path, square=-4.0)
    second = linearity.figures(str(tmp_path), 1.8)["inl_pct"]
    assert first == pytest.approx(100 * 2.4218e-3 / 1.03048, rel=1e-4)
    assert second == pytest.approx(first, rel=1e-9)


def test_linearity_slow_recovery_doubles(tmp_path):
    write_record(tmp_path, tau=16e-6)
    slow = linearity.figures(str(tmp_path), 1.8)["recovery_us"]
    write_record(tmp_path, tau=8e-6)
    fast = linearity.figures(str(tmp_path), 1.8)["recovery_us"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_linearity_not_recovered_fails(tmp_path):
    write_record(tmp_path, tau=60e-6)
    with pytest.raises(measure.MeasureError):
        linearity.figures(str(tmp_path), 1.8)


def test_linearity_bridge_off_schedule_fails(tmp_path):
    write_record(tmp_path, shift=270e-6)
    with pytest.raises(measure.MeasureError):
        linearity.figures(str(tmp_path), 1.8)


def test_linearity_cal_high_or_missing_column_fails(tmp_path):
    write_record(tmp_path, cal=1.8)
    with pytest.raises(measure.MeasureError):
        linearity.figures(str(tmp_path), 1.8)
    write_record(tmp_path, drop="v(sample)")
    with pytest.raises(measure.MeasureError):
        linearity.figures(str(tmp_path), 1.8)


def test_linearity_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        linearity.figures(str(tmp_path), 1.8)


# ----------------------------------------------------------------------------
# Overload record after calibration
# ----------------------------------------------------------------------------

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import overload_post  # noqa: E402


def overload_record(done=164.5e-6, tau=10e-6, overload=-20e-3, code=12):
    time = np.arange(0, 604.05e-6, 0.1e-6)
    bridge = np.where(time < 344e-6, 5e-3, np.where(time < 444e-6, overload, 5e-3))
    reference, clip = 0.515, -1.4
    # a drift of 1 uV/us before the overload, 32 uV over the drift span
    out = np.where(time < 344e-6, reference + (time - 340e-6) * 1.0, clip)
    out = np.where(time >= 444e-6, reference + (clip - reference) * np.exp(-(time - 444e-6) / tau), out)
    tenth = np.round(time * 1e7).astype(int) % 10
    data = {"time": time, "v(bp)": 0.9 + bridge / 2, "v(bn)": 0.9 - bridge / 2,
            "v(sp)": 0.9 + out / 2, "v(sn)": 0.9 - out / 2,
            "v(sample)": np.where((tenth >= 5) & (tenth <= 9), 1.8, 0.0),
            "v(done)": np.where(time > done, 1.8, 0.0)}
    for index, name in enumerate(overload_post.BITS):
        data[name] = np.full_like(time, 1.8 * ((code >> (4 - index)) & 1))
    return data


def test_overload_post_known_answer():
    result = overload_post.recovery(overload_record(), 1.8)
    assert result["final_v"] == pytest.approx(0.515, abs=1e-6)
    assert result["recovery_final_us"] == pytest.approx(result["recovery_us"])
    scale = sum(math.exp(m / 10) for m in range(4)) / 4
    bound = 10 * math.log(scale * (0.515 + 1.4) / 0.515e-3)
    assert result["recovery_us"] == pytest.approx(math.ceil(bound - 0.9) + 0.9, abs=1e-6)
    assert result["settled_v"] == pytest.approx(0.515, abs=1e-6)
    assert result["settle_drift_uv"] == pytest.approx(32.0, abs=0.01)
    assert result["overload_out_v"] == pytest.approx(-1.4)
    assert result["cal_code"] == 12


def test_overload_post_reads_drift_before_the_overload():
    # The output settles 0.4 mV away from the reading before the overload.
    # Against the final value the recovery is that of the plain record;
    # against the earlier reading it is shorter from above, longer from below.
    plain = overload_post.recovery(overload_record(), 1.8)["recovery_us"]
    for shift in (0.4e-3, -0.4e-3):
        data = overload_record()
        late = data["time"] >= 444e-6
        data["v(sp)"] = np.where(late, data["v(sp)"] + shift / 2, data["v(sp)"])
        data["v(sn)"] = np.where(late, data["v(sn)"] - shift / 2, data["v(sn)"])
        result = overload_post.recovery(data, 1.8)
        assert result["final_v"] == pytest.approx(0.515 + shift, abs=1e-6)
        assert result["recovery_final_us"] == pytest.approx(plain, abs=1.01)
        if shift > 0:
            assert result["recovery_us"] < plain - 3
        else:
            assert result["recovery_us"] > plain + 5


def test_overload_post_late_calibration_or_wrong_bridge_fails():
    with pytest.raises(measure.MeasureError):
        overload_post.recovery(overload_record(done=170e-6), 1.8)
    with pytest.raises(measure.MeasureError):
        overload_post.recovery(overload_record(overload=20e-3), 1.8)
    with pytest.raises(measure.MeasureError):
        overload_post.recovery(overload_record(tau=60e-6), 1.8)
    data = overload_record()
    del data["v(done)"]
    with pytest.raises(measure.MeasureError):
        overload_post.recovery(data, 1.8)
