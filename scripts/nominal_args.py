#!/usr/bin/env python3
"""Plusargs of the ideal converter model, for the logic bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skorvi.model import nominal_parameters  # noqa: E402

params = dict(nominal_parameters(), seed=1)
print(" ".join(f"+{name}={value!r}" for name, value in sorted(params.items())))
