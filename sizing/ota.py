import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sizing.inversion import OPTIMUM_LEVEL, fit_widths, nearest_fit, size, size_source

# gm1/Cc, the design's GBW at tt; the loop bench checks the margins at every corner
GBW = 44e6
MILLER_CAP = 2.61e-12
DRIVER_GM = 2.28e-3

LENGTH_STEP = 0.05
FINGER_STEP = 0.1
BUDGET_SLACK = 0.05
TOLERANCE = 1e-6


@dataclass(frozen=True)
class Row:
    role: str
    cell: str
    instances: tuple
    model: str
    current: float  # A per device, a budget where gm sets the current
    gain: float  # A_V0 target
    fingers: int
    level: float = None  # chosen i_d, None for gm-sized rows at the optimum
    bandwidth: float = None  # Hz, gm = 2 pi bandwidth load
    load: float = None  # F
    ft_factor: float = 0  # fT floor in units of GBW
    area: float = None  # um^2, gate area that the offset budget asks for
    reason: str = ""


DESIGN = [
    Row("input pair", "ota", ("M1A", "M1B"), "nfet_01v8_lvt", 30e-6, 78, 16,
        bandwidth=GBW, load=MILLER_CAP, ft_factor=4, area=128,
        reason="gm1 sets GBW through Cc; the gate area is set by offset and flicker noise"),
    Row("tail", "ota", ("M0",), "nfet_01v8", 60e-6, 169, 4, level=8.2,
        reason="6 units of the vbn reference"),
    Row("fold sources", "ota", ("M2A", "M2B"), "pfet_01v8", 89.5e-6, 590, 12, level=44,
        reason="strong inversion and a 3 um gate keep their gm and mismatch small beside the pair"),
    Row("pmos fold cascodes", "ota", ("M3A", "M3B"), "pfet_01v8_lvt", 59.3e-6, 20, 2, level=50,
        ft_factor=4, reason="lvt for headroom under the sources, short for a fast fold node"),
    Row("nmos fold cascodes", "ota", ("M4A", "M4B"), "nfet_01v8", 59.3e-6, 88, 2, level=11.6,
        reason="raise the sink resistance at gp"),
    Row("fold sinks", "ota", ("M5A", "M5B"), "nfet_01v8", 59.3e-6, 131.5, 2, level=19.3,
        reason="long for flicker noise, small for the cmo pole"),
    Row("second-stage drivers", "ota", ("M6A", "M6B"), "nfet_01v8", 181e-6, 50, 4,
        bandwidth=DRIVER_GM / (2 * math.pi * MILLER_CAP), load=MILLER_CAP, ft_factor=23,
        reason="gm2 near 3 gm1 puts the second pole above the crossover, fT over 1 GHz"),
    Row("second-stage loads", "ota", ("M7A", "M7B"), "pfet_01v8", 181e-6, 430, 16, level=44,
        reason="i_d of the fold sources on the same vbp, at L=2 to keep their area"),
    Row("cmfb pair", "cmfb", ("M1", "M2"), "nfet_01v8_lvt", 39.5e-6, 107.3, 8, level=3.5,
        reason="moderate inversion, so current errors after the pair map to little input voltage"),
    Row("cmfb tail", "cmfb", ("M3",), "nfet_01v8", 79e-6, 179, 8, level=4.06,
        reason="wide for headroom under the pair at the slow corner"),
    Row("cmfb loads", "cmfb", ("M4", "M5"), "pfet_01v8_lvt", 39.5e-6, 84, 2, level=55.3,
        reason="strong inversion for current matching, small enough to keep the xb pole high"),
    Row("cmfb mirror", "cmfb", ("M6",), "pfet_01v8_lvt", 39.5e-6, 84, 2, level=55.3,
        reason="a copy of the diode into cmo"),
    Row("cmo diode", "cmfb", ("M7",), "nfet_01v8", 39.5e-6, 133.2, 1, level=18.7,
        reason="L of the fold sinks, W sets the sinks to the fold current at a balanced pair"),
    Row("cmo cascode", "cmfb", ("M8",), "nfet_01v8", 39.5e-6, 75, 1, level=19.4,
        reason="holds nd at the sinks' drain voltage"),
]

FIELDS = ("role", "cell", "instances", "model", "id_ua", "i_d", "a_v0", "l_um", "w_um", "nf",
          "fit_w_um", "gm_us", "ft_ghz", "note", "reason")


def _sized(fit, row):
    if row.level is None:
        gm = 2 * math.pi * row.bandwidth * row.load
        return size(fit, row.gain, GBW, row.load, ft_factor=row.ft_factor, gm=gm,
                    fingers=row.fingers, length_step=LENGTH_STEP, width_step=FINGER_STEP,
                    gate_area=row.area)
    return size_source(fit, row.current, row.gain, row.level, fingers=row.fingers,
                       length_step=LENGTH_STEP, width_step=FINGER_STEP)


def size_row(fits, row):
    # The fit sets the finger width and the finger width picks the fit. Take the
    # narrowest swept width that agrees with itself, since a wider fit with a
    # lower V_A can also agree on a longer and wider device.
    candidates = fits[row.model]
    settled = None
    trials = []
    failure = None
    for fit in candidates:
        try:
            result = _sized(fit, row)
        except ValueError as error:
            failure = error
            continue
        trials.append((fit, result))
        if nearest_fit(candidates, result.width / row.fingers) is fit:
            settled = (fit, result)
            break
    if not trials:
        raise ValueError(f"{row.role}: {failure}")
    fit, result = settled or trials[-1]

    notes = [result.note] if result.note else []
    if settled is None:
        notes.append(f"no swept finger width agrees with its sizing, {fit.width:g} um taken")
    if row.level is None and abs(result.current / row.current - 1) > BUDGET_SLACK:
        notes.append(f"stated ID {row.current * 1e6:g} uA")
    if row.ft_factor and result.ft < row.ft_factor * GBW * (1 - 1e-9):
        notes.append(f"fT below {row.ft_factor:g} GBW")
    return {
        "role": row.role,
        "cell": row.cell,
        "instances": " ".join(row.instances),
        "model": row.model,
        "id_ua": result.current * 1e6,
        "i_d": result.i_d,
        "a_v0": result.gain,
        "l_um": result.length,
        "w_um": result.width,
        "nf": row.fingers,
        "fit_w_um": fit.width,
        "gm_us": result.gm * 1e6,
        "ft_ghz": result.ft / 1e9,
        "note": ", ".join(notes),
        "reason": row.reason,
    }


def fit_table(fits, rows):
    """Fitted parameters at i_d = 8 for the swept finger widths the rows use."""
    lines = ["model           W (um)  L (um)  n      I_SE (nA)  V_A (V/um)  mu (cm2/Vs)"]
    used = sorted({(row["model"], row["fit_w_um"]) for row in rows})
    for name, width in used:
        fit = nearest_fit(fits[name], width)
        column = list(fit.levels).index(OPTIMUM_LEVEL)
        for index, length in enumerate(fit.lengths):
            lines.append(
                f"{name:<15} {width:<7g} {length:<7g} {fit.slope[index]:<6.3f} "
                f"{fit.specific_current[index] * 1e9:<10.1f} {fit.early[index, column]:<11.2f} "
                f"{fit.mobility[index, column] * 1e4:<.0f}")
    return "\n".join(lines)


def size_table(rows):
    lines = [
        f"{'role':<22} {'model':<14} {'ID (uA)':>8} {'i_d':>6} {'A_V0':>6} {'L (um)':>7} "
        f"{'W (um)':>7} {'nf':>3} {'Wf (um)':>7} {'gm (uS)':>8} {'fT (GHz)':>8}  note"
    ]
    for row in rows:
        lines.append(
            f"{row['role']:<22} {row['model']:<14} {row['id_ua']:>8.1f} {row['i_d']:>6.1f} "
            f"{row['a_v0']:>6.1f} {row['l_um']:>7.2f} {row['w_um']:>7.1f} {row['nf']:>3} "
            f"{row['fit_w_um']:>7g} "
            f"{row['gm_us']:>8.0f} {row['ft_ghz']:>8.2f}  {row['note']}".rstrip())
    return "\n".join(lines)


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.4g}" if isinstance(value, float) else value
                             for name, value in row.items()})


INSTANCE = re.compile(r"^C \{([^}]*)\}[^{\n]*\{(.*?)\}[ \t]*$", re.M | re.S)
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')


def read_schematic(path):
    """Kit transistors of an xschem schematic: name to model, W, L and nf as written."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: schematic not found")
    devices = {}
    for match in INSTANCE.finditer(path.read_text()):
        symbol = match.group(1)
        if not symbol.startswith("sky130_fd_pr/"):
            continue
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match.group(2))}
        if "name" in attributes:
            attributes["model"] = Path(symbol).stem
            devices[attributes["name"]] = attributes
    return devices


def _differs(written, wanted):
    try:
        return abs(float(written) - wanted) > TOLERANCE * max(1.0, abs(wanted))
    except ValueError:
        return True


def schematic_mismatches(rows, folder):
    """Every instance whose model, W, L or nf in the schematics differs from the sized rows."""
    folder = Path(folder)
    mismatches = []
    schematics = {}
    for row in rows:
        path = folder / f"{row['cell']}.sch"
        if path not in schematics:
            try:
                schematics[path] = read_schematic(path)
            except ValueError as error:
                schematics[path] = None
                mismatches.append(str(error))
        devices = schematics[path]
        if devices is None:
            continue
        for name in row["instances"].split():
            device = devices.get(name)
            if device is None:
                mismatches.append(f"{path}: {name} not found")
                continue
            if device["model"] != row["model"]:
                mismatches.append(f"{path}: {name} model {device['model']}, sized as {row['model']}")
            for key, field, unit in (("W", "w_um", " um"), ("L", "l_um", " um"), ("nf", "nf", "")):
                written = device.get(key, "1" if key == "nf" else "missing")
                if _differs(written, row[field]):
                    mismatches.append(f"{path}: {name} {key} {written}{unit}, code {row[field]:g}{unit}")
    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA and CMFB device sizes")
    parser.add_argument("--tables", type=Path, default=Path("build/sizing"))
    parser.add_argument("--out", type=Path)
    parser.add_argument("--check", action="store_true",
                        help="compare the schematics with the sized rows instead of writing them")
    parser.add_argument("--schematics", type=Path, default=Path("cells/xschem"))
    args = parser.parse_args(argv)

    try:
        fits = {}
        for model in sorted({row.model for row in DESIGN}):
            fits[model] = fit_widths(args.tables / f"{model}.csv")
        rows = [size_row(fits, row) for row in DESIGN]
    except ValueError as error:
        sys.exit(f"ota: {error}")

    if args.check:
        mismatches = schematic_mismatches(rows, args.schematics)
        for line in mismatches:
            print(line)
        if mismatches:
            sys.exit(f"ota: {len(mismatches)} schematic value(s) differ from the sizing code")
        count = sum(len(row["instances"].split()) for row in rows)
        print(f"{count} instances in {args.schematics} match the sizing code")
        return

    print(f"device fits at i_d = {OPTIMUM_LEVEL:g}, T = 27 C\n")
    print(fit_table(fits, rows))
    print(f"\nOTA and CMFB sizes, GBW {GBW / 1e6:g} MHz into Cc = {MILLER_CAP * 1e12:g} pF\n")
    print(size_table(rows))

    out = args.out or args.tables / "ota_sizes.csv"
    write_csv(out, rows)
    print(f"\n{out}")


if __name__ == "__main__":
    main()
