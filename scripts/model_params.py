#!/usr/bin/env python3
"""Block parameters of the real-number model, as a command bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.characterise import block_parameters  # noqa: E402
from skorvi.measure import MeasureError  # noqa: E402
from skorvi.spice import Corner  # noqa: E402


def main():
    try:
        corner = Corner()
        params = block_parameters(corner)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    (corner.folder / "params.txt").write_text("\n".join(lines) + "\n")
    for name, value in params.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
