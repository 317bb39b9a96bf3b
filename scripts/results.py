#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py: figures of each specification row from a sign-off run
# ----------------------------------------------------------------------------
"""Print the figures of each specification row from a sign-off run folder.

The figures are those that the benches printed (post.log, command.log, or
run.log for a deck that prints its own), and the status is the row's entry
in report.json; nothing is judged here. The default table gives each row by
corner in Markdown. With --summary it is the datasheet's characterization
summary, an RST list-table of minimum, typical and maximum over every corner
and sample. Usage:
    python3 scripts/results.py [--summary] build/signoff/okaref

A run that printed no figure, such as one that stopped in the simulator,
is counted without a value. A run folder without a log, or a log line that
gives the row's figure as anything but a finite number, stops the script.
"""
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "command.log", "post.log")
TYPICAL = "tt"

# Conditions printed beside a row's name where the name alone would mislead;
# the datasheet's operating conditions (section 3) give the reason for each.
CONDITIONS = {"supply_sensitivity": "static VDD"}


class ResultsError(RuntimeError):
    pass


def read_figures(folder):
    """name -> value of every 'name = value' line that a run folder printed.

    A value that is not a finite number is kept as None, so that a row that
    asks for it can refuse it.
    """
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise ResultsError(f"{folder} holds none of {', '.join(LOGS)}")
    figures = {}
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                figures[match.group(1)] = value if math.isfinite(value) else None
    return figures


def configuration():
    """Corner names and spec rows of the locked limits and the project."""
    limits = tomllib.loads(Path("signoff/okaref.limits.toml").read_text())
    project = tomllib.loads(Path("signoff/okaref.toml").read_text())
    return [corner["name"] for corner in limits["corner"]], limits["spec"] + project.get("spec", [])


def statuses(run):
    """Row name -> status from a run's report.json."""
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except OSError:
        raise ResultsError(f"{path} is missing") from None
    except (ValueError, KeyError, TypeError):
        raise ResultsError(f"{path} holds no list of spec items") from None


# ----------------------------------------------------------------------------
# Runs of a row
# ----------------------------------------------------------------------------

def ramps_of(spec):
    return spec.get("at", {}).get("ramp_us", [None])


def runs(spec_root, spec, corner, ramps=None):
    """The row's figure from each of its run folders at one corner, None where a run printed none.

    A sampled row takes its sample folders alone and any other row the
    folders without a sample, at each of its ramps.
    """
    bench, name = spec["figure"].split(".")
    sampled = "samples" in spec
    found = []
    for ramp in ramps_of(spec) if ramps is None else ramps:
        for folder in sorted((spec_root / bench).glob(f"{corner}*")):
            label = folder.name
            if not folder.is_dir() or not (label == corner or label.startswith(corner + "_")):
                continue
            if ramp is not None and not re.search(rf"ramp_us_{ramp}(_|$)", label):
                continue
            if ("sample" in label) != sampled:
                continue
            figures = read_figures(folder)
            if name in figures and figures[name] is None:
                raise ResultsError(f"{folder} printed {name} as something other than a number")
            found.append(figures.get(name))
    return found


def label(spec):
    """The row's name, with its condition where it has one."""
    condition = CONDITIONS.get(spec["name"])
    return f"{spec['name']} ({condition})" if condition else spec["name"]


def bench_ran(run, spec):
    return (run / "spec" / spec["figure"].split(".")[0]).is_dir()


def number(value):
    return f"{value:.4g}"


# ----------------------------------------------------------------------------
# Rows by corner (Markdown)
# ----------------------------------------------------------------------------

def text(found, sampled):
    if not found:
        return "no value"
    if len(found) == 1 or not sampled:
        return " / ".join(number(v) for v in found)
    return f"{number(min(found))} to {number(max(found))} ({len(found)})"


def row_corners(spec, corner_names):
    """The corners that a row runs at: a sampled row without a corner list runs at tt alone."""
    if "corners" in spec:
        return spec["corners"]
    if "samples" in spec:
        return [TYPICAL]
    return corner_names


def bounds(spec, at_least, at_most):
    """The row's bounds, each after its sign."""
    parts = []
    if "min" in spec:
        parts.append(f"{at_least} {spec['min']:g}")
    if "max" in spec:
        parts.append(f"{at_most} {spec['max']:g}")
    return parts


def limit_text(spec):
    parts = bounds(spec, ">=", "<=")
    if spec.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def corner_table(run, status, corner_names, specs):
    lines = ["| Row | Limit | " + " | ".join(corner_names) + " | Status |",
             "|---|---|" + "---|" * len(corner_names) + "---|"]
    for spec in specs:
        if not bench_ran(run, spec):
            cells = ["not built"] * len(corner_names)
        else:
            corners = row_corners(spec, corner_names)
            cells = []
            for corner in corner_names:
                if corner not in corners:
                    cells.append("")
                    continue
                found = [v for v in runs(run / "spec", spec, corner) if v is not None]
                cells.append(text(found, "samples" in spec))
        lines.append(f"| {label(spec)} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {status.get(spec['name'], 'printed only')} |")
    return lines


# ----------------------------------------------------------------------------
# Characterization summary (RST)
# ----------------------------------------------------------------------------

SUMMARY_HEADER = ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Runs", "Source", "Status"]


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return bench
    if spec.get("cell") == "okaref_core":
        return "extracted array"
    return "transistors, schematic blocks with the extracted core"


def limit_rst(spec):
    parts = bounds(spec, "≥", "≤")
    if not parts:
        return "reported"
    return ", ".join(parts) + " (stretch)" * bool(spec.get("stretch"))


def summary(run, spec, corner_names):
    """Min, typ, max and run count of one row, as table cells.

    Typical is the tt run at the row's first ramp, or the median over the
    tt samples of a sampled row.
    """
    if not bench_ran(run, spec):
        return ["not run"] * 4
    corners = row_corners(spec, corner_names)
    every = []
    for corner in corner_names:
        if corner in corners:
            every += runs(run / "spec", spec, corner)
    if not every:
        return ["not run"] * 4
    found = [v for v in every if v is not None]
    count = f"{len(found)}" if len(found) == len(every) else f"{len(found)} of {len(every)}"
    if not found:
        return ["no value"] * 3 + [count]
    typical = ""
    if TYPICAL in corners:
        at_typical = [v for v in runs(run / "spec", spec, TYPICAL, ramps_of(spec)[:1]) if v is not None]
        typical = number(statistics.median(at_typical)) if at_typical else "no value"
    return [number(min(found)), typical, number(max(found)), count]


def summary_table(run, status, corner_names, specs):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [SUMMARY_HEADER]
    for spec in specs:
        low, typical, high, count = summary(run, spec, corner_names)
        rows.append([label(spec), limit_rst(spec), low, typical, high, spec.get("unit", ""),
                     count, source(spec), status.get(spec["name"], "printed only")])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def main(argv):
    arguments = argv[1:]
    summarize = "--summary" in arguments
    arguments = [word for word in arguments if word != "--summary"]
    if len(arguments) != 1:
        sys.exit("usage: python3 scripts/results.py [--summary] build/signoff/NAME")
    run = Path(arguments[0])
    try:
        status = statuses(run)
        corner_names, specs = configuration()
        table = summary_table if summarize else corner_table
        lines = table(run, status, corner_names, specs)
    except ResultsError as error:
        sys.exit(f"results: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
