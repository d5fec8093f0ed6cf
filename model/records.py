# ----------------------------------------------------------------------------
# records.py  model records outside CI, from block runs at each corner
# ----------------------------------------------------------------------------

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "records"))
import naichop_model as model  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402
import mismatch_summary  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "records")
CORNERS = {"typical": 27, "slow_cold": -40, "fast_hot": 85}
TEMPERATURES = [-40, -15, 10, 35, 60, 85]
SIDEBANDS = np.arange(0, 20001, 5000)
NOISE_BAND = np.logspace(1, np.log10(5e3), 25)
TAUS = np.logspace(-1, 2, 31) * 1e-9
SPIKE_SAMPLES = 5
PARALLEL = 4

# With --reuse, run folders that an earlier run left are read again.
REUSE = "--reuse" in sys.argv[1:]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim(name, bench_name, corner, extra=(), env=None, config_include="signoff/naichop.toml"):
    """One signoff sim in a configuration of its own, so runs keep their folders apart."""
    config = os.path.join(FOLDER, f"{name}.toml")
    with open(config, "w") as handle:
        handle.write(f'include = "{config_include}"\n')
    folder = os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench_name}", "spec", bench_name)
    if REUSE and os.path.isdir(folder):
        return folder

    # A record may miss a row (a gain far from its calibration), so the exit
    # status is not read. A run that failed leaves no data, which the readers
    # refuse.
    log = os.path.join(FOLDER, f"{name}.log")
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", config, bench_name, "--corner", corner, *extra],
                       cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=dict(os.environ, **(env or {})))
    return folder


def run_all(jobs):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: sim(*job[:3], **job[3]), jobs))


def write_csv(name, header, rows):
    with open(os.path.join(FOLDER, name), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def corner_records(folders):
    """Gain and phase against code, and gain against frequency at the model's code."""
    codes = {}
    for corner, folder in folders.items():
        blocks = bench.Blocks(os.path.join(folder, corner))
        by_code = bench.gain_by_code(blocks)
        write_csv(f"code_{corner}.csv", ["code", "gain_model", "phase_deg_model"],
                  [(code, f"{r['gain_model']:.5g}", f"{r['phase_deg_model']:.4g}") for code, r in by_code])
        tuned = bench.predict(blocks)
        codes[corner] = tuned["code_model"]
        rows = []
        for fm in SIDEBANDS:
            gain = bench.predict_at(blocks, tuned["code_model"], fm)
            rows.append((int(fm), f"{gain:.5g}"))
        write_csv(f"frequency_{corner}.csv", ["hz", "gain_model"], rows)
        print(f"{corner:10} code {tuned['code_model']:2d}  gain {tuned['gain_model']:.2f}  "
              f"gain_5k {tuned['gain_5k_model']:.2f}  phase {tuned['phase_deg_model']:.2f} deg  "
              f"Q {tuned['q_model']:.3f}")
    return codes


def temperature_records(codes):
    """Gain against temperature with the code held from the corner's own calibration."""
    jobs = [(f"temp_{corner}_{temp}", "model_blocks", corner,
             {"extra": ("--at", f"temp={temp}"), "env": {"NAICHOP_MODEL_CODE": str(codes[corner])}})
            for corner in CORNERS for temp in TEMPERATURES]
    folders = run_all(jobs)
    rows = []
    for (name, _, corner, _), folder in zip(jobs, folders):
        temp = int(name.rsplit("_", 1)[1])
        runs = [os.path.join(folder, entry) for entry in os.listdir(folder)]
        if len(runs) != 1:
            raise measure.MeasureError(f"{len(runs)} runs in {folder}")
        blocks = bench.Blocks(runs[0])
        result = bench.predict(blocks, codes[corner])
        rows.append((corner, CORNERS[corner], temp, codes[corner], f"{result['gain_model']:.5g}",
                     f"{result['phase_deg_model']:.4g}"))
        print(f"{corner:10} cal {CORNERS[corner]:4d} C  at {temp:4d} C  code {codes[corner]:2d}  "
              f"gain {result['gain_model']:.2f}  phase {result['phase_deg_model']:.2f} deg")
    write_csv("temperature.csv", ["corner", "cal_c", "temp_c", "code", "gain_model", "phase_deg_model"], rows)


def noise_records(folders):
    """Chopped input noise at baseband from the frozen path's noise spectrum."""
    rows = []
    for corner, folder in folders.items():
        run = os.path.join(folder, corner)
        spectrum = measure.read_wrdata(os.path.join(run, "noise_spectrum"))
        stage = measure.read_wrdata(os.path.join(run, "noise_stage"))
        stage_density = measure.column(stage, "inoise_stage")
        path_data = measure.read_wrdata(os.path.join(run, "noise_path"))
        frequency = measure.column(spectrum, "frequency")
        density = measure.column(spectrum, "inoise_spectrum")
        path_f = measure.column(path_data, "frequency")
        path_h = measure.column(path_data, "h_re") + 1j * measure.column(path_data, "h_im")
        log_f = np.log(frequency)

        def noise_at(x):
            return float(np.exp(np.interp(np.log(x), log_f, np.log(density))))

        def stage_at(x):
            return float(np.exp(np.interp(np.log(x), np.log(measure.column(stage, "frequency")),
                                          np.log(stage_density))))

        def path_at(x):
            x = abs(x)
            return (np.interp(np.log(x), np.log(path_f), path_h.real)
                    + 1j * np.interp(np.log(x), np.log(path_f), path_h.imag))

        for fm in NOISE_BAND:
            chopped = model.chopped_noise(noise_at, path_at, fm)
            rows.append((corner, f"{fm:.4g}", f"{chopped * 1e9:.4g}", f"{stage_at(fm) * 1e9:.4g}"))
        at_250k = noise_at(model.F_CHOP) * 1e9
        print(f"{corner:10} frozen 250 kHz {at_250k:.2f} nV/rtHz  chopped at 1 kHz "
              f"{model.chopped_noise(noise_at, path_at, 1e3) * 1e9:.2f} nV/rtHz  "
              f"gain stage alone at 10 Hz {stage_at(10) * 1e9:.1f} nV/rtHz")
    write_csv("noise.csv", ["corner", "hz", "chopped_nv", "unchopped_nv"], rows)


def spike_records(folder):
    """Residual offset against switch time constant, both chopper kinds."""
    logs = [os.path.join(folder, "typical" if SPIKE_SAMPLES == 0 else f"typical_sample_{n}", "post.log")
            for n in range(1, SPIKE_SAMPLES + 1)]
    samples = [mismatch_summary.sample_figures(log, ["tau_ns", "spike_se_mv", "spike_diff_mv"]) for log in logs]
    tau = float(np.mean([s["tau_ns"] for s in samples])) * 1e-9
    spike = max(abs(s["spike_diff_mv"]) for s in samples) * 1e-3
    for number, s in enumerate(samples, start=1):
        print(f"sample {number}  tau {s['tau_ns']:.2f} ns  spike {s['spike_se_mv']:.3f} mV single-ended, "
              f"{s['spike_diff_mv']:.4f} mV differential")
    rows = [(f"{t * 1e9:.4g}", f"{model.residual_wideband(t, 4e-6, spike) * 1e6:.4g}",
             f"{model.residual_bandpass(t, 4e-6, spike) * 1e6:.4g}") for t in TAUS]
    write_csv("residual.csv", ["tau_ns", "wideband_uv", "bandpass_uv"], rows)
    print(f"measured tau {tau * 1e9:.2f} ns, worst differential spike {spike * 1e3:.4f} mV: "
          f"wide-band {model.residual_wideband(tau, 4e-6, spike) * 1e6:.4g} uV, "
          f"band-pass {model.residual_bandpass(tau, 4e-6, spike) * 1e6:.4g} uV")


def main():
    os.makedirs(FOLDER, exist_ok=True)
    try:
        jobs = [(f"blocks_{corner}", "model_blocks", corner, {}) for corner in CORNERS]
        jobs += [(f"noise_{corner}", "noise_spectrum", corner, {"config_include": "crossings/crossings.toml"})
                 for corner in CORNERS]
        jobs += [("spike", "spike", "typical",
                  {"extra": ("--samples", str(SPIKE_SAMPLES)), "config_include": "crossings/crossings.toml"})]
        folders = run_all(jobs)
        blocks = dict(zip(CORNERS, folders[:3]))
        noise = dict(zip(CORNERS, folders[3:6]))

        print("Gain and code at each corner (model)")
        codes = corner_records(blocks)
        print("\nGain against temperature after calibration (model)")
        temperature_records(codes)
        print("\nChopped input noise (model, on the .noise spectrum of the frozen path)")
        noise_records(noise)
        print("\nSpike residual (model, on the spike measured in the spike bench, typical, five samples)")
        spike_records(folders[6])
    except (measure.MeasureError, bench.BenchError, ValueError) as error:
        raise SystemExit(f"records: {error}")


if __name__ == "__main__":
    main()
