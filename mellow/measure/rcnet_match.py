"""p/n match of the integrator network's elements, from its port admittances.

benches/rcnet_match.sp holds every port of rcnet at 0.9 V and drives the
inputs and the OTA outputs in turn, and the figures are taken at 1 MHz. The current into a summing node
with one port driven is that element's admittance: its real part the
conductance of the resistor between them, its imaginary part over omega the
capacitance. The wiring capacitance of each summing node to everything else,
which the held ports hide, is read from the netlist's C elements in rcnet.
"""

import math
import sys

from mellow.measure import MeasureError, format_figures, run
from mellow.measure import matching, wrdata
from mellow.model import runs

PROG = "mellow.measure.rcnet_match"

FREQUENCY = 1e6

# the deck's drives, in order
DRIVES = ("inp", "inn", "o1p", "o1n", "o2p", "o2n")

# element: (driven port, summing node current, part) of its p half and of its n half
ELEMENTS = {
    "r1": (("inp", "ys1p", "g"), ("inn", "ys1n", "g")),
    "r2": (("o1p", "ys1p", "g"), ("o1n", "ys1n", "g")),
    "r3": (("o2n", "ys1p", "g"), ("o2p", "ys1n", "g")),
    "r4": (("o1p", "ys2p", "g"), ("o1n", "ys2n", "g")),
    "c1": (("o1p", "ys1p", "c"), ("o1n", "ys1n", "c")),
    "c2": (("o2p", "ys2p", "c"), ("o2n", "ys2n", "c")),
}

SUMMING_NODES = ("sum1p", "sum1n", "sum2p", "sum2n")


def element_values(blocks):
    """Conductance (S) or capacitance (F) of each half of each element."""
    if len(blocks) != len(DRIVES):
        raise MeasureError(f"{len(blocks)} admittance runs, {len(DRIVES)} expected")
    currents = {}
    for drive, block in zip(DRIVES, blocks):
        if not math.isclose(block.scale[-1], FREQUENCY, rel_tol=1e-9):
            raise MeasureError(f"the run driving {drive} does not end at {FREQUENCY:.3g} Hz")
        currents[drive] = block
    omega = 2 * math.pi * FREQUENCY
    values = {}
    for element, halves in ELEMENTS.items():
        pair = []
        for drive, current, part in halves:
            y = complex(currents[drive].complex(current)[-1])
            value = y.real if part == "g" else y.imag / omega
            if not value > 0:
                raise MeasureError(f"{element}: {'conductance' if part == 'g' else 'capacitance'} "
                                   f"from {drive} into {current[1:]} is {value:.4g}")
            pair.append(value)
        values[element] = tuple(pair)
    return values


def mismatch_pct(pair):
    p, n = pair
    return 100.0 * abs(p - n) / ((p + n) / 2.0)


def summing_wiring(netlist):
    """Wiring capacitance of each summing node to everything else, F."""
    capacitances = matching.capacitors(netlist, "rcnet")
    if not capacitances:
        raise MeasureError(f"{netlist}: rcnet has no wiring capacitance, so it is not an extraction")
    coupling = matching.couplings(capacitances)
    return {node: sum(coupling.get(node, {}).values()) for node in SUMMING_NODES}


def measure(argv=None):
    header, netlist, folder = runs.environment()
    result = runs.simulate("rcnet_match", folder, header, netlist, decks=runs.ROOT / "benches")
    blocks = wrdata.read_blocks(result / "rcnet_match.txt", len(DRIVES), scale="frequency")
    values = element_values(blocks)
    wiring = summing_wiring(netlist)

    figures = []
    for element, pair in values.items():
        unit, scale = ("kohm", 1e-3) if element.startswith("r") else ("pf", 1e12)
        for half, value in zip("pn", pair):
            figures.append((f"{element}{half}_{unit}", scale / value if unit == "kohm" else scale * value))
        figures.append((f"{element}_pct", mismatch_pct(pair)))
    figures.append(("mismatch_pct", max(mismatch_pct(pair) for pair in values.values())))
    for node, value in wiring.items():
        figures.append((f"{node}_wiring_ff", value * 1e15))
    figures.append(("sum_wiring_max_ff", max(wiring.values()) * 1e15))
    return format_figures(figures)


if __name__ == "__main__":
    sys.exit(run(PROG, measure))
