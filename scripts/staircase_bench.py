#!/usr/bin/env python3
"""Staircase on the transistors and on the model, at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from skorvi import model  # noqa: E402
from skorvi.characterise import block_parameters  # noqa: E402
from skorvi.measure import MeasureError, indexed  # noqa: E402
from skorvi.spice import ROOT, Corner, run_deck  # noqa: E402
from staircase_post import INPUTS, staircase_figures  # noqa: E402

DECK = ROOT / "benches" / "staircase.sp"


def deck_body(path):
    """A bench deck without its title line and its .end."""
    lines = path.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def model_match(transistor_codes, model_codes):
    if len(transistor_codes) != len(model_codes) or not model_codes:
        raise MeasureError("the model and the transistors converted different inputs")
    return max(abs(a - b) for a, b in zip(transistor_codes, model_codes))


def main():
    try:
        corner = Corner()

        # Transistors
        figures, text = run_deck(corner, "staircase", deck_body(DECK), "Skorvi staircase")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        codes, errors, stage2 = staircase_figures(text)
        print("endpoint-fit errors: " + " ".join(f"{error:+.2f}" for error in errors))
        print("stage-2 codes: " + " ".join(str(code) for code in stage2))
        print(f"stage2_min = {min(stage2)}")
        print(f"stage2_max = {max(stage2)}")
        print(f"max_error_lsb = {max(abs(error) for error in errors):.4f}")

        # Model, same inputs and comp1 shift, parameters from this corner's
        # block runs; the transistor deck has no noise, so neither has the
        # model, and its inputs are DC, so the sampling lag does not act
        if "comp1_offset_mv" not in figures:
            raise MeasureError("the deck did not report comp1's shift")
        params = model.without_lag(model.without_noise(block_parameters(corner)))
        params["comp1_offset_v"] += figures["comp1_offset_mv"] * 1e-3
        for name, value in sorted(params.items()):
            print(f"{name} = {value:.6g}")
        inputs = indexed(figures, "vin", INPUTS)
        image = model.compile_bench(corner.folder)
        pairs = model.run(image, params, "list", INPUTS, corner.folder, "staircase_model",
                          **{f"v{index}": level for index, level in enumerate(inputs)})
        model_codes = [code for _, code in pairs]
        for index, code in enumerate(model_codes):
            print(f"model_code_{index} = {code}")
        print(f"model_match_lsb = {model_match(codes, model_codes)}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
