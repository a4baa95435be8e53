"""The model's numerical floor: its block runs again at tighter tolerances, and the HD3 that each gives."""

import math
import sys

import numpy as np

from mellow.measure import MeasureError, format_figures, run
from mellow.model import analysis, bench, runs

PROG = "mellow.model.floor"

TIGHT_DC = "reltol=1e-7 vntol=1e-11 abstol=1e-15"
TIGHT_TRAN = "reltol=1e-6"


def third(model):
    output, fit, _ = analysis.tone(model["biquad"], model["inner"], model["grid"], bench.TONE, bench.AMPLITUDE)
    if fit != "inner":
        raise MeasureError(f"the hd3 tone leaves the inner fit of a stage ({fit})")
    return output[1], output[3]


def measure(argv=None):
    if argv:
        raise MeasureError("the floor record takes no arguments")
    header, netlist, folder = runs.environment()

    (folder / "default").mkdir(exist_ok=True)
    (folder / "tight").mkdir(exist_ok=True)
    first, plain = third(bench.build(folder / "default", header, netlist))
    _, tight = third(bench.build(folder / "tight", header, netlist, dc_options=TIGHT_DC))

    transistor = []
    for name, options in (("default", None), ("tight", TIGHT_TRAN)):
        run = runs.simulate("filter", folder / name, header, netlist, options=options)
        transistor.append(bench.transistor_figures(run, 25.0)[2])

    return format_figures([
        ("model_hd3_dbc", 20 * math.log10(abs(plain) / abs(first))),
        ("model_hd3_tight_dbc", 20 * math.log10(abs(tight) / abs(first))),
        ("model_floor_dbc", 20 * math.log10(max(abs(plain - tight), 1e-300) / abs(first))),
        ("transistor_hd3_dbc", transistor[0]),
        ("transistor_hd3_tight_dbc", transistor[1]),
        ("transistor_change_db", abs(transistor[1] - transistor[0])),
    ])


def main(argv=None):
    return run(PROG, measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
