# ----------------------------------------------------------------------------
# chain_post.py  figures of the chain bench from its run folder
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# bench schedule, as in chain.sp
BRIDGE_MV = 5.0
LOW_WINDOW = (224e-6, 240e-6)
HIGH_WINDOW = (284e-6, 300e-6)
SINE_START = 330e-6
SINE_STOP = 530e-6
SINE_MV = 2.5
SINE_HZ = 5e3
CHOP_PERIOD = 4e-6
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def figures(folder, vdd):
    data = measure.read_wrdata(os.path.join(folder, "chain_tran.dat"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(outp)") - measure.column(data, "v(outn)")
    q = measure.column(data, "v(xdut.qp)") - measure.column(data, "v(xdut.qn)")
    result = {}

    # calibration
    release = measure.crossing(time, measure.column(data, "v(rst_n)"), vdd / 2, "rise")
    done = measure.crossing(time, measure.column(data, "v(done)"), vdd / 2, "rise")
    result["cal_time_us"] = (done - release) * 1e6
    result["cal_code"] = measure.code_at(data, BITS, done + 1e-6, vdd)

    phases = [row[1] for row in measure.read_tagged(os.path.join(folder, "run.log"), "bankphase", 3)]
    if len(phases) != 32:
        raise measure.MeasureError(f"{len(phases)} bank phases, expected 32")
    result["ac_code"] = measure.nearest_zero_phase(phases)
    result["code_error_lsb"] = result["cal_code"] - result["ac_code"]

    # full scale and gain
    low = measure.window_mean(time, out, *LOW_WINDOW)
    high = measure.window_mean(time, out, *HIGH_WINDOW)
    result["gain_dc"] = (high - low) / (2 * BRIDGE_MV * 1e-3)
    errors = [high - 100 * BRIDGE_MV * 1e-3, low + 100 * BRIDGE_MV * 1e-3]
    result["fullscale_error_pct"] = abs(measure.worst(errors)) / 0.5 * 100
    amplitude, _ = measure.sine_fit(time, out, SINE_HZ, SINE_START, SINE_STOP)
    result["gain_5k"] = amplitude / (SINE_MV * 1e-3)

    # quadrature ripple at the strobes of the search
    strobe = measure.column(data, "v(strobe)")
    strobes = [measure.crossing(time, strobe, vdd / 2, "rise", number=k) for k in range(1, 6)]
    last_means = [measure.window_mean(time, q, at - CHOP_PERIOD, at) for at in strobes[-2:]]
    lsb = abs(last_means[1] - last_means[0])
    result["q_ripple_lsb"] = abs(measure.ripple_lsb(time, q, strobes, lsb, CHOP_PERIOD))

    # band-pass Q at the code nearest zero phase
    sweep = measure.read_wrdata(os.path.join(folder, "chain_bp.dat"))
    names = list(sweep)
    result["bp_q"] = measure.band_q(sweep[names[0]], sweep[names[1]])
    swept = measure.read_tagged(os.path.join(folder, "run.log"), "sweepcode", 1)[0][0]
    if int(swept) != result["ac_code"]:
        raise measure.MeasureError(f"the deck swept code {int(swept)}, the phases give {result['ac_code']}")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        result = figures(folder, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"chain_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
