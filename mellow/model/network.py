"""Nodal equations of the differential half circuit of the biquad.

Every voltage is the p side of a differential pair (half the differential
voltage) and every current a per-side current. An element between p and n
sides, such as the crossed feedback resistor R3, couples the half circuit
with the opposite sign.
"""

from dataclasses import dataclass

import numpy as np

# half-circuit nodes: the mixer pin, the two summing nodes, the two integrator
# outputs, and the driver gates inside each ota
A, S1, O1, S2, O2, X1, X2 = range(7)
PASSIVE_NODES = (A, S1, O1, S2, O2)
NODE_NAMES = ("inp", "sum1", "o1", "sum2", "o2", "x1", "x2")

# bench fixtures: mixer source resistance and adc sampling capacitor, per side
SOURCE_RESISTANCE = 1e3
LOAD_CAPACITANCE = 2e-12


@dataclass
class Passives:
    """rcnet with the wake switches open, as half-circuit conductance and capacitance matrices."""

    conductance: np.ndarray
    capacitance: np.ndarray

    @classmethod
    def from_elements(cls, r1, r2, r3, r4, c1, c2):
        """The ideal Tow-Thomas network: R2 || C1 around ota1, C2 around ota2, R3 crossed."""
        conductance = np.zeros((5, 5))
        capacitance = np.zeros((5, 5))
        _branch(conductance, A, S1, 1 / r1)
        _branch(conductance, O1, S1, 1 / r2)
        _branch(conductance, S1, O2, 1 / r3, crossed=True)
        _branch(conductance, O1, S2, 1 / r4)
        _branch(capacitance, S1, O1, c1)
        _branch(capacitance, S2, O2, c2)
        return cls(conductance, capacitance)

    def admittance(self, s):
        return self.conductance + s * self.capacitance

    def element(self, first, second):
        """Conductance of the branch between two half-circuit nodes, positive for either sense."""
        return abs(self.conductance[first, second])

    @property
    def r1(self):
        return 1 / self.element(A, S1)

    @property
    def r2(self):
        return 1 / self.element(O1, S1)

    @property
    def r3(self):
        return 1 / self.element(S1, O2)

    @property
    def r4(self):
        return 1 / self.element(O1, S2)

    @property
    def c1(self):
        return abs(self.capacitance[S1, O1])

    @property
    def c2(self):
        return abs(self.capacitance[S2, O2])

    def branches(self):
        """(first, second, conductance, crossed) for every resistive branch, second None to ground."""
        result = []
        size = len(self.conductance)
        for first in range(size):
            shunt = self.conductance[first, first]
            for second in range(size):
                if second == first:
                    continue
                value = self.conductance[first, second]
                shunt -= abs(value)
                if second > first and value != 0:
                    result.append((first, second, abs(value), value > 0))
            result.append((first, None, max(shunt, 0.0), False))
        return result


def _branch(matrix, first, second, value, crossed=False):
    """Stamp a two-terminal branch; a crossed one ends on the other side of the pair."""
    sign = 1 if crossed else -1
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] += sign * value
    matrix[second, first] += sign * value


@dataclass
class OtaLinear:
    """Half-circuit small-signal model of one ota: two transconductance stages with Miller compensation.

    The first stage drives the driver gate x with gm1 from the inverting summing node
    and sees g1 and cx there. The second stage drives the output with gm2 against
    g2 and co. cc in series with rz joins x to the output. cin loads the input.
    """

    gm1: float
    g1: float
    gm2: float
    g2: float
    cc: float
    rz: float
    cx: float
    co: float
    cin: float

    def miller(self, s):
        return s * self.cc / (1 + s * self.cc * self.rz)

    def stamp(self, matrix, s, summing, gate, output):
        """KCL rows of the gate and the output, currents leaving each node."""
        miller = self.miller(s)
        matrix[gate, summing] -= self.gm1
        matrix[gate, gate] += self.g1 + s * self.cx + miller
        matrix[gate, output] -= miller
        matrix[output, gate] += self.gm2 - miller
        matrix[output, output] += self.g2 + s * self.co + miller
        matrix[summing, summing] += s * self.cin

    def open_loop(self, s):
        """Differential gain out/(inp - inn) and differential output impedance, output open."""
        matrix = np.zeros((3, 3), dtype=complex)
        self.stamp(matrix, s, 0, 1, 2)
        # hold the summing node, which is the p side of the ota's inn pin
        matrix[0, :] = 0
        matrix[0, 0] = 1
        gain = 2 * np.linalg.solve(matrix, np.array([-0.5, 0, 0], dtype=complex))[2]
        impedance = 2 * np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))[2]
        return gain, impedance

    @property
    def dc_gain(self):
        return self.gm1 * self.gm2 / (self.g1 * self.g2)

    @property
    def gbw(self):
        return self.gm1 / (2 * np.pi * self.cc)


class Biquad:
    """The filter as the bench drives it: mixer source, rcnet, two otas and the adc load."""

    def __init__(self, passives, ota1, ota2, source_resistance=SOURCE_RESISTANCE,
                 load_capacitance=LOAD_CAPACITANCE):
        self.passives = passives
        self.otas = (ota1, ota2)
        self.source_resistance = source_resistance
        self.load_capacitance = load_capacitance

    def matrix(self, s):
        matrix = np.zeros((7, 7), dtype=complex)
        passive = list(PASSIVE_NODES)
        matrix[np.ix_(passive, passive)] += self.passives.admittance(s)
        matrix[A, A] += 1 / self.source_resistance
        matrix[O2, O2] += s * self.load_capacitance
        self.otas[0].stamp(matrix, s, S1, X1, O1)
        self.otas[1].stamp(matrix, s, S2, X2, O2)
        return matrix

    def solve(self, s, source=0.0, currents=None):
        """Half-circuit node voltages for a source half-voltage and currents injected into nodes."""
        drive = np.zeros(7, dtype=complex)
        drive[A] = source / self.source_resistance
        if currents is not None:
            drive += currents
        return np.linalg.solve(self.matrix(s), drive)

    def response(self, frequency):
        """Differential output over the mixer's open-circuit differential voltage."""
        return np.array([self.solve(2j * np.pi * f, 1.0)[O2] for f in np.atleast_1d(frequency)])
