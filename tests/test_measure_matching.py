import math
from pathlib import Path

import klayout.db as db
import pytest

from mellow.measure import MeasureError, matching, rcnet_match, wrdata

CASES = Path(__file__).parent / "cases"


def unit_array(path, order, pitch=2.0, dummy_ends=True):
    """A row of unit transistors named by order, for example 'abba', 0.5 x 1 um gates on the pitch."""
    layout = db.Layout()
    layout.dbu = 0.005
    unit = layout.create_cell("unit")
    poly = layout.layer(*matching.POLY)
    diff = layout.layer(*matching.DIFF)
    unit.shapes(poly).insert(db.DBox(-0.25, -1.0, 0.25, 1.0))
    unit.shapes(diff).insert(db.DBox(-1.0, -0.5, 1.0, 0.5))
    top = layout.create_cell("top")
    names = (["dummy_1"] if dummy_ends else []) + [None] * len(order) + (["dummy_2"] if dummy_ends else [])
    counts = {}
    for position, letter in enumerate(order, start=1 if dummy_ends else 0):
        counts[letter] = counts.get(letter, 0) + 1
        names[position] = f"m{letter}_{counts[letter]}"
    for position, name in enumerate(names):
        instance = top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(position * pitch, 0.0)))
        instance.set_property(matching.INSTANCE_NAME, name)
    layout.write(str(path))
    return path


def test_abba_centroids_coincide(tmp_path):
    gds = unit_array(tmp_path / "abba.gds", "abba")
    centres, counts = matching.centroids(gds, {"m": ("ma", "mb")})
    assert counts == {"ma": 2, "mb": 2}
    assert matching.group_offsets(centres, {"m": ("ma", "mb")})["m"] == pytest.approx(0.0, abs=1e-9)
    assert centres["ma"] == pytest.approx((5.0, 0.0), abs=1e-9)


def test_aabb_offset_is_two_pitches(tmp_path):
    gds = unit_array(tmp_path / "aabb.gds", "aabb", pitch=2.0)
    centres, _ = matching.centroids(gds, {"m": ("ma", "mb")})
    assert matching.group_offsets(centres, {"m": ("ma", "mb")})["m"] == pytest.approx(4.0, abs=1e-9)


def test_group_of_three_takes_the_largest_distance(tmp_path):
    gds = unit_array(tmp_path / "abc.gds", "abcacb", pitch=1.0, dummy_ends=False)
    centres, _ = matching.centroids(gds, {"m": ("ma", "mb", "mc")})
    # a at 0 and 3, b at 1 and 5, c at 2 and 4
    assert matching.group_offsets(centres, {"m": ("ma", "mb", "mc")})["m"] == pytest.approx(1.5, abs=1e-9)


def test_missing_member_fails(tmp_path):
    gds = unit_array(tmp_path / "aa.gds", "aa")
    with pytest.raises(MeasureError, match="no instance of mb"):
        matching.centroids(gds, {"m": ("ma", "mb")})


def test_netlist_pairs_and_mirror():
    capacitances = matching.capacitors(CASES / "matching_pairs.spice", "pairs")
    assert len(capacitances) == 10
    result = matching.asymmetries(capacitances, (("fp", "fn"), ("gp", "gn")))
    total_p, total_n, total_pct, coupling_pct, net = result[("fp", "fn")]
    assert total_p == pytest.approx(19.5e-15)
    assert total_n == pytest.approx(17e-15)
    assert total_pct == pytest.approx(100 * 2.5 / 18.25)
    # clamp differs by 2 fF; gn against its mirror gp differs by 0.5 fF
    assert coupling_pct == pytest.approx(100 * 2.0 / 18.25)
    assert net == "clamp"
    _, _, gate_total, gate_coupling, gate_net = result[("gp", "gn")]
    assert gate_total == pytest.approx(100 * 0.5 / 7.25)
    assert gate_coupling == pytest.approx(100 * 0.5 / 7.25)
    assert gate_net == "fn"


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit ota"):
        matching.capacitors(CASES / "matching_pairs.spice", "ota")


def admittance_file(path, values):
    """Six appended wrdata blocks of the rcnet_match deck from element values (S or F)."""
    omega = 2 * math.pi * rcnet_match.FREQUENCY
    text = []
    for drive in rcnet_match.DRIVES:
        currents = dict.fromkeys(("ys1p", "ys1n", "ys2p", "ys2n"), 0j)
        for element, halves in rcnet_match.ELEMENTS.items():
            for half, (port, current, part) in zip("pn", halves):
                if port == drive:
                    value = values[element + half]
                    currents[current] += value if part == "g" else 1j * omega * value
        names = " ".join(f"{name} {name}" for name in currents)
        text.append(f" frequency {names}")
        for frequency in (0.5e6, 0.75e6, 1e6):
            row = " ".join(f"{y.real:.12e} {y.imag:.12e}" for y in currents.values())
            text.append(f" {frequency:.8e} {row}")
    path.write_text("\n".join(text) + "\n")
    return path


def test_element_values_and_mismatch(tmp_path):
    values = {"r1p": 1 / 14.7e3, "r1n": 1 / 14.7e3, "r2p": 1 / 10.5e3, "r2n": 1 / 10.5e3,
              "r3p": 1 / 15.8e3, "r3n": 1.001 / 15.8e3, "r4p": 1 / 15.8e3, "r4n": 1 / 15.8e3,
              "c1p": 10e-12, "c1n": 10e-12, "c2p": 10e-12, "c2n": 9.99e-12}
    blocks = wrdata.read_blocks(admittance_file(tmp_path / "rcnet_match.txt", values), 6, scale="frequency")
    result = rcnet_match.element_values(blocks)
    assert result["r3"] == pytest.approx((values["r3p"], values["r3n"]), rel=1e-9)
    assert result["c2"] == pytest.approx((10e-12, 9.99e-12), rel=1e-9)
    assert rcnet_match.mismatch_pct(result["r1"]) == pytest.approx(0.0, abs=1e-9)
    assert rcnet_match.mismatch_pct(result["c2"]) == pytest.approx(100 * 0.01 / 9.995, rel=1e-6)


def test_element_of_wrong_sign_fails(tmp_path):
    values = dict.fromkeys(("r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n"), 1e-4)
    values.update(dict.fromkeys(("c1p", "c1n", "c2p", "c2n"), 1e-11))
    values["c1n"] = -1e-11
    blocks = wrdata.read_blocks(admittance_file(tmp_path / "rcnet_match.txt", values), 6, scale="frequency")
    with pytest.raises(MeasureError, match="c1"):
        rcnet_match.element_values(blocks)
