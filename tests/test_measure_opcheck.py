import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mellow.measure import MeasureError, opcheck

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def figures(folder):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in opcheck.measure(["--dir", str(folder)])))


@pytest.mark.parametrize("case, expected", [
    ("opcheck_newton.log", 1),
    ("opcheck_gmin.log", 0),
    ("opcheck_optran.log", 0),
])
def test_logs(capsys, tmp_path, case, expected):
    shutil.copy(CASES / case, tmp_path / "run.log")
    assert figures(tmp_path) == {"op_newton": expected}
    assert ("opcheck" in capsys.readouterr().err) == (expected == 0)


def test_log_without_analysis_gives_no_figure(capsys, tmp_path):
    shutil.copy(CASES / "opcheck_noanalysis.log", tmp_path / "run.log")
    assert opcheck.main(["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no analysis" in err


def test_missing_log_gives_no_figure(capsys, tmp_path):
    assert opcheck.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_module_runs_from_the_command_line(tmp_path):
    shutil.copy(CASES / "opcheck_newton.log", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "mellow.measure.opcheck", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "op_newton = 1\n"


def test_classify_names_the_first_note():
    value, note = opcheck.classify((CASES / "opcheck_gmin.log").read_text())
    assert (value, note) == (0, "Note: Starting dynamic gmin stepping")
    with pytest.raises(MeasureError):
        opcheck.classify("")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "/nonexistent") / "sky130A/libs.tech/combined/sky130.lib.spice"
    if shutil.which("ngspice") is None or not library.is_file():
        pytest.fail(f"ngspice or the kit's library {library} is missing")
    return library


@pytest.mark.parametrize("guess, expected", [
    ("", 0),
    (".nodeset v(x)=0.64", 1),
])
def test_ngspice_on_the_self_cascoded_diode(tmp_path, guess, expected):
    """The mechanism of design review C3 in ngspice itself: with no guess, plain
    Newton fails and ngspice falls back; a guess of the diode's gate voltage lets
    plain Newton converge. Both runs put the gate between 0.60 and 0.70 V."""
    deck = (CASES / "opcheck_selfcascode.sp").read_text()
    deck = deck.replace("KIT_LIB", str(kit_library())).replace("GUESS", guess)
    (tmp_path / "run.sp").write_text(deck)
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path)}
    with open(tmp_path / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=log,
                       stderr=subprocess.STDOUT, env=env, check=True)
    assert figures(tmp_path) == {"op_newton": expected}
    text = (tmp_path / "run.log").read_text()
    gate = float(text.split("v(x) =")[1].split()[0])
    assert 0.60 < gate < 0.70
