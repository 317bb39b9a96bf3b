#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cputime.py: CPU minutes of each bench from a sign-off run folder
# ----------------------------------------------------------------------------
"""Print each bench's ngspice time from the run folders of a sign-off run.

Every ngspice run of the benches is one thread, and a command bench runs its
ngspice runs one after another, so the wall time from the start of a run
(run.log.cmd or command.log.cmd written) to its last log line (run.log or
command.log written) is its CPU time, as long as no more runs than cores ran
at once.
Usage: python3 scripts/cputime.py build/signoff/okaref/spec
"""
import statistics
import sys
from pathlib import Path


def run_minutes(folder):
    """Minutes of each run under folder, from its command and log times.

    A fault's folder holds the log of the whole patched run beside the runs
    of its spec folder, so only runs inside a spec folder are counted.
    """
    minutes = []
    commands = sorted(Path(folder).rglob("run.log.cmd")) + sorted(Path(folder).rglob("command.log.cmd"))
    for command in commands:
        if "spec" not in command.parts:
            continue
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            raise SystemExit(f"{log}: missing, so the run's time is unknown")
        minutes.append((log.stat().st_mtime - command.stat().st_mtime) / 60)
    return minutes


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 scripts/cputime.py build/signoff/NAME/spec")
    root = Path(argv[1])
    benches = sorted(path for path in root.iterdir() if path.is_dir())
    if not benches:
        sys.exit(f"{root}: no bench folders")
    print("bench       runs  total_min  median_min  max_min")
    grand = 0.0
    for bench in benches:
        minutes = run_minutes(bench)
        if not minutes:
            sys.exit(f"{bench}: no runs")
        grand += sum(minutes)
        print(f"{bench.name:10s} {len(minutes):5d} {sum(minutes):10.1f} "
              f"{statistics.median(minutes):11.2f} {max(minutes):8.2f}")
    print(f"all        {'':5s} {grand:10.1f}")


if __name__ == "__main__":
    main(sys.argv)
