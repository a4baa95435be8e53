"""The model bench: block runs at the corner, the model built from them, and its figures beside the transistors'."""

import math
import os
import sys

import numpy as np

from mellow.measure import MeasureError, format_figures, run, hd3 as measure_hd3, ac as measure_ac, wrdata
from mellow.model import analysis, blocks, runs
from mellow.model.network import Biquad

PROG = "mellow.model.bench"

# the hd3 bench's tone and level at the mixer
TONE = 200e3
AMPLITUDE = 0.405

# two in-band tones, each at half that level so that their sum peaks as high
IM3_TONES = (400e3, 500e3)
IM3_SPACING = 100e3

# tone levels against the hd3 level, dB
LEVELS = np.arange(-60.0, 15.01, 1.0)

# the dc sweeps' tolerances; records rerun them tighter to show the numerical floor
DC_OPTIONS = "reltol=1e-6 vntol=1e-10 abstol=1e-14"


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def transistor_figures(run, temperature):
    """f3db, integrated noise and HD3 of filter_core from its own run."""
    response = figures_of(measure_ac.measure(["--dir", str(run), "--file", "ac.txt"]))
    distortion = figures_of(measure_hd3.measure(["--dir", str(run), "--file", "hd3.txt",
                                                  "--start", "5e-6", "--periods", "1"]))
    noise = wrdata.read(run / "noise.txt", scale="frequency", min_points=10)
    frequency, density = noise.scale, noise.real("vn")
    if frequency[0] > 1e3 * (1 + 1e-9) or frequency[-1] < 1e6 * (1 - 1e-9):
        raise MeasureError("noise.txt does not cover 1 kHz to 1 MHz")
    noise_rms = math.sqrt(np.trapezoid(density ** 2, frequency))
    return response["f3db_mhz"], noise_rms, distortion["hd3_dbc"], distortion["vppd_out"]


def noise_error_db(model_rms, transistor_rms):
    """Magnitude of the model's output noise against the transistors', dB."""
    for name, value in (("model", model_rms), ("transistor", transistor_rms)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} output noise is {value:.4g} Vrms")
    return abs(20 * math.log10(model_rms / transistor_rms))


def build(folder, header, netlist, dc_options=DC_OPTIONS):
    """Simulate the blocks and return the model's parts."""
    passive_run = runs.simulate("passives", folder, header, netlist)
    ac_run = runs.simulate("ota_ac", folder, header, netlist)
    point = blocks.operating_point(ac_run / "ota_op.txt")
    dc_run = runs.simulate("ota_dc", folder, header, netlist, params=point, options=dc_options)

    passives = blocks.passives(passive_run / "passives.txt")
    first_inner, first_residual = blocks.stage(dc_run / "stage1.txt", ("vid", "vxd", "i1"), blocks.STAGE1_SCALES)
    second_inner, second_residual = blocks.stage(dc_run / "stage2.txt", ("vxd", "vod", "i2"), blocks.STAGE2_SCALES)
    first_grid = blocks.grid(dc_run / "grid1.txt", ("vid", "vxd", "i1"), blocks.GRID_ROWS, first_inner)
    second_grid = blocks.grid(dc_run / "grid2.txt", ("vxd", "vod", "i2"), blocks.GRID_ROWS, second_inner,
                              swept=1)

    gain = wrdata.read(ac_run / "ota_gain.txt", scale="frequency", min_points=10)
    zout = wrdata.read(ac_run / "ota_zout.txt", scale="frequency", min_points=10)
    if not np.array_equal(gain.scale, zout.scale):
        raise MeasureError("the gain and impedance runs do not share one sweep")
    ota, fit_error = blocks.ota_linear(first_inner, second_inner, gain.scale, gain.complex("a"),
                                       zout.complex("z"), gain.complex("yin"))
    a0, unity, margin = blocks.two_pole(gain.scale, gain.complex("a"))
    spectrum = wrdata.read(ac_run / "ota_noise.txt", scale="frequency", min_points=10)
    noise, noise_error = blocks.ota_noise(spectrum.scale, spectrum.real("en"))

    return {
        "biquad": Biquad(passives, ota, ota),
        "inner": [analysis.Stages(first_inner, second_inner)] * 2,
        "grid": [analysis.Stages(first_grid, second_grid)] * 2,
        "noise": [noise, noise],
        "ota": ota,
        "open_loop": (a0, unity, margin),
        "fit_error": fit_error,
        "noise_error": noise_error,
        "stage_residual": (first_residual, second_residual),
    }


def write_curves(folder, sweep, im3):
    lines = ["level_db amplitude_vpk signal_vrms sndr_db thd_dbc"]
    lines += [f"{20 * math.log10(amplitude / AMPLITUDE):.3f} {amplitude:.6g} {signal:.6g} {ratio:.4f} {thd:.4f}"
              for amplitude, signal, ratio, thd in sweep]
    (folder / "model_sndr.txt").write_text("\n".join(lines) + "\n", encoding="ascii")
    lines = ["level_db amplitude_vpk im3_dbc"]
    lines += [f"{level:.3f} {amplitude:.6g} {value:.4f}" for level, amplitude, value in im3]
    (folder / "model_im3.txt").write_text("\n".join(lines) + "\n", encoding="ascii")


def measure(argv=None):
    if argv:
        raise MeasureError("the model bench takes no arguments")
    header, netlist, folder = runs.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")

    model = build(folder, header, netlist)
    filter_run = runs.simulate("filter", folder, header, netlist)
    f3db_mhz, noise_rms, hd3_dbc, vppd = transistor_figures(filter_run, temperature)

    biquad, inner, grid = model["biquad"], model["inner"], model["grid"]
    output, fit, _ = analysis.tone(biquad, inner, grid, TONE, AMPLITUDE)
    if fit != "inner":
        raise MeasureError(f"the hd3 tone leaves the inner fit of a stage ({fit})")
    model_hd3 = 20 * math.log10(abs(output[3]) / abs(output[1]))
    model_noise = analysis.integrated_noise(biquad, model["noise"], temperature)
    model_f3db = analysis.f3db(biquad) / 1e6

    sweep = analysis.sndr(biquad, inner, grid, TONE, AMPLITUDE * 10 ** (LEVELS / 20), model_noise)
    if len(sweep) < 2:
        raise MeasureError("the SNDR sweep left the fitted range at its first levels")
    im3 = []
    guess = None
    for level in LEVELS:
        amplitude = AMPLITUDE / 2 * 10 ** (level / 20)
        try:
            start = None if guess is None else guess * amplitude / im3[-1][1]
            value, span, guess = analysis.two_tone(biquad, inner, grid, *IM3_TONES, amplitude, IM3_SPACING, start)
        except MeasureError:
            break
        if span == "outside":
            break
        im3.append((level, amplitude, value))
    im3_dbc, span, _ = analysis.two_tone(biquad, inner, grid, *IM3_TONES, AMPLITUDE / 2, IM3_SPACING)
    if span != "inner":
        raise MeasureError(f"the two tones leave the inner fit of a stage ({span})")
    write_curves(folder, sweep, im3)

    ota = model["ota"]
    a0, unity, margin = model["open_loop"]
    peak = max(sweep, key=lambda row: row[2])
    return format_figures([
        ("hd3_error_db", abs(model_hd3 - hd3_dbc)),
        ("model_hd3_dbc", model_hd3),
        ("transistor_hd3_dbc", hd3_dbc),
        ("transistor_vppd_out", vppd),
        ("model_vppd_out", 2 * abs(output[1])),
        ("sndr_peak_db", peak[2]),
        ("model_sndr_peak_vrms", peak[1]),
        ("im3_dbc", im3_dbc),
        ("model_f3db_mhz", model_f3db),
        ("transistor_f3db_mhz", f3db_mhz),
        ("model_vn_out_uvrms", model_noise * 1e6),
        ("transistor_vn_out_uvrms", noise_rms * 1e6),
        ("noise_error_db", noise_error_db(model_noise, noise_rms)),
        ("ota_a0_db", 20 * math.log10(a0)),
        ("ota_gbw_mhz", unity / 1e6),
        ("ota_pm_open_deg", margin),
        ("model_ota_a0_db", 20 * math.log10(ota.dc_gain)),
        ("model_ota_gbw_mhz", ota.gbw / 1e6),
        ("model_ota_fit_error", model["fit_error"]),
        ("model_ota_white_nv", math.sqrt(model["noise"][0].white) * 1e9),
        ("model_ota_flicker_corner_khz", model["noise"][0].corner / 1e3),
        ("model_r3_kohm", biquad.passives.r3 / 1e3),
        ("model_c1_pf", biquad.passives.c1 * 1e12),
    ])


def main(argv=None):
    return run(PROG, measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
