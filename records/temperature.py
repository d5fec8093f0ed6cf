# ----------------------------------------------------------------------------
# temperature.py  calibrate at one temperature, measure 10 C away
# ----------------------------------------------------------------------------
# Run by `make temperature` from the project's root. Each calibration is the
# chain bench at its corner and temperature; each measurement is the held-code
# bench at the other temperature with the code that calibration found.

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

FOLDER = "build/temperature"
GAIN_LIMIT = 90.0

#        corner       calibrated at  measured at
CASES = [("typical",   27,            37),
         ("typical",   27,            17),
         ("slow_cold", -40,           -30),
         ("slow_cold", -30,           -40),
         ("fast_hot",  85,            75),
         ("fast_hot",  75,            85)]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def printed_figures(text, bench, corner):
    """Figures of the 'BENCH CORNER temp=T: a=1, b=2' line that signoff sim prints."""
    found = re.findall(rf"^{bench} {corner}(?: temp=\S+)?: (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} figure lines for {bench} at {corner}")
    result = {}
    for item in found[0].split(", "):
        name, _, value = item.partition("=")
        try:
            result[name] = float(value.split("..")[0])
        except ValueError as error:
            raise measure.MeasureError(f"unreadable figure '{item}'") from error
    return result


def phase_per_degree(phase_cal, phase_meas, temp_cal, temp_meas):
    """Change of the band-pass phase at the held code, degrees per kelvin."""
    if temp_meas == temp_cal:
        raise measure.MeasureError("both runs are at the same temperature")
    return (phase_meas - phase_cal) / (temp_meas - temp_cal)


def recalibration_span(gain_5k, phase_meas, worst_cal_deg, slope):
    """Temperature change that takes the 5 kHz gain to 90 V/V from the worst calibration.

    The gain is cos^2 of the detuning times its tuned value, which this run's
    gain and phase give.
    """
    tuned = gain_5k / math.cos(math.radians(phase_meas)) ** 2
    if tuned <= GAIN_LIMIT:
        return 0.0
    allowed = math.degrees(math.acos(math.sqrt(GAIN_LIMIT / tuned)))
    if slope == 0:
        raise measure.MeasureError("no phase change with temperature")
    return max(0.0, (allowed - worst_cal_deg) / abs(slope))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start(config, bench, corner, temp):
    log = open(f"{config}.log", "w")
    return subprocess.Popen(["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temp}"],
                            stdout=log, stderr=subprocess.STDOUT)


def finish(process, config, bench, corner):
    if process is not None and process.wait() != 0:
        raise measure.MeasureError(f"signoff sim {config} {bench} failed")
    with open(f"{config}.log") as handle:
        text = handle.read()
    return printed_figures(text, bench, corner)


def bank_phases(config, bench):
    name = os.path.splitext(os.path.basename(config))[0]
    log = "chain_bank.log" if bench == "chain" else "run.log"
    found = []
    for root, _, files in os.walk(f"build/signoff/{name}.sim.{bench}"):
        if log in files:
            found.append(os.path.join(root, log))
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} run logs for {config}")
    return [row[1] for row in measure.read_tagged(found[0], "bankphase", 3 if bench == "chain" else 2)]


def main():
    # With --reuse, runs whose logs a completed run left are read again
    # instead of run again.
    reuse = "--reuse" in sys.argv[1:]
    os.makedirs(FOLDER, exist_ok=True)
    with open("records/held.sp") as handle:
        held = handle.read()

    calibrations = sorted({(corner, cal) for corner, cal, _ in CASES})
    runs = {}
    for corner, temp in calibrations:
        config = f"{FOLDER}/cal_{corner}_{temp}.toml"
        if reuse and os.path.exists(f"{config}.log"):
            runs[(corner, temp)] = (config, None)
            continue
        with open(config, "w") as handle:
            handle.write('include = "signoff/naichop.toml"\n')
        runs[(corner, temp)] = (config, start(config, "chain", corner, temp))
    codes, phases = {}, {}
    for key, (config, process) in runs.items():
        figures = finish(process, config, "chain", key[0])
        codes[key] = int(figures["cal_code"])
        phases[key] = (bank_phases(config, "chain"), figures)

    runs = {}
    for number, (corner, cal, meas) in enumerate(CASES):
        deck = f"{FOLDER}/held_{number}.sp"
        with open(deck, "w") as handle:
            handle.write(held.replace(".param code = 16", f".param code = {codes[(corner, cal)]}"))
        config = f"{FOLDER}/held_{number}.toml"
        if reuse and os.path.exists(f"{config}.log"):
            runs[number] = (config, None)
            continue
        with open(config, "w") as handle:
            handle.write('include = "signoff/naichop.toml"\n\n[[bench]]\nname = "held"\n'
                         f'deck = "{deck}"\npost = "python3 records/held_post.py"\n')
        runs[number] = (config, start(config, "held", corner, meas))

    print("corner     cal C  meas C  code  cal_deg  gain_dc  gain_5k  vos_uv  phase_deg  deg/K    span_K")
    spans = []
    for number, (corner, cal, meas) in enumerate(CASES):
        config, process = runs[number]
        figures = finish(process, config, "held", corner)
        code = codes[(corner, cal)]
        cal_phases, cal_figures = phases[(corner, cal)]
        slope = phase_per_degree(cal_phases[code], figures["phase_deg"], cal, meas)
        step = abs(cal_phases[min(code + 1, 31)] - cal_phases[max(code - 1, 0)]) / 2
        error = cal_figures["q_settle_lsb"] + cal_figures["q_dump_lsb"]
        # worst calibration: half an LSB plus the reading error, or the
        # detuning this calibration really left where that is larger
        worst = max((0.5 + error) * step, abs(cal_phases[code]))
        span = recalibration_span(figures["gain_5k"], figures["phase_deg"], worst, slope)
        spans.append(span)
        print(f"{corner:10} {cal:5}  {meas:6}  {code:4}  {cal_phases[code]:7.2f}"
              f"  {figures['gain_dc']:7.2f}  {figures['gain_5k']:7.2f}"
              f"  {figures['vos_uv']:6.2f}  {figures['phase_deg']:9.2f}  {slope:6.3f}  {span:7.1f}")
    print(f"recalibrate after a change of {min(spans):.1f} K or more")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"temperature: {error}")
