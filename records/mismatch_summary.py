# ----------------------------------------------------------------------------
# mismatch_summary.py  mean, sigma and worst of the mismatch samples
# ----------------------------------------------------------------------------
# Run by `make mismatch`, `make precal` and `make path_gain` after signoff sim
# with samples. A deck without a post script leaves its figures in run.log.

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


def sample_logs(folder, corner, count, log_name):
    """The log of each of count samples at corner, refusing a missing or an extra sample."""
    logs = [os.path.join(folder, f"{corner}_sample_{number}", log_name) for number in range(1, count + 1)]
    missing = [log for log in logs if not os.path.exists(log)]
    extra = len(glob.glob(os.path.join(folder, f"{corner}_sample_*"))) - count
    if missing or extra > 0:
        raise measure.MeasureError(f"{len(missing)} samples missing, {max(extra, 0)} unexpected")
    return logs


def main():
    arguments = sys.argv[1:]
    log_name = "post.log"
    if arguments[:1] == ["--log"]:
        if len(arguments) < 2:
            raise SystemExit("mismatch_summary: --log needs a file name")
        log_name, arguments = arguments[1], arguments[2:]
    if len(arguments) < 4:
        raise SystemExit("usage: mismatch_summary.py [--log NAME] RUN_FOLDER CORNER SAMPLES FIGURE...")
    folder, corner, count, names = arguments[0], arguments[1], int(arguments[2]), arguments[3:]
    try:
        logs = sample_logs(folder, corner, count, log_name)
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
