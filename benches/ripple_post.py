#!/usr/bin/env python3
"""Supply-ripple figures from a converter run's log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import (MeasureError, bench_log, as_codes, code_shift, indexed,  # noqa: E402
                            read_figures)

INPUTS = 8
SETS = 2
VALID_LEVEL_V = 0.5
SAME_INPUT_V = 1e-6


def ripple_figures(text, count=INPUTS):
    """Return the codes on the corner's supply and under ripple."""
    figures = read_figures(text)
    inputs = indexed(figures, "vin", SETS * count)
    codes = as_codes(indexed(figures, "code", SETS * count))
    valids = indexed(figures, "valid", SETS * count)
    for index, level in enumerate(valids):
        if level < VALID_LEVEL_V:
            raise MeasureError(f"code_{index} was read outside its valid strobe")
    for index in range(count, SETS * count):
        if abs(inputs[index] - inputs[index % count]) > SAME_INPUT_V:
            raise MeasureError(f"vin_{index % count} and vin_{index} differ")
    return codes[:count], codes[count:]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = bench_log(argv)
        clean, rippled = ripple_figures(text)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("on the corner's supply: " + " ".join(str(code) for code in clean))
    print("with ripple:            " + " ".join(str(code) for code in rippled))
    print(f"code_shift_lsb = {code_shift(clean, rippled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
