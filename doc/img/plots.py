# ----------------------------------------------------------------------------
# plots.py  datasheet curves from CI run folders and model records
# ----------------------------------------------------------------------------
# Usage: plots.py SPEC_FOLDER RECORDS_FOLDER MISMATCH_FOLDER
# SPEC_FOLDER is the spec folder of a signoff run of signoff/naichop.toml,
# RECORDS_FOLDER what make records wrote, MISMATCH_FOLDER the offset runs of
# make mismatch.

import csv
import glob
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "records"))
import linearity as staircase  # noqa: E402
import measure  # noqa: E402
import mismatch_summary  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
STYLE = {"typical": "-", "slow_cold": "--", "fast_hot": ":"}
SIZE = (5.0, 3.2)


def run_name(spec):
    """The signoff run of a spec folder, named by its clone's commit."""
    result = subprocess.run(["git", "-C", spec, "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"{spec} is not inside a clone: {result.stderr.strip()}")
    return f"signoff run of {result.stdout.strip()}"


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def save(figure, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=100)
    plt.close(figure)
    print(f"{name}: {source}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def gain_frequency(records):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = rows(os.path.join(records, f"frequency_{corner}.csv"))
        axis.plot([float(r["hz"]) / 1e3 for r in data], [float(r["gain_model"]) for r in data],
                  STYLE[corner], marker="o", markersize=3, label=corner)
    axis.axhspan(90, 110, color="0.92", zorder=0)
    axis.set_xlabel("input frequency (kHz)")
    axis.set_ylabel("gain (V/V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "gain_frequency.png", "model on block runs, make records")


def phase_code(records):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = rows(os.path.join(records, f"code_{corner}.csv"))
        axis.plot([int(r["code"]) for r in data], [float(r["phase_deg_model"]) for r in data],
                  STYLE[corner], marker=".", label=corner)
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("phase at 250 kHz (deg)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "phase_code.png", "model on block runs, make records")


def gain_temperature(records):
    figure, axis = plt.subplots(figsize=SIZE)
    data = rows(os.path.join(records, "temperature.csv"))
    for corner in CORNERS:
        points = [r for r in data if r["corner"] == corner]
        axis.plot([float(r["temp_c"]) for r in points], [float(r["gain_model"]) for r in points],
                  STYLE[corner], marker="o", markersize=3,
                  label=f"{corner}, code {points[0]['code']} from {points[0]['cal_c']} C")
    axis.axhspan(90, 110, color="0.92", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("DC gain (V/V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "gain_temperature.png", "model on block runs, code held, make records")


def noise(records):
    figure, axis = plt.subplots(figsize=SIZE)
    data = rows(os.path.join(records, "noise.csv"))
    for corner in CORNERS:
        points = [r for r in data if r["corner"] == corner]
        hz = [float(r["hz"]) for r in points]
        axis.semilogx(hz, [float(r["chopped_nv"]) for r in points], STYLE[corner], label=f"{corner}, chopped")
        if corner == "typical":
            axis.semilogx(hz, [float(r["unchopped_nv"]) for r in points], "-", color="0.6",
                          label="typical, gain stage without chopping")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_yscale("log")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise.png", "model on .noise of the frozen path, make records")


def residual(records):
    figure, axis = plt.subplots(figsize=SIZE)
    data = rows(os.path.join(records, "residual.csv"))
    tau = [float(r["tau_ns"]) for r in data]
    axis.loglog(tau, [float(r["wideband_uv"]) for r in data], "--", label="wide-band base amplifier")
    axis.loglog(tau, [float(r["bandpass_uv"]) for r in data], "-", label="band-pass base amplifier")
    axis.set_xlabel("switch time constant (ns)")
    axis.set_ylabel("residual offset (uV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, "residual.png", "model on the spike bench, typical, make records")


def calibration(spec):
    data = measure.read_wrdata(os.path.join(spec, "chain", "typical", "chain_tran.dat"))
    time = measure.column(data, "time") * 1e6
    q = measure.column(data, "v(xdut.qp)") - measure.column(data, "v(xdut.qn)")
    out = measure.column(data, "v(outp)") - measure.column(data, "v(outn)")
    code = sum(measure.column(data, f"v(t{bit})") / measure.column(data, "v(t4)").max() * 2 ** bit
               for bit in range(5))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.0, 4.6), sharex=True)
    top.plot(time, np.rint(code), linewidth=1)
    top.set_ylabel("code")
    middle.plot(time, q, linewidth=0.6)
    middle.set_ylabel("Q out (V)")
    bottom.plot(time, out, linewidth=0.6)
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    save(figure, "calibration.png", f"chain bench, typical, extracted core, {run_name(spec)}")


def offsets(spec, mismatch):
    figure, axis = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(CORNERS):
        logs = sorted(glob.glob(os.path.join(spec, "offset", f"{corner}_sample_*", "post.log")))
        values = [mismatch_summary.sample_figures(log, ["vos_uv"])["vos_uv"] for log in logs]
        axis.plot([number] * len(values), values, "o", markersize=4, label=f"{corner}, {len(values)} samples")
    logs = sorted(glob.glob(os.path.join(mismatch, "slow_cold_sample_*", "post.log")))
    values = [mismatch_summary.sample_figures(log, ["vos_uv"])["vos_uv"] for log in logs]
    axis.plot([3] * len(values), values, "x", markersize=4, label=f"slow_cold, {len(values)} samples (record)")
    axis.axhline(30, color="0.5", linewidth=0.8)
    axis.axhline(-30, color="0.5", linewidth=0.8)
    axis.set_xticks(range(4))
    axis.set_xticklabels(CORNERS + ["slow_cold"], fontsize=7)
    axis.set_ylabel("input offset (uV)")
    axis.set_ylim(-35, 35)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    save(figure, "offset.png", f"offset bench, extracted core, {run_name(spec)} and make mismatch")


def sample_values(folder, corner, name):
    logs = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*", "post.log")))
    if not logs:
        raise measure.MeasureError(f"no {corner} samples in {folder}")
    return [mismatch_summary.sample_figures(log, [name])[name] for log in logs]


def spread(spec, mismatch, name, label, limits, image, source):
    figure, axis = plt.subplots(figsize=SIZE)
    folder = os.path.join(spec, "offset")
    for number, corner in enumerate(CORNERS):
        values = sample_values(folder, corner, name)
        axis.plot([number] * len(values), values, "o", markersize=4, label=f"{corner}, {len(values)} samples")
    values = sample_values(mismatch, "slow_cold", name)
    axis.plot([3] * len(values), values, "x", markersize=4, label=f"slow_cold, {len(values)} samples (record)")
    for limit in limits:
        axis.axhline(limit, color="0.5", linewidth=0.8)
    axis.set_xticks(range(4))
    axis.set_xticklabels(CORNERS + ["slow_cold"], fontsize=7)
    axis.set_ylabel(label)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    save(figure, image, source)


def linearity(spec):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.0, 6.0))
    for corner in CORNERS:
        data = measure.read_wrdata(os.path.join(spec, "linearity", corner, "linearity.dat"))
        time = measure.column(data, "time")
        held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
        times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), data["v(sample)"].max() / 2)
        middle.plot(times * 1e6, samples, STYLE[corner], linewidth=0.8, label=corner)
        levels = [1e3 * level for level in staircase.LEVELS]
        ends = [staircase.FIRST_STEP + k * staircase.DWELL for k in range(len(levels))]
        readings = [measure.sampled_mean(times, samples, *staircase.window(end), staircase.CHOP_PERIOD)
                    for end in ends]
        line = [readings[0] + (readings[-1] - readings[0]) * k / (len(levels) - 1) for k in range(len(levels))]
        span = readings[-1] - readings[0]
        top.plot(levels, [100 * (r - l) / span for r, l in zip(readings, line)], STYLE[corner], marker="o",
                 markersize=3, label=corner)
        # the recovery as the bench reads it: running chop-period means against the +5 mV reading
        burst = times >= staircase.window(ends[-1])[0]
        stamps, means = measure.running_period_means(times[burst], samples[burst], staircase.CHOP_PERIOD)
        after = np.asarray(stamps) >= staircase.RETURN
        bottom.plot((np.asarray(stamps)[after] - staircase.RETURN) * 1e6,
                    100 * (np.asarray(means)[after] - readings[-1]) / readings[-1], STYLE[corner], linewidth=0.8,
                    label=corner)
    top.set_xlabel("bridge (mV)")
    top.set_ylabel("departure (% of span)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    middle.set_xlabel("time (us)")
    middle.set_ylabel("sampled output (V)")
    middle.set_xlim(1e6 * (staircase.RETURN - 120e-6), 1e6 * time[-1])
    middle.legend(fontsize=7)
    middle.grid(alpha=0.3)
    for share in (-100 * staircase.RECOVERY_SHARE, 100 * staircase.RECOVERY_SHARE):
        bottom.axhline(share, color="0.5", linewidth=0.8)
    bottom.set_ylim(-0.5, 0.5)
    bottom.set_xlabel("time after the return to +5 mV (us)")
    bottom.set_ylabel("error (% of +5 mV)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    save(figure, "linearity.png", f"linearity bench, extracted core, {run_name(spec)}")


def main():
    arguments = sys.argv[1:]
    runs_only = arguments[:1] == ["--runs"]
    if runs_only:
        arguments = arguments[1:]
    if len(arguments) != 3:
        raise SystemExit("usage: plots.py [--runs] SPEC_FOLDER RECORDS_FOLDER MISMATCH_FOLDER")
    spec, records, mismatch = arguments
    try:
        if not runs_only:
            gain_frequency(records)
            phase_code(records)
            gain_temperature(records)
            noise(records)
            residual(records)
        calibration(spec)
        offsets(spec, mismatch)
        source = f"offset bench, extracted core, {run_name(spec)} and make mismatch"
        spread(spec, mismatch, "gain_cal", "calibrated gain (V/V)", [90, 110], "gain_spread.png", source)
        spread(spec, mismatch, "ocm_mv", "output common mode less VDD/2 (mV)", [-20, 20], "common_mode.png", source)
        linearity(spec)
    except (OSError, KeyError, measure.MeasureError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
