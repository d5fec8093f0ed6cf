# ----------------------------------------------------------------------------
# offset_post.py  offset and gain of the offset bench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# bench schedule, as in offset.sp (windows are whole chop periods)
BRIDGE = 5e-3
HIGH_WINDOW = (199.5e-6, 207.5e-6)
ZERO_WINDOW = (335.5e-6, 343.5e-6)
# The last decision of the search can change the code at DONE, which moves
# the output by several percent while the band-pass and the output filter
# settle, so the gain is read 35 us after DONE.
SETTLE_AFTER_DONE = 30e-6
CHOP_PERIOD = 4e-6
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def offsets(data, vdd):
    time = measure.column(data, "time")
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)
    done = measure.crossing(time, measure.column(data, "v(done)"), vdd / 2, "rise")
    if HIGH_WINDOW[0] - done < SETTLE_AFTER_DONE:
        raise measure.MeasureError(f"calibration ended at {done * 1e6:.1f} us, too late for the gain window")

    # The output filter rings as it settles, so the zero reading is a plain
    # mean, taken 128 us after the step, where 0.05 uV at the input is left
    # of it at typical and 0.5 uV at slow_cold.
    zero = measure.sampled_mean(times, samples, *ZERO_WINDOW, CHOP_PERIOD)
    high = measure.sampled_mean(times, samples, *HIGH_WINDOW, CHOP_PERIOD)
    gain = (high - zero) / BRIDGE
    if gain == 0:
        raise measure.MeasureError("the gain is zero")

    # output common mode at full scale, on the continuous output
    common = (measure.column(data, "v(outp)") + measure.column(data, "v(outn)")) / 2
    ocm = measure.window_mean(time, common, *HIGH_WINDOW) - vdd / 2
    return {
        "cal_code": measure.code_at(data, BITS, done + 1e-6, vdd),
        "gain_cal": gain,
        "vos_uv": zero / gain * 1e6,
        "ocm_mv": ocm * 1e3,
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
