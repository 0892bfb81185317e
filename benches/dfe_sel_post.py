"""Figures of the dfe_sel bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.deser_timing import dfe_sel_figures, print_figures, read_tran


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_tran(run / "dfe_sel.txt")
    vdd = float(data["vdd"][0])
    print_figures(dfe_sel_figures(data, vdd))


if __name__ == "__main__":
    main()
