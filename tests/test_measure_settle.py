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


def edge(t, when, rising=True):
    level = np.clip((t - when) / EDGE, 0, 1) * VDD
    return level if rising else VDD - level


def grid(stop):
    rng = np.random.default_rng(11)
    times = np.cumsum(rng.uniform(0.5e-9, 1.5e-9, int(stop / 0.5e-9)))
    corners = [ENABLE, ENABLE + EDGE, READY, READY + EDGE, RELEASE, RELEASE + EDGE,
               GLITCH - GLITCH_WIDTH, GLITCH, GLITCH + GLITCH_WIDTH,
               PIN_BUMP - GLITCH_WIDTH, PIN_BUMP, PIN_BUMP + GLITCH_WIDTH,
               ENABLE / 2 - GLITCH_WIDTH, ENABLE / 2, ENABLE / 2 + GLITCH_WIDTH]
    times = np.union1d(np.concatenate(([0.0], times, [stop])), corners)
    return times[times <= stop]


def bump(t, when, height):
    return height * np.clip(1 - np.abs(t - when) / GLITCH_WIDTH, 0, None)


def write_wake(folder, step=0.2, glitch=0.02, cm_start=1.2, stop=6e-6, en_rising=True, ready=True,
               en_fall=None, pin_bump=8e-3, early_bump=-30e-3, late_bump=0.0, clamp=True):
    t = grid(stop)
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


@pytest.mark.parametrize("name", ["vcm", "vref", "clamp"])
def test_missing_vector_fails(tmp_path, capsys, name):
    write_wake(tmp_path)
    record = wrdata.read(tmp_path / "wake.txt")
    del record.vectors[name]
    wrdata.write(tmp_path / "wake.txt", "time", record.scale, record.vectors)
    assert f"no vector {name}" in failure(capsys, tmp_path)
