#!/usr/bin/env python3
"""Staircase figures from a converter run's log."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import (MeasureError, bench_log, as_codes, endpoint_fit_errors,  # noqa: E402
                            indexed, max_abs, read_figures, stage2_codes)

INPUTS = 8
VALID_LEVEL_V = 0.5


def staircase_figures(text, count=INPUTS, probes=0):
    """Codes, endpoint-fit errors and stage-2 codes of the inputs, probes last.

    Probes are extra inputs aimed at the stage-2 redundancy; they are judged
    against the line through the staircase's end codes and don't set it.
    """
    figures = read_figures(text)
    total = count + probes
    inputs = indexed(figures, "vin", total)
    codes = as_codes(indexed(figures, "code", total))
    stage1 = as_codes(indexed(figures, "stage1", total), bits=6)
    valids = indexed(figures, "valid", total)
    for index, level in enumerate(valids):
        if level < VALID_LEVEL_V:
            raise MeasureError(f"code_{index} was read outside its valid strobe")
    errors = endpoint_fit_errors(inputs[:count], codes[:count], inputs[count:], codes[count:])
    return codes, errors, stage2_codes(codes, stage1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--probes", type=int, default=0, help="redundancy probes after the inputs")
    parser.add_argument("log", nargs="?", help="the run's log; run.log in $SIGNOFF_DIR if omitted")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        text = bench_log([args.log] if args.log else [])
        codes, errors, stage2 = staircase_figures(text, probes=args.probes)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("endpoint-fit errors: " + " ".join(f"{error:+.2f}" for error in errors))
    print("stage-2 codes: " + " ".join(str(code) for code in stage2))
    print(f"stage2_min = {min(stage2)}")
    print(f"stage2_max = {max(stage2)}")
    print(f"max_error_lsb = {max_abs(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
