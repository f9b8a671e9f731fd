#!/usr/bin/env python3
#==============================================================================
# crossings.py  Table of the block benches at the crossing corners
#==============================================================================
"""Usage: crossings.py FOLDER

FOLDER holds, for each bench, BENCH.log (what `signoff sim` printed) and
BENCH/ (its output folder). The table of every figure at every corner, the
rows judged and the run times goes to standard output as Markdown.
"""
import csv
import dataclasses
import pathlib
import re
import sys

FIGURE = re.compile(r"^([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


@dataclasses.dataclass
class Bench:
    name: str
    reported: list
    figures: dict
    rows: list
    failures: dict
    minutes: dict
    values: dict


def read_log(path):
    """Row lines and the runs that failed, from what signoff printed."""
    summary = re.compile(rf"^{re.escape(path.stem)} ([\w.+-]+): (.*)$")
    rows, failures, corners = [], {}, []
    for line in path.read_text().splitlines():
        if line.startswith("row "):
            rows.append(line[4:])
            continue
        match = summary.match(line)
        if not match:
            continue
        corners.append(match[1])
        if not re.match(r"\w+=", match[2]):
            failures[match[1]] = match[2]
    if not corners:
        raise ValueError(f"{path}: no run of the bench was reported")
    return corners, rows, failures


def run_figures(folder):
    """Every figure that each corner's deck and script printed, the last value of each name."""
    figures = {}
    for deck in sorted(folder.glob("spec/*/*/run.sp")):
        values = figures.setdefault(deck.parent.name, {})
        for log in ("run.log", "post.log"):
            if (deck.parent / log).exists():
                for line in (deck.parent / log).read_text(errors="replace").splitlines():
                    if match := FIGURE.match(line):
                        values[match[1]] = match[2]
    return figures


def run_minutes(folder):
    """Minutes from the deck's writing to the last file of each corner's run."""
    minutes = {}
    for deck in folder.glob("spec/*/*/run.sp"):
        last = max(path.stat().st_mtime for path in deck.parent.iterdir())
        minutes[deck.parent.name] = (last - deck.stat().st_mtime) / 60
    return minutes


def row_values(folder):
    values = {}
    path = folder / "spec" / "values.csv"
    if path.exists():
        with open(path, newline="") as stream:
            for entry in csv.DictReader(stream):
                values.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
    return values


def shown(value):
    return "-" if value is None else f"{float(value):.5g}"


def table(folder):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise ValueError(f"{folder}: no bench log")
    benches = []
    for log in logs:
        reported, rows, failures = read_log(log)
        benches.append(Bench(log.stem, reported, run_figures(folder / log.stem), rows, failures,
                             run_minutes(folder / log.stem), row_values(folder / log.stem)))
    corners = list(dict.fromkeys(corner for bench in benches
                                 for corner in [*bench.reported, *bench.figures, *bench.minutes]))

    def head(first):
        return f"| {first} | " + " | ".join(corners) + " |\n|---" + "|---" * len(corners) + "|"

    lines = ["# Crossing corners", "", "## Figures", "", head("Figure")]
    for bench in benches:
        names = list(dict.fromkeys(figure for values in bench.figures.values() for figure in values))
        for figure in names:
            cells = ["failed" if corner in bench.failures else shown(bench.figures.get(corner, {}).get(figure))
                     for corner in corners]
            lines.append(f"| {bench.name}.{figure} | " + " | ".join(cells) + " |")
        if not names:
            lines.append(f"| {bench.name} | " + " | ".join("failed" for _ in corners) + " |")

    lines += ["", "## Rows", "", head("Row")]
    for bench in benches:
        for row, where in bench.values.items():
            lines.append(f"| {row} | " + " | ".join(where.get(corner, "-") for corner in corners) + " |")
    lines.append("")
    lines += [f"- {bench.name}: {row}" for bench in benches for row in bench.rows]

    lines += ["", "## Failed runs", ""]
    failed = [f"- {bench.name} at {corner}: {text}" for bench in benches
              for corner, text in bench.failures.items()]
    lines += failed or ["None."]

    lines += ["", "## Run time (minutes)", "", head("Bench")]
    for bench in benches:
        lines.append(f"| {bench.name} | " + " | ".join(
            f"{bench.minutes[corner]:.1f}" if corner in bench.minutes else "-" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(pathlib.Path(sys.argv[1])), end="")
    except (OSError, ValueError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
