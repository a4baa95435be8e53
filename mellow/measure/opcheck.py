"""Whether a bench's operating points converged by plain Newton iteration.

ngspice solves each operating point by Newton iteration from its start and,
when that fails, goes on to gmin stepping, source stepping and at last a
transient run, and says so in its log with a note for each. This script reads
the bench's ngspice log (run.log in the run folder) and prints op_newton = 1
when the log shows an analysis and none of those notes, and op_newton = 0 when
it shows one of them; it then names the note on stderr. A log that is missing
or shows no analysis at all gives no figure and exit status 1 (design review C3).
"""

import re
import sys

from mellow.measure import MeasureError, format_figures, parser, run, run_folder

PROG = "mellow.measure.opcheck"

# ngspice 45's notes when Newton iteration from the start has failed
FALLBACK = re.compile(r"gmin stepping|source stepping|Transient op", re.IGNORECASE)
# printed once for each analysis that ngspice starts
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)


def classify(text):
    """1 for plain Newton, 0 with the first fallback note, from an ngspice log."""
    if not ANALYSIS.search(text):
        raise MeasureError("the log shows no analysis, so no operating point was solved")
    for line in text.splitlines():
        if FALLBACK.search(line):
            return 0, line.strip()
    return 1, None


def measure(argv=None):
    args = parser(PROG, "op_newton: 1 if every operating point converged by plain Newton",
                  "run.log").parse_args(argv)
    path = run_folder(args) / args.file
    value, note = classify(path.read_text(encoding="utf-8", errors="replace"))
    if note is not None:
        print(f"{PROG}: {path.name}: {note}", file=sys.stderr)
    return format_figures([("op_newton", value)])


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())
