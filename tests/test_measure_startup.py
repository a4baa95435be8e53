import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mellow.measure import startup, wrdata

ROOT = Path(__file__).parent.parent
VDD = 1.8
RAMP_END = 2e-6
EDGE = 1e-9
STOP = 10e-6


def rise(t, when, high=VDD):
    return np.clip((t - when) / EDGE, 0, 1) * high


def write_startup(folder, ready_at=4e-6, ready_fall=None, vdiff_final=0.2, vdiff_tau=100e-9,
                  vcm_final=0.898, bump=None):
    t = np.linspace(0, STOP, 10001)
    vdd = np.clip(t / RAMP_END, 0, 1) * VDD
    ready = rise(t, ready_at) if ready_at is not None else np.zeros(len(t))
    if ready_fall is not None:
        ready = np.minimum(ready, VDD - rise(t, ready_fall))
    vdiff = vdiff_final * (1 - np.exp(-np.clip(t - 2.5e-6, 0, None) / vdiff_tau))
    if bump is not None:
        start, stop, height = bump
        vdiff = vdiff + np.where((t > start) & (t < stop), height, 0.0)
    vcm = vcm_final * vdd / VDD
    wrdata.write(folder / "startup.txt", "time", t,
                 {"vdd": vdd, "ready": ready, "vdiff": vdiff, "vcm": vcm}, digits=12)


OPTIONS = ("--ramp-end", str(RAMP_END), "--vdd", str(VDD), "--expected-diff", "0.2")


def outcome(capsys, folder, *options):
    assert startup.main(["--dir", str(folder), *OPTIONS, *options]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    reasons = [line for line in out.splitlines() if line.startswith("startup:")]
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return reasons, {name: float(value) for name, value in values.items()}


def test_good_start_prints_the_error(tmp_path, capsys):
    write_startup(tmp_path)
    reasons, values = outcome(capsys, tmp_path)
    assert reasons == []
    assert values["cm_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["t_ready_us"] == pytest.approx(2.0005, abs=1e-6)
    assert values["vdiff_settled_mv"] == pytest.approx(200.0, abs=1e-6)
    assert values["vcm_settled_mv"] == pytest.approx(898.0, abs=1e-6)
    # vdiff enters 200 +- 5 mV 100 ns ln 40 after it starts at 2.5 us
    assert values["t_diff_valid_us"] == pytest.approx(0.5 + 0.1 * math.log(40), abs=1e-5)


def test_ready_ahead_of_the_output_gives_both_times(tmp_path, capsys):
    write_startup(tmp_path, ready_at=2.5e-6, vdiff_tau=300e-9)
    reasons, values = outcome(capsys, tmp_path)
    assert len(reasons) == 1 and "moves" in reasons[0]
    assert values["t_ready_us"] == pytest.approx(0.5005, abs=1e-6)
    assert values["t_diff_valid_us"] == pytest.approx(0.5 + 0.3 * math.log(40), abs=1e-5)
    assert values["vcm_settled_mv"] == pytest.approx(898.0, abs=1e-6)
    assert "cm_error_mv" not in values


@pytest.mark.parametrize("height", [0.02, -0.02])
def test_output_valid_after_its_last_excursion(tmp_path, capsys, height):
    write_startup(tmp_path, ready_at=3.5e-6, bump=(6e-6, 6.5e-6, height))
    reasons, values = outcome(capsys, tmp_path)
    assert len(reasons) == 1 and "moves 20 mV" in reasons[0]
    assert values["t_diff_valid_us"] == pytest.approx(4.5, abs=2e-3)
    assert values["t_ready_us"] == pytest.approx(1.5005, abs=1e-6)


def test_error_above_target_is_positive_too(tmp_path, capsys):
    write_startup(tmp_path, vcm_final=0.905)
    assert outcome(capsys, tmp_path)[1]["cm_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_common_mode_stuck_low(tmp_path, capsys):
    write_startup(tmp_path, vcm_final=0.1)
    reasons, values = outcome(capsys, tmp_path)
    assert reasons == []
    assert values["cm_error_mv"] == pytest.approx(800.0, abs=1e-6)


@pytest.mark.parametrize("case, settings, message", [
    ("late ready", {"ready_at": 5.5e-6}, "later than 3 us"),
    ("no ready", {"ready_at": None}, "never rises"),
    ("ready glitch", {"ready_at": 1.5e-6, "ready_fall": 1.8e-6}, "falls again"),
    ("output stuck at 0", {"vdiff_final": 0.0}, "expected 200 mV"),
    ("output still moving", {"vdiff_tau": 1e-6}, "moves"),
])
def test_incomplete_start_withholds_the_figure(tmp_path, capsys, case, settings, message):
    write_startup(tmp_path, **settings)
    reasons, values = outcome(capsys, tmp_path)
    assert len(reasons) == 1 and message in reasons[0], case
    assert "cm_error_mv" not in values
    assert "vdiff_settled_mv" in values and "vcm_settled_mv" in values
    assert ("t_ready_us" in values) == (settings.get("ready_at", 4e-6) is not None)


def test_late_ready_reports_its_time(tmp_path, capsys):
    write_startup(tmp_path, ready_at=5.5e-6)
    assert outcome(capsys, tmp_path)[1]["t_ready_us"] == pytest.approx(3.5005, abs=1e-6)


def test_ready_just_in_time(tmp_path, capsys):
    write_startup(tmp_path, ready_at=4.9e-6)
    reasons, values = outcome(capsys, tmp_path)
    assert reasons == []
    assert values["t_ready_us"] == pytest.approx(2.9005, abs=1e-6)


def failure(capsys, folder, *options):
    assert startup.main(["--dir", str(folder), *OPTIONS, *options]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1
    return err


def test_garbled_file_fails(tmp_path, capsys):
    write_startup(tmp_path)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    assert "line 501 is not numeric" in failure(capsys, tmp_path)


def test_missing_vector_fails(tmp_path, capsys):
    t = np.linspace(0, STOP, 101)
    wrdata.write(tmp_path / "startup.txt", "time", t, {"vdd": t, "ready": t, "vdiff": t})
    assert "no vector vcm" in failure(capsys, tmp_path)


def test_wrong_supply_option_fails(tmp_path, capsys):
    write_startup(tmp_path)
    assert "supply ends at 1.8 V" in failure(capsys, tmp_path, "--vdd", "1.62")


def test_record_ending_in_the_ramp_fails(tmp_path, capsys):
    write_startup(tmp_path)
    assert "final window" in failure(capsys, tmp_path, "--ramp-end", "9.95e-6")


def test_module_exit_status(tmp_path):
    write_startup(tmp_path, ready_at=5.5e-6)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "mellow.measure.startup", *OPTIONS], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)
    assert done.returncode == 0
    assert done.stdout.startswith("startup: ready rises")
    assert "cm_error_mv" not in done.stdout
