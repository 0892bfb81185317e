"""Figures of the deser bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.deser_timing import deser_figures, print_figures, read_tran

SUPPLIES = {
    "clk_buf": "i_buf",
    "clk_div": "i_div",
    "dfe_sel_data": "i_seld",
    "dfe_sel_error": "i_sele",
    "deser_data": "i_desd",
    "deser_error": "i_dese",
}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_tran(run / "deser.txt")
    vdd = float(data["vdd"][0])
    print_figures(deser_figures(data, vdd, SUPPLIES))


if __name__ == "__main__":
    main()
