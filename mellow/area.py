"""Area of the macro, estimated from its devices.

A MIM capacitor takes its plate with 1 um around it for the plate spacing.
Transistors (W*L) and res_high_po bodies (width from the device name times L)
take the ratio of drawn area to device area that the drawn ota with its cmfb
shows once its capacitors are taken out. The cells that are not drawn are
estimated that way, a drawn one (--drawn CELL=AREA) counts its own area, and
the sequencer adds its routed block (--sequencer-area) or else its synthesised
cell area.
"""

import argparse
import re
import sys
from pathlib import Path

WIDTHS = {f"sky130_fd_pr__res_high_po_{name}": width for name, width in
          (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))}
PARAMETER = re.compile(r"\b(W|L|MF)=([0-9.eE+-]+)")
CELLS = ("bias", "rcnet", "wake")


def device_area(netlist):
    """Capacitor footprint and the W*L of every other device, um2."""
    capacitors = 0.0
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        if not line.startswith("X"):
            continue
        model = next((word for word in line.split() if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = {key: float(value) for key, value in PARAMETER.findall(line)}
        if model.startswith("sky130_fd_pr__cap_mim"):
            capacitors += (values["W"] + 2) * (values["L"] + 2) * values.get("MF", 1)
        elif model in WIDTHS:
            total += WIDTHS[model] * values["L"]
        elif "fet" in model:
            total += values["W"] * values["L"]
        else:
            raise ValueError(f"{netlist}: no area rule for {model}")
    return capacitors, total


def synthesised_area(log):
    found = re.findall(r"Chip area for module '\\sequencer': ([0-9.]+)", Path(log).read_text())
    if not found:
        raise ValueError(f"{log}: no chip area of the sequencer")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mellow.area")
    parser.add_argument("--ota-area", type=float, required=True, help="drawn ota with cmfb, um2")
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--yosys-log", default="build/sequencer/yosys.log")
    parser.add_argument("--sequencer-area", type=float, help="routed sequencer block, um2")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=AREA",
                        help="a drawn cell other than the ota and its area, um2")
    args = parser.parse_args(argv)
    try:
        drawn = {}
        for item in args.drawn:
            cell, _, area = item.partition("=")
            if cell not in CELLS:
                raise ValueError(f"--drawn {item}: no such cell")
            drawn[cell] = float(area)
        folder = Path(args.netlists)
        capacitors, devices = device_area(folder / "ota.spice")
        ratio = (args.ota_area - capacitors) / devices
        others = {}
        for cell in CELLS:
            if cell in drawn:
                others[cell] = drawn[cell]
                continue
            capacitors, devices = device_area(folder / f"{cell}.spice")
            others[cell] = capacitors + ratio * devices
        if args.sequencer_area is None:
            sequencer = synthesised_area(args.yosys_log)
        else:
            sequencer = args.sequencer_area
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"mellow.area: {error}")

    print(f"ota_drawn_um2 = {args.ota_area:.0f}")
    print(f"ota_drawn_to_device_ratio = {ratio:.3f}")
    for cell, area in others.items():
        print(f"{cell}_{'drawn' if cell in drawn else 'estimate'}_um2 = {area:.0f}")
    print(f"sequencer_um2 = {sequencer:.0f}")
    total = 2 * args.ota_area + sum(others.values()) + sequencer
    print(f"macro_estimate_um2 = {total:.0f}")


if __name__ == "__main__":
    main()
