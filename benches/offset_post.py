# ----------------------------------------------------------------------------
# offset_post.py  offset and gain of the offset bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# bench schedule, as in offset.sp (windows are whole chop periods)
BRIDGE = 5e-3
HIGH_WINDOW = (200e-6, 216e-6)
ZERO_WINDOW = (280e-6, 296e-6)
SETTLE_AFTER_DONE = 30e-6
CHOP_PERIOD = 4e-6
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def offsets(data, vdd):
    time = measure.column(data, "time")
    out = measure.column(data, "v(outp)") - measure.column(data, "v(outn)")
    done = measure.crossing(time, measure.column(data, "v(done)"), vdd / 2, "rise")
    if HIGH_WINDOW[0] - done < SETTLE_AFTER_DONE:
        raise measure.MeasureError(f"calibration ended at {done * 1e6:.1f} us, too late for the gain window")

    # The output still settles from the +5 mV step with a time constant near
    # 7 us, about 0.9 uV at the input over this window, so the zero reading is
    # the limit that its chop-period means extrapolate to.
    window = measure.window_mean(time, out, *ZERO_WINDOW)
    periods = int(round((ZERO_WINDOW[1] - ZERO_WINDOW[0]) / CHOP_PERIOD))
    means = [measure.window_mean(time, out, ZERO_WINDOW[0] + k * CHOP_PERIOD, ZERO_WINDOW[0] + (k + 1) * CHOP_PERIOD)
             for k in range(periods)]
    zero = measure.settled_value(means)
    high = measure.window_mean(time, out, *HIGH_WINDOW)
    gain = (high - zero) / BRIDGE
    if gain == 0:
        raise measure.MeasureError("the gain is zero")
    return {
        "cal_code": measure.code_at(data, BITS, done + 1e-6, vdd),
        "gain_cal": gain,
        "vos_uv": zero / gain * 1e6,
        "vos_window_uv": window / gain * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "offset.dat"))
        result = offsets(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"offset_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
