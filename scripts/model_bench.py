#!/usr/bin/env python3
"""Converter model at one corner: SNDR, DNL and INL."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi import model  # noqa: E402
from skorvi.characterise import block_parameters  # noqa: E402
from skorvi.measure import MeasureError, sndr_db  # noqa: E402
from skorvi.noise import noise_parameters, sampling_parameters  # noqa: E402
from skorvi.spice import Corner  # noqa: E402

# Fixed draws: the array's capacitor mismatch and the noise sequence
MISMATCH_SEED = 20261
NOISE_SEED = 7

SINE_POINTS = 4096
SINE_HZ = 1.0e6
SINE_DBFS = -0.5
FULL_SCALE_V = 0.8
HITS_PER_CODE = 64

# The whole-converter sine of benches/sine.sp: 13 cycles in 64 conversions,
# 0.79 V, with comp1's 15 mV shift of either sign
SHORT_POINTS = 64
SHORT_CYCLES = 13
SHORT_AMP_V = 0.79
SHORT_OFFSET_V = 0.015


def corner_parameters(corner):
    params = block_parameters(corner)
    params.update(noise_parameters(corner))
    params.update(sampling_parameters(corner))
    return params


def write_parameters(params, path):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in sorted(params.items())))


def main():
    try:
        corner = Corner()
        params = corner_parameters(corner)
        write_parameters(params, corner.folder / "params.txt")
        for name, value in sorted(params.items()):
            print(f"{name} = {value:.6g}")
        image = model.compile_bench(corner.folder)
        drawn = model.with_mismatch(params, MISMATCH_SEED)

        # Sine near 1 MHz, noise and mismatch
        cycles = model.coherent_cycles(SINE_HZ, SINE_POINTS)
        amplitude = FULL_SCALE_V * 10 ** (SINE_DBFS / 20)
        pairs = model.run(image, drawn, "sine", SINE_POINTS, corner.folder, "sine", seed=NOISE_SEED,
                          cycles=cycles, amp=amplitude)
        codes = [code for _, code in pairs]
        if min(codes) == 0 or max(codes) == 1023:
            raise MeasureError("the -0.5 dBFS sine clips")
        print(f"sine_hz = {cycles / SINE_POINTS * model.FRAME_RATE_HZ:.6g}")
        print(f"sndr_db = {sndr_db(codes, cycles):.2f}")

        # Code density, noise and mismatch
        start, stop, count = model.ramp_inputs(HITS_PER_CODE)
        pairs = model.run(image, drawn, "ramp", count, corner.folder, "ramp", seed=NOISE_SEED,
                          vstart=start, vstop=stop)
        dnl, inl, fewest = model.code_density([code for _, code in pairs])
        print(f"dnl_lsb = {max(abs(value) for value in dnl):.3f}")
        print(f"inl_lsb = {max(abs(value) for value in inl):.3f}")
        print(f"missing_codes = {sum(1 for value in dnl if value <= -1)}")
        print(f"fewest_hits = {fewest}")

        # The transistor sine's record, no noise or mismatch, for comparison
        quiet = model.without_noise(params)
        for label, shift in (("low", -SHORT_OFFSET_V), ("high", SHORT_OFFSET_V)):
            shifted = dict(quiet, comp1_offset_v=quiet["comp1_offset_v"] + shift)
            pairs = model.run(image, shifted, "sine", SHORT_POINTS, corner.folder, f"sine64_{label}",
                              cycles=SHORT_CYCLES, amp=SHORT_AMP_V)
            value = sndr_db([code for _, code in pairs], SHORT_CYCLES)
            print(f"sine64_{label}_sndr_db = {value:.2f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
