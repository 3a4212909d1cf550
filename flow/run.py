import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "orfs"
RESULTS = WORK / "results" / "sky130hd" / "amux_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "amux_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "amux_ctrl" / "base"
SETTINGS = [ROOT / "flow" / name for name in ("config.mk", "post_cts.tcl", "padding.tcl")]

# Guards against a hang only; a time-out fails the run
FLOW_TIMEOUT = 1200
SLACK_TIMEOUT = 300

# CORNERS
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}

UNCONSTRAINED = 1e30
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns|antenna_violations) = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def run(command, timeout, log, env=None):
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"can't start {command[0]}: {error}")
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text()


# PARSING
def corner_figures(text):
    figures = {name: value for name, value in FIGURE.findall(text)}
    missing = {"setup_slack_ns", "hold_slack_ns", "antenna_violations"} - figures.keys()
    if missing:
        raise FlowError(f"no {', '.join(sorted(missing))} in the timing output")
    try:
        setup, hold = float(figures["setup_slack_ns"]), float(figures["hold_slack_ns"])
        antenna = int(figures["antenna_violations"])
    except ValueError as error:
        raise FlowError(f"unreadable timing figure: {error}")

    # OpenSTA gives a slack of 1e39 or INF when no path is constrained
    if not (abs(setup) < UNCONSTRAINED and abs(hold) < UNCONSTRAINED) or antenna < 0:
        raise FlowError(f"unusable timing figures {figures}")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "antenna_violations": antenna}


def worst(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return {name: (max if name == "antenna_violations" else min)(figures[name] for figures in corners.values())
            for name in ("setup_slack_ns", "hold_slack_ns", "antenna_violations")}


def drc_report_count(path):
    if not path.is_file():
        raise FlowError(f"missing routing DRC report {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    count = sum(line.lstrip().startswith("violation type:") for line in lines)
    if lines and not count:
        raise FlowError(f"unreadable routing DRC report {path}")
    return count


def drc_metric(path):
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no routing DRC count in {path}: {error}")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"unreadable routing DRC count {value!r} in {path}")
    return value


# FLOW
def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    WORK.mkdir(parents=True, exist_ok=True)

    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
            "FLOW_VARIANT=base"]

    # ORFS follows the RTL and the SDC but not its own settings, so a changed setting starts afresh
    final = RESULTS / "6_final.odb"
    if final.exists() and max(path.stat().st_mtime for path in SETTINGS) > final.stat().st_mtime:
        run(make + ["clean_all"], FLOW_TIMEOUT, WORK / "clean.log")
    run(make + ["finish"], FLOW_TIMEOUT, WORK / "flow.log")

    corners = {}
    for corner, (liberty, rules) in CORNERS.items():
        env = dict(os.environ, FLOW_LIBERTY=str(pdk / LIBERTY.format(liberty)),
                   FLOW_DATABASE=str(RESULTS / "6_final.odb"), FLOW_CONSTRAINTS=str(RESULTS / "6_final.sdc"),
                   FLOW_RULES=str(pdk / RULES.format(rules)), FLOW_CORNER=corner)
        text = run(["openroad", "-exit", "-no_init", "-threads", "2", str(ROOT / "flow" / "slack.tcl")],
                   SLACK_TIMEOUT, WORK / f"slack_{corner}.log", env)
        corners[corner] = corner_figures(text)
        print(f"{corner}: setup {corners[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {corners[corner]['hold_slack_ns']:.3f} ns", file=sys.stderr)

    figures = worst(corners)
    routing = max(drc_report_count(REPORTS / "5_route_drc.rpt"), drc_metric(LOGS / "5_2_route.json"))
    print(f"routing DRC {routing}, antenna {figures['antenna_violations']}", file=sys.stderr)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {routing + figures['antenna_violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
