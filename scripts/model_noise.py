#!/usr/bin/env python3
"""Noise and sampling parameters of the model at signoff's corner."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi import noise  # noqa: E402
from skorvi.measure import MeasureError  # noqa: E402
from skorvi.spice import Corner  # noqa: E402


def main():
    start = time.process_time()
    try:
        corner = Corner()
        print(f"{corner.name}: sampling parameters", flush=True)
        sampling = noise.sampling_parameters(corner)
        check = noise.sampling_check(corner)
        print(f"{corner.name}: noise parameters", flush=True)
        estimates = noise.noise_parameters(corner)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {**estimates, **sampling}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    bad += [name for name, value in estimates.items() if not value > 0]
    if bad:
        print("error: not a positive finite figure: " + ", ".join(bad), file=sys.stderr)
        return 1

    for name, value in {**figures, **check}.items():
        print(f"{name} = {value:.6g}")
    gap = abs(check["samp_sndr_model_db"] - check["samp_sndr_bench_db"])
    print(f"sampling SNDR: {check['samp_sndr_bench_db']:.2f} dB from the read-out, "
          f"{check['samp_sndr_model_db']:.2f} dB from the fitted error alone ({gap:.2f} dB apart), "
          f"{check['samp_sndr_steady_db']:.2f} dB without the start-up's drift")
    gap = abs(check["samp_sndr_plates_model_db"] - check["samp_sndr_plates_db"])
    print(f"held plates: {check['samp_sndr_plates_db']:.2f} dB, "
          f"{check['samp_sndr_plates_model_db']:.2f} dB from their fitted error alone ({gap:.2f} dB apart)")

    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu_s = {cpu:.1f}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "noise.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in figures.items()))
    print(f"wrote {folder / 'noise.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
