import math
from pathlib import Path

import numpy as np
import pytest

from mellow.measure import MeasureError, wrdata
from mellow.model import analysis, bench, blocks
from mellow.model.network import O2, S2, X2, Biquad, OtaLinear, Passives

CASES = Path(__file__).parent / "cases"

RS, R1, R2, R3, R4, C1, C2 = 1e3, 14.9e3, 10.6e3, 15.9e3, 15.9e3, 10e-12, 10e-12


def ideal_ota():
    return OtaLinear(gm1=1e4, g1=1e-9, gm2=1e4, g2=1e-9, cc=1e-12, rz=0, cx=0, co=0, cin=0)


def flat_ota(gain):
    """An ota of frequency-independent gain and zero output impedance."""
    return OtaLinear(gm1=gain * 1e-6, g1=1e-6, gm2=1e3, g2=1e3, cc=0, rz=0, cx=0, co=0, cin=0)


def tow_thomas():
    return Passives.from_elements(R1, R2, R3, R4, C1, C2)


def test_ideal_integrators_give_the_closed_form():
    biquad = Biquad(tow_thomas(), ideal_ota(), ideal_ota(), load_capacitance=0)
    frequency = np.logspace(3, 7, 13)
    s = 2j * np.pi * frequency
    expected = (R3 / (RS + R1)) / (1 + s * R3 * R4 * C2 / R2 + s ** 2 * R3 * R4 * C1 * C2)
    assert np.allclose(biquad.response(frequency), expected, rtol=1e-6)


def test_butterworth_is_3_db_down_at_f0():
    # Q = R2 sqrt(C1 / (R3 R4 C2)) = 1/sqrt(2) and unity gain from the source
    r = 15e3
    passives = Passives.from_elements(r - RS, r / math.sqrt(2), r, r, C1, C1)
    biquad = Biquad(passives, ideal_ota(), ideal_ota(), load_capacitance=0)
    f0 = 1 / (2 * math.pi * r * C1)
    assert abs(biquad.response(f0)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    # 3 dB exactly, as the ac measurement takes it, is a little below 1/sqrt(2)
    assert analysis.f3db(biquad) == pytest.approx(f0 * (10 ** 0.3 - 1) ** 0.25, rel=1e-6)


@pytest.mark.parametrize("gain", [30.0, 300.0])
def test_finite_gain_against_hand_solution(gain):
    # with v_s = -v_o / A at each summing node, the two nodal equations reduce to
    # H = G1' / (G3 + (Y1 + a (G1' + Y1 + G3)) (a G4 + s C2 (1 + a)) / G4), a = 1/A, G1' = 1/(Rs + R1)
    biquad = Biquad(tow_thomas(), flat_ota(gain), flat_ota(gain), load_capacitance=0)
    a = 1 / gain
    frequency = np.array([1e4, 3e5, 1e6, 3e6])
    s = 2j * np.pi * frequency
    g1, g3, g4 = 1 / (RS + R1), 1 / R3, 1 / R4
    y1 = 1 / R2 + s * C1
    expected = g1 / (g3 + (y1 + a * (g1 + y1 + g3)) * (a * g4 + s * C2 * (1 + a)) / g4)
    assert np.allclose(biquad.response(frequency), expected, rtol=1e-6)


def test_two_stage_open_loop_against_hand_solution():
    ota = OtaLinear(gm1=7e-4, g1=5e-7, gm2=2.3e-3, g2=3.6e-5, cc=2.7e-12, rz=0, cx=0, co=0, cin=0)
    for f in (10.0, 1e6, 1e8):
        s = 2j * np.pi * f
        expected = ota.gm1 * (ota.gm2 - s * ota.cc) / (
            ota.g1 * ota.g2 + s * ota.cc * (ota.g1 + ota.g2 + ota.gm2))
        gain, _ = ota.open_loop(s)
        assert gain == pytest.approx(expected, rel=1e-9)
    assert ota.dc_gain == pytest.approx(ota.gm1 * ota.gm2 / (ota.g1 * ota.g2))


def linear_stage(first, second):
    return blocks.Polynomial({(1, 0): first, (0, 1): second}, (1.0, 10.0))


def model_ota():
    return OtaLinear(gm1=1.4e-3, g1=1e-6, gm2=4.5e-3, g2=7e-5, cc=2.7e-12, rz=900, cx=0.35e-12,
                     co=1e-12, cin=0.7e-12)


@pytest.mark.parametrize("cubic", [3e-6, -3e-6])
def test_third_harmonic_of_an_output_cubic(cubic):
    # i2 = cubic * vo^3 per side against the differential output; for a tone of
    # differential amplitude V the third-harmonic current is cubic V^3 / 4
    ota = model_ota()
    biquad = Biquad(tow_thomas(), ota, ota)
    first = linear_stage(-ota.gm1 / 2, -ota.g1 / 2)
    second = blocks.Polynomial({(1, 0): -ota.gm2 / 2, (0, 1): -ota.g2 / 2, (0, 3): cubic}, (1.0, 10.0))
    stages = [analysis.Stages(first, linear_stage(-ota.gm2 / 2, -ota.g2 / 2)),
              analysis.Stages(first, second)]
    frequency, amplitude = 200e3, 0.4
    output, fit, _ = analysis.tone(biquad, stages, stages, frequency, amplitude)
    assert fit == "inner"

    fundamental = biquad.solve(2j * np.pi * frequency, amplitude / 2)
    current = np.zeros(7, dtype=complex)
    current[O2] = cubic * (2 * fundamental[O2]) ** 3 / 4
    third = 2 * biquad.solve(6j * np.pi * frequency, 0.0, current)[O2]
    assert output[3] == pytest.approx(third, rel=1e-4)
    assert output[1] == pytest.approx(2 * fundamental[O2], rel=1e-6)


def test_gate_cubic_lands_on_the_driver_gate():
    ota = model_ota()
    biquad = Biquad(tow_thomas(), ota, ota)
    cubic = 2e-3
    first = blocks.Polynomial({(1, 0): -ota.gm1 / 2, (0, 1): -ota.g1 / 2, (3, 0): cubic}, (1.0, 10.0))
    plain = linear_stage(-ota.gm1 / 2, -ota.g1 / 2)
    second = linear_stage(-ota.gm2 / 2, -ota.g2 / 2)
    stages = [analysis.Stages(plain, second), analysis.Stages(first, second)]
    output, _, _ = analysis.tone(biquad, stages, stages, 200e3, 0.4)

    fundamental = biquad.solve(2j * np.pi * 200e3, 0.2)
    # the ota's inp pin is the far side of its summing node
    vid = -2 * fundamental[S2]
    current = np.zeros(7, dtype=complex)
    current[X2] = cubic * vid ** 3 / 4
    third = 2 * biquad.solve(6j * np.pi * 200e3, 0.0, current)[O2]
    assert output[3] == pytest.approx(third, rel=1e-4)


def test_stage_fit_recovers_a_differential_pair():
    # i = -I tanh(v / (2 n Ut)) has the cubic I / (3 (2 n Ut)^3), positive against a falling slope
    tail, scale = 30e-6, 2 * 1.35 * 0.02585
    t = np.linspace(-1, 1, 17)
    first, second = [], []
    for a, b in ((1, 0), (0, 1), (1, 1), (1, -1), (1, 0.5), (0.5, 1), (1, -0.5), (0.5, -1)):
        first.append(0.03 * a * t)
        second.append(0.12 * b * t)
    first, second = np.concatenate(first), np.concatenate(second)
    current = -tail * np.tanh(first / scale) - 1e-7 * second
    polynomial, residual = blocks.fit_stage(first, second, current, (0.03, 0.12), 0.5)
    assert polynomial.slope(0) == pytest.approx(-tail / scale, rel=1e-6)
    assert polynomial.coefficients[(3, 0)] == pytest.approx(tail / (3 * scale ** 3), rel=1e-3)
    assert polynomial.slope(1) == pytest.approx(-1e-7, rel=1e-6, abs=0)
    assert residual < 1e-12


def test_garbled_stage_file_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        blocks.stage(CASES / "model_stage_garbled.txt", ("vxd", "vod", "i2"), blocks.STAGE2_SCALES)


def test_stage_file_with_a_line_missing_fails():
    with pytest.raises(MeasureError, match="7 blocks, 8 expected"):
        blocks.stage(CASES / "model_stage_short.txt", ("vxd", "vod", "i2"), blocks.STAGE2_SCALES)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.passives(tmp_path / "passives.txt")


def test_bench_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_HEADER" in err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    assert "cells.spice does not exist" in capsys.readouterr().err


def test_noise_fit_of_a_known_spectrum():
    frequency = np.logspace(2, 7, 51)
    truth = blocks.Noise(2e-16, 3e-14, 0.9)
    fit, error = blocks.ota_noise(frequency, np.sqrt(truth.density(frequency)))
    # approx's default abs of 1e-12 would pass any density in V^2/Hz, so abs=0
    assert fit.white == pytest.approx(2e-16, rel=1e-6, abs=0)
    assert fit.flicker == pytest.approx(3e-14, rel=1e-6, abs=0)
    assert fit.corner == pytest.approx(1e3 * 150 ** (1 / 0.9), rel=1e-6)


def test_resistor_noise_of_the_ideal_network():
    # with ideal otas at low frequency the output noise of each side's R1 + Rs is
    # 4kT (R1 + Rs) (R3 / (R1 + Rs))^2, and of R3 4kT R3, both sides counted
    quiet = blocks.Noise(0.0, 0.0, 1.0)
    passives = Passives.from_elements(R1, 1e12, R3, R4, C1, C2)
    biquad = Biquad(passives, ideal_ota(), ideal_ota(), load_capacitance=0)
    density = analysis.output_noise(biquad, [quiet, quiet], 25.0, np.array([10.0]))[0]
    kt4 = 4 * analysis.BOLTZMANN * 298.15
    expected = 2 * kt4 * ((RS + R1) * (R3 / (RS + R1)) ** 2 + R3)
    assert density == pytest.approx(expected, rel=1e-3, abs=0)


def ota_noise_gains(s):
    """Differential output over each ota's differential input noise voltage, ideal otas, by hand.

    An ideal ota holds its summing node at its own noise voltage e, so with
    G1 = 1/(Rs + R1), Y1 = 1/R2 + s C1 and Y2 = s C2 the nodal equations are
    e1 (G1 + Y1 + G3) - o1 Y1 + o2 G3 = 0 (R3 crossed) and e2 (G4 + Y2) - o1 G4 - o2 Y2 = 0.
    """
    g1, g3, g4 = 1 / (RS + R1), 1 / R3, 1 / R4
    y1, y2 = 1 / R2 + s * C1, s * C2
    determinant = y1 * y2 + g3 * g4
    return -g4 * (g1 + y1 + g3) / determinant, y1 * (g4 + y2) / determinant


@pytest.mark.parametrize("first, second", [(4e-16, 25e-16), (25e-16, 4e-16)])
def test_ota_noise_of_the_ideal_network(first, second):
    frequency = np.array([10.0, 2e5, 1e6, 5e6])
    biquad = Biquad(tow_thomas(), ideal_ota(), ideal_ota(), load_capacitance=0)
    quiet = blocks.Noise(0.0, 0.0, 1.0)
    white = [blocks.Noise(first, 0.0, 1.0), blocks.Noise(second, 0.0, 1.0)]

    # the resistors' share is the same in both runs and cancels
    density = (analysis.output_noise(biquad, white, 25.0, frequency)
               - analysis.output_noise(biquad, [quiet, quiet], 25.0, frequency))
    gain1, gain2 = ota_noise_gains(2j * np.pi * frequency)
    expected = first * abs(gain1) ** 2 + second * abs(gain2) ** 2
    assert density == pytest.approx(expected, rel=1e-6, abs=0)

    # at dc the gains are 1 + R3/(Rs + R1) + R3/R2 and R3/R2
    assert abs(gain1[0]) == pytest.approx(1 + R3 / (RS + R1) + R3 / R2, rel=1e-6)
    assert abs(gain2[0]) == pytest.approx(R3 / R2, rel=1e-6)


@pytest.mark.parametrize("model, transistor, error", [
    (2.0, 1.0, 20 * math.log10(2)),
    (1.0, 2.0, 20 * math.log10(2)),
    (110e-6, 100e-6, 0.827854),
    (99.32e-6, 99.34e-6, 0.00174891),
])
def test_noise_error_is_the_ratio_in_db(model, transistor, error):
    assert bench.noise_error_db(model, transistor) == pytest.approx(error, rel=1e-5)


@pytest.mark.parametrize("model, transistor", [
    (0.0, 1e-4), (1e-4, 0.0), (-1e-4, 1e-4), (math.nan, 1e-4), (1e-4, math.inf),
])
def test_noise_error_of_a_missing_figure_fails(model, transistor):
    with pytest.raises(MeasureError, match="output noise is"):
        bench.noise_error_db(model, transistor)


def test_plot_of_a_missing_curve_fails(tmp_path, capsys):
    from mellow.model import plot
    assert plot.main(["--run", str(tmp_path), "--sndr", str(tmp_path / "a.png"),
                      "--im3", str(tmp_path / "b.png")]) == 1
    assert "model_sndr.txt" in capsys.readouterr().err
