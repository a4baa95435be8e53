"""Model parameters from the block runs: passives, ota small signal, ota stages, ota noise."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import least_squares

from mellow.measure import MeasureError, wrdata
from mellow.model.network import OtaLinear, Passives

PORTS = ("inp", "inn", "sum1p", "sum1n", "o1p", "o1n", "sum2p", "sum2n", "o2p", "o2n")

# stage sweeps: ota_dc.sp runs eight lines a stage, t from -1 to 1, at these differential scales,
# and a grid of thirteen rows a stage over the whole swing
LINES = 8
STAGE1_SCALES = (0.03, 0.12)
STAGE2_SCALES = (0.12, 1.2)
DEGREE = 7
GRID_ROWS = 13

# the inner fit covers this share of each scale
INNER = 0.5


def passives(path):
    """Half-circuit G and C of rcnet with wake, from the admittance runs in passives.txt."""
    blocks = wrdata.read_blocks(path, len(PORTS), scale="frequency")
    frequency = blocks[0].scale
    if len(frequency) < 2 or any(not np.array_equal(block.scale, frequency) for block in blocks):
        raise MeasureError(f"{path}: the admittance runs do not share one frequency sweep")

    # column j holds the port currents with port j driven
    matrix = np.empty((len(frequency), len(PORTS), len(PORTS)), dtype=complex)
    for column, block in enumerate(blocks):
        for row, port in enumerate(PORTS):
            matrix[:, row, column] = block.complex("y" + port.replace("sum", "s"))

    positive = list(range(0, len(PORTS), 2))
    negative = list(range(1, len(PORTS), 2))
    half = matrix[:, positive][:, :, positive] - matrix[:, positive][:, :, negative]
    conductance = half[0].real
    capacitance = half[-1].imag / (2 * np.pi * frequency[-1])
    if not np.all(np.isfinite(conductance)) or conductance[0, 0] <= 0:
        raise MeasureError(f"{path}: the input port shows no conductance")
    return Passives(conductance, capacitance)


def operating_point(path):
    record = wrdata.read(path, min_points=2)
    values = {name: float(record.real(name)[0]) for name in ("vx0", "vxn0", "vo0", "von0")}
    if abs(values["vx0"] - values["vxn0"]) > 1e-3 or abs(values["vo0"] - values["von0"]) > 1e-3:
        raise MeasureError(f"{path}: the ota halves do not share one operating point")
    return {"vx0": (values["vx0"] + values["vxn0"]) / 2, "vo0": (values["vo0"] + values["von0"]) / 2}


def monomials(first, second, degree):
    """Every product first^a second^b with a + b <= degree, as (exponents, column)."""
    return [((total - power, power), first ** (total - power) * second ** power)
            for total in range(degree + 1) for power in range(total + 1)]


@dataclass
class Polynomial:
    """i(first, second) in amperes per side against differential volts, over a box of half-widths."""

    coefficients: dict
    box: tuple

    def __call__(self, first, second, linear=True):
        total = np.zeros(np.broadcast(first, second).shape)
        for (a, b), value in self.coefficients.items():
            if a + b == 0 or (a + b == 1 and not linear):
                continue
            total = total + value * first ** a * second ** b
        return total

    def slope(self, index):
        return self.coefficients[(1, 0) if index == 0 else (0, 1)]

    def cubic(self):
        return {key: value for key, value in self.coefficients.items() if sum(key) == 3}

    def inside(self, first, second):
        return np.max(np.abs(first)) <= self.box[0] and np.max(np.abs(second)) <= self.box[1]


def fit_stage(first, second, current, scales, share, degree=DEGREE):
    """Least-squares polynomial of the stage current over the box share * scales."""
    keep = (np.abs(first) <= share * scales[0] * (1 + 1e-9)) & (np.abs(second) <= share * scales[1] * (1 + 1e-9))
    columns = monomials(first[keep] / scales[0], second[keep] / scales[1], degree)
    if keep.sum() < 2 * len(columns):
        raise MeasureError(f"{keep.sum()} points in the box, {2 * len(columns)} needed for the fit")
    design = np.column_stack([column for _, column in columns])
    solution, _, rank, _ = np.linalg.lstsq(design, current[keep], rcond=None)
    if rank < len(columns):
        raise MeasureError("the stage lines do not determine every coefficient")
    residual = current[keep] - design @ solution
    coefficients = {key: value / (scales[0] ** key[0] * scales[1] ** key[1])
                    for (key, _), value in zip(columns, solution)}
    box = (share * scales[0], share * scales[1])
    return Polynomial(coefficients, box), float(np.max(np.abs(residual)))


def stage(path, names, scales):
    """The inner fit of one stage from its eight lines, and its largest residual."""
    blocks = wrdata.read_blocks(path, LINES, min_points=9)
    first, second, current = (np.concatenate([block.real(name) for block in blocks]) for name in names)
    for value, scale, name in zip((first, second), scales, names):
        if np.max(np.abs(value)) < 0.99 * scale:
            raise MeasureError(f"{path}: {name} reaches {np.max(np.abs(value)):.4g}, the sweep is {scale:.4g}")
    return fit_stage(first, second, current, scales, INNER)


class Grid:
    """Bicubic spline of a stage current over a grid of rows, less the linear part of a polynomial."""

    def __init__(self, first, second, current, linear):
        self.spline = RectBivariateSpline(first, second, current, kx=3, ky=3, s=0)
        self.offset = float(self.spline.ev(0.0, 0.0))
        self.linear = linear
        self.box = (float(first[-1]), float(second[-1]))

    def __call__(self, first, second, linear=True):
        total = self.spline.ev(first, second) - self.offset
        if not linear:
            total = total - self.linear.slope(0) * first - self.linear.slope(1) * second
        return total

    def inside(self, first, second):
        return np.max(np.abs(first)) <= self.box[0] and np.max(np.abs(second)) <= self.box[1]


def grid(path, names, rows, linear, swept=0):
    """The coarse grid of one stage over (names[0], names[1]); each row sweeps names[swept]."""
    blocks = wrdata.read_blocks(path, rows, min_points=5)
    fixed = 1 - swept
    sweep = blocks[0].real(names[swept])
    table = np.empty((len(sweep), rows))
    levels = np.empty(rows)
    for column, block in enumerate(blocks):
        values = block.real(names[fixed])
        if not np.allclose(block.real(names[swept]), sweep, atol=1e-9) or np.ptp(values) > 1e-9:
            raise MeasureError(f"{path}: row {column + 1} does not lie on the grid")
        levels[column] = values[0]
        table[:, column] = block.real(names[2])
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: the grid is not in ascending order")
    if not np.isclose(sweep[0], -sweep[-1]) or not np.isclose(levels[0], -levels[-1]):
        raise MeasureError(f"{path}: the grid is not centred on the operating point")
    if swept == 0:
        return Grid(sweep, levels, table, linear)
    return Grid(levels, sweep, table.T, linear)


def two_pole(frequency, values):
    """A0, unity-gain frequency and phase margin left by the second pole, from open-loop gain."""
    magnitude = np.abs(values)
    low = magnitude[0]
    if magnitude[-1] >= 1 or low <= 1:
        raise MeasureError("the open-loop gain does not cross unity inside the sweep")
    index = int(np.argmax(magnitude < 1))
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    unity = float(np.exp(np.log(frequency[index - 1])
                         + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))))
    phase = np.unwrap(np.angle(values))
    margin = 180 + np.degrees(np.interp(np.log(unity), np.log(frequency), phase))
    return float(low), unity, float(margin)


def ota_linear(stage1, stage2, frequency, gain, zout, yin):
    """Half-circuit ota: transconductances from the stage fits, capacitances fitted to the ac runs."""
    gm1 = -2 * stage1.slope(0)
    g1 = -2 * stage1.slope(1)
    gm2 = -2 * stage2.slope(0)
    g2 = -2 * stage2.slope(1)
    if min(gm1, gm2, g1, g2) <= 0:
        raise MeasureError(f"a stage slope has the wrong sign: gm1 {gm1:.4g}, g1 {g1:.4g}, "
                           f"gm2 {gm2:.4g}, g2 {g2:.4g} S")

    band = (frequency >= 1e3) & (frequency <= 3e8)
    if band.sum() < 10:
        raise MeasureError("the ac runs hold too few points between 1 kHz and 300 MHz")
    middle = int(np.argmin(np.abs(frequency - 1e6)))
    cin = float(yin[middle].imag / (2 * np.pi * frequency[middle]))
    gbw = abs(gain[middle]) * frequency[middle]
    cc0 = gm1 / (2 * np.pi * gbw)
    cx0 = max(cc0 * (gm2 * abs(zout[middle]) / 2 - 1), 0.05 * cc0)

    def model(values):
        cc, cx, co = np.exp(values[:3])
        return OtaLinear(gm1, g1, gm2, g2, cc, values[3], cx, co, cin)

    def misfit(values):
        ota = model(values)
        errors = []
        for f, measured_gain, measured_zout in zip(frequency[band], gain[band], zout[band]):
            predicted_gain, predicted_zout = ota.open_loop(2j * np.pi * f)
            errors += [np.log(predicted_gain / measured_gain), np.log(predicted_zout / measured_zout)]
        errors = np.array(errors)
        return np.concatenate([errors.real, errors.imag])

    start = np.array([np.log(cc0), np.log(cx0), np.log(0.5e-12), 1 / gm2])
    result = least_squares(misfit, start, bounds=([np.log(1e-15)] * 3 + [0.0], [np.log(1e-9)] * 3 + [1e5]))
    if not result.success:
        raise MeasureError(f"the ota fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return model(result.x), rms


@dataclass
class Noise:
    """Differential input-referred noise density of one ota: white plus flicker in 1/f^exponent."""

    white: float
    flicker: float
    exponent: float

    def density(self, frequency):
        return self.white + self.flicker * (1e3 / np.asarray(frequency)) ** self.exponent

    @property
    def corner(self):
        return 1e3 * (self.flicker / self.white) ** (1 / self.exponent)


def ota_noise(frequency, spectrum):
    band = (frequency >= 100) & (frequency <= 1e7)
    if band.sum() < 10 or np.any(spectrum[band] <= 0):
        raise MeasureError("the input noise spectrum holds too few positive points between 100 Hz and 10 MHz")
    power = spectrum[band] ** 2

    def misfit(values):
        model = Noise(np.exp(values[0]), np.exp(values[1]), values[2])
        return np.log(model.density(frequency[band]) / power)

    start = np.array([np.log(power[-1]), np.log(np.interp(1e3, frequency[band], power)), 1.0])
    result = least_squares(misfit, start, bounds=([-100, -100, 0.3], [0, 0, 2.0]))
    if not result.success:
        raise MeasureError(f"the noise fit did not converge: {result.message}")
    fit = Noise(np.exp(result.x[0]), np.exp(result.x[1]), float(result.x[2]))
    return fit, float(np.max(np.abs(result.fun)))
