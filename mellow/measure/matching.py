"""Matching of a drawn cell, read from its GDS and its extracted netlist.

Centroids. Every device of a matched group is drawn as instances named after
it (the device name in lower case, an optional string letter, and an
underscore and a count where there are several), which Magic writes as GDS property 61. A member's centroid is
the area centroid of its gates (poly over diffusion), resistor bodies or MIM
top plates over all its instances, and a group's offset is the largest
distance between two of its members' centroids. Instances whose names start
with dummy belong to no member.

Wiring capacitance. For each differential pair the C elements of the cell's
subcircuit give each net's total wiring capacitance and its coupling to every
other net. A net that is itself half of a pair is compared with its mirror,
so C(fp, gp) stands against C(fn, gn). Both differences are given in percent
of the pair's mean wiring capacitance.
"""

import itertools
import math
import os
import re
import sys
from pathlib import Path

from mellow.measure import MeasureError, format_figures, run

PROG = "mellow.measure.matching"

# common-centroid groups of each cell, by member; the ota's cascodes, drivers and
# passives are mirrored pairs, which the wiring capacitance rows judge
GROUPS = {
    "ota": {
        "m1": ("m1a", "m1b"),
        "m2": ("m2a", "m2b"),
        "m5": ("m5a", "m5b"),
        "m7": ("m7a", "m7b"),
        "cm12": ("cm1", "cm2"),
        "cm456": ("cm4", "cm5", "cm6"),
    },
    "rcnet": {
        "r1": ("r1p", "r1n"),
        "r2": ("r2p", "r2n"),
        "r3": ("r3p", "r3n"),
        "r4": ("r4p", "r4n"),
        "c": ("c1p", "c1n", "c2p", "c2n"),
    },
}

# differential net pairs of each cell's extracted netlist
PAIRS = {
    "ota": (("inp", "inn"), ("outp", "outn"), ("fp", "fn"), ("gp", "gn"), ("sp", "sn"),
            ("zp", "zn"), ("rsa", "rsb"), ("da", "db"), ("xcmfb_xa", "xcmfb_xb")),
    "rcnet": (("inp", "inn"), ("sum1p", "sum1n"), ("o1p", "o1n"), ("sum2p", "sum2n"),
              ("o2p", "o2n")),
}

# GDS layers (layer, datatype)
POLY = (66, 20)
DIFF = (65, 20)
RESISTOR = (66, 13)
MIM = (89, 44)

INSTANCE_NAME = 61

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def polygon_moments(points):
    """Signed area and first moments of a closed outline (shoelace)."""
    area = moment_x = moment_y = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross / 2.0
        moment_x += (x0 + x1) * cross / 6.0
        moment_y += (y0 + y1) * cross / 6.0
    return area, moment_x, moment_y


def region_moments(region):
    """Area and first moments of a klayout Region, holes subtracted."""
    total = [0.0, 0.0, 0.0]
    for polygon in region.each_merged():
        outlines = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for number, outline in enumerate(outlines):
            area, mx, my = polygon_moments([(point.x, point.y) for point in outline])
            sign = 1.0 if number == 0 else -1.0
            if area < 0:
                area, mx, my = -area, -mx, -my
            total[0] += sign * area
            total[1] += sign * mx
            total[2] += sign * my
    return total


def device_region(layout, cell, trans):
    """Device body of one instance: resistor bodies, MIM plates, or else gates."""
    import klayout.db as db

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(trans)

    for layer in (RESISTOR, MIM):
        region = shapes(layer)
        if not region.is_empty():
            return region
    return shapes(POLY) & shapes(DIFF)


def named_instances(layout, cell, trans=None):
    """Every instance below cell with its name and its full transformation to the top."""
    import klayout.db as db
    if trans is None:
        trans = db.ICplxTrans()
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            full = trans * each
            yield (str(name) if name is not None else None), child, full
            yield from named_instances(layout, child, full)


def member_of(name, members):
    for member in members:
        if re.fullmatch(rf"{re.escape(member)}[a-z]?(_\d+)?", name):
            return member
    return None


def centroids(gds, groups):
    """Centroid of each member in um, and the instance count that made it."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds} has {len(tops)} top cells, one is needed")
    members = [member for group in groups.values() for member in group]
    moments = {member: [0.0, 0.0, 0.0] for member in members}
    counts = dict.fromkeys(members, 0)
    for name, cell, trans in named_instances(layout, tops[0]):
        if name is None or name.startswith("dummy"):
            continue
        member = member_of(name.lower(), members)
        if member is None:
            continue
        area, mx, my = region_moments(device_region(layout, cell, trans))
        if area <= 0:
            raise MeasureError(f"instance {name} has no gate, resistor body or MIM plate")
        for index, value in enumerate((area, mx, my)):
            moments[member][index] += value
        counts[member] += 1
    missing = [member for member in members if counts[member] == 0]
    if missing:
        raise MeasureError(f"{gds}: no instance of " + ", ".join(missing))
    dbu = layout.dbu
    return {member: (mx / area * dbu, my / area * dbu) for member, (area, mx, my) in moments.items()}, counts


def group_offsets(centres, groups):
    """Largest distance between two members' centroids of each group, um."""
    return {group: max(math.dist(centres[a], centres[b]) for a, b in itertools.combinations(members, 2))
            for group, members in groups.items()}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(netlist, cell):
    """(net, net, farad) of every C element of the cell's subcircuit, continuation lines joined."""
    lines = []
    for raw in Path(netlist).read_text(encoding="ascii", errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = found = False
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{netlist}: capacitor line '{line}' has no value")
            value = next((word for word in words[3:] if "=" not in word), None)
            if value is None:
                raise MeasureError(f"{netlist}: capacitor line '{line}' has no plain value")
            result.append((words[1], words[2], spice_value(value)))
    if not found:
        raise MeasureError(f"{netlist} has no subcircuit {cell}")
    return result


def couplings(capacitances):
    """Each net's capacitance to every other net, F, from (net, net, farad) elements."""
    coupling = {}
    for first, second, value in capacitances:
        if first == second:
            continue
        for a, b in ((first, second), (second, first)):
            coupling.setdefault(a, {})
            coupling[a][b] = coupling[a].get(b, 0.0) + value
    return coupling


def asymmetries(capacitances, pairs):
    """Per pair: total wiring capacitance of each half (F), total and largest coupling difference (%),
    and the net of that coupling."""
    coupling = couplings(capacitances)
    mirror = {}
    for p, n in pairs:
        mirror[p], mirror[n] = n, p
    result = {}
    for p, n in pairs:
        for net in (p, n):
            if net not in coupling:
                raise MeasureError(f"net {net} has no wiring capacitance in the netlist")
        total_p, total_n = sum(coupling[p].values()), sum(coupling[n].values())
        mean = (total_p + total_n) / 2.0
        worst, worst_net = 0.0, ""
        for other in set(coupling[p]) | {mirror.get(x, x) for x in coupling[n]}:
            if other in (p, n):
                continue
            difference = abs(coupling[p].get(other, 0.0) - coupling[n].get(mirror.get(other, other), 0.0))
            if difference > worst:
                worst, worst_net = difference, other
        result[(p, n)] = (total_p, total_n, 100.0 * abs(total_p - total_n) / mean,
                          100.0 * worst / mean, worst_net)
    return result


def measure(argv=None):
    import argparse
    options = argparse.ArgumentParser(prog=PROG, description=__doc__.splitlines()[0])
    options.add_argument("--cell", required=True, choices=sorted(GROUPS))
    options.add_argument("--gds", required=True)
    options.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    options.add_argument("--report", help="file for the per-member and per-net detail "
                                          "(default: matching.txt in $SIGNOFF_DIR, if set)")
    args = options.parse_args(argv)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("no netlist, set SIGNOFF_NETLIST or pass --netlist")
    for path in (args.gds, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} does not exist")

    groups, pairs = GROUPS[args.cell], PAIRS[args.cell]
    centres, counts = centroids(args.gds, groups)
    offsets = group_offsets(centres, groups)
    pair_figures = asymmetries(capacitors(netlist, args.cell), pairs)

    report = args.report or (Path(os.environ["SIGNOFF_DIR"]) / "matching.txt" if os.environ.get("SIGNOFF_DIR") else None)
    if report:
        lines = [f"{member} {counts[member]} instances, centroid {x:.4f} {y:.4f} um"
                 for member, (x, y) in centres.items()]
        lines += [f"{p} {n}: {cp * 1e15:.4g} fF and {cn * 1e15:.4g} fF, total {total:.3g}%, "
                  f"coupling {worst:.3g}% to {net or 'none'}"
                  for (p, n), (cp, cn, total, worst, net) in pair_figures.items()]
        Path(report).write_text("\n".join(lines) + "\n", encoding="ascii")

    # a tenth of a nanometre, far under the 5 nm grid, so that a coinciding centroid prints 0
    offsets = {group: round(offset, 4) for group, offset in offsets.items()}
    figures = [(f"centroid_{group}_um", offset) for group, offset in offsets.items()]
    figures.append(("centroid_max_um", max(offsets.values())))
    for (p, n), (_, _, total, worst, _) in pair_figures.items():
        figures.append((f"cap_asym_{p}_pct", total))
        figures.append((f"coupling_asym_{p}_pct", worst))
    figures.append(("cap_asym_max_pct", max(value[2] for value in pair_figures.values())))
    figures.append(("coupling_asym_max_pct", max(value[3] for value in pair_figures.values())))
    return format_figures(figures)


if __name__ == "__main__":
    sys.exit(run(PROG, measure))
