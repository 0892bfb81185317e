"""Channel bench: loss of the SPICE coax channel at 4 GHz, at the corner's temperature."""

import os
import sys
from pathlib import Path

# one thread, as for every ngspice run
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel  # noqa: E402


def main():
    temp = os.environ.get("SIGNOFF_TEMP")
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if temp is None or folder is None or header is None:
        print("channel bench: SIGNOFF_TEMP, SIGNOFF_DIR and SIGNOFF_HEADER must be set", file=sys.stderr)
        return 2
    if not Path(header).is_file():
        print(f"channel bench: corner header {header} missing", file=sys.stderr)
        return 2

    # The header puts the deck at the corner's temperature. The line's RLGC follows the same
    # temperature through the fit; the channel is a bench part and ignores rscale and cscale.
    try:
        loss = channel.spice_loss_db(float(temp), folder, extra=f".include {header}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"channel bench: {error}", file=sys.stderr)
        return 1
    print(f"loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
