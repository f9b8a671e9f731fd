#!/usr/bin/env python3
#==============================================================================
# run_times.py  Analysis time of every ngspice run
#==============================================================================
"""Reads the rusage figures that each ngspice run prints at the end of its
control block, from every deck NAME.sp with a log NAME.log under the given
folders (run.sp and run.log of a deck bench, the decks of a command bench),
and prints one line a run and the totals. A log without the rusage figures
fails, as does a folder with no run at all.

ngspice's reset starts a new circuit whose counters start from zero, so a
deck prints rusage before every reset and once at its end, and the blocks
of one log add up.

    python3 bench/run_times.py build/signoff/modulator [--run-minutes 20]
                               [--total-minutes 250]
"""
import argparse
import pathlib
import re
import sys

FIELDS = {
    "analysis_s": "Total analysis time (seconds)",
    "accepted":   "Accepted timepoints",
    "rejected":   "Rejected timepoints",
    "iterations": "Transient iterations",
    "load_s":     "Transient load time",
    "factor_s":   "Transient factor time",
}
LINE = re.compile(r"^\s*(.+?)\s*=\s*(\S+)\s*$")


def rusage(text):
    """Each rusage field summed over the blocks of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        for key, label in FIELDS.items():
            if match.group(1) == label:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise ValueError(f"unreadable {label}: {match.group(2)}") from None
                found[key] = found.get(key, 0.0) + value
    if "analysis_s" not in found:
        raise ValueError("no rusage figures")
    return found


def runs(folder):
    """(label, log) of every deck under folder; a deck without a log fails."""
    folder = pathlib.Path(folder)
    found = []
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.exists():
            raise ValueError(f"{deck} has no log")
        label = deck.parent.relative_to(folder).as_posix()
        if deck.stem != "run":
            label += f"/{deck.stem}"
        found.append((label, log))
    return found


def table(folders):
    rows = []
    for folder in folders:
        listed = runs(folder)
        if not listed:
            raise ValueError(f"no ngspice run under {folder}")
        for label, log in listed:
            try:
                rows.append((label, rusage(log.read_text(errors="replace"))))
            except ValueError as error:
                raise ValueError(f"{log}: {error}") from None
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--run-minutes", type=float)
    parser.add_argument("--total-minutes", type=float)
    options = parser.parse_args(argv)
    try:
        rows = table(options.folders)
    except (OSError, ValueError) as error:
        print(f"run_times.py: {error}", file=sys.stderr)
        return 1

    # one line a run
    print(f"{'run':48s} {'analysis s':>11s} {'accepted':>9s} {'rejected':>9s} {'iterations':>10s}")
    for label, figures in rows:
        print(f"{label:48s} {figures['analysis_s']:11.1f} {figures.get('accepted', 0):9.0f}"
              f" {figures.get('rejected', 0):9.0f} {figures.get('iterations', 0):10.0f}")

    # totals
    total = sum(figures["analysis_s"] for _, figures in rows) / 60
    label, longest = max(rows, key=lambda row: row[1]["analysis_s"])
    longest_minutes = longest["analysis_s"] / 60
    print(f"runs = {len(rows)}")
    print(f"analysis_cpu_min = {total:.2f}")
    print(f"longest_run_min = {longest_minutes:.2f}")
    print(f"longest_run: {label}")
    status = 0
    if options.run_minutes is not None and longest_minutes > options.run_minutes:
        print(f"run_times.py: {label} took {longest_minutes:.1f} minutes, over "
              f"{options.run_minutes:g}", file=sys.stderr)
        status = 1
    if options.total_minutes is not None and total > options.total_minutes:
        print(f"run_times.py: {total:.1f} CPU-minutes in all, over {options.total_minutes:g}",
              file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
