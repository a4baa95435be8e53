"""Block simulations of the model bench: decks in benches/model, run by ngspice in the run folder."""

import os
import re
import subprocess
from pathlib import Path

from mellow.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice goes on after these, so a run that prints one has failed
FAILURES = re.compile(r"^\s*(error|fatal)|singular matrix|timestep too small|no such vector|"
                      r"is not available|could not find a valid modelname|no convergence",
                      re.IGNORECASE | re.MULTILINE)


def environment():
    """Header, netlist and run folder that the sign-off gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by the sign-off: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return header, netlist, folder


def deck_text(name, header, netlist, params=None, decks=DECKS):
    """The deck with its title first, then the corner, the cells and any parameters."""
    lines = (Path(decks) / f"{name}.sp").read_text(encoding="ascii").splitlines()
    title, body = lines[0], lines[1:]
    head = [title, f".include {header}", f".include {netlist}"]
    for key, value in (params or {}).items():
        head.append(f".param {key}={value:.12g}")
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", line,
                   flags=re.IGNORECASE) for line in body]
    return "\n".join(head + body) + "\n"


def simulate(name, folder, header, netlist, params=None, options=None, decks=DECKS):
    """Run one deck in its own folder and return that folder; any failure raises."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("*.txt"):
        stale.unlink()
    (run / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    text = deck_text(name, header, netlist, params, decks)
    if options:
        text = text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1)
    (run / f"{name}.sp").write_text(text, encoding="ascii")
    with open(run / "ngspice.log", "w", encoding="ascii", errors="replace") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (run / "ngspice.log").read_text(encoding="ascii", errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {run / name}.sp, see {run}/ngspice.log")
    failure = FAILURES.search(output)
    if failure:
        raise MeasureError(f"ngspice reported '{failure.group(0).strip()}' on {run / name}.sp, "
                           f"see {run}/ngspice.log")
    return run
