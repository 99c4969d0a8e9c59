"""Figures of the function and mismatch benches"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure  # noqa: E402

COLUMNS = ["i_out", "q_out", "i_lim", "q_lim", "tank", "buffer", "tail", "supply", "tail_mid"]
WINDOW_CYCLES = 10


def main():
    signed = "--signed" in sys.argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = "function.txt"
    try:
        wave = measure.read_wrdata(folder / name, COLUMNS)
        time, i_out = wave["i_out"]
        q_out = wave["q_out"][1]
        start = time[-1] - (WINDOW_CYCLES + 2) / measure.frequency(time, i_out, start=time[-1] / 2)
        frequency = measure.frequency(time, i_out, start=start, cycles=WINDOW_CYCLES)
        error = measure.phase_error(time, i_out, q_out, start=start, cycles=WINDOW_CYCLES)
        imbalance = measure.imbalance_db(time, wave["i_lim"][1], wave["q_lim"][1], frequency, start, WINDOW_CYCLES)
        tank = measure.harmonics(time, wave["tank"][1], frequency, start, WINDOW_CYCLES)
        buffer = measure.harmonics(time, wave["buffer"][1], frequency, start, WINDOW_CYCLES)
        limiter = measure.harmonics(time, wave["i_lim"][1], frequency, start, WINDOW_CYCLES, (1,))
        swing_i = measure.swing(time, i_out, start)
        swing_q = measure.swing(time, q_out, start)
        tail = wave["tail"][1][time >= start]
        tail_mid = wave["tail_mid"][1][time >= start]
        supply = -wave["supply"][1][time >= start]
    except measure.MeasureError as error:
        print(f"post_function: {error}", file=sys.stderr)
        return 1

    # Print the figure, then what the design notes need
    print(f"phase_error_deg = {error:.4f}" if signed else f"phase_error_deg = {abs(error):.4f}")
    print(f"phase_error_signed_deg = {error:.4f}")
    print(f"frequency_ghz = {frequency / 1e9:.5f}")
    print(f"imbalance_db = {imbalance:.4f}")
    print(f"swing_min_mv = {1e3 * min(swing_i, swing_q):.1f}")
    print(f"tank_peak_v = {abs(tank[1]):.4f}")
    print(f"tank_hd3_pct = {100 * abs(tank[3]) / abs(tank[1]):.3f}")
    print(f"buffer_peak_v = {abs(buffer[1]):.4f}")
    print(f"buffer_hd3_pct = {100 * abs(buffer[3]) / abs(buffer[1]):.3f}")
    print(f"ppf_out_peak_mv = {1e3 * abs(limiter[1]) / 2:.2f}")
    print(f"tail_cascode_vds_min_v = {float((tail - tail_mid).min()):.4f}")
    print(f"tail_mirror_vds_min_v = {float(tail_mid.min()):.4f}")
    print(f"idd_run_ma = {1e3 * float(supply.mean()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
