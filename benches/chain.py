# ----------------------------------------------------------------------------
# chain.py  chain bench: bank sweep, whole-amplifier transient, figures
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck  # noqa: E402
import measure  # noqa: E402

# logs of the two decks
TRANSIENT_LOG = "chain.log"
BANK_LOG = "chain_bank.log"

# bench schedule, as in chain.sp
BRIDGE_MV = 5.0
# The converter samples at every whole microsecond, so its windows start and
# end half a clock away from one.
LOW_WINDOW = (247.5e-6, 255.5e-6)
HIGH_WINDOW = (339.5e-6, 347.5e-6)
# half a 5 kHz period, from 10 us after the sine starts
SINE_START = 358e-6
SINE_STOP = 458e-6
SINE_MV = 2.5
SINE_HZ = 5e3
CHOP_PERIOD = 4e-6
WINDOW_PERIODS = 2
BITS = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def quadrature_margins(data, time, q, strobes, vdd):
    """Settling and dump residue of the quadrature reading at each strobe, worst of the five, in LSB.

    Node 1 is demodulated by PQ over whole chop periods; over the integration
    window its reading is compared with the value that the period means
    extrapolate to. The residue is QP-QN when the window opens.
    """
    node = measure.column(data, "v(xdut.n1p)") - measure.column(data, "v(xdut.n1n)")
    pq = measure.column(data, "v(pq)")
    dump = measure.column(data, "v(dump)")
    windows, residuals, readings, residues = [], [], [], []
    for number, at in enumerate(strobes, start=1):
        means = measure.demodulated_means(time, node, pq, vdd / 2, at, CHOP_PERIOD, WINDOW_PERIODS + 1)
        window = float(np.mean(means[-WINDOW_PERIODS:]))
        windows.append(window)
        residuals.append(window - measure.settled_value(means))
        readings.append(float(np.interp(at, time, q)))
        opened = measure.crossing(time, dump, vdd / 2, "fall", number=number)
        if not at - WINDOW_PERIODS * CHOP_PERIOD - 0.1e-6 < opened < at:
            raise measure.MeasureError(f"DUMP fell at {opened * 1e6:.2f} us, outside the window of strobe {number}")
        residues.append(float(np.interp(opened, time, q)))

    # The last two trial codes always differ by one LSB.
    node_lsb = abs(windows[-1] - windows[-2])
    reading_lsb = abs(readings[-1] - readings[-2])
    if node_lsb <= 0 or reading_lsb <= 0:
        raise measure.MeasureError("the last two quadrature readings are equal, so there is no LSB")
    return {
        "q_settle_lsb": abs(measure.worst(residuals)) / node_lsb,
        "q_dump_lsb": abs(measure.worst(residues)) / reading_lsb,
    }


def figures(folder, vdd):
    data = measure.read_wrdata(os.path.join(folder, "chain_tran.dat"))
    time = measure.column(data, "time")
    q = measure.column(data, "v(xdut.qp)") - measure.column(data, "v(xdut.qn)")

    # The converter sees its caps at the end of each sampling phase, and the
    # output between samples carries the kicks of its sampler.
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)
    result = {}

    # calibration
    release = measure.crossing(time, measure.column(data, "v(rst_n)"), vdd / 2, "rise")
    done = measure.crossing(time, measure.column(data, "v(done)"), vdd / 2, "rise")
    result["cal_time_us"] = (done - release) * 1e6
    result["cal_code"] = measure.code_at(data, BITS, done + 1e-6, vdd)

    result["idd_ua"] = measure.read_tagged(os.path.join(folder, TRANSIENT_LOG), "supply", 1)[0][0]

    phases = [row[1] for row in measure.read_tagged(os.path.join(folder, BANK_LOG), "bankphase", 3)]
    if len(phases) != 32:
        raise measure.MeasureError(f"{len(phases)} bank phases, expected 32")
    result["ac_code"] = measure.nearest_zero_phase(phases)
    result["code_error_lsb"] = result["cal_code"] - result["ac_code"]

    # full scale, gain and ripple
    low = measure.sampled_mean(times, samples, *LOW_WINDOW, CHOP_PERIOD)
    high = measure.sampled_mean(times, samples, *HIGH_WINDOW, CHOP_PERIOD)
    result["gain_dc"] = (high - low) / (2 * BRIDGE_MV * 1e-3)
    errors = [high - 100 * BRIDGE_MV * 1e-3, low + 100 * BRIDGE_MV * 1e-3]
    result["fullscale_error_pct"] = abs(measure.worst(errors)) / 0.5 * 100
    spreads = [measure.sampled_spread(times, samples, *LOW_WINDOW, CHOP_PERIOD) / abs(low),
               measure.sampled_spread(times, samples, *HIGH_WINDOW, CHOP_PERIOD) / abs(high)]
    result["ripple_pct"] = 100 * max(spreads)
    amplitude, _ = measure.sine_fit(times, samples, SINE_HZ, SINE_START, SINE_STOP)
    result["gain_5k"] = amplitude / (SINE_MV * 1e-3)

    # quadrature reading at the strobes of the search
    strobe = measure.column(data, "v(strobe)")
    strobes = [measure.crossing(time, strobe, vdd / 2, "rise", number=k) for k in range(1, 6)]
    result.update(quadrature_margins(data, time, q, strobes, vdd))

    # band-pass Q at the code nearest zero phase
    sweep = measure.read_wrdata(os.path.join(folder, "chain_bp.dat"))
    names = list(sweep)
    result["bp_q"] = measure.band_q(sweep[names[0]], sweep[names[1]])
    swept = measure.read_tagged(os.path.join(folder, BANK_LOG), "sweepcode", 1)[0][0]
    if int(swept) != result["ac_code"]:
        raise measure.MeasureError(f"the deck swept code {int(swept)}, the phases give {result['ac_code']}")
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"chain: {missing} is not set")

    # The bank sweep is short and runs first.
    try:
        deck.run(deck.assemble("benches/chain_bank.sp", folder), "bank done")
        deck.run(deck.assemble("benches/chain.sp", folder), "transient done")
        result = figures(folder, vdd)
    except (deck.DeckError, measure.MeasureError) as error:
        raise SystemExit(f"chain: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
