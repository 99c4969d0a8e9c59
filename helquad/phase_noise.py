"""Leeson estimate of oscillator phase noise"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15
MILLIWATT = 1e-3


class PhaseNoiseError(ValueError):
    """An input that cannot give a phase-noise estimate."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PhaseNoiseError(f"{name} must be a finite number, got {value!r}")


def _positive(**values):
    for name, value in values.items():
        _finite(name, value)
        if value <= 0:
            raise PhaseNoiseError(f"{name} must be positive, got {value!r}")


# Leeson's formula

def kelvin(celsius):
    """Absolute temperature of a temperature in degrees Celsius."""
    _finite("temperature", celsius)
    absolute = celsius + ZERO_CELSIUS_K
    _positive(temperature_k=absolute)
    return absolute


def signal_power(peak_v, parallel_r):
    """Carrier power in the tank's loss, V^2 / (2 Rp), from the differential peak amplitude."""
    _positive(peak_v=peak_v, parallel_r=parallel_r)
    return peak_v ** 2 / (2 * parallel_r)


def noise_factor(noise_a2_hz, parallel_r, temperature_k):
    """Noise current density across the tank over that of its loss alone, 4 k T / Rp."""
    _positive(noise_a2_hz=noise_a2_hz, parallel_r=parallel_r, temperature_k=temperature_k)
    return noise_a2_hz / (4 * BOLTZMANN * temperature_k / parallel_r)


def leeson_dbc(noise_factor, power_w, f0_hz, loaded_q, offset_hz, temperature_k):
    """Single-sideband phase noise, 10 log10[(2 F k T / P) (1 + (f0 / (2 Q df))^2)], in dBc/Hz."""
    _positive(noise_factor=noise_factor, power_w=power_w, f0_hz=f0_hz, loaded_q=loaded_q, offset_hz=offset_hz,
              temperature_k=temperature_k)
    floor = 2 * noise_factor * BOLTZMANN * temperature_k / power_w
    return 10 * math.log10(floor * (1 + (f0_hz / (2 * loaded_q * offset_hz)) ** 2))


def figure_of_merit(phase_noise_dbc, f0_hz, offset_hz, power_w):
    """VCO figure of merit, -L + 20 log10(f0 / df) - 10 log10(P / 1 mW), in dBc/Hz."""
    _finite("phase noise", phase_noise_dbc)
    _positive(f0_hz=f0_hz, offset_hz=offset_hz, power_w=power_w)
    return -phase_noise_dbc + 20 * math.log10(f0_hz / offset_hz) - 10 * math.log10(power_w / MILLIWATT)


# Tank from its differential impedance

def tank(frequency, impedance, negative_conductance):
    """Resonance, parallel loss resistance and loaded Q of a tank held by a negative conductance.

    The impedance is the small-signal one across the tank with the cross-coupled pairs in place, so its
    admittance is the tank's less the pairs' conductance. Adding that back gives the tank's own loss. The
    resonance is where the susceptance rises through zero, and Q = f dB/df / (2 G) there.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 3:
        raise PhaseNoiseError("frequency and impedance must be 1-D arrays of equal length, 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise PhaseNoiseError("non-finite frequency or impedance")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PhaseNoiseError("frequency must be positive and increasing")
    if np.any(impedance == 0):
        raise PhaseNoiseError("zero impedance")
    _positive(negative_conductance=negative_conductance)

    admittance = 1 / impedance
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise PhaseNoiseError(f"{len(rising)} resonances in {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz, "
                              "expected exactly one")
    index = int(rising[0])
    low, high = frequency[index], frequency[index + 1]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    resonance = low + share * (high - low)
    slope = (susceptance[index + 1] - susceptance[index]) / (high - low)
    conductance = admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index])
    loss = conductance + negative_conductance
    if loss <= 0:
        raise PhaseNoiseError(f"tank loss of {loss * 1e3:.3f} mS after adding back {negative_conductance * 1e3:.3f} mS")
    return {"resonance_hz": resonance, "parallel_r": 1 / loss, "loaded_q": resonance * slope / (2 * loss)}


# Noise summary of an ngspice .noise run

NOISE_LINE = re.compile(r"^(inoise_total\S*)\s*=\s*(\S+)$")


def noise_sources(lines, band_hz):
    """Input-referred noise density of every source and the total, in A^2/Hz, from 'print all' of noise2.

    The input is a current source across the tank, so each density is that source's share of the
    short-circuit noise current. Device totals that sum their own sources are dropped, so the sources
    left must add up to the total.
    """
    _positive(band_hz=band_hz)
    values = {}
    for line in lines:
        text = line.strip()
        if not text.startswith("inoise_total"):
            continue
        match = NOISE_LINE.match(text)
        if not match:
            raise PhaseNoiseError(f"unparsed noise line {text[:80]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PhaseNoiseError(f"unparsed noise value {text[:80]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise PhaseNoiseError(f"noise value out of range: {text[:80]!r}")
        if match.group(1) in values:
            raise PhaseNoiseError(f"noise source listed twice: {match.group(1)}")
        values[match.group(1)] = value
    if "inoise_total" not in values:
        raise PhaseNoiseError("no inoise_total in the noise summary")

    sources = {}
    for name, value in values.items():
        if name == "inoise_total":
            continue
        if not any(other != name and other.startswith((name + ".", name + "_")) for other in values):
            sources[name] = value ** 2 / band_hz
    total = values["inoise_total"] ** 2 / band_hz
    if not sources:
        raise PhaseNoiseError("no noise sources listed; run .noise with a summary count")
    summed = sum(sources.values())
    if total <= 0 or abs(summed - total) > 0.01 * total:
        raise PhaseNoiseError(f"noise sources add up to {summed:.4e} A^2/Hz against a total of {total:.4e}")
    return total, sources


def group_shares(sources, groups, rest):
    """Share of the summed noise of each group; a source goes to the first group whose key it holds."""
    shares = {label: 0.0 for label, _ in groups}
    shares[rest] = 0.0
    for name, density in sources.items():
        label = next((label for label, key in groups if key in name), rest)
        shares[label] += density
    summed = sum(shares.values())
    if summed <= 0:
        raise PhaseNoiseError("no noise to share out")
    return {label: value / summed for label, value in shares.items()}
