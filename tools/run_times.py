#!/usr/bin/env python3
"""Run times of a sign-off, from the files of its run folders."""

import argparse
import os
import sys

# Files that a run writes when it starts, and the logs that it writes until it ends
STARTS = ("run.log.cmd", "command.log.cmd")
LOGS = ("run.log", "post.log", "command.log")


class TimesError(Exception):
    pass


def run_folders(root):
    """Every run folder under root, named by its path below root."""
    found = []
    for folder, _, files in os.walk(root):
        if any(name in files for name in STARTS):
            found.append(folder)
    if not found:
        raise TimesError(f"no run folder under {root}")

    # Leave out a folder that holds runs of its own, such as a planted fault's copy of the project
    return sorted(folder for folder in found if not any(other.startswith(folder + os.sep) for other in found))


def span(folder):
    """Start and end of one run, from the times its files were written."""
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS
              if os.path.isfile(os.path.join(folder, name))]
    ends = [os.path.getmtime(os.path.join(folder, name)) for name in LOGS
            if os.path.isfile(os.path.join(folder, name))]
    if not starts or not ends:
        raise TimesError(f"{folder} has no start or no log")
    return min(starts), max(ends)


def most_at_once(spans):
    """Largest number of runs that overlap, and the time at which it is reached."""
    events = sorted([(start, 1) for start, _ in spans] + [(end, -1) for _, end in spans])
    count = best = 0
    when = events[0][0]
    for moment, step in events:
        count += step
        if count > best:
            best, when = count, moment
    return best, when


def main(argv=None):
    parser = argparse.ArgumentParser(description="run times of a sign-off from its run folders")
    parser.add_argument("roots", nargs="+", help="sign-off output folders, such as build/signoff/budboost")
    parser.add_argument("--longest", type=int, default=0, help="print only this many of the longest runs")
    args = parser.parse_args(argv)
    rows = []
    try:
        for root in args.roots:
            for folder in run_folders(root):
                start, end = span(folder)
                rows.append((os.path.relpath(folder, os.path.dirname(os.path.normpath(root))), start, end))
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    first = min(start for _, start, _ in rows)
    rows.sort(key=lambda row: row[2] - row[1], reverse=True)
    shown = rows[:args.longest] if args.longest else rows
    print(f"{'run':60s} {'start s':>8s} {'wall s':>8s}")
    for name, start, end in shown:
        print(f"{name:60s} {start - first:8.0f} {end - start:8.0f}")
    count, when = most_at_once([(start, end) for _, start, end in rows])
    total = sum(end - start for _, start, end in rows)
    print(f"runs {len(rows)}, run-minutes {total / 60:.1f}, at most {count} at once ({when - first:.0f} s in), "
          f"last end {max(end for _, _, end in rows) - first:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
