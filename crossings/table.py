#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# table.py: figures of the crossing runs as a text table
# ----------------------------------------------------------------------------
"""Print one line a crossing with the main figure of each bench.

Reads the run folders that `signoff sim` left under OUT/spec, takes every
"name = value" line of each run's log and post log, and prints "fails" with
the run's last error line where a figure is missing.
Usage: python3 crossings/table.py crossings/okaref.toml build/crossings
"""
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = [
    ("function", "error_lsb", "function LSB"),
    ("settling", "settle_ns", "settling ns"),
    ("current", "idd_ma", "IDD mA"),
    ("startup", "settle_us", "startup us"),
    ("startup", "final_full_scale_mv", "full scale mV"),
    ("loop", "phase_margin_deg", "margin deg"),
    ("startup", "shifter_changes_after_enable", "changes after enable"),
    ("detector", "release_vddd", "release VDDD V"),
    ("detector", "enable_margin", "enable margin V"),
]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$")
ERROR = re.compile(r"error|too small|abort|failed|stop|quit|traceback|:\s", re.I)


def run_folder(bench_folder, corner):
    """The run folder of a corner, with or without parameters in its name."""
    for folder in sorted(bench_folder.glob(f"{corner}*")):
        rest = folder.name[len(corner):]
        if folder.is_dir() and (rest == "" or re.match(r"_[a-z]+_[a-z]+_", rest)):
            return folder
    return None


def figures_of(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def last_error(folder):
    lines = []
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            lines += [line.strip() for line in path.read_text(errors="replace").splitlines()
                      if line.strip() and ERROR.search(line)]
    return lines[-1] if lines else "no log"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 crossings/table.py CONFIG OUT")
    config = tomllib.loads(Path(argv[1]).read_text())
    corners = [corner["name"] for corner in config["corner"] if corner["name"] != "tt"]
    spec = Path(argv[2]) / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec}: no run folders")

    # benches left out of the run (CROSSING_BENCHES) get no column
    columns = [column for column in COLUMNS if (spec / column[0]).is_dir()]
    if not columns:
        sys.exit(f"{spec}: no bench of the table was run")
    header = ["crossing"] + [title for _, _, title in columns]
    rows = []
    notes = []
    for corner in corners:
        row = [corner]
        for bench, figure, _ in columns:
            folder = run_folder(spec / bench, corner)
            if folder is None:
                row.append("not run")
                continue
            value = figures_of(folder).get(figure)
            if value is None:
                row.append("fails")
                note = f"{corner} {bench}: {last_error(folder)}"
                if note not in notes:
                    notes.append(note)
            else:
                row.append(f"{value:.4g}")
        rows.append(row)

    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    for line in [header] + rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    for note in notes:
        print(note)
    if any("fails" in row or "not run" in row for row in rows):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
