import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# inversion-level design after "Optimum Design of MOS Amplifiers",
# Oliveira Pinto, Schneider and Galup-Montoro

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE = 27.0
PHI_T = BOLTZMANN * (TEMPERATURE + 273.15) / CHARGE

OPTIMUM_LEVEL = 8.0
COLUMNS = ("l_um", "w_um", "vgs", "id", "gm", "gds", "cgg")
MIN_POINTS = 20
LEVELS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
GRID = 0.01
RAISE_STEPS = 64
BISECTIONS = 40

# minimum channel length and width (um) accepted by the kit's ngspice models
KIT_MINIMUM = {
    "nfet_01v8": (0.15, 0.42),
    "nfet_01v8_lvt": (0.15, 0.42),
    "pfet_01v8": (0.15, 0.42),
    "pfet_01v8_lvt": (0.35, 0.42),
}


def normalized_gm_id(level):
    """n*phi_t*gm/ID in saturation at inversion level i_d."""
    return 2.0 / (1.0 + np.sqrt(1.0 + np.asarray(level, dtype=float)))


def gain_speed_merit(level):
    """A_V0^2*fT at fixed V_A, mobility and n, up to a constant."""
    root = np.sqrt(1.0 + np.asarray(level, dtype=float))
    return (root - 1.0) / (root + 1.0) ** 2


def transit_frequency(mobility, length_um, level):
    root = math.sqrt(1.0 + level)
    return mobility * PHI_T / (2 * math.pi * (length_um * 1e-6) ** 2) * 2 * (root - 1)


@dataclass(frozen=True, eq=False)
class DeviceFit:
    name: str
    lengths: np.ndarray  # um
    slope: np.ndarray
    specific_current: np.ndarray  # A, per length
    levels: np.ndarray
    early: np.ndarray  # V/um, lengths by levels
    mobility: np.ndarray  # m^2/V/s, lengths by levels
    length_min: float
    width_min: float
    width: float  # um, the swept finger width

    def _along_length(self, values, length):
        position = np.log(np.clip(length, self.lengths[0], self.lengths[-1]))
        return np.interp(position, np.log(self.lengths), values)

    def n(self, length):
        return self._along_length(self.slope, length)

    def i_se(self, length):
        return np.exp(self._along_length(np.log(self.specific_current), length))

    def _table(self, table, length, level):
        position = np.log(np.clip(level, self.levels[0], self.levels[-1]))
        along_level = [np.interp(position, np.log(self.levels), np.log(row)) for row in table]
        return np.exp(self._along_length(along_level, length))

    def early_voltage(self, length, level):
        """Early voltage per unit length (V/um) at length (um) and i_d."""
        return self._table(self.early, length, level)

    def mu(self, length, level):
        """Mobility term (m^2/V/s) that makes the fT formula match the sweep."""
        return self._table(self.mobility, length, level)

    def gm_id(self, length, level):
        return normalized_gm_id(level) / (self.n(length) * PHI_T)

    def gain(self, length, level):
        return self.gm_id(length, level) * self.early_voltage(length, level) * length

    def ft(self, length, level):
        return transit_frequency(float(self.mu(length, level)), float(length), level)


@dataclass(frozen=True)
class Sizing:
    model: str
    i_d: float
    length: float  # um
    width: float  # um
    current: float
    gm: float
    ft: float
    gain: float
    ft_met: bool = True
    note: str = ""
    fingers: int = 1


def read_sweep(path):
    """Rows of a gate sweep table, grouped by finger width and then channel length."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: sweep table not found")
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}:1: empty file, expected a header line")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}:1: missing column(s) {', '.join(missing)}")
    index = [header.index(name) for name in COLUMNS]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            values = [float(fields[column]) for column in index]
        except ValueError:
            raise ValueError(f"{path}:{number}: field is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value: {line.strip()!r}")
        if min(values[0], values[1], *values[3:]) <= 0:
            raise ValueError(f"{path}:{number}: l_um, w_um, id, gm, gds and cgg must be positive")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    groups = {}
    for width in np.unique(data[:, 1]):
        rows_at_width = data[data[:, 1] == width]
        lengths = {}
        for length in np.unique(rows_at_width[:, 0]):
            block = rows_at_width[rows_at_width[:, 0] == length]
            if len(block) < MIN_POINTS:
                raise ValueError(f"{path}: {len(block)} points at W = {width:g} um, "
                                 f"L = {length:g} um, need {MIN_POINTS}")
            lengths[float(length)] = block[np.argsort(block[:, 3])]
        groups[float(width)] = lengths
    return groups


def _fit_length(path, length, block):
    width = block[0, 1]
    where = f"W = {width:g} um, L = {length:g} um"
    current, gm, gds, cgg = block[:, 3], block[:, 4], block[:, 5], block[:, 6]
    gm_id = gm / current

    # slope factor from the weak-inversion plateau, I_S where gm/ID halves (i_d = 8)
    peak = int(np.argmax(gm_id))
    plateau = gm_id[peak]
    slope = 1.0 / (PHI_T * plateau)
    below = np.nonzero(gm_id[peak:] < plateau / 2)[0]
    if peak > len(gm_id) - 3 or len(below) == 0:
        raise ValueError(f"{path}: gm/ID at {where} never falls to half its plateau")
    upper = peak + below[0]
    lower = upper - 1
    fraction = (gm_id[lower] - plateau / 2) / (gm_id[lower] - gm_id[upper])
    log_half = np.log(current[lower]) + fraction * np.log(current[upper] / current[lower])
    specific = math.exp(log_half) / OPTIMUM_LEVEL
    i_se = specific * length / width

    # V_A and mobility are taken against the model gm/ID, so that
    # (gm/ID)*V_A*L and the fT formula give back the swept gm/gds and gm/cgg
    # where the plateau fit of gm/ID is off in strong inversion
    log_current = np.log(current)
    early, mobility = [], []
    for level in LEVELS:
        target = math.log(level * specific)
        if not log_current[0] <= target <= log_current[-1]:
            raise ValueError(f"{path}: i_d = {level:g} at {where} lies outside the sweep")
        intrinsic = np.exp(np.interp(target, log_current, np.log(gm / gds)))
        ft = np.exp(np.interp(target, log_current, np.log(gm / (2 * math.pi * cgg))))
        model = normalized_gm_id(level) / (slope * PHI_T)
        early.append(intrinsic / (model * length))
        mobility.append(ft / transit_frequency(1.0, length, level))
    return slope, i_se, early, mobility


def _fit_width(path, name, minimum, width, groups):
    lengths = sorted(groups)
    fits = [_fit_length(path, length, groups[length]) for length in lengths]
    slope, i_se, early, mobility = (np.array(column) for column in zip(*fits))
    return DeviceFit(
        name=name,
        lengths=np.array(lengths),
        slope=slope,
        specific_current=i_se,
        levels=np.array(LEVELS),
        early=early,
        mobility=mobility,
        length_min=max(minimum[0], lengths[0]),
        width_min=minimum[1],
        width=width,
    )


def fit_widths(path, name=None, minimum=None):
    """Inversion-level fits of one device, one per swept finger width, narrowest first."""
    path = Path(path)
    name = name or path.stem
    if minimum is None:
        if name not in KIT_MINIMUM:
            raise ValueError(f"{path}: no minimum sizes known for device {name!r}")
        minimum = KIT_MINIMUM[name]
    groups = read_sweep(path)
    return [_fit_width(path, name, minimum, width, groups[width]) for width in sorted(groups)]


def nearest_fit(fits, width):
    """The fit swept at the finger width closest to width (um); ties go to the wider."""
    return min(fits, key=lambda fit: (abs(fit.width - width), -fit.width))


def fit_device(path, name=None, minimum=None, width=None):
    """Inversion-level parameters of one device, at the swept finger width nearest width."""
    fits = fit_widths(path, name, minimum)
    if width is None:
        if len(fits) > 1:
            swept = ", ".join(f"{fit.width:g}" for fit in fits)
            raise ValueError(f"{path}: several finger widths swept ({swept} um), choose one")
        return fits[0]
    return nearest_fit(fits, width)


def _candidates(fit, step):
    first = math.ceil(fit.length_min / step - 1e-9)
    last = math.floor(fit.lengths[-1] / step + 1e-9)
    return np.arange(first, last + 1) * step


def gain_length(fit, gain, level, step=GRID):
    """Shortest length on the step grid (um) whose intrinsic gain reaches gain."""
    lengths = _candidates(fit, step)
    reached = np.nonzero(fit.gain(lengths, level) >= gain)[0]
    if len(reached) == 0:
        raise ValueError(
            f"{fit.name}: A_V0 = {gain:g} at i_d = {level:.3g} is out of reach "
            f"up to L = {fit.lengths[-1]:g} um")
    return round(float(lengths[reached[0]]), 4)


def _finish(fit, current, level, length, met=True, notes=(), fingers=1, width_step=GRID):
    notes = list(notes)
    finger = length * current / (level * float(fit.i_se(length))) / fingers
    if finger < fit.width_min:
        notes.append(f"W held at the kit minimum {fit.width_min:g} um per finger")
    step = width_step(finger) if callable(width_step) else width_step
    steps = max(round(finger / step), math.ceil(fit.width_min / step - 1e-9))
    width = round(fingers * steps * step, 4)
    actual = current * length / (width * float(fit.i_se(length)))
    return Sizing(
        model=fit.name,
        i_d=actual,
        length=length,
        width=width,
        current=current,
        gm=float(fit.gm_id(length, actual)) * current,
        ft=fit.ft(length, actual),
        gain=float(fit.gain(length, actual)),
        ft_met=met,
        note=", ".join(notes),
        fingers=fingers,
    )


def size(device_fit, A_V0, GBW, C_load, ft_factor=4, gm=None, fingers=1,
         length_step=GRID, width_step=GRID, gate_area=None):
    """Size a gain device for a GBW into C_load (or a given gm) at the speed optimum."""
    fit = device_fit
    if gm is None:
        gm = 2 * math.pi * GBW * C_load
    target = ft_factor * GBW

    def attempt(level):
        try:
            length = gain_length(fit, A_V0, level, length_step)
        except ValueError:
            return None, 0.0
        return length, fit.ft(length, level)

    def finish(level, length, met=True, notes=()):
        current = gm / float(fit.gm_id(length, level))
        return _finish(fit, current, level, length, met, notes, fingers, width_step)

    if gate_area is not None:
        return _size_for_area(fit, A_V0, gm, target, gate_area, finish, length_step)

    length = gain_length(fit, A_V0, OPTIMUM_LEVEL, length_step)
    ft = fit.ft(length, OPTIMUM_LEVEL)
    if ft >= target:
        return finish(OPTIMUM_LEVEL, length)

    # above i_d = 8 fT only rises while the gain needs less than the minimum length
    failed = OPTIMUM_LEVEL
    passed = None
    top = float(fit.levels[-1])
    for step in range(1, RAISE_STEPS + 1):
        level = OPTIMUM_LEVEL * (top / OPTIMUM_LEVEL) ** (step / RAISE_STEPS)
        if attempt(level)[1] >= target:
            passed = level
            break
        failed = level
    if passed is None:
        note = (f"fT {ft / 1e9:.3g} GHz short of {target / 1e9:.3g} GHz "
                f"for i_d up to {top:g} with A_V0 >= {A_V0:g}")
        return finish(OPTIMUM_LEVEL, length, False, [note])

    passed = _bisect_log(failed, passed, lambda level: attempt(level)[1] >= target)
    note = f"i_d raised from {OPTIMUM_LEVEL:g} to {passed:.3g} for fT >= {target / 1e9:.3g} GHz"
    return finish(passed, attempt(passed)[0], True, [note])


def _bisect_log(failing, passing, passes):
    """Narrow a level interval in log steps; passes holds at passing and not at failing."""
    for _ in range(BISECTIONS):
        middle = math.sqrt(failing * passing)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def _size_for_area(fit, A_V0, gm, target, gate_area, finish, length_step):
    """Move below the optimum until the gate reaches gate_area (um^2), for matching and flicker noise.

    At a fixed gm a lower inversion level needs less current and a wider device, so the level
    is lowered only as far as the area asks, and fT is then checked against its floor.
    """
    def area(level):
        length = gain_length(fit, A_V0, level, length_step)
        sized = finish(level, length)
        return sized.width * sized.length, length

    high = OPTIMUM_LEVEL
    reached, length = area(high)
    if reached >= gate_area:
        return _with_ft(finish, high, length, fit, target)
    low = float(fit.levels[0])
    if area(low)[0] < gate_area:
        raise ValueError(f"{fit.name}: a gate of {gate_area:g} um^2 is out of reach at i_d >= {low:g}")
    low = _bisect_log(high, low, lambda level: area(level)[0] >= gate_area)
    return _with_ft(finish, low, area(low)[1], fit, target)


def _with_ft(finish, level, length, fit, target):
    ft = fit.ft(length, level)
    if ft >= target:
        return finish(level, length)
    return finish(level, length, False, [f"fT {ft / 1e9:.3g} GHz short of {target / 1e9:.3g} GHz"])


def size_source(device_fit, ID, A_V0, i_d, fingers=1, length_step=GRID, width_step=GRID):
    """Size a current source or cascode at a chosen inversion level."""
    length = gain_length(device_fit, A_V0, i_d, length_step)
    return _finish(device_fit, ID, i_d, length, fingers=fingers, width_step=width_step)
