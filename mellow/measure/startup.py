"""Output common-mode error after the supply ramps up with enable held high.

startup.txt holds the real vectors vdd, ready, vdiff and vcm against time.
cm_error_mv is printed only when the start-up completed: ready rises through
vdd/2 no later than --ready-within after --ramp-end and stays high, vdiff
stays within --diff-tol of its settled value from that rise on, and the
settled vdiff is within --expected-tol of --expected-diff. Otherwise a line
starting with "startup:" gives the reason, the exit status is still 0, and
the missing figure fails its row. Settled values are means over the last
--final-window of the record. Times are printed from --ramp-end: the rise of
ready, and the last entry of vdiff into its --diff-tol band.
"""

import sys

import numpy as np

from mellow.measure import MeasureError, format_figures, parser, run, run_folder
from mellow.measure import waveform, wrdata

PROG = "mellow.measure.startup"

# The supply at the end of the record must match --vdd this closely.
SUPPLY_TOLERANCE = 0.05


def reason_to_withhold(args, t, ready, vdiff, rise, settled):
    if rise is None:
        return f"startup: ready never rises through {args.vdd / 2:.6g} V"
    if rise - args.ramp_end > args.ready_within:
        return (f"startup: ready rises {(rise - args.ramp_end) * 1e6:.4g} us after the ramp ends, "
                f"later than {args.ready_within * 1e6:.4g} us")
    fall = waveform.first_crossing(t, ready, args.vdd / 2, "falling", after=rise)
    if fall is not None:
        return f"startup: ready falls again at {fall * 1e6:.4g} us"

    _, after = waveform.clip(t, vdiff, rise, t[-1])
    drift = float(np.max(np.abs(after - settled)))
    if drift > args.diff_tol:
        return (f"startup: vdiff moves {drift * 1e3:.4g} mV from its settled value after ready "
                f"rises, more than {args.diff_tol * 1e3:.4g} mV")
    if abs(settled - args.expected_diff) > args.expected_tol:
        return (f"startup: vdiff settles at {settled * 1e3:.4g} mV, "
                f"expected {args.expected_diff * 1e3:.4g} mV")
    return None


def measure(argv=None):
    options = parser(PROG, "output common-mode error after power-up", "startup.txt")
    options.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp, s")
    options.add_argument("--vdd", type=float, required=True, help="final supply, V")
    options.add_argument("--expected-diff", type=float, required=True,
                         help="differential output for the DC input, V")
    options.add_argument("--expected-tol", type=float, default=10e-3, help="V")
    options.add_argument("--diff-tol", type=float, default=5e-3, help="V")
    options.add_argument("--ready-within", type=float, default=3e-6, help="s")
    options.add_argument("--cm-target", type=float, default=0.9, help="V")
    options.add_argument("--final-window", type=float, default=100e-9, help="s")
    args = options.parse_args(argv)
    if min(args.vdd, args.expected_tol, args.diff_tol, args.final_window) <= 0:
        options.error("--vdd, the tolerances and --final-window must be positive")

    record = wrdata.read(run_folder(args) / args.file, scale="time", min_points=4)
    t = record.scale
    vdd, ready = record.real("vdd"), record.real("ready")
    vdiff, vcm = record.real("vdiff"), record.real("vcm")

    window_start = t[-1] - args.final_window
    if window_start < args.ramp_end:
        raise MeasureError(f"the record ends {(t[-1] - args.ramp_end) * 1e9:.4g} ns after the ramp, "
                           f"within the {args.final_window * 1e9:.4g} ns final window")
    supply = waveform.window_mean(t, vdd, window_start, t[-1])
    if abs(supply - args.vdd) > SUPPLY_TOLERANCE * args.vdd:
        raise MeasureError(f"the supply ends at {supply:.4g} V, --vdd is {args.vdd:.4g} V")
    settled = waveform.window_mean(t, vdiff, window_start, t[-1])
    common_mode = waveform.window_mean(t, vcm, window_start, t[-1])

    rise = waveform.first_crossing(t, ready, args.vdd / 2, "rising")
    valid = waveform.last_entry(t, vdiff, settled - args.diff_tol, settled + args.diff_tol, t[0])
    figures = []
    if rise is not None:
        figures.append(("t_ready_us", (rise - args.ramp_end) * 1e6))
    if valid is not None:
        figures.append(("t_diff_valid_us", (valid - args.ramp_end) * 1e6))
    figures.append(("vdiff_settled_mv", settled * 1e3))
    figures.append(("vcm_settled_mv", common_mode * 1e3))

    reason = reason_to_withhold(args, t, ready, vdiff, rise, settled)
    if reason is None:
        figures.append(("cm_error_mv", abs(common_mode - args.cm_target) * 1e3))
    lines = format_figures(figures)
    return lines if reason is None else [reason, *lines]


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
