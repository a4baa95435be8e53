import numpy as np
import pytest

from mellow.measure import settle, wrdata

VDD = 1.8
ENABLE = 1e-6
READY = 2.5e-6
EDGE = 1e-9
TAU = 100e-9
TAU_CM = 200e-9
GLITCH = 3e-6
GLITCH_WIDTH = 40e-9
RELEASE = 1.8e-6
PIN_BUMP = 4e-6
BIAS = 1.15e-6
CHARGE_END = 1.45e-6
IDD = 1e-3
CMO = 0.77
SPIKE_WIDTH = 2e-9


def edge(t, when, rising=True):
    level = np.clip((t - when) / EDGE, 0, 1) * VDD
    return level if rising else VDD - level


def grid(stop):
    rng = np.random.default_rng(11)
    times = np.cumsum(rng.uniform(0.5e-9, 1.5e-9, int(stop / 0.5e-9)))
    corners = [ENABLE, ENABLE + EDGE, READY, READY + EDGE, RELEASE, RELEASE + EDGE,
               GLITCH - GLITCH_WIDTH, GLITCH, GLITCH + GLITCH_WIDTH,
               PIN_BUMP - GLITCH_WIDTH, PIN_BUMP, PIN_BUMP + GLITCH_WIDTH,
               ENABLE / 2 - GLITCH_WIDTH, ENABLE / 2, ENABLE / 2 + GLITCH_WIDTH,
               BIAS, BIAS + EDGE, CHARGE_END, CHARGE_END + EDGE]
    times = np.union1d(np.concatenate(([0.0], times, [stop])), corners)
    return times[times <= stop]


def bump(t, when, height):
    return height * np.clip(1 - np.abs(t - when) / GLITCH_WIDTH, 0, None)


def plateau(t, start, stop, height):
    return np.where((t >= start) & (t < stop), height, 0.0)


def spike(t, when, height):
    return height * np.clip(1 - np.abs(t - when) / (SPIKE_WIDTH / 2), 0, None)


def cmo_trace(t, offset):
    """CMO plus offset at the release, falling linearly to CMO over 200 ns."""
    release = RELEASE + EDGE / 2
    return CMO + offset * np.clip(1 - (t - release) / 200e-9, 0, 1)


def write_wake(folder, step=0.2, glitch=0.02, cm_start=1.2, stop=6e-6, en_rising=True, ready=True,
               en_fall=None, pin_bump=8e-3, early_bump=-30e-3, late_bump=0.0, clamp=True,
               pd_fall=BIAS, fc_rise=BIAS, idd_extra=(), cmo_offsets=(0.02, -0.01), points=()):
    t = np.union1d(grid(stop), [p for p in points if p <= stop])
    t0 = ENABLE + EDGE / 2
    after = np.clip(t - t0, 0, None)
    vdiff = step * (1 - np.exp(-after / TAU))
    vdiff += glitch * np.clip(1 - np.abs(t - GLITCH) / GLITCH_WIDTH, 0, None)
    vcm = np.where(t < t0, cm_start, 0.9 + (cm_start - 0.9) * np.exp(-after / TAU_CM))
    vectors = {
        "en": edge(t, ENABLE, en_rising) if en_fall is None else np.minimum(edge(t, ENABLE),
                                                                             edge(t, en_fall, False)),
        "vdiff": vdiff,
        "vcm": vcm,
        "ready": edge(t, READY) if ready else np.zeros(len(t)),
        "vref": 0.9 + bump(t, PIN_BUMP, pin_bump) + bump(t, ENABLE / 2, early_bump)
                + bump(t, GLITCH, late_bump),
        "clamp": edge(t, RELEASE, False) if clamp else np.full(len(t), VDD),
        "pd": edge(t, pd_fall, False) if pd_fall is not None else np.full(len(t), VDD),
        "fc": (np.minimum(edge(t, fc_rise), edge(t, CHARGE_END, False)) if fc_rise is not None
               else np.zeros(len(t))),
        "idd": IDD + sum(shape(t) for shape in idd_extra) + np.zeros(len(t)),
        "cmo1": cmo_trace(t, cmo_offsets[0]),
        "cmo2": cmo_trace(t, cmo_offsets[1]),
    }
    wrdata.write(folder / "wake.txt", "time", t, vectors, digits=12)


def figures(folder, *options):
    lines = settle.measure(["--dir", str(folder), "--vdd", str(VDD), *options])
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def failure(capsys, folder, *options):
    assert settle.main(["--dir", str(folder), "--vdd", str(VDD), *options]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1
    return err


T0 = ENABLE + EDGE / 2
GLITCH_END = GLITCH + GLITCH_WIDTH * (1 - 5e-3 / 0.02)


@pytest.mark.parametrize("step, glitch", [(0.2, 0.02), (-0.2, 0.02), (0.2, -0.02), (-0.2, -0.02)])
def test_last_excursion_sets_the_time(tmp_path, step, glitch):
    write_wake(tmp_path, step=step, glitch=glitch)
    result = figures(tmp_path)
    assert result["t_diff_us"] == pytest.approx((GLITCH_END - T0) * 1e6, abs=1e-4)
    assert result["vdiff_settled_mv"] == pytest.approx(step * 1e3, abs=1e-3)
    assert result["t_ready_us"] == pytest.approx((READY + EDGE / 2 - T0) * 1e6, abs=1e-6)


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_exponential_step(tmp_path, step):
    write_wake(tmp_path, step=step, glitch=0.0)
    result = figures(tmp_path)
    assert result["t_diff_us"] == pytest.approx(TAU * np.log(0.2 / 5e-3) * 1e6, abs=1e-3)


@pytest.mark.parametrize("cm_start", [1.2, 0.6])
def test_common_mode_from_either_side(tmp_path, cm_start):
    write_wake(tmp_path, cm_start=cm_start)
    result = figures(tmp_path)
    assert result["t_cm_us"] == pytest.approx(TAU_CM * np.log(0.3 / 10e-3) * 1e6, abs=1e-3)


def test_output_already_settled_gives_zero(tmp_path):
    write_wake(tmp_path, step=0.0, glitch=0.0, cm_start=0.9)
    result = figures(tmp_path)
    assert result["t_diff_us"] == 0
    assert result["t_cm_us"] == 0


@pytest.mark.parametrize("pin_bump", [8e-3, -8e-3])
def test_pin_excursion_counts_from_enable(tmp_path, pin_bump):
    write_wake(tmp_path, pin_bump=pin_bump)
    assert figures(tmp_path)["vcm_pin_excursion_mv"] == pytest.approx(8, abs=1e-6)


@pytest.mark.parametrize("late_bump, pin_bump", [(-5e-3, 8e-3), (8e-3, -5e-3)])
def test_pin_excursion_takes_the_larger(tmp_path, late_bump, pin_bump):
    write_wake(tmp_path, late_bump=late_bump, pin_bump=pin_bump)
    assert figures(tmp_path)["vcm_pin_excursion_mv"] == pytest.approx(8, abs=1e-6)


@pytest.mark.parametrize("cm_start", [1.2, 0.6])
def test_common_mode_excursion_counts_from_release(tmp_path, cm_start):
    write_wake(tmp_path, cm_start=cm_start)
    result = figures(tmp_path)
    release = RELEASE + EDGE / 2
    assert result["t_release_us"] == pytest.approx((release - T0) * 1e6, abs=1e-6)
    expected = 0.3 * np.exp(-(release - T0) / TAU_CM) * 1e3
    assert result["cm_release_excursion_mv"] == pytest.approx(expected, rel=2e-3)


def test_clamp_that_never_falls_fails(tmp_path, capsys):
    write_wake(tmp_path, clamp=False)
    assert "clamp never falls" in failure(capsys, tmp_path)


def test_enable_pulse_starts_at_its_rising_edge(tmp_path):
    write_wake(tmp_path, en_fall=5.5e-6)
    assert figures(tmp_path)["t_diff_us"] == pytest.approx((GLITCH_END - T0) * 1e6, abs=1e-4)


def test_falling_enable_fails(tmp_path, capsys):
    write_wake(tmp_path, en_rising=False)
    assert "en never rises" in failure(capsys, tmp_path)


def test_ready_that_never_rises_fails(tmp_path, capsys):
    write_wake(tmp_path, ready=False)
    assert "ready never rises" in failure(capsys, tmp_path)


def test_record_ending_before_settling_fails(tmp_path, capsys):
    write_wake(tmp_path, stop=GLITCH_END + 100e-9)
    assert "final window" in failure(capsys, tmp_path)


def test_record_ending_inside_an_excursion_fails(tmp_path, capsys):
    write_wake(tmp_path, stop=GLITCH)
    assert "vdiff ends outside" in failure(capsys, tmp_path)


def test_common_mode_off_target_fails(tmp_path, capsys):
    write_wake(tmp_path)
    assert "vcm ends outside" in failure(capsys, tmp_path, "--cm-target", "0.8")


def test_missing_record_fails(tmp_path, capsys):
    assert "cannot read" in failure(capsys, tmp_path)


@pytest.mark.parametrize("name", ["vcm", "vref", "clamp", "pd", "fc", "idd", "cmo1", "cmo2"])
def test_missing_vector_fails(tmp_path, capsys, name):
    write_wake(tmp_path)
    record = wrdata.read(tmp_path / "wake.txt")
    del record.vectors[name]
    wrdata.write(tmp_path / "wake.txt", "time", record.scale, record.vectors)
    assert f"no vector {name}" in failure(capsys, tmp_path)


BIAS_START = BIAS + EDGE / 2


def test_bias_current_skips_the_start_and_ends_at_release(tmp_path):
    extra = (lambda t: plateau(t, BIAS_START + 20e-9, BIAS_START + 70e-9, 3e-3),
             lambda t: plateau(t, BIAS_START + 300e-9, BIAS_START + 400e-9, 0.5e-3),
             lambda t: plateau(t, RELEASE + 100e-9, RELEASE + 300e-9, 2e-3))
    write_wake(tmp_path, idd_extra=extra,
               points=[BIAS_START + d for d in (20e-9, 70e-9, 300e-9, 400e-9)]
               + [RELEASE + 100e-9, RELEASE + 300e-9])
    assert figures(tmp_path)["idd_bias_ma"] == pytest.approx(1.5, abs=1e-6)


def test_bias_current_averages_a_clock_edge_over_one_period(tmp_path):
    when = BIAS_START + 300e-9
    extra = (lambda t: spike(t, when, 10e-3),)
    write_wake(tmp_path, idd_extra=extra, points=[when - SPIKE_WIDTH / 2, when, when + SPIKE_WIDTH / 2])
    # the spike holds 10 mA x 1 ns, a fifth of a milliampere over 50 ns
    assert figures(tmp_path)["idd_bias_ma"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("pd_fall, fc_rise", [(BIAS, BIAS + 100e-9), (BIAS + 100e-9, BIAS),
                                              (BIAS, None), (None, BIAS)])
def test_bias_starts_at_the_first_control_to_move(tmp_path, pd_fall, fc_rise):
    write_wake(tmp_path, pd_fall=pd_fall, fc_rise=fc_rise, points=[BIAS + 100e-9, BIAS + 100e-9 + EDGE])
    assert figures(tmp_path)["t_bias_us"] == pytest.approx((BIAS_START - T0) * 1e6, abs=1e-6)


def test_bias_current_counts_from_the_bias_start(tmp_path):
    extra = (lambda t: plateau(t, BIAS_START + 120e-9, BIAS_START + 180e-9, 1e-3),)
    points = [BIAS_START + 120e-9, BIAS_START + 180e-9]
    write_wake(tmp_path, idd_extra=extra, points=points)
    assert figures(tmp_path)["idd_bias_ma"] == pytest.approx(2.0, abs=1e-6)
    write_wake(tmp_path, idd_extra=extra, points=points, pd_fall=BIAS + 100e-9, fc_rise=BIAS + 100e-9)
    assert figures(tmp_path)["idd_bias_ma"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("offsets", [(0.03, -0.02), (-0.02, 0.03), (-0.03, 0.02), (0.02, -0.03)])
def test_cmo_distance_takes_the_worse_ota(tmp_path, offsets):
    write_wake(tmp_path, cmo_offsets=offsets, points=[RELEASE + EDGE / 2])
    assert figures(tmp_path)["cmo_release_mv"] == pytest.approx(30, abs=1e-6)


def test_bias_that_never_starts_fails(tmp_path, capsys):
    write_wake(tmp_path, pd_fall=None, fc_rise=None)
    assert "neither pd falls nor fc rises" in failure(capsys, tmp_path)


def test_bias_shorter_than_its_average_fails(tmp_path, capsys):
    write_wake(tmp_path)
    assert "shorter than" in failure(capsys, tmp_path, "--bias-skip", "640e-9")


def test_bias_after_the_release_fails(tmp_path, capsys):
    write_wake(tmp_path, pd_fall=RELEASE + 100e-9, fc_rise=None, points=[RELEASE + 100e-9])
    assert "clamp falls before BIAS starts" in failure(capsys, tmp_path)
