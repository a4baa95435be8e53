import numpy as np
import pytest

from mellow.measure import sequence, wrdata

VDD = 1.8
PERIOD = 50e-9
FIRST_EDGE = 25e-9
EDGE = 1e-9

LEVELS = {
    "OFF": (1, 0, 1, 1, 0),
    "BIAS": (0, 1, 1, 1, 0),
    "CM": (0, 0, 0, 1, 0),
    "SETTLE": (0, 0, 0, 0, 0),
    "RUN": (0, 0, 0, 0, 1),
}


def write_sequence(folder, start, steps, tail=20, levels=None):
    """start: pd fc clamp rst ready before the first edge; steps: (state, cycles) from the first edge on."""
    states = [tuple(start)]
    for state, cycles in steps:
        states += [LEVELS[state]] * cycles
    states += [LEVELS["RUN"]] * tail
    edges = FIRST_EDGE + PERIOD * np.arange(len(states))
    t = np.linspace(0, edges[-1], 20 * len(states) + 1)
    vectors = {}
    for column, name in enumerate(sequence.NAMES):
        trace = np.full(len(t), states[0][column] * VDD, dtype=float)
        for index in range(1, len(states)):
            change = (states[index][column] - states[index - 1][column]) * VDD
            trace += change * np.clip((t - edges[index - 1] - 0.5e-9) / EDGE, 0, 1)
        vectors[name] = trace
    if levels:
        vectors.update(levels(t, vectors))
    wrdata.write(folder / "sequence.txt", "time", t, vectors, digits=12)


def outcome(capsys, folder, *options):
    status = sequence.main(["--dir", str(folder), "--vdd", str(VDD), "--first-edge", str(FIRST_EDGE),
                            *options])
    out, err = capsys.readouterr()
    lines = out.splitlines()
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}
    reasons = [line for line in lines if line.startswith("sequence:")]
    return status, values, reasons, err


FULL = [("OFF", 2), ("BIAS", 12), ("CM", 6), ("SETTLE", 28)]


def test_wake_from_off_is_in_order(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["OFF"], FULL)
    status, values, reasons, _ = outcome(capsys, tmp_path)
    assert status == 0
    assert values == {"in_order": 1, "run_edge": 49}
    assert reasons == ["sequence: start 10110 (pd fc clamp rst ready), then OFF 2, BIAS 12, CM 6, SETTLE 28, "
                       "RUN 20"]


def test_consistent_run_stays(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["RUN"], [])
    status, values, _, _ = outcome(capsys, tmp_path)
    assert status == 0
    assert values == {"in_order": 1, "run_edge": 0}


def test_first_state_may_be_short(tmp_path, capsys):
    write_sequence(tmp_path, (0, 0, 1, 0, 0), [("BIAS", 5), ("CM", 6), ("SETTLE", 28)])
    assert outcome(capsys, tmp_path)[1]["in_order"] == 1


def test_start_with_run_outputs_that_restarts(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["RUN"], FULL)
    status, values, _, _ = outcome(capsys, tmp_path)
    assert values == {"in_order": 1, "run_edge": 49}


def test_restart_from_off(tmp_path, capsys):
    write_sequence(tmp_path, (0, 0, 0, 1, 1), [("OFF", 1), ("BIAS", 12), ("CM", 6), ("SETTLE", 28)])
    assert outcome(capsys, tmp_path)[1] == {"in_order": 1, "run_edge": 48}


@pytest.mark.parametrize("steps, message", [
    ([("OFF", 3), ("BIAS", 12), ("SETTLE", 28)], "SETTLE follows BIAS"),
    ([("OFF", 3), ("BIAS", 13), ("CM", 6), ("SETTLE", 28)], "BIAS lasts 13 cycles, not 12"),
    ([("OFF", 3), ("BIAS", 12), ("CM", 6), ("SETTLE", 27)], "SETTLE lasts 27 cycles, not 28"),
    ([("CM", 6), ("SETTLE", 28), ("OFF", 2)], "OFF follows SETTLE"),
    ([("OFF", 3), ("BIAS", 12), ("CM", 5), ("SETTLE", 28)], "CM lasts 5 cycles, not 6"),
])
def test_out_of_order(tmp_path, capsys, steps, message):
    write_sequence(tmp_path, LEVELS["OFF"], steps)
    status, values, reasons, _ = outcome(capsys, tmp_path)
    assert status == 0
    assert values["in_order"] == 0
    assert message in reasons[-1]


def test_stuck_before_run(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["OFF"], [("OFF", 60)], tail=0)
    status, values, reasons, _ = outcome(capsys, tmp_path)
    assert status == 0
    assert values == {"in_order": 0}
    assert "OFF at the end" in reasons[-1]


def test_run_too_short_at_the_end(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["OFF"], FULL, tail=4)
    status, values, reasons, _ = outcome(capsys, tmp_path)
    assert values["in_order"] == 0
    assert "fewer than 10" in reasons[-1]


def test_outputs_of_no_state_after_the_first_edge(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["OFF"], [("OFF", 3), ("BIAS", 12), ("CM", 6), ("SETTLE", 28)],
                   levels=lambda t, vectors: {"ready": np.where(t > 1e-6, VDD, vectors["ready"])})
    status, values, reasons, _ = outcome(capsys, tmp_path)
    assert values["in_order"] == 0
    assert "those of no state" in reasons[-1]


def test_level_between_the_rails_fails(tmp_path, capsys):
    write_sequence(tmp_path, LEVELS["OFF"], FULL,
                   levels=lambda t, vectors: {"rst": np.where(t > 1e-6, VDD / 2, vectors["rst"])})
    status, values, _, err = outcome(capsys, tmp_path)
    assert status == 1
    assert values == {}
    assert "neither low nor high" in err


def test_missing_vector_fails(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 301)
    wrdata.write(tmp_path / "sequence.txt", "time", t, {name: np.zeros(len(t)) for name in sequence.NAMES[:4]})
    status, values, _, err = outcome(capsys, tmp_path)
    assert status == 1 and values == {}
    assert "no vector ready" in err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "sequence.txt").write_text("time pd fc clamp rst ready\n0 0 0 0 0\n1e-9 x 0 0 0 0\n")
    status, values, _, err = outcome(capsys, tmp_path)
    assert status == 1 and values == {}


def test_missing_file_fails(tmp_path, capsys):
    status, values, _, err = outcome(capsys, tmp_path)
    assert status == 1 and values == {}
