import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mellow.measure import wrdata

CORNERS = ("ss_n40C_1v62", "tt", "ff_85C_1v98")
TEMPERATURES = ("-40", "25", "85")
STYLES = {"-40": ":", "25": "-", "85": "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mellow.plot_response")
    parser.add_argument("--runs", default="build/signoff/mellow_biquad/spec/ac",
                        help="folder with one ac run a corner")
    parser.add_argument("--out", default="doc/ac_response.png")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for index, corner in enumerate(CORNERS):
        for temperature in TEMPERATURES:
            path = Path(args.runs) / f"{corner}_temp_{temperature}" / "ac.txt"
            try:
                record = wrdata.read(path, scale="frequency")
                gain = np.abs(record.complex("vout") / record.complex("vin"))
            except Exception as error:
                sys.exit(f"plot_response: {error}")
            axis.semilogx(record.scale, 20 * np.log10(gain), color=f"C{index}",
                          linestyle=STYLES[temperature], label=f"{corner}, {temperature} C")

    axis.axhline(-3.0103, color="0.6", linewidth=0.8, linestyle="--")
    axis.set_xlim(1e4, 2e7)
    axis.set_ylim(-50, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("filter_core with the extracted ota, signoff run", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
