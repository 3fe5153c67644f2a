#!/usr/bin/env python3
"""Whole-circuit figures at two simulator settings, side by side."""

import argparse
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# Largest difference that a setting may make, by the kind of figure
MEAN_MV = 2.0
PEAK_PCT = 5.0
TIME_PCT = 2.0
LEVELS = {"5v0": 5.0, "4v5": 4.5, "4v0": 4.0, "3v5": 3.5}

# Figures of each kind, as the whole-circuit benches print them
MEANS = re.compile(r"^(rail_settled|rail_mean|prior_mean\d?|mean_\dv\d|model_rail_mean)$")
MEAN_PCT = re.compile(r"^mean_pct_(\dv\d)$")
PEAKS = re.compile(r"^(ripple\w*|gate_stress|drain_stress|junction_forward|off_max|rail_min_\w+|power\w*|"
                   r"cycle_energy\w*|regulation5)$")
TIMES = re.compile(r"^(t_\w+|model_t_rail_us)$")
COUNTS = re.compile(r"^(skip_periods|periods_\w+|\w+_periods|wrong_outputs|state_samples)$")


class CompareError(Exception):
    pass


# Logs of a run folder that hold figures: a deck's own, its post-script's, and a command bench's
LOGS = ("run.log", "post.log", "command.log")


def read_figures(folder):
    """Every "name = number" line of a run folder's logs; a folder that holds none fails."""
    paths = [os.path.join(folder, name) for name in LOGS if os.path.isfile(os.path.join(folder, name))]
    if not paths:
        raise CompareError(f"no log in {folder}")
    figures = {}
    for path in paths:
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise CompareError(f"{folder} holds no figures")
    return figures


def judge(name, reference, trial):
    """Difference of one figure and whether it is inside its tolerance, or None for a figure of no kind."""
    if MEANS.match(name):
        difference = (trial - reference) * 1e3
        return f"{difference:+.2f} mV", abs(difference) <= MEAN_MV
    match = MEAN_PCT.match(name)
    if match:
        difference = (trial - reference) / 100 * LEVELS[match.group(1)] * 1e3
        return f"{difference:+.2f} mV", abs(difference) <= MEAN_MV
    if COUNTS.match(name):
        return f"{trial - reference:+.0f}", trial == reference
    for pattern, limit in ((PEAKS, PEAK_PCT), (TIMES, TIME_PCT)):
        if pattern.match(name):
            if reference == trial:
                return "+0.00%", True
            if reference == 0:
                return f"{trial:+.3g} from 0", False
            difference = 100 * (trial - reference) / abs(reference)
            return f"{difference:+.2f}%", abs(difference) <= limit
    return None


def compare(reference, trial, names=None):
    """Rows of (name, reference, trial, difference, inside) for every judged figure of the reference run.

    A figure of the reference that the trial run lacks fails.
    """
    rows = []
    for name in names or sorted(reference):
        if name not in reference:
            raise CompareError(f"the reference run printed no {name}")
        verdict = judge(name, reference[name], trial.get(name, float("nan")))
        if verdict is None:
            continue
        if name not in trial:
            rows.append((name, reference[name], None, "missing", False))
            continue
        rows.append((name, reference[name], trial[name], *verdict))
    if not rows:
        raise CompareError("no figure of a judged kind in the reference run")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the figures of one bench at two simulator settings")
    parser.add_argument("reference", help="run folder at the reference setting")
    parser.add_argument("trial", help="run folder at the setting tried")
    parser.add_argument("--names", nargs="*", help="figures to compare (default every judged one)")
    args = parser.parse_args(argv)
    try:
        rows = compare(read_figures(args.reference), read_figures(args.trial), args.names)
    except CompareError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 2
    for name, reference, trial, difference, inside in rows:
        shown = "missing" if trial is None else f"{trial:.6g}"
        print(f"{name:24s} {reference:12.6g} {shown:>12s} {difference:>14s} {'ok' if inside else 'OUTSIDE'}")
    outside = sum(1 for row in rows if not row[4])
    print(f"tolerance: {len(rows) - outside} of {len(rows)} figures inside")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
