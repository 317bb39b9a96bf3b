#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py: table of each row's figures by corner from a sign-off run
# ----------------------------------------------------------------------------
"""Print the figures of each specification row at each corner.

It reads the figures that the benches printed in a sign-off run folder
(post.log, command.log, or run.log for a deck that prints its own) and the
row's status from report.json; it judges nothing. Sampled rows give the range
over their samples. Usage:
    python3 scripts/results.py build/signoff/okaref
"""
import json
import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")


def read_figures(folder):
    """name -> value of every 'name = value' line that a run folder printed."""
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def configuration():
    """Corner names and spec rows of the locked limits and the project."""
    limits = tomllib.loads(Path("signoff/okaref.limits.toml").read_text())
    project = tomllib.loads(Path("signoff/okaref.toml").read_text())
    return [corner["name"] for corner in limits["corner"]], limits["spec"] + project.get("spec", [])


def values(spec_root, figure, corner, ramp, sampled):
    """The figure from each run of one corner (and ramp) of a row, its samples alone if sampled."""
    bench, name = figure.split(".")
    found = []
    for folder in sorted((spec_root / bench).glob(f"{corner}*")):
        label = folder.name
        if ramp is not None and not re.search(rf"ramp_us_{ramp}(_|$)", label):
            continue
        if ("sample" in label) != sampled:
            continue
        figures = read_figures(folder)
        if name in figures:
            found.append(figures[name])
    return found


def text(found, sampled):
    if not found:
        return "no value"
    if len(found) == 1 or not sampled:
        return " / ".join(f"{v:.4g}" for v in found)
    return f"{min(found):.4g} to {max(found):.4g} ({len(found)})"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if spec.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 scripts/results.py build/signoff/NAME")
    run = Path(argv[1])
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    corner_names, specs = configuration()
    print("| Row | Limit | " + " | ".join(corner_names) + " | Status |")
    print("|---|---|" + "---|" * len(corner_names) + "---|")
    for spec in specs:
        if not (run / "spec" / spec["figure"].split(".")[0]).is_dir():
            cells = ["not built"] * len(corner_names)
        else:
            corners = spec.get("corners", corner_names)
            sampled = "samples" in spec
            ramps = spec.get("at", {}).get("ramp_us", [None])
            cells = []
            for corner in corner_names:
                if corner not in corners:
                    cells.append("")
                    continue
                found = []
                for ramp in ramps:
                    found += values(run / "spec", spec["figure"], corner, ramp, sampled)
                cells.append(text(found, sampled))
        print(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells)
              + f" | {status.get(spec['name'], 'printed only')} |")


if __name__ == "__main__":
    main(sys.argv)
