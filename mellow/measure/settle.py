"""Wake-up settling after enable.

wake.txt holds the real vectors en, vdiff, vcm, ready, vref (the vcm pin) and
clamp against time. Times are measured from t0, the first rising crossing of
en through vdd/2. Excursions are the largest distance from --cm-target, of the
vcm pin from t0 on and of the output common mode from the first falling
crossing of clamp after t0.
The settled differential value is the mean of vdiff over the last
--final-window of the record. A settling time ends where the last excursion
outside its band ends, and at least --final-window of record must follow it.
"""

import sys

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


def measure(argv=None):
    options = parser(PROG, "settling of the outputs after enable", "wake.txt")
    options.add_argument("--vdd", type=float, required=True, help="logic level of en and ready, V")
    options.add_argument("--diff-tol", type=float, default=5e-3, help="band around settled vdiff, V")
    options.add_argument("--cm-tol", type=float, default=10e-3, help="band around --cm-target, V")
    options.add_argument("--cm-target", type=float, default=0.9, help="output common mode, V")
    options.add_argument("--final-window", type=float, default=200e-9,
                         help="averaging window at the end of the record, s")
    args = options.parse_args(argv)
    if min(args.vdd, args.diff_tol, args.cm_tol, args.final_window) <= 0:
        options.error("--vdd, the tolerances and --final-window must be positive")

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

    return format_figures([
        ("t_diff_us", t_diff * 1e6),
        ("t_cm_us", t_cm * 1e6),
        ("t_ready_us", (ready - t0) * 1e6),
        ("vdiff_settled_mv", settled * 1e3),
        ("t_release_us", (release - t0) * 1e6),
        ("vcm_pin_excursion_mv", pin.max() * 1e3),
        ("cm_release_excursion_mv", output * 1e3),
    ])


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
