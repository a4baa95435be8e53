import math
import os
import subprocess
from pathlib import Path

import pytest

from mellow import perdevice
from mellow.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "perdevice_cells.spice").read_text(encoding="ascii")


def kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A"


def test_every_resistor_is_swapped():
    text, counts, widths, geometries = perdevice.swap(CELLS, ["rcnet", "ota", "wake"])
    assert counts == {"rcnet": 3, "ota": 1, "wake": 1, "bias": 0}
    assert widths == {"0p35", "0p69", "1p41", "5p73"}
    assert geometries == {("0p69", 3.52): 2, ("5p73", 91.45): 1}
    assert "XR1P[1] n1p inp vss perdevice_res_high_po_0p69 L=3.52 mult=1 m=1" in text
    assert "X2 gn zn vss perdevice_res_high_po_1p41 l=3.1" in text
    devices = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("sky130_fd_pr__res_high_po" in line for line in devices)


def test_other_lines_are_kept():
    text, *_ = perdevice.swap(CELLS, ["rcnet"])
    kept = [line for line in CELLS.splitlines() if "res_high_po" not in line or line.startswith("*")]
    assert [line for line in text.splitlines() if "perdevice_" not in line] == kept


@pytest.mark.parametrize("cells, message", [
    (["rcnet", "bias"], "bias holds no res_high_po device"),
    (["rcnet", "cmfb"], "no subcircuit cmfb"),
])
def test_a_cell_that_should_hold_resistors_fails(cells, message):
    with pytest.raises(MeasureError, match=message):
        perdevice.swap(CELLS, cells)


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__res_high_po_0p35 l=50", "sky130_fd_pr__res_high_po l=50 w=0.35", "no per-device model"),
    ("sky130_fd_pr__res_high_po_0p35 l=50", "sky130_fd_pr__res_high_po_9p99 l=50", "no per-device model"),
    ("XRI vcmc vcm vss", "RI vcmc vcm", "no instance"),
    (".ends wake", ".ends wake\n.include sky130_fd_pr__res_high_po_0p35.model.spice", "no instance"),
    (".ends rcnet", "XR9 a b vss sky130_fd_pr__res_high_po_0p69 mult=1\n.ends rcnet", "no length"),
])
def test_a_resistor_that_cannot_be_swapped_fails(old, new, message):
    assert old in CELLS
    with pytest.raises(MeasureError, match=message):
        perdevice.swap(CELLS.replace(old, new, 1), ["rcnet"])


def fake_kit(folder, lin="+ sky130_fd_pr__res_high_po__var_mult = 5.0\n"):
    corner = folder / "sky130A" / "libs.tech" / "ngspice" / "r+c"
    corner.mkdir(parents=True)
    (corner / "res_high__cap_high.spice").write_text(
        ".param\n+ crpf_precision=  1.39e-04\n" + "".join(
            f"+ crpfsw_precision_{size}= 5e-11\n" for size in ("1_1", "2_1", "4_1", "8_2", "16_2")))
    (corner / "res_high__cap_high__lin.spice").write_text(".param\n" + lin)
    model = folder / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    model.mkdir(parents=True)
    (model / "sky130_fd_pr__res_high_po_0p69.model.spice").write_text(
        "* sky130_fd_pr__res_high_po_0p69\n"
        ".subckt  sky130_fd_pr__res_high_po_0p69 r0 r1 b\n"
        ".param l = 5 rend = {390+sky130_fd_pr__res_high_po__var_mult*40}\n"
        "rend r0 r1 r = {rend}\n"
        "c1 r0 b c = {l*crpf_precision*1e-12}\n"
        ".ends sky130_fd_pr__res_high_po_0p69\n")
    return folder / "sky130A"


def test_copies_read_the_corner_under_their_own_names(tmp_path):
    text = perdevice.library(fake_kit(tmp_path), {"0p69"}, "high", "high")
    assert ".param perdevice_sky130_fd_pr__res_high_po__var_mult = 5.0" in text
    assert ".param perdevice_crpf_precision = 1.39e-04" in text
    assert ".subckt  perdevice_res_high_po_0p69 r0 r1 b" in text
    assert ".ends perdevice_res_high_po_0p69" in text
    assert "{390+perdevice_sky130_fd_pr__res_high_po__var_mult*40}" in text
    assert "{l*perdevice_crpf_precision*1e-12}" in text
    body = text[text.index(".subckt"):]
    assert "sky130_fd_pr__res_high_po_0p69" not in body
    assert " crpf_precision" not in body


@pytest.mark.parametrize("lin, message", [
    ("", "set 0 times"),
    ("+ sky130_fd_pr__res_high_po__var_mult = 5.0\n+ sky130_fd_pr__res_high_po__var_mult = -5.0\n",
     "set 2 times"),
])
def test_a_corner_parameter_missing_or_twice_fails(tmp_path, lin, message):
    with pytest.raises(MeasureError, match=message):
        perdevice.library(fake_kit(tmp_path, lin), {"0p69"}, "high", "high")


@pytest.mark.parametrize("widths, res, cap, message", [
    ({"1p41"}, "high", "high", "no per-device model"),
    ({"0p69"}, "low", "low", "no corner file"),
    ({"0p69"}, "fast", "fast", "unknown resistor or capacitor corner"),
    ({"0p69"}, "typ", "high", "no section"),
])
def test_a_model_or_corner_that_cannot_be_found_fails(tmp_path, widths, res, cap, message):
    with pytest.raises(MeasureError, match=message):
        perdevice.library(fake_kit(tmp_path), widths, res, cap)


def test_a_kit_file_without_the_subcircuit_fails(tmp_path):
    folder = fake_kit(tmp_path)
    path = folder / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_high_po_0p69.model.spice"
    path.write_text(path.read_text().replace("_0p69", "_0p35"))
    with pytest.raises(MeasureError, match="holds no subcircuit"):
        perdevice.library(folder, {"0p69"}, "high", "high")


def unit_ohms(folder, corner):
    """One 0.69 x 3.52 um unit at 1 mV and 27 C, simulated through the copy of the kit's model."""
    deck = "\n".join([
        "one per-device unit",
        ".param mc_mm_switch=0",
        perdevice.library(kit(), {"0p69"}, corner, corner),
        "v1 a 0 1m",
        "x1 a 0 0 perdevice_res_high_po_0p69 l=3.52",
        ".control", "op", "print -i(v1)", ".endc", ".end"])
    folder.mkdir()
    (folder / "unit.sp").write_text(deck + "\n")
    log = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True).stdout
    current = float(log.split("-i(v1) = ")[1].split()[0])
    return 1e-3 / current


def test_a_unit_gives_the_kit_value_at_each_corner(tmp_path):
    # the kit's 0.69 um terms at 1 mV and 27 C; ngspice takes pow(x, 3) of negative x as |x|^3
    x = 1e-3 - 1.7
    bracket = (x * -3.90e-4 + x ** 2 * 0.137 + abs(x) ** 3 * 4.52e-2) / 3.52 * (1 - 4.27e-3 * (27 - 30))
    for corner, multiplier in (("typ", 0), ("high", 5), ("low", -5)):
        total = multiplier * math.sqrt(2 * 28.13 ** 2 + (15.71 * 3.52) ** 2)
        end = multiplier * math.sqrt(2) * 28.13
        expected = (389.90 + end) * (1 + bracket) + 491.36 * 3.52 + total - end
        assert unit_ohms(tmp_path / corner, corner) == pytest.approx(expected, rel=1e-4)


def write_units_log(folder, currents):
    folder.mkdir(exist_ok=True)
    (folder / "ngspice.log").write_text("".join(f"-i(v{name}) = {value:e}\n" for name, value in currents.items()))


@pytest.mark.parametrize("order", [(1.02, 0.97), (0.97, 1.02)])
def test_the_worst_unit_in_either_order(tmp_path, order):
    geometries = {("0p69", 3.52): 8, ("5p73", 91.45): 2}
    currents = {}
    for number, ratio in enumerate(order):
        for step, level in enumerate(perdevice.UNIT_LEVELS):
            currents[f"c{number}_{step}"] = level / 1000
            currents[f"p{number}_{step}"] = level / (1000 * ratio)
    write_units_log(tmp_path, currents)
    assert perdevice.unit_table(tmp_path, geometries) == pytest.approx(3.0, rel=1e-4)
    table = (tmp_path / "units.txt").read_text().splitlines()
    assert len(table) == 5
    assert table[1].split()[-1] == f"{100 * (order[0] - 1):+.3f}"


def test_a_unit_with_no_current_fails(tmp_path):
    write_units_log(tmp_path, {"c0_0": 1e-6, "p0_0": 1e-6, "c0_1": 1e-4})
    with pytest.raises(MeasureError, match="no current for 0p69 x 3.52 um at 0.1 V"):
        perdevice.unit_table(tmp_path, {("0p69", 3.52): 8})


def test_a_higher_per_device_value_is_a_positive_difference():
    assert perdevice.difference_pct(1.01, 1.0) == pytest.approx(1.0)
    assert perdevice.difference_pct(0.5, 1.0) == pytest.approx(-50.0)


def test_outside_a_sign_off_run_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert perdevice.main(["ac", "--cells", "rcnet"]) == 1
    assert "not run by the sign-off" in capsys.readouterr().err


def test_units_outside_the_cells_is_refused():
    with pytest.raises(SystemExit):
        perdevice.measure(["ac", "--cells", "ota", "--units", "rcnet"])
