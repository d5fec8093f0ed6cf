# ----------------------------------------------------------------------------
# precal_post.py  offset and gain at code 16 before calibration
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

# bench schedule, as in precal.sp (windows are whole chop periods)
BRIDGE = 5e-3
ZERO_WINDOW = (83.5e-6, 99.5e-6)
HIGH_WINDOW = (183.5e-6, 199.5e-6)
CHOP_PERIOD = 4e-6
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def offsets(data, vdd):
    time = measure.column(data, "time")
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)
    if measure.column(data, "v(done)").max() > vdd / 2:
        raise measure.MeasureError("DONE rose with CAL_EN low")
    code = measure.code_at(data, BITS, HIGH_WINDOW[1] - 1e-6, vdd)
    if code != 16:
        raise measure.MeasureError(f"the code is {code}, not 16")

    zero = measure.sampled_mean(times, samples, *ZERO_WINDOW, CHOP_PERIOD)
    high = measure.sampled_mean(times, samples, *HIGH_WINDOW, CHOP_PERIOD)
    gain = (high - zero) / BRIDGE
    if gain == 0:
        raise measure.MeasureError("the gain is zero")
    return {"gain_precal": gain, "vos_precal_uv": zero / gain * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "precal.dat"))
        result = offsets(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"precal_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
