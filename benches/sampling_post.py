#!/usr/bin/env python3
"""Sampling-network SNDR from the sampling bench's log."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.measure import MeasureError, bench_log, indexed, read_figures, sine_fit  # noqa: E402

STAGE1_STEP_V = 1.6 / 64
LSB_PER_CODE = 16


def sampling_figures(text):
    """Fit code + scale * top-plate difference to the input sine.

    Each sample is its stage-1 code plus the top-plate difference scaled back
    to codes, with the scale fitted, as the second stage would read it.
    """
    figures = read_figures(text)
    for name in ("frames", "cycles", "sample_warm", "code_warm"):
        if name not in figures or not math.isfinite(figures[name]):
            raise MeasureError(f"{name} is missing")
    count = figures["frames"]
    if count != int(count) or count < 1:
        raise MeasureError(f"frames = {count} is no frame count")
    residues = indexed(figures, "sample", int(count))
    codes = indexed(figures, "code", int(count))
    if any(code != round(code) or not 0 <= code <= 63 for code in codes + [figures["code_warm"]]):
        raise MeasureError("a stage-1 code is no 6-bit code")
    cycles = figures["cycles"]
    offset, amplitude, phase, (scale,), residuals = sine_fit(codes, cycles, [residues])
    noise = sum(value * value for value in residuals) / len(residuals)
    if noise == 0:
        raise MeasureError("the record fits a sine exactly, so its SNDR is unbounded")
    sndr = 10 * math.log10(amplitude * amplitude / 2 / noise)
    if scale == 0:
        raise MeasureError("the top-plate difference carries no signal")

    # The warm-up frame comes one frame before the first fitted one.
    angle = -2 * math.pi * cycles / count
    predicted = offset + amplitude * math.sin(angle + phase)
    warm = figures["code_warm"] - scale * figures["sample_warm"]
    return {"sndr_db": sndr,
            "amplitude_v": amplitude * STAGE1_STEP_V,
            "readout_gain": 1 / (scale * STAGE1_STEP_V),
            "startup_error_lsb": abs(warm - predicted) * LSB_PER_CODE}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = bench_log(argv)
        figures = sampling_figures(text)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fitted {int(read_figures(text)['frames'])} frames")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
