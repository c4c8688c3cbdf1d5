#!/usr/bin/env python3
"""Whole-converter sine figures from the sine deck's log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import (MeasureError, as_codes, bench_log, indexed,  # noqa: E402
                            read_figures, sndr_db, spurs_dbc)

VALID_LEVEL_V = 0.5


def sine_figures(text):
    figures = read_figures(text)
    for name in ("frames", "cycles"):
        if name not in figures:
            raise MeasureError(f"{name} is missing")
    count = figures["frames"]
    if count != int(count) or count < 1:
        raise MeasureError(f"frames = {count} is no frame count")
    codes = as_codes(indexed(figures, "code", int(count)))
    for index, level in enumerate(indexed(figures, "valid", int(count))):
        if level < VALID_LEVEL_V:
            raise MeasureError(f"code_{index} was read outside its valid strobe")
    if min(codes) == 0 or max(codes) == 1023:
        raise MeasureError("the record clips")
    cycles = figures["cycles"]
    sfdr, third = spurs_dbc(codes, cycles)
    return codes, {"sndr_db": sndr_db(codes, cycles), "sfdr_db": sfdr, "h3_dbc": third}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        codes, figures = sine_figures(bench_log(argv))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
