"""The filter with the kit's per-device res_high_po models in place of the combined ones that signoff loads."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from mellow.measure import MeasureError, format_figures, run
from mellow.measure import ac as measure_ac, hd3 as measure_hd3
from mellow.model import runs

PROG = "mellow.perdevice"
ROOT = Path(__file__).resolve().parents[1]

WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
DEVICE = re.compile(r"sky130_fd_pr__res_high_po\w*", re.IGNORECASE)
FIXED = re.compile(r"sky130_fd_pr__res_high_po_(\d+p\d+)", re.IGNORECASE)
PREFIX = "perdevice_"

# kit parameters that the per-device subcircuits read; the copies read them
# under PREFIX so that they cannot meet the combined models' own values
PARAMETERS = ("sky130_fd_pr__res_high_po__var_mult", "crpf_precision", "crpfsw_precision_1_1",
              "crpfsw_precision_2_1", "crpfsw_precision_4_1", "crpfsw_precision_8_2",
              "crpfsw_precision_16_2")
CORNERS = {"high": "high", "low": "low", "typ": "typical"}

# the record's decks: the signed-off ac bench, and filter_core's tone
DECKS = {"ac": ROOT / "benches" / "ac.sp", "hd3": ROOT / "records" / "filter_hd3.sp"}
HD3_WINDOW = ["--start", "5e-6", "--periods", "1"]

# dc levels across one unit of each rcnet geometry; the per-device ends read |v|
UNIT_LEVELS = (1e-3, 0.1)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A"
    if not folder.is_dir():
        raise MeasureError(f"no kit at {folder}")
    return folder


def model_name(width):
    return f"{PREFIX}res_high_po_{width}"


def swap(text, cells, unit_cell="rcnet"):
    """The netlist with every res_high_po instance on a per-device copy, the count in each subcircuit,
    the widths swapped and the unit geometries of unit_cell with their counts."""
    counts = {}
    geometries = {}
    widths = set()
    current = None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower()
            counts.setdefault(current, 0)
        elif head == ".ends":
            current = None
        if not DEVICE.search(line) or head.startswith("*"):
            lines.append(line)
            continue

        found = [index for index, token in enumerate(tokens) if DEVICE.fullmatch(token)]
        if not head.startswith("x") or len(found) != 1 or found[0] < 2 \
                or any("=" not in token for token in tokens[found[0] + 1:]):
            raise MeasureError(f"netlist line {number} names res_high_po but is no instance of it: {line.strip()}")
        index = found[0]
        fixed = FIXED.fullmatch(tokens[index])
        if not fixed or fixed.group(1).lower() not in WIDTHS:
            raise MeasureError(f"netlist line {number}: no per-device model for {tokens[index]}")
        if current is None:
            raise MeasureError(f"netlist line {number}: a res_high_po device outside any subcircuit")
        width = fixed.group(1).lower()
        tokens[index] = model_name(width)
        counts[current] += 1
        widths.add(width)
        if current == unit_cell:
            length = re.search(r"(?:^|\s)l\s*=\s*([0-9.eE+-]+)", " ".join(tokens[index + 1:]), re.IGNORECASE)
            if not length:
                raise MeasureError(f"netlist line {number}: a {unit_cell} resistor with no length")
            key = (width, float(length.group(1)))
            geometries[key] = geometries.get(key, 0) + 1
        lines.append(" ".join(tokens))

    for cell in cells:
        if cell not in counts:
            raise MeasureError(f"the netlist has no subcircuit {cell}")
        if counts[cell] == 0:
            raise MeasureError(f"{cell} holds no res_high_po device to swap")
    return "\n".join(lines) + "\n", counts, widths, geometries


def corner_files(kit, res, cap):
    names = []
    for value in (res, cap):
        if value.lower() not in CORNERS:
            raise MeasureError(f"unknown resistor or capacitor corner {value!r}")
        names.append(CORNERS[value.lower()])
    if "typical" in names and names[0] != names[1]:
        raise MeasureError(f"the kit has no section for res {res} with cap {cap}")
    stem = kit / "libs.tech" / "ngspice" / "r+c" / f"res_{names[0]}__cap_{names[1]}"
    files = [stem.with_name(stem.name + ".spice"), stem.with_name(stem.name + "__lin.spice")]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"no corner file {path}")
    return files


def corner_parameters(files):
    """The values that the kit's ngspice library sets at this resistor corner."""
    text = "\n".join(path.read_text(encoding="ascii", errors="replace") for path in files)
    values = {}
    for name in PARAMETERS:
        found = re.findall(rf"^\s*\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name} is set {len(found)} times in {', '.join(map(str, files))}")
        values[name] = found[0]
    return values


def device_model(kit, width):
    """The kit's subcircuit renamed, with its corner parameters under PREFIX."""
    # The text is otherwise the kit's. ngspice takes pow(x, 3) of the negative
    # x in each end term as |x|^3, in the kit's own library too, so these figures
    # are the ones that a user of that library gets.
    path = kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"sky130_fd_pr__res_high_po_{width}.model.spice"
    if not path.is_file():
        raise MeasureError(f"no per-device model {path}")
    text = path.read_text(encoding="ascii", errors="replace")
    name = f"sky130_fd_pr__res_high_po_{width}"
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{path} holds no subcircuit {name}")
    body = found.group(0)
    body = re.sub(rf"\b{name}\b", model_name(width), body)
    for parameter in PARAMETERS:
        body = re.sub(rf"\b{parameter}\b", PREFIX + parameter, body)
    return body


def library(kit, widths, res, cap):
    values = corner_parameters(corner_files(kit, res, cap))
    lines = [f"* per-device res_high_po at res {res}, cap {cap}"]
    lines += [f".param {PREFIX}{name} = {value}" for name, value in values.items()]
    lines += [device_model(kit, width) for width in sorted(widths)]
    return "\n".join(lines) + "\n"


def deck_text(deck, header, netlist):
    lines = deck.read_text(encoding="ascii").splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", line,
                   flags=re.IGNORECASE) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(runs.SPICEINIT, encoding="ascii")
    (folder / "run.sp").write_text(text, encoding="ascii")
    with open(folder / "ngspice.log", "w", encoding="ascii", errors="replace") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (folder / "ngspice.log").read_text(encoding="ascii", errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} in {folder}, see its ngspice.log")
    failure = runs.FAILURES.search(output)
    if failure:
        raise MeasureError(f"ngspice reported '{failure.group(0).strip()}' in {folder}")
    return folder


def difference_pct(perdevice, combined):
    return 100 * (perdevice / combined - 1)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def unit_deck(header, netlist, geometries):
    lines = ["one unit of each rcnet geometry in both resistor models", f".include {header}",
             f".include {netlist}"]
    probes = []
    for number, (width, length) in enumerate(sorted(geometries)):
        for step, level in enumerate(UNIT_LEVELS):
            for kind, model in (("c", f"sky130_fd_pr__res_high_po_{width}"), ("p", model_name(width))):
                name = f"{kind}{number}_{step}"
                lines.append(f"v{name} n{name} 0 {level}")
                lines.append(f"x{name} n{name} 0 0 {model} l={length}")
                probes.append(name)
    lines += [".control", "op"] + [f"print -i(v{name})" for name in probes] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_table(folder, geometries):
    """Writes units.txt and returns the largest difference between the models, in percent."""
    log = (folder / "ngspice.log").read_text(encoding="ascii", errors="replace")
    currents = dict(re.findall(r"^-i\(v(\w+)\) = (\S+)", log, re.MULTILINE))
    rows = ["width length count level_v r_combined_ohm r_perdevice_ohm difference_pct"]
    worst = 0.0
    for number, (width, length) in enumerate(sorted(geometries)):
        for step, level in enumerate(UNIT_LEVELS):
            try:
                combined = level / float(currents[f"c{number}_{step}"])
                perdevice = level / float(currents[f"p{number}_{step}"])
            except (KeyError, ValueError, ZeroDivisionError):
                raise MeasureError(f"the unit run gave no current for {width} x {length} um at {level} V")
            difference = difference_pct(perdevice, combined)
            worst = max(worst, abs(difference))
            rows.append(f"{width} {length:g} {geometries[(width, length)]} {level:g} {combined:.2f} "
                        f"{perdevice:.2f} {difference:+.3f}")
    (folder / "units.txt").write_text("\n".join(rows) + "\n", encoding="ascii")
    return worst


def measure(argv=None):
    options = argparse.ArgumentParser(prog=PROG, description="f3db or HD3 with both resistor models")
    options.add_argument("figure", choices=sorted(DECKS))
    options.add_argument("--cells", nargs="+", required=True,
                         help="subcircuits that must each hold a res_high_po device")
    options.add_argument("--units", default="rcnet", help="subcircuit whose unit geometries are compared")
    args = options.parse_args(argv)
    cells = [cell.lower() for cell in args.cells]
    if args.units.lower() not in cells:
        options.error(f"--units {args.units} is not one of --cells")

    header, netlist, folder = runs.environment()
    res, cap = os.environ.get("SIGNOFF_RES"), os.environ.get("SIGNOFF_CAP")
    if not res or not cap:
        raise MeasureError("SIGNOFF_RES or SIGNOFF_CAP is not set")
    kit = kit_folder()

    text, counts, widths, geometries = swap(netlist.read_text(encoding="ascii", errors="replace"),
                                           cells, args.units.lower())
    swapped = folder / "perdevice.spice"
    swapped.write_text(text + library(kit, widths, res, cap), encoding="ascii")
    (folder / "swapped.txt").write_text("".join(f"{cell} {count}\n" for cell, count in sorted(counts.items())),
                                        encoding="ascii")

    deck = DECKS[args.figure]
    combined = simulate(folder / "combined", deck_text(deck, header, netlist))
    perdevice = simulate(folder / "perdevice", deck_text(deck, header, swapped))
    result = [("devices_swapped", sum(counts.values()))]

    if args.figure == "ac":
        combined_f3db = figures(measure_ac.measure(["--dir", str(combined)]))["f3db_mhz"]
        perdevice_f3db = figures(measure_ac.measure(["--dir", str(perdevice)]))["f3db_mhz"]
        worst = unit_table(simulate(folder / "units", unit_deck(header, swapped, geometries)), geometries)
        result += [("f3db_mhz", combined_f3db), ("f3db_perdevice_mhz", perdevice_f3db),
                   ("f3db_difference_pct", difference_pct(perdevice_f3db, combined_f3db)),
                   ("unit_difference_pct", worst)]
    else:
        combined_tone = figures(measure_hd3.measure(["--dir", str(combined)] + HD3_WINDOW))
        perdevice_tone = figures(measure_hd3.measure(["--dir", str(perdevice)] + HD3_WINDOW))
        result += [("hd3_dbc", combined_tone["hd3_dbc"]), ("hd3_perdevice_dbc", perdevice_tone["hd3_dbc"]),
                   ("vppd_out", combined_tone["vppd_out"]), ("vppd_perdevice", perdevice_tone["vppd_out"])]
    return format_figures(result)


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
