"""Figures of the startup bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = measure.read_wrdata(folder / "startup.txt", ["tank", "tail"])
        time, tank = wave["tank"]
        settle = measure.settle_time(time, tank)
        peak_t, peak_v = measure.envelope(time, tank)
        final = float(peak_v[peak_t >= time[-1] - 20e-9].mean())
        tail = wave["tail"][1][time >= time[-1] - 20e-9]
    except measure.MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"final_tank_peak_v = {final:.4f}")
    print(f"tail_vds_min_v = {float(tail.min()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
