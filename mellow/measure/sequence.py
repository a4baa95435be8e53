"""Order and length of the sequencer's states, read from its outputs at transistor level.

sequence.txt holds the real vectors pd, fc, clamp, rst and ready against time.
They are read once before the first rising clock edge (--first-edge) and then
--lead before every later edge, one --period apart. A level above 0.7 vdd
reads 1 and one below 0.3 vdd reads 0; any other level fails the run.

The first reading is the starting state and may be any combination. From the
first edge on, every reading must be the outputs of a state, every change must
go to the next state in the order OFF, BIAS, CM, SETTLE, RUN, a BIAS, CM or
SETTLE entered by a change after the first edge must last its full length, and RUN must hold for
at least --hold readings at the end. in_order is then 1, otherwise 0 with a
line starting with "sequence:" that gives the reason. run_edge is the count
of clock edges before the RUN that lasts to the end of the record began (0
for a start in RUN that stays).
"""

import sys

import numpy as np

from mellow.measure import MeasureError, format_figures, parser, run, run_folder
from mellow.measure import waveform, wrdata

PROG = "mellow.measure.sequence"

ORDER = ("OFF", "BIAS", "CM", "SETTLE", "RUN")

# pd fc clamp rst ready
OUTPUTS = {
    (1, 0, 1, 1, 0): "OFF",
    (0, 1, 1, 1, 0): "BIAS",
    (0, 0, 0, 1, 0): "CM",
    (0, 0, 0, 0, 0): "SETTLE",
    (0, 0, 0, 0, 1): "RUN",
}

LENGTHS = {"BIAS": 12, "CM": 6, "SETTLE": 28}

NAMES = ("pd", "fc", "clamp", "rst", "ready")

LOW, HIGH = 0.3, 0.7


def read_bits(t, record, when, vdd):
    bits = []
    for name in NAMES:
        level = waveform.value_at(t, record.real(name), when) / vdd
        if LOW <= level <= HIGH:
            raise MeasureError(f"{name} is at {level * vdd:.4g} V at {when * 1e9:.4g} ns, "
                               "neither low nor high")
        bits.append(int(level > HIGH))
    return tuple(bits)


def judge(states, hold):
    """The reason the readings after the first edge are out of order, or None.

    The state read after the first edge may have begun before it, so only the
    states after it are held to their lengths.
    """
    for index, state in enumerate(states[1:], start=1):
        if state is None:
            return f"the outputs after clock edge {index} are those of no state"
    first = True
    length = 0
    for index in range(1, len(states)):
        state, last = states[index], states[index - 1]
        if index > 1 and state != last:
            if ORDER.index(state) != ORDER.index(last) + 1:
                return f"{state} follows {last} at clock edge {index}"
            if not first and last in LENGTHS and length != LENGTHS[last]:
                return f"{last} lasts {length} cycles, not {LENGTHS[last]}"
            first = False
            length = 0
        length += 1
    if states[-1] != "RUN":
        return f"{states[-1]} at the end of the record, not RUN"
    if length < hold:
        return f"RUN holds for {length} readings at the end, fewer than {hold}"
    return None


def measure(argv=None):
    options = parser(PROG, "order and length of the sequencer's states", "sequence.txt")
    options.add_argument("--vdd", type=float, required=True, help="supply, V")
    options.add_argument("--first-edge", type=float, required=True, help="first rising clock edge, s")
    options.add_argument("--period", type=float, default=50e-9, help="clock period, s")
    options.add_argument("--lead", type=float, default=5e-9, help="reading ahead of each edge, s")
    options.add_argument("--hold", type=int, default=10, help="readings of RUN required at the end")
    args = options.parse_args(argv)
    if min(args.vdd, args.period, args.lead, args.hold) <= 0:
        options.error("--vdd, --period, --lead and --hold must be positive")
    if args.lead >= min(args.period / 2, args.first_edge):
        options.error("--lead must be under half a period and ahead of the first edge")

    record = wrdata.read(run_folder(args) / args.file, scale="time", min_points=4)
    t = record.scale
    times = np.arange(args.first_edge - args.lead, t[-1], args.period)
    if len(times) < args.hold + 2:
        raise MeasureError(f"the record holds {len(times)} readings, at least {args.hold + 2} are needed")

    bits = [read_bits(t, record, when, args.vdd) for when in times]
    states = [OUTPUTS.get(reading) for reading in bits]
    start = "".join(str(bit) for bit in bits[0])

    runs = []
    for state in states[1:]:
        name = state or "none"
        if runs and runs[-1][0] == name:
            runs[-1][1] += 1
        else:
            runs.append([name, 1])
    steps = ", ".join(f"{name} {count}" for name, count in runs)
    lines = [f"sequence: start {start} (pd fc clamp rst ready), then {steps}"]

    reason = judge(states, args.hold)
    if reason is not None:
        lines.append(f"sequence: {reason}")
    figures = [("in_order", 0 if reason else 1)]
    if states[-1] == "RUN":
        last_run = len(states)
        while last_run > 0 and states[last_run - 1] == "RUN":
            last_run -= 1
        figures.append(("run_edge", last_run))
    return lines + format_figures(figures)


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
