import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mellow.measure import MeasureError

FULL_SCALE_VPPD = 0.8


def table(path, columns):
    """The columns named in the header of a curve file that the model bench wrote."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two points")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: the lines do not match the header")
    return [rows[:, header.index(name)] for name in columns]


def sndr_plot(run, out, corner):
    signal, ratio = table(run / "model_sndr.txt", ("signal_vrms", "sndr_db"))
    vppd = 2 * np.sqrt(2) * signal
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.semilogx(vppd, ratio, "-", color="tab:blue")
    peak = int(np.argmax(ratio))
    axis.plot(vppd[peak], ratio[peak], "o", color="tab:blue")
    axis.annotate(f"{ratio[peak]:.1f} dB", (vppd[peak], ratio[peak]), textcoords="offset points",
                  xytext=(-62, -4), fontsize=8)
    axis.axvline(FULL_SCALE_VPPD, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("differential output (Vppd)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"Model: SNDR of a 200 kHz tone, noise 1 kHz to 1 MHz, {corner}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def im3_plot(run, out, corner):
    level, amplitude, im3 = table(run / "model_im3.txt", ("level_db", "amplitude_vpk", "im3_dbc"))
    # from 20 dB below full scale
    shown = level >= -20
    vppd, im3 = 2 * amplitude[shown], im3[shown]
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.semilogx(vppd, im3, "-", color="tab:red")
    axis.axvline(FULL_SCALE_VPPD / 2, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("each tone at the mixer (Vppd)")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title(f"Model: two-tone IM3, 400 and 500 kHz, {corner}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mellow.model.plot")
    parser.add_argument("--run", default="build/sim/model_tt/spec/model/tt",
                        help="run folder of the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sndr", default="doc/model_sndr.png")
    parser.add_argument("--im3", default="doc/model_im3.png")
    args = parser.parse_args(argv)
    try:
        sndr_plot(Path(args.run), args.sndr, args.corner)
        im3_plot(Path(args.run), args.im3, args.corner)
    except MeasureError as error:
        print(f"mellow.model.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
