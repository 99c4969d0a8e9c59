"""Tuning range of the whole IP over trim codes and the tuning pin"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure, spicebench  # noqa: E402

# The frequency comes within 1.6 MHz of its value at 34 ns by 10 ns after the kick at every corner, once
# the tail's cascode gate has nearly settled. A 2 ps step reads about 0.5 MHz low against 1 ps.
RUN = "tran 2p 14n 9n 2p"
SETTLED = 10e-9


def main():
    env = spicebench.environment()
    vdd = env["vdd"]
    deck = spicebench.chain_deck(env, "helquad tuning", ["v(xdut.tank_p)", "v(xdut.tank_n)"])
    session = spicebench.Session(env, "tuning", deck)
    ranges = []
    try:
        for code in range(16):
            ends = []
            for tune in (0.0, vdd):
                name = f"tune_{code:02d}_{'high' if tune else 'low'}.txt"
                session.send(spicebench.setting(code, tune) + [RUN, f"wrdata {name} v(xdut.tank_p)-v(xdut.tank_n)",
                                                                    "destroy all"])
                time, tank = measure.read_wrdata(env["dir"] / name, ["tank"])["tank"]
                ends.append(measure.frequency(time, tank, start=SETTLED) / 1e9)
            print(f"code {code:2d}: {ends[0]:.4f} GHz at 0 V, {ends[1]:.4f} GHz at {vdd} V", flush=True)
            ranges.append((code, ends[0], ends[1]))
    except (spicebench.BenchError, measure.MeasureError) as error:
        spicebench.fail(str(error))
    finally:
        session.close()

    frequencies = [value for _, low, high in ranges for value in (low, high)]
    print(f"f_low_ghz = {min(frequencies):.5f}")
    print(f"f_high_ghz = {max(frequencies):.5f}")
    print(f"overlap_min_mhz = {1e3 * measure.overlap_min(ranges):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
