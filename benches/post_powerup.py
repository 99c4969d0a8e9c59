"""Figures of the powerup bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure  # noqa: E402

LEVEL = 0.6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = measure.read_wrdata(folder / "powerup.txt", ["i_out", "q_out"])
        time, i_out = wave["i_out"]
        ready = max(measure.ready_time(time, i_out, LEVEL), measure.ready_time(time, wave["q_out"][1], LEVEL))
    except measure.MeasureError as error:
        print(f"post_powerup: {error}", file=sys.stderr)
        return 1
    print(f"ready_ns = {ready * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
