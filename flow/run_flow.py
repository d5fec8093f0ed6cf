# ----------------------------------------------------------------------------
# run_flow.py  stock flow of the controller and its corner slacks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
THREADS = 2
CORNERS = ["slow", "fast"]

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ROW = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def route_violations(text):
    count = None
    for line in text.splitlines():
        if "Number of violations" in line:
            match = ROUTE_COUNT.search(line.strip())
            if not match:
                raise FlowError(f"unparsed router line: {line.strip()}")
            count = int(match.group(1))
    if count is None:
        raise FlowError("the router log holds no violation count")
    return count


def worst_slacks(text):
    slacks = {"max_delay/setup": [], "min_delay/hold": []}
    section = None
    in_rows = False
    for line in text.splitlines():
        header = GROUP.match(line.strip())
        if header:
            section, in_rows = header.group(1), False
        elif section and not in_rows:
            in_rows = line.startswith("-----")
        elif section and not line.strip():
            section = None
        elif section:
            row = ROW.match(line.strip())
            if not row:
                raise FlowError(f"unparsed slack line: {line.strip()}")
            slack = float(row.group(3))
            if slack < 0 if row.group(4) == "MET" else slack > 0:
                raise FlowError(f"slack and verdict disagree: {line.strip()}")
            slacks[section].append(slack)
    for name, values in slacks.items():
        if not values:
            raise FlowError(f"the timing report has no {name} paths")
    return min(slacks["max_delay/setup"]), min(slacks["min_delay/hold"])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise FlowError(f"the flow does not give {' '.join(missing) or 'its variables'}")
    return values


def run(command, log, env):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error}")
    if result.returncode:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-40:]))
        raise FlowError(f"{command[0]} failed, see {log}")


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    # Yosys's abc can hang where TERM is unset unless TMPDIR is /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-s", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # Fresh work area
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    names = ["LOG_DIR", "RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(make, names)

    # Synthesis to finish
    run(make + ["finish"], os.path.join(work, "flow.log"), env)
    violations = route_violations(read_text(os.path.join(variables["LOG_DIR"], "5_2_route.log")))

    # The flow reports its worst slack over both corners at once, so each
    # corner is timed again alone on the final design and its RCX parasitics.
    figures = [("route_violations", str(violations))]
    for corner in CORNERS:
        log = os.path.join(work, f"slack_{corner}.log")
        corner_env = dict(env,
                          CORNER_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
                          FINAL_ODB=os.path.join(variables["RESULTS_DIR"], "6_final.odb"),
                          FINAL_SPEF=os.path.join(variables["RESULTS_DIR"], "6_final.spef"),
                          CONSTRAINTS=os.path.join(FLOW, "naichop_ctrl.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             os.path.join(FLOW, "corner_slack.tcl")], log, corner_env)
        setup, hold = worst_slacks(read_text(log))
        figures += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"),
                    (f"hold_slack_{corner}_ns", f"{hold:.4f}")]

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow: {error}")
