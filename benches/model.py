# ----------------------------------------------------------------------------
# model.py  block runs, the model and a transistor check
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import deck  # noqa: E402
import measure  # noqa: E402
import naichop_model as model  # noqa: E402

# transistor run windows, whole chop periods (model_transient.sp)
BRIDGE_STEP = 10e-3
LOW_WINDOW = (83.5e-6, 91.5e-6)
HIGH_WINDOW = (175.5e-6, 183.5e-6)
CHOP_PERIOD = 4e-6

# band-pass fit points around the chop frequency
FIT_POINTS = (245e3, 250e3, 255e3)
SIDEBAND = 5e3


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def complex_column(data, name):
    return measure.column(data, f"{name}_re") + 1j * measure.column(data, f"{name}_im")


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

class Blocks:
    """Frozen responses read from the block runs of one corner."""

    def __init__(self, folder):
        self.paths = []
        for code in range(model.CODES):
            data = measure.read_wrdata(os.path.join(folder, f"path_{code}"))
            self.frequency = measure.column(data, "frequency")
            self.paths.append({name: complex_column(data, name) for name in ("vs", "vx", "vo", "vn")})

        demod = measure.read_wrdata(os.path.join(folder, "demod_gain"))
        self.demod_frequency = measure.column(demod, "frequency")
        self.demod = measure.column(demod, "dre") + 1j * measure.column(demod, "dim")

        loop = measure.read_wrdata(os.path.join(folder, "loop_dc"))
        self.ideal_dc, self.loop_dc = model.loop_split(*(complex_column(loop, name)[0] for name in ("vs", "vx", "vo")))

    def index(self, frequency, grid):
        i = int(np.argmin(np.abs(grid - frequency)))
        if abs(grid[i] - frequency) > 1e-6 * frequency:
            raise BenchError(f"{frequency:g} Hz is not on the simulated grid")
        return i

    def gain_stage(self, code, frequency):
        path = self.paths[code]
        i = self.index(frequency, self.frequency)
        ideal, loop = model.loop_split(path["vs"][i], path["vx"][i], path["vo"][i])
        return model.closed_loop(ideal, loop)

    def bandpass(self, code, frequency):
        path = self.paths[code]
        i = self.index(frequency, self.frequency)
        return path["vn"][i] / path["vo"][i]

    def demod_gain(self, frequency):
        frequency = max(frequency, self.demod_frequency[0])
        return self.demod[self.index(frequency, self.demod_frequency)]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def fit(blocks):
    """Band-pass law of every code and the bank law through their centres."""
    fits = [model.fit_bandpass(FIT_POINTS, [blocks.bandpass(c, f) for f in FIT_POINTS])
            for c in range(model.CODES)]
    peaks, centres, qs = (np.array(values) for values in zip(*fits))
    return peaks, qs, model.fit_bank(range(model.CODES), centres)


def path_at_code(blocks, code, fitted):
    peaks, qs, (p0, p1) = fitted

    def path(frequency):
        frequency = abs(frequency)
        return (blocks.gain_stage(code, frequency)
                * model.bandpass(frequency, peaks[code], model.bank_f0(code, p0, p1), qs[code]))
    return path


def predict(blocks, code=None):
    fitted = fit(blocks)
    peaks, qs, (p0, p1) = fitted

    # code nearest zero phase from the bridge to node 1
    def total_phase(c):
        stage = np.angle(blocks.gain_stage(c, model.F_CHOP))
        return stage + model.detuning_phase(model.F_CHOP, model.bank_f0(c, p0, p1), qs[c])

    nearest = min(range(model.CODES), key=lambda c: abs(total_phase(c)))
    if code is None:
        code = nearest

    path = path_at_code(blocks, code, fitted)
    gain = model.chopped_gain(path, blocks.demod_gain).real
    gain_5k = abs(model.chopped_gain(path, blocks.demod_gain, SIDEBAND))
    phase = total_phase(code)
    return {
        "code_model": code,
        "zero_phase_code_model": model.zero_phase_code(p0, p1),
        "phase_deg_model": np.degrees(phase),
        "detuned_share_model": model.detuned_gain(phase),
        "t0_model": abs(blocks.loop_dc),
        "ideal_gain_model": blocks.ideal_dc.real,
        "peak_gain_model": peaks[code],
        "q_model": qs[code],
        "f0_code16_khz_model": model.bank_f0(16, p0, p1) / 1e3,
        "lsb_pct_model": 100 * p1 / (p0 + 16 * p1),
        "demod_gain_model": blocks.demod_gain(0).real,
        "gain_model": gain,
        "gain_5k_model": gain_5k,
    }


def predict_at(blocks, code, fm):
    """Magnitude of the chopped gain at a baseband frequency."""
    path = path_at_code(blocks, code, fit(blocks))
    return abs(model.chopped_gain(path, blocks.demod_gain, fm))


def gain_by_code(blocks):
    return [(code, predict(blocks, code)) for code in range(model.CODES)]


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def transistor_gain(data, vdd):
    time = measure.column(data, "time")
    held = measure.column(data, "v(sp)") - measure.column(data, "v(sn)")
    times, samples = measure.sampled(time, held, measure.column(data, "v(sample)"), vdd / 2)
    if measure.column(data, "v(cal)").max() > vdd / 2:
        raise BenchError("CAL rose in a run with CAL_EN low")
    low = measure.sampled_mean(times, samples, *LOW_WINDOW, CHOP_PERIOD)
    high = measure.sampled_mean(times, samples, *HIGH_WINDOW, CHOP_PERIOD)
    return (high - low) / BRIDGE_STEP


def code_volts(code, vdd):
    return {f"T{bit}": (vdd if code >> bit & 1 else 0) for bit in range(5)}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true", help="block runs and the model only")
    args = parser.parse_args()

    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set")

    try:
        deck.run(deck.assemble("benches/model_blocks.sp", folder), "blocks done")
        blocks = Blocks(folder)
        # A record may hold the code, as a calibration at another temperature would.
        held = os.environ.get("NAICHOP_MODEL_CODE")
        figures = predict(blocks, int(held) if held else None)
        with open(os.path.join(folder, "gain_by_code.csv"), "w") as handle:
            handle.write("code,gain_model,phase_deg_model\n")
            for code, result in gain_by_code(blocks):
                handle.write(f"{code},{result['gain_model']:.5g},{result['phase_deg_model']:.4g}\n")

        if not args.blocks:
            values = code_volts(figures["code_model"], vdd)
            deck.run(deck.assemble("benches/model_transient.sp", folder, values), "transient done")
            gain = transistor_gain(measure.read_wrdata(os.path.join(folder, "transient.dat")), vdd)
            figures["gain_transistor"] = gain
            figures["gain_error_pct"] = 100 * (figures["gain_model"] - gain) / gain
    except (BenchError, deck.DeckError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
