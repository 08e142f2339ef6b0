#!/usr/bin/env python3
"""Wall time of every bench run that a signoff run left behind."""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py BUILD_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(spec.glob("*/*/command.log.cmd"))
    if not runs:
        sys.exit("no bench runs under %s" % spec)
    print("== bench times (wall, from each run's command and log files)")
    total = 0.0
    for started in runs:
        log = started.with_name("command.log")
        if log.exists():
            seconds = log.stat().st_mtime - started.stat().st_mtime
            total += seconds
            text = "%7.1f min" % (seconds / 60)
        else:
            text = "  no log"
        print("%-10s %-20s %s" % (started.parent.parent.name, started.parent.name, text))
    print("%-31s %7.1f min of bench time in all" % ("", total / 60))


if __name__ == "__main__":
    main()
