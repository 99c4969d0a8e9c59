"""Figures of the startup bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = measure.read_wrdata(folder / "startup.txt", ["tank", "tail", "tail_mid"])
        time, tank = wave["tank"]
        settle = measure.settle_time(time, tank)
        peak_t, peak_v = measure.envelope(time, tank)
        final = float(peak_v[peak_t >= time[-1] - 20e-9].mean())
        late = time >= time[-1] - 20e-9
        tail = wave["tail"][1][late]
        tail_mid = wave["tail_mid"][1][late]
    except measure.MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"final_tank_peak_v = {final:.4f}")
    print(f"tail_cascode_vds_min_v = {float((tail - tail_mid).min()):.4f}")
    print(f"tail_mirror_vds_min_v = {float(tail_mid.min()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
