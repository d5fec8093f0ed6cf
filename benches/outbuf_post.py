# ----------------------------------------------------------------------------
# outbuf_post.py  load, settling and ripple figures of the output stage
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# bench schedule, as in outbuf.sp (whole chop periods)
WINDOW = (103.5e-6, 119.5e-6)
CHOP_PERIOD = 4e-6


def differential(data, positive, negative):
    return measure.column(data, positive) - measure.column(data, negative)


def rms_share(time, value, start, stop):
    """Rms departure of value from its mean over [start, stop], as a share of that mean."""
    mean = measure.window_mean(time, value, start, stop)
    if mean == 0:
        raise measure.MeasureError("the output has no mean to compare with")
    square = measure.window_mean(time, (value - mean) ** 2, start, stop)
    return float(np.sqrt(square) / abs(mean))


def figures(data, vdd):
    """Gain change of each load against 1 pF, sampler settling and output ripple, all in %.

    Copy A carries 1 pF a side, copy B adds 10 Mohm across its outputs and
    copy C drives the converter's sampler. The sampled values of C are
    compared with copy A's output at the same instants for the gain change.
    The settling error of a sample is its departure from copy C's own
    output just before the switch closed, less the move of copy A's output
    over the same phase, so the steady shift that the kicks leave is the
    gain change and not a settling error.
    """
    time = measure.column(data, "time")
    plain = differential(data, "v(oap)", "v(oan)")
    resistive = differential(data, "v(obp)", "v(obn)")
    loaded = differential(data, "v(outp)", "v(outn)")
    held = differential(data, "v(sp)", "v(sn)")
    drive = measure.column(data, "v(sample)")
    times, samples = measure.sampled(time, held, drive, vdd / 2)

    plain_mean = measure.window_mean(time, plain, *WINDOW)
    if plain_mean == 0:
        raise measure.MeasureError("the 1 pF copy has no output")
    resistive_mean = measure.window_mean(time, resistive, *WINDOW)

    count = measure.whole_periods(*WINDOW, CHOP_PERIOD)
    measure.period_samples(times, samples, WINDOW[0], CHOP_PERIOD, count)
    inside = (times >= WINDOW[0]) & (times < WINDOW[1])
    ends = times[inside]
    starts = measure.phase_starts(time, drive, vdd / 2)
    before = np.array([starts[starts < end].max() if np.any(starts < end) else np.nan for end in ends])
    if np.any(np.isnan(before)) or np.any(ends - before > 1e-6):
        raise measure.MeasureError("a sample in the window has no sampling phase before it")
    reference = np.interp(ends, time, plain)
    moved = reference - np.interp(before, time, plain)
    errors = (samples[inside] - np.interp(before, time, loaded) - moved) / reference

    return {
        "gain_change_10meg_pct": 100 * (resistive_mean / plain_mean - 1),
        "gain_change_sampler_pct": 100 * (np.mean(samples[inside]) / np.mean(reference) - 1),
        "settle_error_pct": 100 * float(np.max(np.abs(errors))),
        "ripple_rms_pct": 100 * rms_share(time, plain, *WINDOW),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "outbuf.dat"))
        result = figures(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"outbuf_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
