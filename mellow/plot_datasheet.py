import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mellow.measure import MeasureError, waveform, wrdata

CORNERS = ("ss_n40C_1v62", "tt", "ff_85C_1v98")
VDD = {"ss_n40C_1v62": 1.62, "tt": 1.8, "ff_85C_1v98": 1.98}


def hd3_spectrum(runs, out, tone=200e3, start=5e-6, harmonics=7):
    path = Path(runs) / "hd3" / "tt" / "hd3.txt"
    record = wrdata.read(path, scale="time", min_points=4)
    duration = 1 / tone
    count = 64 * harmonics
    _, samples = waveform.resample(record.scale, record.real("vout"), start, start + duration, count)
    samples = samples - samples.mean()
    amplitudes = np.array([abs(waveform.single_bin(samples, k)) for k in range(1, harmonics + 1)])
    levels = 20 * np.log10(amplitudes / amplitudes[0])

    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    frequencies = tone * np.arange(1, harmonics + 1) / 1e3
    axis.vlines(frequencies, -180, levels, color="C0", linewidth=2)
    axis.plot(frequencies, levels, "o", color="C0", markersize=3)
    for frequency, level in zip(frequencies[1:3], levels[1:3]):
        axis.annotate(f"{level:.1f} dBc", (frequency, level), textcoords="offset points",
                      xytext=(4, 4), fontsize=7)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("harmonics of 0.8 Vppd at 200 kHz, tt, hd3 run of a signoff run", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def wake_waveform(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    for index, corner in enumerate(CORNERS):
        record = wrdata.read(Path(runs) / "wake" / corner / "wake.txt", scale="time", min_points=4)
        t = record.scale
        t0 = waveform.first_crossing(t, record.real("en"), VDD[corner] / 2, "rising")
        if t0 is None:
            raise MeasureError(f"en never rises in the wake run at {corner}")
        time = (t - t0) * 1e6
        top.plot(time, record.real("vdiff") * 1e3, color=f"C{index}", linewidth=0.8, label=corner)
        bottom.plot(time, record.real("vcm"), color=f"C{index}", linewidth=0.8, label=corner)
        ready = waveform.first_crossing(t, record.real("ready"), VDD[corner] / 2, "rising", after=t0)
        if ready is not None:
            top.axvline((ready - t0) * 1e6, color=f"C{index}", linewidth=0.5, linestyle=":")

    top.set_ylabel("differential output (mV)")
    top.set_title("wake from en with 200 mV dc in, wake runs of a signoff run", fontsize=9)
    top.legend(fontsize=6)
    bottom.set_ylabel("output common mode (V)")
    bottom.set_xlabel("time from en (us), dotted: ready")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    bottom.set_xlim(-0.2, 3.0)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mellow.plot_datasheet")
    parser.add_argument("--runs", default="build/signoff/mellow_biquad/spec",
                        help="spec folder of a finished signoff run")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    try:
        hd3_spectrum(args.runs, Path(args.doc) / "hd3_spectrum.png")
        wake_waveform(args.runs, Path(args.doc) / "wake.png")
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
