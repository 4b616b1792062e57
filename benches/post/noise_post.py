#!/usr/bin/env python3
# =====================================================================
# noise_post.py   noise terms of one write and read
# =====================================================================
"""Prints the noise terms from the spectra and capacitances that benches/noise.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tsb import noise  # noqa: E402


def main(argv):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = noise.terms(folder)
    except ValueError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name in ("c_sum_pf", "c_cell_pf", "ktc_uv", "reset_sum_uv", "reset_uv", "read_uv", "total_uv"):
        print(f"{name} = {values[name]:.4g}")
    print("# total_uv is an estimate from .noise")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
