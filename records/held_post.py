# ----------------------------------------------------------------------------
# held_post.py  figures of the held-code bench from its run folder
# ----------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

SINE_START = 230e-6
SINE_STOP = 430e-6
SINE_MV = 2.5
SINE_HZ = 5e3


def held_code(deck):
    """The code of the '.param code = N' line of the deck."""
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {deck}: {error}") from error
    found = re.findall(r"^\.param\s+code\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{deck} has {len(found)} code parameters, expected one")
    code = int(found[0])
    if not 0 <= code <= 31:
        raise measure.MeasureError(f"code {code} lies outside the bank")
    return code


def figures(folder):
    data = measure.read_wrdata(os.path.join(folder, "held_tran.dat"))
    time = measure.column(data, "time")
    out = measure.column(data, "v(outp)") - measure.column(data, "v(outn)")
    amplitude, _ = measure.sine_fit(time, out, SINE_HZ, SINE_START, SINE_STOP)
    phases = [row[1] for row in measure.read_tagged(os.path.join(folder, "run.log"), "bankphase", 2)]
    if len(phases) != 32:
        raise measure.MeasureError(f"{len(phases)} bank phases, expected 32")
    code = held_code(os.path.join(folder, "run.sp"))
    return {
        "gain_5k": amplitude / (SINE_MV * 1e-3),
        "held_code": code,
        "phase_deg": phases[code],
        "ac_code": measure.nearest_zero_phase(phases),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except measure.MeasureError as error:
        raise SystemExit(f"held_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
