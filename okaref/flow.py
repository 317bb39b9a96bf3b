# ----------------------------------------------------------------------------
# flow.py: stock ORFS flow on okaref_reg, routing and slack
# ----------------------------------------------------------------------------
"""Place and route okaref_reg with the stock ORFS flow and time the result.

The flow runs from rtl/flow/config.mk in a fresh folder. The routing
violations are read from the detailed router's log and its report, which
must agree. The final database is then timed at the slow and the fast
corner, each in its own openroad session with that corner's Liberty, the
SDC and its 5 % derate, and the flow's extracted parasitics. The worst of
the two corners is the figure.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
SDC = ROOT / "rtl" / "flow" / "okaref_reg.sdc"
TIMING = ROOT / "rtl" / "flow" / "timing.tcl"
DESIGN = "ihp-sg13g2/okaref_reg/base"

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
VIOLATION_ENTRY = re.compile(r"^violation type:", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", re.M)


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(log_text, report_text):
    """Violations after the router's last iteration, checked against its report."""
    counts = [line.strip() for line in log_text.splitlines() if "Number of violations" in line]
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    last = VIOLATIONS.match(counts[-1])
    if not last:
        raise FlowError(f"cannot read the router's last count: {counts[-1]}")
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed router did not complete")
    final = int(last.group(1))
    listed = len(VIOLATION_ENTRY.findall(report_text))
    if listed != final:
        raise FlowError(f"the router's log gives {final} violations and its report lists {listed}")
    return final


def timing_figures(text):
    """Worst setup and hold slack of one openroad timing session."""
    annotation = dict((kind, int(count)) for count, kind in UNANNOTATED.findall(text))
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise FlowError("the timing session gives no parasitic annotation report")
    if any(annotation.values()):
        raise FlowError(f"drivers without extracted parasitics: {annotation}")
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise FlowError(f"{name} is printed twice")
        figures[name] = value
    result = {}
    for name in ("endpoints", "setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise FlowError(f"the timing session printed no {name}")
        try:
            result[name] = float(figures[name])
        except ValueError:
            raise FlowError(f"{name} = {figures[name]} is not a number") from None
    if result["endpoints"] < 1:
        raise FlowError("the timing session found no endpoints")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        # OpenSTA gives a huge slack when no path is constrained.
        if not abs(result[name]) < 1e3:
            raise FlowError(f"{name} = {result[name]} is not a slack of a timed path")
    return result


def worst(by_corner):
    """Smallest value over the corners, with the corner that gives it."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log, **options):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                **options).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text()


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"],
        folder / "make.log", cwd=folder)
    return Path(flow_home)


def time_corner(folder, flow_home, corner):
    results = folder / "results" / DESIGN
    environment = dict(os.environ,
                       OKAREF_ODB=str(results / "6_final.odb"),
                       OKAREF_SPEF=str(results / "6_final.spef"),
                       OKAREF_SDC=str(SDC),
                       OKAREF_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib"
                                          / CORNER_LIBERTY[corner]))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING)],
               folder / f"timing_{corner}.log", cwd=folder, env=environment)
    return timing_figures(text)


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    flow_home = run_flow(folder)
    violations = route_violations(read_report(folder / "logs" / DESIGN / "5_2_route.log"),
                                  read_report(folder / "reports" / DESIGN / "5_route_drc.rpt"))
    timed = {corner: time_corner(folder, flow_home, corner) for corner in CORNER_LIBERTY}

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60

    print(f"route_violations = {violations}")
    for corner, figures in timed.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        _, value = worst({corner: figures[name] for corner, figures in timed.items()})
        print(f"{name} = {value:.4f}")
    print(f"flow_cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
