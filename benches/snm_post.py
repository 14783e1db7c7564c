"""Read static noise margin from the butterfly written by benches/snm.sp."""

import os
import sys
from pathlib import Path

# Import the package from the project root, the working directory of post scripts
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sram.snm import static_noise_margin  # noqa: E402
from sram.waveform import read_wrdata  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("snm_post: SIGNOFF_DIR is not set")

    sweep, nodes = read_wrdata(Path(run) / "butterfly.txt", ["v(q_left)", "v(qb_right)"])

    # Node 1 is Q and node 2 is QB. The right copy drives QB from Q, the left copy Q from QB.
    margin = static_noise_margin(sweep, nodes["v(qb_right)"], sweep, nodes["v(q_left)"])
    print(f"read_snm_mv = {margin.snm * 1e3:.1f}")


if __name__ == "__main__":
    main()
