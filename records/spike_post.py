# ----------------------------------------------------------------------------
# spike_post.py  spike height and time constant at the gain-stage input
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import measure  # noqa: E402
import naichop_model as model  # noqa: E402

CHOP_PERIOD = 4e-6
AFTER = 10e-6
SETTLED_SPAN = 0.5e-6


def spike(time, value, edge):
    """Signed peak and signed area of the departure from the settled level after an edge.

    The area is what the demodulator turns into offset, so the spike's time
    constant is taken as area over peak, which is exact for an exponential
    and does not hang on the time step that resolves the peak.
    """
    stop = edge + CHOP_PERIOD / 2 - 0.05e-6
    inside = (time >= edge) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few points after the edge")
    settled = measure.window_mean(time, value, stop - SETTLED_SPAN, stop)
    earlier = measure.window_mean(time, value, stop - 2 * SETTLED_SPAN, stop - SETTLED_SPAN)
    departure = value[inside] - settled
    height = departure[int(np.argmax(np.abs(departure)))]
    if height == 0:
        raise measure.MeasureError("no spike after the edge")
    if abs(earlier - settled) > 0.1 * abs(height):
        raise measure.MeasureError("the level after the spike has not settled within the half period")
    return height, float(np.sum(0.5 * (departure[1:] + departure[:-1]) * np.diff(time[inside])))


def figures(data, vdd):
    time = measure.column(data, "time")
    edge = measure.crossing(time, measure.column(data, "v(ph)"), vdd / 2, "rise", after=AFTER)
    positive = measure.column(data, "v(xdut.gip)")
    negative = measure.column(data, "v(xdut.gin)")
    height_se, _ = spike(time, positive, edge)
    height, area = spike(time, positive - negative, edge)
    tau = abs(area / height)
    return {
        "spike_se_mv": height_se * 1e3,
        "spike_diff_mv": height * 1e3,
        "area_diff_nvs": area * 1e9,
        "tau_ns": tau * 1e9,
        "residual_wideband_uv": model.residual_wideband(tau, CHOP_PERIOD, abs(height)) * 1e6,
        "residual_bandpass_uv": model.residual_bandpass(tau, CHOP_PERIOD, abs(height)) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "spike.dat"))
        result = figures(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"spike_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
