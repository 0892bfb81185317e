#!/usr/bin/env python3
"""Print the CTLE figures from ctle_ac.txt in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.ctle_figures import ctle_figures  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ctle_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = ctle_figures(Path(folder) / "ctle_ac.txt")
    except MeasureError as err:
        print(f"ctle_post: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
