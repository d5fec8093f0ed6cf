# ----------------------------------------------------------------------------
# logic.py  controller benches in Icarus and their figures
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTROLLER = os.path.join(ROOT, "rtl", "naichop_ctrl.sv")
TIMEOUT = 900

CASE_KEYS = ["kind", "z", "offset_mv", "cal_en", "code", "expect", "strobes", "decisions", "errors", "result"]
OUTPUTS = {"ph", "pq", "cal", "trim", "strobe", "dump", "done"}

CASE = re.compile(r"case (\d+)((?: \w+=\S+)+)")
CASE_SUMMARY = re.compile(r"summary cases=(\d+) failures=(\d+)")
UNKNOWN = re.compile(r"unknown time_ns=([0-9.]+) phase=(\w+) output=(\w+) value=([01xzXZ]+)")
RESET_SUMMARY = re.compile(r"summary samples=(\d+) unknown=(\d+) searches=(\d+) planned=(\d+)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def tagged_lines(text, tags):
    """Lines that start with one of the tags, with their line numbers."""
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.split(" ", 1)[0] in tags:
            yield number, line


def one_summary(summaries):
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines, expected one")
    return summaries[0]


def read_cases(text):
    """Case and failure counts of the self-checking bench's log."""
    numbers = []
    failed = 0
    summaries = []
    for number, line in tagged_lines(text, {"case", "summary"}):
        if line.startswith("summary"):
            match = CASE_SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: cannot read '{line}'")
            summaries.append((int(match[1]), int(match[2])))
            continue
        match = CASE.fullmatch(line)
        if not match:
            raise BenchError(f"line {number}: cannot read '{line}'")
        fields = dict(field.split("=", 1) for field in match[2].split())
        if sorted(fields) != sorted(CASE_KEYS):
            raise BenchError(f"line {number}: fields {sorted(fields)}, expected {sorted(CASE_KEYS)}")
        try:
            float(fields["z"])
            for key in ["offset_mv", "cal_en", "code", "strobes", "decisions", "errors"]:
                int(fields[key])
        except ValueError as error:
            raise BenchError(f"line {number}: {error}") from error
        if not re.fullmatch(r"\d+\.\.\d+", fields["expect"]):
            raise BenchError(f"line {number}: expect={fields['expect']} is not a code range")
        if fields["result"] not in ("pass", "fail"):
            raise BenchError(f"line {number}: result={fields['result']}")
        if (fields["result"] == "fail") != (int(fields["errors"]) > 0):
            raise BenchError(f"line {number}: result {fields['result']} with {fields['errors']} errors")
        numbers.append(int(match[1]))
        failed += fields["result"] == "fail"

    cases, failures = one_summary(summaries)
    if cases == 0:
        raise BenchError("the bench ran no case")
    if numbers != list(range(1, cases + 1)):
        raise BenchError(f"summary gives {cases} cases, the log holds {len(numbers)} case lines")
    if failures != failed:
        raise BenchError(f"summary gives {failures} failures, the case lines {failed}")
    return {"cases": cases, "failures": failures}


def read_reset(text):
    """Unknown outputs found by the reset test, from its log."""
    found = 0
    summaries = []
    for number, line in tagged_lines(text, {"unknown", "summary"}):
        if line.startswith("summary"):
            match = RESET_SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: cannot read '{line}'")
            summaries.append(tuple(int(group) for group in match.groups()))
            continue
        match = UNKNOWN.fullmatch(line)
        if not match or match[3] not in OUTPUTS or not re.search(r"[xzXZ]", match[4]):
            raise BenchError(f"line {number}: cannot read '{line}'")
        found += 1

    samples, unknowns, searches, planned = one_summary(summaries)
    if samples == 0:
        raise BenchError("the reset test took no sample")
    if planned == 0 or searches != planned:
        raise BenchError(f"the reset test finished {searches} of {planned} searches")
    if unknowns != found:
        raise BenchError(f"summary gives {unknowns} unknown outputs, the log lists {found}")
    return {"unknown_outputs": unknowns}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, folder, log_name):
    log_path = os.path.join(folder, log_name)
    try:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {TIMEOUT} s") from error
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    with open(log_path, "w") as handle:
        handle.write(completed.stdout)
        handle.write(completed.stderr)
    if completed.returncode != 0:
        tail = "\n".join((completed.stdout + completed.stderr).splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {completed.returncode} (log {log_path}):\n{tail}")
    return completed.stdout


def simulate(folder, bench):
    source = os.path.join(ROOT, "tb", bench + ".sv")
    image = os.path.join(folder, bench + ".vvp")
    run(["iverilog", "-g2012", "-s", bench, "-o", image, source, CONTROLLER], folder, bench + ".compile.log")
    return run(["vvp", "-n", image], folder, bench + ".log")


def figures(folder):
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    os.makedirs(folder, exist_ok=True)
    result = read_cases(simulate(folder, "logic_tb"))
    result.update(read_reset(simulate(folder, "reset_tb")))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        result = figures(os.path.abspath(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name in ["cases", "failures", "unknown_outputs"]:
        print(f"{name} = {result[name]}")


if __name__ == "__main__":
    main()
