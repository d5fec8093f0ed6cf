# ----------------------------------------------------------------------------
# overload_post.py  recovery from the overload after calibration
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

# record schedule, as in overload.sp (windows are whole chop periods)
BRIDGE = 5e-3
OVERLOAD = -20e-3
SETTLED_WINDOW = (335.5e-6, 343.5e-6)
HOLD_WINDOW = (435.5e-6, 443.5e-6)
RETURN = 444e-6
# The reading before the overload must follow DONE by at least this much,
# for the slow settling after calibration (overload.sp).
SETTLE_AFTER_DONE = 170e-6
# The drift of the settled reading is read against the window this much
# earlier.
DRIFT_SPAN = 32e-6
RECOVERY_SHARE = 1e-3
CHOP_PERIOD = 4e-6
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def recovery(data, vdd):
    time = measure.column(data, "time")
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    bridge = measure.column(data, "v(bp)") - measure.column(data, "v(bn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)
    done = measure.crossing(time, measure.column(data, "v(done)"), vdd / 2, "rise")
    if SETTLED_WINDOW[0] - done < SETTLE_AFTER_DONE:
        raise measure.MeasureError(f"calibration ended at {done * 1e6:.1f} us, too late for the settled reading")
    for (start, stop), level in ((SETTLED_WINDOW, BRIDGE), (HOLD_WINDOW, OVERLOAD), ((time[-1] - 8e-6, time[-1]), BRIDGE)):
        if abs(measure.window_mean(time, bridge, start, stop) - level) > 1e-6:
            raise measure.MeasureError(f"the bridge is not at {level * 1e3:g} mV from {start * 1e6:.1f} us")

    reference = measure.sampled_mean(times, samples, *SETTLED_WINDOW, CHOP_PERIOD)
    earlier = measure.sampled_mean(times, samples, *(edge - DRIFT_SPAN for edge in SETTLED_WINDOW), CHOP_PERIOD)
    burst = times >= SETTLED_WINDOW[0]
    stamps, means = measure.running_period_means(times[burst], samples[burst], CHOP_PERIOD)
    settled = measure.recovery_time(stamps, means, RETURN, reference, RECOVERY_SHARE * abs(reference))

    # The same against the last window, apart from any drift that the
    # calibration left before the overload.
    final = measure.sampled_mean(times, samples, time[-1] - 8.5e-6, time[-1] - 0.5e-6, CHOP_PERIOD)
    after = measure.recovery_time(stamps, means, RETURN, final, RECOVERY_SHARE * abs(final))
    return {
        "cal_code": measure.code_at(data, BITS, done + 1e-6, vdd),
        "settled_v": reference,
        "settle_drift_uv": (reference - earlier) * 1e6,
        "overload_out_v": measure.sampled_mean(times, samples, *HOLD_WINDOW, CHOP_PERIOD),
        "recovery_us": settled * 1e6,
        "final_v": final,
        "recovery_final_us": after * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "overload.dat"))
        result = recovery(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"overload_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
