import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from sizing.inversion import KIT_MINIMUM

LENGTHS = (0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 4.0, 8.0)

# The signoff runs ngspice with ngbehavior=hsa, where the kit picks a model bin
# by the width of one finger. Below 7 um the bins move n and I_SE by tens of
# percent, so each device is swept at these finger widths and sized from the
# nearest one. The widest bin is flat, so 8 um stands for every wider finger.
WIDTHS = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)

VDS = 0.6
VDD = 1.8
STEP = 0.005
TEMPERATURE = 27
CORNER = "tt"
PARAMETERS = ("id", "gm", "gds", "cgg")
CHANNEL = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}


def control(vectors, step, output):
    """The control block of a sweep deck: one dc sweep of vgs, the vectors written to output."""
    return [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgs 0 {VDD} {step:g}",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def instance(device, index):
    return f"@m.x{index}.msky130_fd_pr__{device}"


def lengths_of(device):
    """Swept lengths from the kit minimum of the device up."""
    shortest = KIT_MINIMUM[device][0]
    return tuple(length for length in LENGTHS if length >= shortest - 1e-9)


def geometry(device):
    return [(width, length) for width in WIDTHS for length in lengths_of(device)]


def deck(device, library):
    lines = [
        f"{device} gate sweep, finger W = {', '.join(f'{w:g}' for w in WIDTHS)} um, |VDS| = {VDS} V",
        f".lib {library} {CORNER}",
        f".temp {TEMPERATURE}",
    ]

    # pmos source sits at the rail and the gate is driven down from it,
    # so the swept source reads |VGS| for both polarities
    if CHANNEL[device] == "n":
        lines += ["vgs g 0 0", f"vds d 0 {VDS}"]
        source = bulk = "0"
    else:
        lines += [f"vdd s 0 {VDD}", "vgs s g 0", f"vds s d {VDS}"]
        source = bulk = "s"

    pairs = geometry(device)
    for index, (width, length) in enumerate(pairs):
        area = width * 0.29
        perimeter = 2 * (width + 0.29)
        lines.append(
            f"x{index} d g {source} {bulk} sky130_fd_pr__{device} "
            f"w={width:g} l={length:g} nf=1 ad={area:.4f} as={area:.4f} "
            f"pd={perimeter:.4f} ps={perimeter:.4f}"
        )

    vectors = [
        f"{instance(device, index)}[{name}]"
        for index in range(len(pairs))
        for name in PARAMETERS
    ]
    lines += control(vectors, STEP, f"{device}.dat")
    return "\n".join(lines) + "\n"


def model_library(pdk=None):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    library = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ValueError(f"model library {library} not found")
    return library


def convert(raw, pairs):
    """Table rows from the wrdata output of the sweep deck, one block per (width, length)."""
    try:
        data = np.loadtxt(raw, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{raw}: {error}") from None
    expected = 1 + len(pairs) * len(PARAMETERS)
    if data.shape[0] == 0 or data.shape[1] != expected:
        raise ValueError(f"{raw}: expected {expected} columns, found {data.shape[1]}")

    rows = []
    vgs = data[:, 0]
    for index, (width, length) in enumerate(pairs):
        block = data[:, 1 + index * len(PARAMETERS): 1 + (index + 1) * len(PARAMETERS)]
        drain, gm, gds, cgg = block.T
        for point in range(len(vgs)):
            rows.append((length, width, vgs[point], abs(drain[point]),
                         gm[point], gds[point], cgg[point]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-voltage sweep of one kit transistor")
    parser.add_argument("--device", required=True, choices=sorted(CHANNEL))
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        library = model_library()
    except ValueError as error:
        sys.exit(f"sweep: {error}")

    folder = args.out.parent
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{args.device}.sp"
    netlist.write_text(deck(args.device, library))
    raw = folder / f"{args.device}.dat"
    raw.unlink(missing_ok=True)

    log = folder / f"{args.device}.log"
    with open(log, "w") as stream:
        result = subprocess.run([args.ngspice, "-b", netlist.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not raw.is_file():
        sys.exit(f"sweep: ngspice failed on {netlist}, see {log}")

    try:
        rows = convert(raw, geometry(args.device))
    except ValueError as error:
        sys.exit(f"sweep: {error}")
    with open(args.out, "w") as stream:
        stream.write("l_um,w_um,vgs,id,gm,gds,cgg\n")
        for row in rows:
            stream.write("%g,%g,%.4f,%.6e,%.6e,%.6e,%.6e\n" % row)
    print(f"{args.out}: {len(rows)} points")


if __name__ == "__main__":
    main()
