# ----------------------------------------------------------------------------
# linearity.py  linearity bench: bank sweep, staircase and overload
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck  # noqa: E402
import measure  # noqa: E402

# bench schedule, as in linearity.sp
LEVELS = [-5e-3, -2.5e-3, 0.0, 2.5e-3, 5e-3]
FIRST_STEP = 152e-6
DWELL = 128e-6
OVERLOAD = -20e-3
RETURN = 764e-6
CHOP_PERIOD = 4e-6
WINDOW_PERIODS = 2
# The converter samples at every whole microsecond, so each window ends
# half a clock before the step that follows it.
WINDOW_LEAD = 0.5e-6
RECOVERY_SHARE = 1e-3
BANK_LOG = "chain_bank.log"


def window(end):
    """The two whole chop periods that end half a clock before end."""
    stop = end - WINDOW_LEAD
    return stop - WINDOW_PERIODS * CHOP_PERIOD, stop


def code_volts(code, vdd):
    return {f"T{bit}": (vdd if code >> bit & 1 else 0) for bit in range(5)}


def bridge_check(time, bridge, start, stop, level):
    """The bridge must hold the schedule's level over a reading window."""
    held = measure.window_mean(time, bridge, start, stop)
    if abs(held - level) > 1e-6:
        raise measure.MeasureError(f"the bridge holds {held * 1e3:.4f} mV from {start * 1e6:.1f} us, "
                                   f"the schedule {level * 1e3:.4f} mV")


def figures(folder, vdd):
    data = measure.read_wrdata(os.path.join(folder, "linearity.dat"))
    time = measure.column(data, "time")
    if measure.column(data, "v(cal)").max() > vdd / 2:
        raise measure.MeasureError("CAL rose in a run with CAL_EN low")
    bridge = measure.column(data, "v(bp)") - measure.column(data, "v(bn)")
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)

    def reading(end, level):
        start, stop = window(end)
        bridge_check(time, bridge, start, stop, level)
        return measure.sampled_mean(times, samples, start, stop, CHOP_PERIOD)

    # staircase
    ends = [FIRST_STEP + k * DWELL for k in range(len(LEVELS))]
    readings = [reading(end, level) for end, level in zip(ends, LEVELS)]
    departure, slope = measure.endpoint_nonlinearity(LEVELS, readings)
    result = {
        "inl_pct": 100 * abs(departure),
        "gain_dc_lin": slope,
        "compression_pct": 100 * (1 - slope * (LEVELS[3] - LEVELS[1]) / (readings[3] - readings[1])),
    }

    # overload and recovery
    result["overload_out_v"] = reading(RETURN, OVERLOAD)
    reading(time[-1], LEVELS[-1])
    reference = readings[-1]
    burst = times >= window(ends[-1])[0]
    stamps, means = measure.running_period_means(times[burst], samples[burst], CHOP_PERIOD)
    settled = measure.recovery_time(stamps, means, RETURN, reference, RECOVERY_SHARE * abs(reference))
    result["recovery_us"] = settled * 1e6
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"linearity: {missing} is not set")

    try:
        deck.run(deck.assemble("benches/chain_bank.sp", folder), "bank done")
        phases = [row[1] for row in measure.read_tagged(os.path.join(folder, BANK_LOG), "bankphase", 3)]
        if len(phases) != 32:
            raise measure.MeasureError(f"{len(phases)} bank phases, expected 32")
        code = measure.nearest_zero_phase(phases)
        deck.run(deck.assemble("benches/linearity.sp", folder, code_volts(code, vdd)), "transient done")
        result = {"code": code}
        result.update(figures(folder, vdd))
    except (deck.DeckError, measure.MeasureError) as error:
        raise SystemExit(f"linearity: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
