"""Phase noise of the oscillator by Leeson's formula"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from helquad import measure, phase_noise, spicebench  # noqa: E402

CODE = 8
OFFSET_HZ = 1e6
SWEEP = "ac lin 281 1.8g 3.2g"
NOISE_BAND_HZ = 1e6
# The charge kick puts the tank within 1 % of its final amplitude 5 ns after it at tt
RUN = "tran 2p 11n 6n 2p"
WINDOW_START = 7e-9
WINDOW_MIDDLE = 9e-9
SETTLE_TOLERANCE = 0.02
POLY_BIAS_A = 1e-6
POLY_TOLERANCE = 0.10

# An extracted netlist renumbers devices, so these names need the VCO's schematic
PAIR_GM = {
    "nmos": ["@m.xvco.xmn_p.msky130_fd_pr__nfet_01v8_lvt[gm]", "@m.xvco.xmn_n.msky130_fd_pr__nfet_01v8_lvt[gm]"],
    "pmos": ["@m.xvco.xmp_p.msky130_fd_pr__pfet_01v8_lvt[gm]", "@m.xvco.xmp_n.msky130_fd_pr__pfet_01v8_lvt[gm]"],
}

NOISE_GROUPS = [
    ("cross-coupled NMOS", "xvco.xmn_"),
    ("cross-coupled PMOS", "xvco.xmp_"),
    ("coil", "xcoil."),
    ("varactors and gate bias", "xvco."),
    ("capacitor bank", "xbank."),
    ("buffer", "xbuffer."),
    ("bias and tail", "xbias."),
]
NOISE_REST = "testbench sources"


def deck(env):
    return spicebench.preamble(env, "helquad oscillator phase noise") + f"""
.param tune={{vdd/2}}
{spicebench.fixture_sources({bit: CODE >> bit & 1 for bit in range(4)})}
* oscillator and buffer as in the top level, without the filter and limiters
xbias vdd 0 iref bias_tail buf_tail buf_vg ppf_ref helquad_bias
vtail bias_tail vco_tail 0
xcoil tank_p tank_n 0 helquad_coil
xvco vdd 0 vco_tail tank_p tank_n vtune helquad_vco
xbank vdd 0 tank_p tank_n trim3 trim2 trim1 trim0 helquad_capbank
xbuffer vdd 0 tank_p tank_n buf_tail buf_vg buf_p buf_n helquad_buffer

* estimated wire loads between blocks
cwire_tank_p tank_p 0 15f
cwire_tank_n tank_n 0 15f
cwire_buf_p buf_p 0 10f
cwire_buf_n buf_n 0 10f
cwire_tail vco_tail 0 10f
cwire_ref ppf_ref 0 10f

* tank probe and start-up kick
iprobe tank_n tank_p dc 0 ac 1
ikick tank_n tank_p pwl(0 0 10p 15m 90p 15m 100p 0)

* poly resistor on its own, for the noise check
ipoly 0 poly dc {POLY_BIAS_A} ac 1
xrpoly poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=51

.options method=gear reltol=1e-4
.end
"""


def printed(lines, names):
    """Values of 'name = number' lines that ngspice printed, each of the names required."""
    values = {}
    for line in lines:
        name, sign, value = line.partition(" = ")
        if sign and name.strip() in names:
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise spicebench.BenchError(f"unparsed value: {line}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise spicebench.BenchError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise spicebench.BenchError(f"non-finite {', '.join(bad)}")
    return values


def main():
    env = spicebench.environment()
    temperature = phase_noise.kelvin(env["temp"])
    session = spicebench.Session(env, "phase_noise", deck(env))
    try:
        # Read the pairs' gm and the poly resistor at the balanced operating point
        gm_names = PAIR_GM["nmos"] + PAIR_GM["pmos"]
        point = printed(session.send(["op", "print v(poly)", "print i(vtail)"]
                                     + [f"print {name}" for name in gm_names]), ["v(poly)", "i(vtail)"] + gm_names)
        gm_nmos = np.mean([point[name] for name in PAIR_GM["nmos"]])
        gm_pmos = np.mean([point[name] for name in PAIR_GM["pmos"]])
        negative = (gm_nmos + gm_pmos) / 2
        print(f"operating point: NMOS gm {gm_nmos * 1e3:.2f} mS, PMOS gm {gm_pmos * 1e3:.2f} mS, "
              f"pairs' conductance -{negative * 1e3:.2f} mS, tail {-point['i(vtail)'] * 1e3:.3f} mA", flush=True)

        # Sweep the tank's differential impedance
        # The pairs stay in place, so the sweep sees the tank's admittance less the pairs' negative
        # conductance. Adding back half the sum of one NMOS and one PMOS gm leaves the loss of the loaded tank.
        session.send([SWEEP, "wrdata tank_ac.txt real(v(tank_p)-v(tank_n)) imag(v(tank_p)-v(tank_n))", "destroy all"])
        sweep = measure.read_wrdata(env["dir"] / "tank_ac.txt", ["real", "imag"])
        frequency = sweep["real"][0]
        tank = phase_noise.tank(frequency, sweep["real"][1] + 1j * sweep["imag"][1], negative)
        resonance = tank["resonance_hz"]
        print(f"tank: resonance {resonance / 1e9:.4f} GHz, Rp {tank['parallel_r']:.1f} Ohm, "
              f"loaded Q {tank['loaded_q']:.2f}", flush=True)

        # Refer every noise source to the tank
        # The noise input is the current source across the tank, so each input-referred density is that
        # source's share of the short-circuit noise current, and their sum over 4kT/Rp is the noise factor.
        band = f"lin 3 {resonance:.6e} {resonance + NOISE_BAND_HZ:.6e}"
        summary = session.send([f"noise v(tank_p,tank_n) iprobe {band} 1", "print all", "destroy all"])
        noise, sources = phase_noise.noise_sources(summary, NOISE_BAND_HZ)
        factor = phase_noise.noise_factor(noise, tank["parallel_r"], temperature)
        print(f"noise current across the tank {np.sqrt(noise) * 1e12:.2f} pA/rtHz from {len(sources)} sources, "
              f"noise factor {factor:.3f}", flush=True)
        for label, share in phase_noise.group_shares(sources, NOISE_GROUPS, NOISE_REST).items():
            print(f"  {label}: {100 * share:.2f} % of the noise power", flush=True)

        # Check that a poly resistor makes its thermal noise
        poly = printed(session.send([f"noise v(poly) ipoly {band}", "print inoise_total", "destroy all"]),
                       ["inoise_total"])
        poly_r = point["v(poly)"] / POLY_BIAS_A
        poly_ratio = (poly["inoise_total"] ** 2 / NOISE_BAND_HZ) / (4 * phase_noise.BOLTZMANN * temperature / poly_r)
        print(f"res_high_po of {poly_r / 1e3:.2f} kOhm: noise {poly_ratio:.4f} of 4kT/R", flush=True)

        # Run the oscillator for its amplitude, frequency and tail current
        # The save list comes only now, because a saved list leaves .noise with nothing to write.
        session.send(["save v(tank_p) v(tank_n) i(vtail)", RUN,
                      "wrdata tank_tran.txt v(tank_p)-v(tank_n) i(vtail)", "destroy all"])
        wave = measure.read_wrdata(env["dir"] / "tank_tran.txt", ["tank", "tail"])
        time, tank_v = wave["tank"]
        peak = measure.swing(time, tank_v, start=WINDOW_START)
        early = measure.swing(time[time < WINDOW_MIDDLE], tank_v[time < WINDOW_MIDDLE], start=WINDOW_START)
        late = measure.swing(time, tank_v, start=WINDOW_MIDDLE)
        carrier = measure.frequency(time, tank_v, start=WINDOW_START)
        # vtail carries the tail current from the VCO into the bias block
        tail = -float(np.mean(wave["tail"][1][time >= WINDOW_START]))
        print(f"running tank: {peak:.4f} V peak differential at {carrier / 1e9:.4f} GHz, "
              f"tail {tail * 1e3:.3f} mA, {early:.4f} V before {WINDOW_MIDDLE * 1e9:.0f} ns and {late:.4f} V after",
              flush=True)
    except (spicebench.BenchError, measure.MeasureError, phase_noise.PhaseNoiseError) as error:
        spicebench.fail(str(error))
    finally:
        session.close()

    if abs(poly_ratio - 1) > POLY_TOLERANCE:
        spicebench.fail(f"res_high_po noise is {poly_ratio:.3f} of 4kT/R, not within {POLY_TOLERANCE:.0%} of it")
    if abs(late / early - 1) > SETTLE_TOLERANCE:
        spicebench.fail(f"tank amplitude moves from {early:.4f} to {late:.4f} V across the window")
    if tail <= 0:
        spicebench.fail(f"tail current of {tail * 1e3:.3f} mA")

    # Apply Leeson's formula
    # ngspice has no periodic noise analysis, so the pairs' noise is read at the balanced point, where their
    # gm is largest, and is not weighted over the cycle by the tank's impulse sensitivity. That likely makes
    # the figure pessimistic. The tail's noise near 2 f0, flicker noise folded to the offset, AM-to-PM
    # conversion in the varactors and noise reaching vtune and the trim pins are left out.
    try:
        power = phase_noise.signal_power(peak, tank["parallel_r"])
        core_power = env["vdd"] * tail
        level = phase_noise.leeson_dbc(factor, power, carrier, tank["loaded_q"], OFFSET_HZ, temperature)
        merit = phase_noise.figure_of_merit(level, carrier, OFFSET_HZ, core_power)
    except phase_noise.PhaseNoiseError as error:
        spicebench.fail(str(error))

    print("pn_1mhz_dbc is a Leeson estimate from .noise at the balanced operating point, "
          "because ngspice has no periodic noise analysis")
    print(f"core power is vdd times the VCO tail current, {core_power * 1e3:.3f} mW")
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"fom_dbc = {merit:.2f}")
    print(f"loaded_q = {tank['loaded_q']:.3f}")
    print(f"tank_rp_ohm = {tank['parallel_r']:.2f}")
    print(f"resonance_ghz = {resonance / 1e9:.5f}")
    print(f"f0_ghz = {carrier / 1e9:.5f}")
    print(f"tank_peak_v = {peak:.4f}")
    print(f"signal_power_dbm = {10 * np.log10(power / phase_noise.MILLIWATT):.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"core_power_mw = {core_power * 1e3:.4f}")
    print(f"poly_noise_ratio = {poly_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
