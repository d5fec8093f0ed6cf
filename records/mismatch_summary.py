# ----------------------------------------------------------------------------
# mismatch_summary.py  mean, sigma and worst of the mismatch samples
# ----------------------------------------------------------------------------
# Run by `make mismatch` and `make precal` after signoff sim with samples.

import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

def sample_figures(log, names):
    """Figures printed as 'name = value' in one sample's run log."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log}: {error}") from error
    result = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasureError(f"{log}: {len(found)} values of {name}, expected one")
        try:
            result[name] = float(found[0])
        except ValueError as error:
            raise measure.MeasureError(f"{log}: {name} = {found[0]} is not a number") from error
    return result


def statistics(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    if len(values) < 2:
        raise measure.MeasureError("at least two samples are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, measure.worst(values)


def main():
    if len(sys.argv) < 5:
        raise SystemExit("usage: mismatch_summary.py RUN_FOLDER CORNER SAMPLES FIGURE...")
    folder, corner, count, names = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4:]
    logs = [os.path.join(folder, f"{corner}_sample_{number}", "post.log") for number in range(1, count + 1)]
    missing = [log for log in logs if not os.path.exists(log)]
    extra = len(glob.glob(os.path.join(folder, f"{corner}_sample_*"))) - count
    try:
        if missing or extra:
            raise measure.MeasureError(f"{len(missing)} samples missing, {max(extra, 0)} unexpected")
        samples = [sample_figures(log, names) for log in logs]
        print(f"{count} samples at {corner}")
        print(f"{'figure':14} {'mean':>10} {'sigma':>10} {'worst':>10}")
        for name in names:
            mean, sigma, worst = statistics([sample[name] for sample in samples])
            print(f"{name:14} {mean:10.4g} {sigma:10.4g} {worst:10.4g}")
    except measure.MeasureError as error:
        raise SystemExit(f"mismatch_summary: {error}")


if __name__ == "__main__":
    main()
