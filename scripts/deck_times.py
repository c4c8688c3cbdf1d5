#!/usr/bin/env python3
"""Run time of each deck at each corner, from a signoff output folder."""

import argparse
import re
import sys
from pathlib import Path

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")
BOUND_MIN = 15.0


class TimingError(Exception):
    """A run folder that can't give its time."""


def run_minutes(folder):
    """Minutes from the command line of a deck or command to its log's last line."""
    for name in ("run", "command"):
        command = folder / f"{name}.log.cmd"
        log = folder / f"{name}.log"
        if command.is_file() or log.is_file():
            break
    for path in (command, log):
        if not path.is_file():
            raise TimingError(f"{path} is missing")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{log} is older than its command line")
    return seconds / 60.0


def deck_times(spec_folder):
    """{bench: {corner: (worst minutes, runs)}} over every run folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimingError(f"{spec_folder} is not a folder")
    table = {}
    for bench in sorted(p for p in spec_folder.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            match = RUN_FOLDER.match(run.name)
            if not match:
                raise TimingError(f"{run} is not a corner or sample folder")
            minutes = run_minutes(run)
            corner = match.group("corner")
            worst, runs = table.setdefault(bench.name, {}).get(corner, (0.0, 0))
            table[bench.name][corner] = (max(worst, minutes), runs + 1)
    if not table:
        raise TimingError(f"{spec_folder} holds no runs")
    return table


def total_minutes(spec_folder):
    """Sum of every run's minutes, samples included."""
    total = 0.0
    for bench in Path(spec_folder).iterdir():
        if bench.is_dir():
            for run in bench.iterdir():
                if run.is_dir():
                    total += run_minutes(run)
    return total


def format_table(table, corners):
    lines = ["| Deck | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for bench, by_corner in table.items():
        cells = []
        for corner in corners:
            if corner in by_corner:
                worst, runs = by_corner[corner]
                cells.append(f"{worst:.1f}" + (f" (worst of {runs})" if runs > 1 else ""))
            else:
                cells.append("not run")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="signoff output folder, such as build/signoff/skorvi")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_hot")
    args = parser.parse_args(argv)
    print(f"reading run folders under {args.out}/spec")
    try:
        table = deck_times(Path(args.out) / "spec")
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("Minutes from command line to last log line, one ngspice thread a run:")
    print(format_table(table, args.corners.split(",")))
    total = total_minutes(Path(args.out) / "spec")
    print(f"all runs: {total:.0f} minutes in all, about {total / 2:.0f} on two cores")
    over = [f"{bench} at {corner}" for bench, by_corner in table.items()
            for corner, (worst, _) in by_corner.items() if worst >= BOUND_MIN]
    print(f"decks at or over {BOUND_MIN:.0f} minutes: " + (", ".join(over) if over else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
