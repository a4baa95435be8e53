"""Response, noise and distortion of the biquad model.

Distortion is found by harmonic balance on a grid of harmonics of one base
frequency. Each ota stage adds its polynomial current, less its linear part,
into its output node (the driver gate for the first stage, the ota output for
the second), and the network is solved again at every harmonic until the
currents settle.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, root

from mellow.measure import MeasureError
from mellow.model.network import O1, O2, S1, S2, X1, X2

BOLTZMANN = 1.380649e-23

# per ota: summing node, driver gate and output of the half circuit
OTA_NODES = ((S1, X1, O1), (S2, X2, O2))

ITERATIONS = 60
TOLERANCE = 1e-13


def f3db(biquad, reference=10e3, low=1e5, high=1e7):
    """Frequency where the gain has fallen 3 dB below its value at the reference frequency."""
    level = abs(biquad.response(reference)[0]) * 10 ** (-3 / 20)

    def excess(log_frequency):
        return abs(biquad.response(10 ** log_frequency)[0]) - level

    if excess(np.log10(low)) <= 0 or excess(np.log10(high)) >= 0:
        raise MeasureError("the model's gain does not fall 3 dB between "
                           f"{low:.3g} Hz and {high:.3g} Hz")
    return 10 ** brentq(excess, np.log10(low), np.log10(high), xtol=1e-9)


def output_noise(biquad, noises, temperature, frequency):
    """Differential output noise density (V^2/Hz) from the resistors, the source and each ota."""
    thermal = 4 * BOLTZMANN * (temperature + 273.15)
    density = np.zeros(len(frequency))
    for index, f in enumerate(frequency):
        s = 2j * np.pi * f
        inverse = np.linalg.inv(biquad.matrix(s))
        row = inverse[O2]

        # each side's resistors, the differential part of their noise currents
        total = 0.0
        for first, second, conductance, crossed in biquad.passives.branches():
            if conductance <= 0:
                continue
            gain = row[first] if second is None else row[first] + (row[second] if crossed else -row[second])
            total += 2 * abs(gain) ** 2 * thermal * conductance
        total += 2 * abs(row[0]) ** 2 * thermal / biquad.source_resistance

        # a differential input voltage e drives the first stage as a half voltage e/2
        for ota, noise, (_, gate, _) in zip(biquad.otas, noises, OTA_NODES):
            total += abs(2 * row[gate] * ota.gm1 / 2) ** 2 * noise.density(f)
        density[index] = total
    return density


def integrated_noise(biquad, noises, temperature, low=1e3, high=1e6, points=400):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    density = output_noise(biquad, noises, temperature, frequency)
    return float(np.sqrt(np.trapezoid(density, frequency)))


@dataclass
class Stages:
    """Static currents of both stages of one ota: i1(vid, vx) and i2(vx, vo), polynomials or grids."""

    first: object
    second: object


def controls(voltages, nodes):
    """Differential stage inputs: the ota's inp pin is the far side of its summing node."""
    summing, gate, output = nodes
    return -2 * voltages[summing], 2 * voltages[gate], 2 * voltages[output]


def balance(biquad, stages, base, tones, harmonics, guess=None):
    """Half-circuit node phasors at every harmonic of base for source half-voltage phasors in tones.

    tones maps a harmonic number to its phasor. Returns (phasors, in_box, guess),
    phasors an array of (harmonics + 1, nodes), in_box whether every stage input
    stayed inside its fit's box. Fixed-point passes settle weak distortion to
    numerical precision; stronger distortion falls back to Newton's method from
    guess, the solution at a nearby level.
    """
    samples = 1 << int(np.ceil(np.log2(16 * harmonics)))
    size = (harmonics + 1, 7)
    matrices = [np.eye(7)] + [biquad.matrix(2j * np.pi * base * k) for k in range(1, harmonics + 1)]
    drive = np.zeros(size, dtype=complex)
    for k, phasor in tones.items():
        drive[k, 0] = phasor / biquad.source_resistance
    phase = np.exp(2j * np.pi * np.outer(np.arange(harmonics + 1), np.arange(samples)) / samples)

    def injected(phasors):
        waves = (phasors.T @ phase).real
        currents = np.zeros(size, dtype=complex)
        inside = True
        for ota, nodes in zip(stages, OTA_NODES):
            vid, vx, vo = controls(waves, nodes)
            inside &= bool(ota.first.inside(vid, vx) and ota.second.inside(vx, vo))
            for polynomial, node, (a, b) in ((ota.first, nodes[1], (vid, vx)), (ota.second, nodes[2], (vx, vo))):
                spectrum = 2 * np.fft.fft(polynomial(a, b, linear=False))[:harmonics + 1] / samples
                currents[1:, node] += spectrum[1:]
        return currents, inside

    def solve(currents):
        result = np.zeros(size, dtype=complex)
        for k in range(1, harmonics + 1):
            result[k] = np.linalg.solve(matrices[k], drive[k] + currents[k])
        return result

    phasors = solve(np.zeros(size, dtype=complex))
    for _ in range(ITERATIONS):
        currents, inside = injected(phasors)
        updated = solve(currents)
        change = np.max(np.abs(updated - phasors))
        phasors = updated
        if not np.all(np.isfinite(phasors)):
            break
        if change < TOLERANCE * np.max(np.abs(phasors)):
            return phasors, inside

    def residual(vector):
        trial = np.zeros(size, dtype=complex)
        trial[1:] = (vector[:vector.size // 2] + 1j * vector[vector.size // 2:]).reshape(harmonics, 7)
        currents, _ = injected(trial)
        error = np.array([matrices[k] @ trial[k] - drive[k] - currents[k] for k in range(1, harmonics + 1)])
        error = error.ravel() * biquad.source_resistance
        return np.concatenate([error.real, error.imag])

    start = guess if guess is not None else solve(np.zeros(size, dtype=complex))
    flat = start[1:].ravel()
    result = root(residual, np.concatenate([flat.real, flat.imag]), method="hybr",
                  options={"xtol": 1e-12, "maxfev": 200 * flat.size})
    scale = np.max(np.abs(drive)) * biquad.source_resistance
    if not result.success or np.max(np.abs(result.fun)) > 1e-9 * scale:
        raise MeasureError(f"harmonic balance did not settle: {result.message}")
    phasors = np.zeros(size, dtype=complex)
    phasors[1:] = (result.x[:flat.size] + 1j * result.x[flat.size:]).reshape(harmonics, 7)
    return phasors, injected(phasors)[1]


def pick(inner, grid, run):
    """Run with the inner fits, or with the grids where a signal leaves the inner box."""
    try:
        phasors, inside = run(inner)
    except MeasureError:
        inside = False
    if inside:
        return phasors, "inner"
    phasors, inside = run(grid)
    return phasors, ("grid" if inside else "outside")


def tone(biquad, inner, grid, frequency, amplitude, harmonics=7, guess=None):
    """Output harmonics (differential phasors) of a tone of differential peak amplitude at the mixer.

    Also returns which fits held the signal and the node phasors, a guess for the next level.
    """
    phasors, fit = pick(inner, grid, lambda stages: balance(
        biquad, stages, frequency, {1: amplitude / 2}, harmonics, guess))
    return 2 * phasors[:, O2], fit, phasors


def two_tone(biquad, inner, grid, first, second, amplitude, spacing, guess=None):
    """IM3 (dBc) of two equal tones at first and second, multiples of spacing, each of differential peak amplitude."""
    low, high = int(round(first / spacing)), int(round(second / spacing))
    harmonics = 3 * high + 2
    phasors, fit = pick(inner, grid, lambda stages: balance(
        biquad, stages, spacing, {low: amplitude / 2, high: amplitude / 2}, harmonics, guess))
    output = 2 * phasors[:, O2]
    wanted = min(abs(output[low]), abs(output[high]))
    products = max(abs(output[2 * low - high]), abs(output[2 * high - low]))
    return 20 * np.log10(products / wanted), fit, phasors


def sndr(biquad, inner, grid, frequency, amplitudes, noise_rms, band=1e6):
    """(amplitude, signal Vrms, SNDR dB, in-band THD dBc) of a tone at each rising amplitude.

    Harmonics up to band count as distortion. The sweep ends at the first level
    that leaves the grids or that harmonic balance cannot settle.
    """
    result = []
    guess = None
    previous = None
    for amplitude in amplitudes:
        try:
            start = None if guess is None else guess * (amplitude / previous)
            output, fit, guess = tone(biquad, inner, grid, frequency, amplitude, guess=start)
        except MeasureError:
            break
        if fit == "outside":
            break
        previous = amplitude
        signal = abs(output[1]) ** 2 / 2
        harmonics = [k for k in range(2, len(output)) if k * frequency <= band * (1 + 1e-9)]
        distortion = sum(abs(output[k]) ** 2 / 2 for k in harmonics)
        result.append((amplitude, np.sqrt(signal), 10 * np.log10(signal / (noise_rms ** 2 + distortion)),
                       10 * np.log10(distortion / signal)))
    return result
