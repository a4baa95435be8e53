"""Wake-up settling after enable.

wake.txt holds the real vectors en, vdiff, vcm, ready, vref (the vcm pin),
clamp, pd, fc, idd (the supply current into the macro) and cmo1, cmo2 (each
ota's cmfb output) against time. Times are measured from t0, the first rising
crossing of en through vdd/2. Excursions are the largest distance from
--cm-target, of the vcm pin from t0 on and of the output common mode from the
release, the first falling crossing of clamp after t0.
The settled differential value is the mean of vdiff over the last
--final-window of the record. A settling time ends where the last excursion
outside its band ends, and at least --final-window of record must follow it.
BIAS starts at the first crossing of fc upwards or of pd downwards after t0.
The BIAS current is the largest mean of idd over --average, one clock period,
which hides the sequencer's edges, within BIAS less its first --bias-skip.
Each cmo's RUN value is its mean over the last --final-window.
"""

import sys

import numpy as np

from mellow.measure import MeasureError, format_figures, parser, run, run_folder
from mellow.measure import waveform, wrdata

PROG = "mellow.measure.settle"


def settling_time(t, values, center, tolerance, t0, final_window, name):
    """Time from t0 until values last enter center +- tolerance."""
    entry = waveform.last_entry(t, values, center - tolerance, center + tolerance, t0)
    if entry is None:
        raise MeasureError(f"{name} ends outside {center:.6g} +- {tolerance:.3g} V")
    if t[-1] - entry < final_window:
        raise MeasureError(f"{name} settles {(t[-1] - entry) * 1e9:.4g} ns before the record ends, "
                           f"less than the {final_window * 1e9:.4g} ns final window")
    return entry - t0


def bias_start(t, pd, fc, threshold, t0):
    """First change of pd or fc after t0."""
    edges = [waveform.first_crossing(t, pd, threshold, "falling", after=t0),
             waveform.first_crossing(t, fc, threshold, "rising", after=t0)]
    edges = [edge for edge in edges if edge is not None]
    if not edges:
        raise MeasureError(f"neither pd falls nor fc rises through {threshold:.6g} V after en")
    return min(edges)


def largest_mean(t, values, start, stop, window):
    """Largest mean of values over a window of the given length inside [start, stop]."""
    if stop - start < window:
        raise MeasureError(f"{(stop - start) * 1e9:.4g} ns of BIAS is shorter than the "
                           f"{window * 1e9:.4g} ns average")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    starts = np.concatenate(([start, stop - window], t, t - window))
    starts = starts[(starts >= start) & (starts <= stop - window)]
    means = (np.interp(starts + window, t, area) - np.interp(starts, t, area)) / window
    return float(means.max())


def measure(argv=None):
    options = parser(PROG, "settling of the outputs after enable", "wake.txt")
    options.add_argument("--vdd", type=float, required=True, help="logic level of en and ready, V")
    options.add_argument("--diff-tol", type=float, default=5e-3, help="band around settled vdiff, V")
    options.add_argument("--cm-tol", type=float, default=10e-3, help="band around --cm-target, V")
    options.add_argument("--cm-target", type=float, default=0.9, help="output common mode, V")
    options.add_argument("--final-window", type=float, default=200e-9,
                         help="averaging window at the end of the record, s")
    options.add_argument("--average", type=float, default=50e-9,
                         help="averaging window of the BIAS current, s")
    options.add_argument("--bias-skip", type=float, default=100e-9,
                         help="start of BIAS left out of the BIAS current, s")
    args = options.parse_args(argv)
    if min(args.vdd, args.diff_tol, args.cm_tol, args.final_window, args.average) <= 0:
        options.error("--vdd, the tolerances, --final-window and --average must be positive")
    if args.bias_skip < 0:
        options.error("--bias-skip must not be negative")

    record = wrdata.read(run_folder(args) / args.file, scale="time", min_points=4)
    t = record.scale
    threshold = args.vdd / 2

    t0 = waveform.first_crossing(t, record.real("en"), threshold, "rising")
    if t0 is None:
        raise MeasureError(f"en never rises through {threshold:.6g} V")
    ready = waveform.first_crossing(t, record.real("ready"), threshold, "rising", after=t0)
    if ready is None:
        raise MeasureError(f"ready never rises through {threshold:.6g} V after en")

    vdiff = record.real("vdiff")
    vcm = record.real("vcm")
    settled = waveform.window_mean(t, vdiff, t[-1] - args.final_window, t[-1])
    t_diff = settling_time(t, vdiff, settled, args.diff_tol, t0, args.final_window, "vdiff")
    t_cm = settling_time(t, vcm, args.cm_target, args.cm_tol, t0,
                         args.final_window, "vcm")

    release = waveform.first_crossing(t, record.real("clamp"), threshold, "falling", after=t0)
    if release is None:
        raise MeasureError(f"clamp never falls through {threshold:.6g} V after en")
    pin = abs(record.real("vref")[t >= t0] - args.cm_target)
    output = max(abs(vcm[t >= release] - args.cm_target).max(),
                 abs(waveform.value_at(t, vcm, release) - args.cm_target))

    bias = bias_start(t, record.real("pd"), record.real("fc"), threshold, t0)
    if bias >= release:
        raise MeasureError("clamp falls before BIAS starts")
    idd_bias = largest_mean(t, record.real("idd"), bias + args.bias_skip, release, args.average)
    cmo_release = 0.0
    for name in ("cmo1", "cmo2"):
        cmo = record.real(name)
        settled_cmo = waveform.window_mean(t, cmo, t[-1] - args.final_window, t[-1])
        cmo_release = max(cmo_release, abs(waveform.value_at(t, cmo, release) - settled_cmo))

    return format_figures([
        ("t_diff_us", t_diff * 1e6),
        ("t_cm_us", t_cm * 1e6),
        ("t_ready_us", (ready - t0) * 1e6),
        ("vdiff_settled_mv", settled * 1e3),
        ("t_release_us", (release - t0) * 1e6),
        ("vcm_pin_excursion_mv", pin.max() * 1e3),
        ("cm_release_excursion_mv", output * 1e3),
        ("t_bias_us", (bias - t0) * 1e6),
        ("idd_bias_ma", idd_bias * 1e3),
        ("cmo_release_mv", cmo_release * 1e3),
    ])


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
