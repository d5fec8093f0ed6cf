# ----------------------------------------------------------------------------
# startup_post.py  common-mode settling after the supply ramp
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TOLERANCE = 20e-3
FINAL_SPAN = 2e-6
PAIRS = [
    ("v(outp)", "v(outn)"),
    ("v(xdut.qp)", "v(xdut.qn)"),
    ("v(xdut.n1p)", "v(xdut.n1n)"),
    ("v(xdut.gop)", "v(xdut.gon)"),
    ("v(xdut.vcm)", "v(xdut.vcm)"),
]


def settle_us(data, vdd):
    time = measure.column(data, "time")
    start = measure.crossing(time, measure.column(data, "v(vdd)"), 0.9 * vdd, "rise")
    times = []
    for positive, negative in PAIRS:
        common = (measure.column(data, positive) + measure.column(data, negative)) / 2
        times.append(measure.settle_time(time, common, start, TOLERANCE, FINAL_SPAN))
    return measure.worst(times) * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    try:
        data = measure.read_wrdata(os.path.join(folder, "startup.dat"))
        value = settle_us(data, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        raise SystemExit(f"startup_post: {error}")
    print(f"settle_us = {value:.6g}")


if __name__ == "__main__":
    main()
