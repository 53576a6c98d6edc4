#!/usr/bin/env python3
"""robdrv output 1 dB compression point from the level sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from robdrv import compression  # noqa: E402


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "compression_levels.txt"
    _, inputs, outputs = compression.sweep(path)
    print(f"p1db_mv = {1e3 * compression.p1db(inputs, outputs):.3f}")
    print(f"gain_small_db = {20 * np.log10(outputs[0] / inputs[0]):.3f}")


if __name__ == "__main__":
    main()
