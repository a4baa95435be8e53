import math
from pathlib import Path

import numpy as np
import pytest

from sizing import inversion as sizing
from sizing.inversion import DeviceFit, fit_device, read_sweep, size, size_source
from sizing import check, ota, sweep

CASES = Path(__file__).parent / "cases"
PHI_T = 1.380649e-23 * 300.15 / 1.602176634e-19
LEVELS = np.array(sizing.LEVELS)


def model_gain(n, early, length, level):
    return 2 / (n * PHI_T * (1 + math.sqrt(1 + level))) * early * length


def model_ft(mobility, length, level):
    return mobility * PHI_T / (2 * math.pi * (length * 1e-6) ** 2) * 2 * (math.sqrt(1 + level) - 1)


def write_table(path, n, i_se, early, mobility, lengths=(0.15, 0.5, 1.0, 2.0), width=5.0,
                reverse=False):
    levels = np.logspace(-3, 3, 481)
    root = np.sqrt(1 + levels)
    rows = []
    for length in lengths:
        current = levels * i_se * width / length
        gm = current * 2 / (n * PHI_T * (1 + root))
        gds = current / (early * length)
        ft = mobility * PHI_T / (2 * math.pi * (length * 1e-6) ** 2) * 2 * (root - 1)
        cgg = gm / (2 * math.pi * ft)
        vgs = 0.45 + n * PHI_T * (root - 2 + np.log(root - 1))
        for values in zip(vgs, current, gm, gds, cgg):
            rows.append("%g,%g,%.6f,%.8e,%.8e,%.8e,%.8e" % ((length, width) + values))
    if reverse:
        rows.reverse()
    path.write_text("l_um,w_um,vgs,id,gm,gds,cgg\n" + "\n".join(rows) + "\n")
    return path


def uniform_fit(n=1.3, i_se=250e-9, early=10.0, mobility=0.01, lengths=(0.15, 0.5, 1.0, 2.0, 4.0),
                length_min=0.15, width_min=0.42, width=5.0):
    shape = (len(lengths), len(LEVELS))
    return DeviceFit(
        name="nfet_01v8",
        lengths=np.array(lengths),
        slope=np.full(len(lengths), n),
        specific_current=np.full(len(lengths), i_se),
        levels=LEVELS,
        early=np.full(shape, early),
        mobility=np.full(shape, mobility),
        length_min=length_min,
        width_min=width_min,
        width=width,
    )


# model equations

def test_normalized_gm_id_is_half_at_optimum():
    assert sizing.normalized_gm_id(8) == 0.5
    assert sizing.normalized_gm_id(3) == pytest.approx(2 / 3)
    assert sizing.normalized_gm_id(1e-9) == pytest.approx(1.0)


def test_gain_speed_merit_peaks_at_eight():
    levels = np.linspace(0.5, 100, 199001)
    merit = sizing.gain_speed_merit(levels)
    assert levels[np.argmax(merit)] == pytest.approx(8.0, abs=1e-3)
    assert sizing.gain_speed_merit(4) < sizing.gain_speed_merit(8)
    assert sizing.gain_speed_merit(16) < sizing.gain_speed_merit(8)


def test_gain_speed_merit_matches_length_eliminated_product():
    n, early, mobility, gain = 1.4, 12.0, 0.03, 40.0
    products = []
    for level in (2.0, 8.0, 30.0):
        length = n * PHI_T * gain / early * (1 + math.sqrt(1 + level)) / 2
        assert model_gain(n, early, length, level) == pytest.approx(gain)
        products.append(gain ** 2 * model_ft(mobility, length, level)
                        / sizing.gain_speed_merit(level))
    assert products == pytest.approx([products[0]] * 3, rel=1e-9)


# table reading

def test_garbled_case_fails_with_line():
    with pytest.raises(ValueError, match=r"sizing_garbled\.csv:5: expected 7 fields, found 4"):
        read_sweep(CASES / "sizing_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_sweep(tmp_path / "nfet_01v8.csv")


def test_missing_column_fails(tmp_path):
    table = write_table(tmp_path / "full.csv", 1.3, 250e-9, 10.0, 0.04)
    lines = table.read_text().splitlines()
    cut = [",".join(line.split(",")[:6]) for line in lines]
    (tmp_path / "cut.csv").write_text("\n".join(cut) + "\n")
    with pytest.raises(ValueError, match=r"cut\.csv:1: missing column\(s\) cgg"):
        read_sweep(tmp_path / "cut.csv")


def test_non_number_and_negative_fail(tmp_path):
    table = write_table(tmp_path / "full.csv", 1.3, 250e-9, 10.0, 0.04)
    lines = table.read_text().splitlines()
    word = lines[:3] + ["0.5,5,0.3,1e-7,abc,1e-8,1e-15"] + lines[3:]
    (tmp_path / "word.csv").write_text("\n".join(word) + "\n")
    with pytest.raises(ValueError, match=r"word\.csv:4: field is not a number"):
        read_sweep(tmp_path / "word.csv")
    negative = lines[:2] + ["0.5,5,0.3,1e-7,1e-6,-1e-8,1e-15"] + lines[2:]
    (tmp_path / "negative.csv").write_text("\n".join(negative) + "\n")
    with pytest.raises(ValueError, match=r"negative\.csv:3: .*must be positive"):
        read_sweep(tmp_path / "negative.csv")


def test_too_few_points_fail(tmp_path):
    table = write_table(tmp_path / "full.csv", 1.3, 250e-9, 10.0, 0.04, lengths=(1.0,))
    lines = table.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:11]) + "\n")
    with pytest.raises(ValueError, match=r"10 points at W = 5 um, L = 1 um"):
        read_sweep(tmp_path / "short.csv")
    (tmp_path / "header.csv").write_text(lines[0] + "\n")
    with pytest.raises(ValueError, match="no data rows"):
        read_sweep(tmp_path / "header.csv")


# fitting

@pytest.mark.parametrize("n, i_se, early, mobility", [
    (1.35, 250e-9, 12.0, 0.040),
    (1.20, 40e-9, 25.0, 0.008),
])
def test_fit_recovers_model_parameters(tmp_path, n, i_se, early, mobility):
    fit = fit_device(write_table(tmp_path / "nfet_01v8.csv", n, i_se, early, mobility))
    assert fit.slope == pytest.approx(np.full(4, n), rel=0.01)
    assert fit.specific_current == pytest.approx(np.full(4, i_se), rel=0.03)
    assert fit.early == pytest.approx(np.full(fit.early.shape, early), rel=0.03)
    assert fit.mobility == pytest.approx(np.full(fit.mobility.shape, mobility), rel=0.03)
    assert fit.length_min == 0.15
    assert fit.width_min == 0.42


def test_fit_does_not_depend_on_row_order(tmp_path):
    for folder in ("forward", "backward"):
        (tmp_path / folder).mkdir()
    forward = fit_device(write_table(tmp_path / "forward" / "nfet_01v8.csv",
                                     1.3, 250e-9, 10.0, 0.04))
    backward = fit_device(write_table(tmp_path / "backward" / "nfet_01v8.csv",
                                      1.3, 250e-9, 10.0, 0.04, reverse=True))
    assert backward.slope == pytest.approx(forward.slope)
    assert backward.specific_current == pytest.approx(forward.specific_current)
    assert backward.early == pytest.approx(forward.early)


def test_fit_follows_length(tmp_path):
    lines = ["l_um,w_um,vgs,id,gm,gds,cgg"]
    for length, early in ((0.5, 6.0), (2.0, 18.0)):
        part = write_table(tmp_path / f"part{length}.csv", 1.3, 250e-9, early, 0.04, lengths=(length,))
        lines += part.read_text().splitlines()[1:]
    (tmp_path / "nfet_01v8.csv").write_text("\n".join(lines) + "\n")
    fit = fit_device(tmp_path / "nfet_01v8.csv")
    assert float(fit.early_voltage(0.5, 8)) == pytest.approx(6.0, rel=0.03)
    assert float(fit.early_voltage(2.0, 8)) == pytest.approx(18.0, rel=0.03)
    assert float(fit.early_voltage(1.0, 8)) == pytest.approx(math.sqrt(6.0 * 18.0), rel=0.03)


def test_unknown_kit_device_fails(tmp_path):
    table = write_table(tmp_path / "nokit_nfet.csv", 1.3, 250e-9, 10.0, 0.04)
    with pytest.raises(ValueError, match="no minimum sizes known for device 'nokit_nfet'"):
        fit_device(table)


# sizing

def test_size_reproduces_gain_and_gm(tmp_path):
    n, i_se, early = 1.35, 250e-9, 12.0
    fit = fit_device(write_table(tmp_path / "nfet_01v8.csv", n, i_se, early, 0.04))
    result = size(fit, 40, 50e6, 2e-12)
    gm = 2 * math.pi * 50e6 * 2e-12

    assert result.i_d == pytest.approx(8, rel=0.01)
    assert result.note == "" and result.ft_met
    assert model_gain(n, early, result.length, result.i_d) == pytest.approx(40, rel=0.05)
    assert model_gain(n, early, result.length, 8) >= 40
    assert model_gain(n, early, result.length - 0.01, 8) < 40

    level = result.current * result.length / (result.width * i_se)
    assert result.current * 2 / (n * PHI_T * (1 + math.sqrt(1 + level))) == pytest.approx(gm, rel=0.01)
    assert result.current == pytest.approx(gm * n * PHI_T * 2, rel=0.02)
    assert result.ft == pytest.approx(model_ft(0.04, result.length, result.i_d), rel=0.03)


def test_size_raises_level_when_ft_falls_short():
    fit = uniform_fit(mobility=0.001)
    relaxed = size(fit, 10, 50e6, 1e-12, ft_factor=4)
    assert relaxed.i_d == pytest.approx(8, rel=0.01) and relaxed.length == 0.15

    forced = size(fit, 10, 50e6, 1e-12, ft_factor=20)
    assert forced.length == 0.15
    assert 12 < forced.i_d < 14
    assert forced.ft == pytest.approx(1e9, rel=0.02)
    assert forced.ft_met
    assert "raised from 8" in forced.note
    assert forced.gm == pytest.approx(2 * math.pi * 50e6 * 1e-12, rel=0.01)
    assert forced.gain >= 10


def test_size_reports_unreachable_ft():
    result = size(uniform_fit(), 200, 50e6, 1e-12, ft_factor=20)
    assert not result.ft_met
    assert "short of 1 GHz" in result.note
    assert result.i_d == pytest.approx(8, rel=0.01)
    assert result.gain >= 199


def test_gain_out_of_reach_fails():
    with pytest.raises(ValueError, match="out of reach"):
        size_source(uniform_fit(), 50e-6, 5000, 8)


def test_size_source_holds_level_and_gain():
    n, i_se, early = 1.3, 250e-9, 10.0
    result = size_source(uniform_fit(n, i_se, early), 50e-6, 30, 20)
    assert result.i_d == pytest.approx(20, rel=0.01)
    assert model_gain(n, early, result.length, 20) >= 30
    assert model_gain(n, early, result.length - 0.01, 20) < 30
    assert result.width == pytest.approx(result.length * 50e-6 / (20 * i_se), abs=0.006)


def test_size_source_width_floor():
    result = size_source(uniform_fit(), 0.5e-6, 10, 8)
    assert result.width == 0.42
    assert result.i_d < 8
    assert "kit minimum" in result.note


# sweep and check helpers

def test_sweep_convert(tmp_path):
    raw = tmp_path / "fake.dat"
    raw.write_text(
        " v-sweep a b c d e f g h\n"
        " 0.0 -1e-9 2e-8 1e-10 1e-15 -3e-9 5e-8 2e-10 2e-15\n"
        " 0.1 -4e-9 8e-8 2e-10 1e-15 -9e-9 1e-7 3e-10 2e-15\n")
    rows = sweep.convert(raw, [(5.0, 0.5), (2.0, 2.0)])
    assert rows[0] == (0.5, 5.0, 0.0, 1e-9, 2e-8, 1e-10, 1e-15)
    assert rows[3] == (2.0, 2.0, 0.1, 9e-9, 1e-7, 3e-10, 2e-15)
    with pytest.raises(ValueError, match="expected 13 columns, found 9"):
        sweep.convert(raw, [(5.0, 0.5), (5.0, 1.0), (5.0, 2.0)])


def test_sweep_deck_biases_pfet_from_rail():
    text = sweep.deck("pfet_01v8", "models.lib")
    assert "vgs s g 0" in text and f"vds s d {sweep.VDS}" in text
    assert "x0 d g s s sky130_fd_pr__pfet_01v8" in text
    assert "set num_threads=1" in text


def test_model_library_needs_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        sweep.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="nokit.*not found"):
        sweep.model_library("nokit")


def test_check_at_current_known_answer():
    vgs = np.linspace(0.2, 0.6, 81)
    current = 1e-9 * np.exp(vgs / 0.05)
    gm = current / 0.05
    gds = current / 10
    cgg = np.full_like(vgs, 1e-14)
    target = 1e-9 * math.exp(0.43 / 0.05)
    for order in (slice(None), slice(None, None, -1)):
        result = check.at_current(vgs[order], current[order], gm[order], gds[order], cgg[order], target)
        assert result["vgs"] == pytest.approx(0.43, abs=1e-6)
        assert result["gain"] == pytest.approx(200)
        assert result["gm"] == pytest.approx(target / 0.05, rel=1e-6)
        assert result["ft"] == pytest.approx(target / 0.05 / (2 * math.pi * 1e-14), rel=1e-6)
    with pytest.raises(ValueError, match="outside the sweep"):
        check.at_current(vgs, current, gm, gds, cgg, 1.0)


def test_check_reads_sizes(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("role,model,id_ua,i_d,a_v0,l_um,w_um,nf,gm_us,ft_ghz,note\n"
                    "tail,nfet_01v8,80,20,20.5,0.17,8.2,4,711,52.9,\n")
    rows = check.read_sizes(good)
    assert rows[0]["l_um"] == 0.17 and rows[0]["id_ua"] == 80 and rows[0]["nf"] == 4
    assert "x0 d g 0 0 sky130_fd_pr__nfet_01v8 w=2.05 l=0.17 nf=1" in check.deck(rows, "models.lib")

    bad = tmp_path / "bad.csv"
    bad.write_text(good.read_text().replace("0.17", "short"))
    with pytest.raises(ValueError, match=r"bad\.csv:2: l_um is not a number"):
        check.read_sizes(bad)
    with pytest.raises(ValueError, match="not found"):
        check.read_sizes(tmp_path / "none.csv")


def test_ota_fails_without_tables(tmp_path):
    with pytest.raises(SystemExit, match="ota: .*nfet_01v8.csv: sweep table not found"):
        ota.main(["--tables", str(tmp_path)])


# finger widths

def two_width_table(path, narrow=(1.0, 1.2, 120e-9), wide=(8.0, 1.4, 300e-9)):
    lines = ["l_um,w_um,vgs,id,gm,gds,cgg"]
    for width, n, i_se in (narrow, wide):
        part = write_table(path.with_suffix(f".w{width:g}"), n, i_se, 10.0, 0.04, width=width)
        lines += part.read_text().splitlines()[1:]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_widths_keeps_each_finger_width(tmp_path):
    fits = sizing.fit_widths(two_width_table(tmp_path / "nfet_01v8.csv"))
    assert [fit.width for fit in fits] == [1.0, 8.0]
    assert fits[0].slope == pytest.approx(np.full(4, 1.2), rel=0.01)
    assert fits[1].slope == pytest.approx(np.full(4, 1.4), rel=0.01)
    assert fits[0].specific_current == pytest.approx(np.full(4, 120e-9), rel=0.03)
    assert fits[1].specific_current == pytest.approx(np.full(4, 300e-9), rel=0.03)


def test_nearest_fit_and_fit_device_width(tmp_path):
    table = two_width_table(tmp_path / "nfet_01v8.csv")
    fits = sizing.fit_widths(table)
    assert sizing.nearest_fit(fits, 0.42).width == 1.0
    assert sizing.nearest_fit(fits, 4.4).width == 1.0
    assert sizing.nearest_fit(fits, 4.5).width == 8.0
    assert sizing.nearest_fit(fits, 50.0).width == 8.0
    assert fit_device(table, width=16.0).width == 8.0
    with pytest.raises(ValueError, match=r"several finger widths swept \(1, 8 um\), choose one"):
        fit_device(table)


def test_length_grid_and_finger_rounding():
    n, i_se, early = 1.3, 250e-9, 10.0
    fit = uniform_fit(n, i_se, early)
    assert model_gain(n, early, 0.28, 20) < 30 <= model_gain(n, early, 0.29, 20)
    assert size_source(fit, 60e-6, 30, 20).length == 0.29

    # on the 0.05 um grid A_V0 = 30 at i_d = 20 needs 0.3 um, and W = L*ID/(i_d*I_SE) = 3.6 um
    result = size_source(fit, 60e-6, 30, 20, fingers=4, length_step=0.05, width_step=0.1)
    assert result.length == 0.3
    assert result.width == pytest.approx(3.6)
    assert result.fingers == 4
    assert result.i_d == pytest.approx(20, rel=1e-6)

    coarse = size_source(fit, 60e-6, 30, 20, fingers=4, length_step=0.05, width_step=1.0)
    assert coarse.width == pytest.approx(4.0)
    assert coarse.i_d == pytest.approx(18, rel=1e-6)


def test_width_floor_is_per_finger():
    result = size_source(uniform_fit(), 1e-6, 10, 8, fingers=2, width_step=0.1)
    assert result.width == pytest.approx(1.0)
    assert "0.42 um per finger" in result.note


def test_sweep_deck_starts_pfet_lvt_at_its_minimum_length():
    assert sweep.lengths_of("pfet_01v8_lvt")[0] == 0.35
    assert sweep.lengths_of("nfet_01v8")[0] == 0.15
    text = sweep.deck("pfet_01v8_lvt", "models.lib")
    count = len(sweep.WIDTHS) * len(sweep.lengths_of("pfet_01v8_lvt"))
    assert f"x{count - 1} d g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=8" in text
    assert f"x{count} " not in text
    assert " l=0.15 " not in text and " l=0.3 " not in text
    assert sizing.KIT_MINIMUM["pfet_01v8_lvt"] == (0.35, 0.42)


def test_check_compare_scales_by_fingers():
    vgs = np.linspace(0.2, 0.6, 81)
    current = 1e-9 * np.exp(vgs / 0.05)
    data = np.column_stack([vgs, current, current / 0.05, current / 10, np.full_like(vgs, 1e-14)])
    target = 1e-9 * math.exp(0.43 / 0.05)
    row = {"role": "pair", "model": "nfet_01v8", "id_ua": 2 * target * 1e6, "nf": 2,
           "a_v0": 200, "gm_us": 1, "ft_ghz": 1}
    result = check.compare([row], data)[0]
    assert result["vgs"] == pytest.approx(0.43, abs=1e-6)
    assert result["gm_us_sim"] == pytest.approx(2 * target / 0.05 * 1e6, rel=1e-6)


# design table and schematics

def test_design_rows_name_each_instance_once():
    names = [(row.cell, name) for row in ota.DESIGN for name in row.instances]
    assert len(names) == len(set(names))
    assert all(row.model in sizing.KIT_MINIMUM for row in ota.DESIGN)
    speed = [row for row in ota.DESIGN if row.level is None]
    assert [row.role for row in speed] == ["input pair", "second-stage drivers"]
    assert 2 * math.pi * speed[0].bandwidth * speed[0].load == pytest.approx(0.722e-3, rel=0.01)
    assert speed[1].ft_factor * ota.GBW >= 1e9


def test_speed_row_current_follows_gm():
    fit = uniform_fit(n=1.3, i_se=250e-9, early=40.0, mobility=0.05)
    row = ota.Row("pair", "ota", ("M1",), "nfet_01v8", 40e-6, 20, 2,
                  bandwidth=50e6, load=1e-12, ft_factor=4)
    result = ota._sized(fit, row)
    gm = 2 * math.pi * 50e6 * 1e-12
    # gm/ID at i_d = 8 is 1/(2 n phi_t)
    assert result.current == pytest.approx(gm * 2 * 1.3 * PHI_T, rel=0.02)
    assert result.gm == pytest.approx(gm, rel=0.02)


def test_size_row_takes_narrowest_consistent_fit():
    narrow = uniform_fit(i_se=100e-9, width=1.0)
    wide = uniform_fit(i_se=250e-9, width=8.0)
    fits = {"nfet_01v8": [narrow, wide]}
    assert model_gain(1.3, 10.0, 0.15, 20) < 20 <= model_gain(1.3, 10.0, 0.2, 20)

    # 10 uA at i_d = 20 and L = 0.2 um: 1 um on the narrow fit, 0.4 um on the wide one
    small = ota.Row("small", "ota", ("M1",), "nfet_01v8", 10e-6, 20, 1, level=20)
    row = ota.size_row(fits, small)
    assert (row["fit_w_um"], row["l_um"], row["w_um"]) == (1.0, 0.2, pytest.approx(1.0))

    # 400 uA on two fingers: 20 um each on the narrow fit, 8 um each on the wide one
    big = ota.Row("big", "ota", ("M2",), "nfet_01v8", 400e-6, 20, 2, level=20)
    row = ota.size_row(fits, big)
    assert (row["fit_w_um"], row["w_um"], row["nf"], row["note"]) == (8.0, pytest.approx(16.0), 2, "")

    # 200 uA: 10 um fingers on the narrow fit, 4 um on the wide one, neither agrees
    middle = ota.Row("middle", "ota", ("M3",), "nfet_01v8", 200e-6, 20, 2, level=20)
    row = ota.size_row(fits, middle)
    assert row["fit_w_um"] == 8.0
    assert "no swept finger width agrees with its sizing" in row["note"]


def write_schematic(path, devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}"]
    for index, (model, name, length, width, fingers) in enumerate(devices):
        lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {100 + 200 * index} 600 0 0 {{name={name} L={length} "
            f"W={width} nf={fingers} mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
            f"model={model} spiceprefix=X}}")
        lines.append(f"C {{lab_pin.sym}} {120 + 200 * index} 570 0 1 {{name=l{index} lab=fp}}")
    path.write_text("\n".join(lines) + "\n")
    return path


SIZED = [
    {"role": "input pair", "cell": "ota", "instances": "M1A M1B", "model": "nfet_01v8_lvt",
     "l_um": 0.5, "w_um": 10.2, "nf": 2},
    {"role": "tail", "cell": "ota", "instances": "M0", "model": "nfet_01v8",
     "l_um": 2.05, "w_um": 68.0, "nf": 4},
]


def test_read_schematic_attributes(tmp_path):
    path = write_schematic(tmp_path / "ota.sch", [("nfet_01v8_lvt", "M1A", 0.5, 10.2, 2)])
    devices = ota.read_schematic(path)
    assert list(devices) == ["M1A"]
    assert devices["M1A"]["model"] == "nfet_01v8_lvt"
    assert (devices["M1A"]["L"], devices["M1A"]["W"], devices["M1A"]["nf"]) == ("0.5", "10.2", "2")
    assert devices["M1A"]["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    with pytest.raises(ValueError, match="schematic not found"):
        ota.read_schematic(tmp_path / "none.sch")


def test_schematic_check_match_mismatch_missing(tmp_path):
    write_schematic(tmp_path / "ota.sch", [
        ("nfet_01v8_lvt", "M1A", 0.5, 10.2, 2),
        ("nfet_01v8", "M0", 2, 64, 4),
    ])
    mismatches = ota.schematic_mismatches(SIZED, tmp_path)
    path = tmp_path / "ota.sch"
    assert mismatches == [
        f"{path}: M1B not found",
        f"{path}: M0 W 64 um, code 68 um",
        f"{path}: M0 L 2 um, code 2.05 um",
    ]


def test_schematic_check_model_fingers_garbled_and_missing_file(tmp_path):
    write_schematic(tmp_path / "ota.sch", [
        ("nfet_01v8", "M1A", 0.5, 10.2, 2),
        ("nfet_01v8_lvt", "M1B", 0.5, "10.2u", 1),
        ("nfet_01v8", "M0", 2.05, 68, 4),
    ])
    path = tmp_path / "ota.sch"
    assert ota.schematic_mismatches(SIZED, tmp_path) == [
        f"{path}: M1A model nfet_01v8, sized as nfet_01v8_lvt",
        f"{path}: M1B W 10.2u um, code 10.2 um",
        f"{path}: M1B nf 1, code 2",
    ]
    cmfb = [dict(SIZED[1], cell="cmfb")]
    assert ota.schematic_mismatches(cmfb, tmp_path) == [f"{tmp_path / 'cmfb.sch'}: schematic not found"]


def test_ota_check_exit_status(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "nfet_01v8.csv", 1.3, 250e-9, 10.0, 0.04)
    row = ota.Row("tail", "ota", ("M0",), "nfet_01v8", 50e-6, 30, 1, level=20)
    monkeypatch.setattr(ota, "DESIGN", [row])
    sized = ota.size_row({"nfet_01v8": sizing.fit_widths(tmp_path / "nfet_01v8.csv")}, row)
    assert (sized["l_um"], sized["w_um"]) == (0.3, 3.0)

    write_schematic(tmp_path / "ota.sch", [("nfet_01v8", "M0", 0.3, 3, 1)])
    ota.main(["--tables", str(tmp_path), "--check", "--schematics", str(tmp_path)])
    assert "1 instances" in capsys.readouterr().out

    write_schematic(tmp_path / "ota.sch", [("nfet_01v8", "M0", 0.3, 2.5, 1)])
    with pytest.raises(SystemExit, match="ota: 1 schematic value"):
        ota.main(["--tables", str(tmp_path), "--check", "--schematics", str(tmp_path)])
    assert "M0 W 2.5 um, code 3 um" in capsys.readouterr().out


def test_gate_area_lowers_the_level_at_fixed_gm():
    fit = uniform_fit(n=1.3, i_se=250e-9, early=40.0, mobility=0.05)
    optimum = sizing.size(fit, 40, 50e6, 2e-12)
    wide = sizing.size(fit, 40, 50e6, 2e-12, gate_area=8 * optimum.width * optimum.length)
    assert wide.width * wide.length >= 8 * optimum.width * optimum.length * 0.98
    assert wide.i_d < optimum.i_d / 4
    assert wide.gm == pytest.approx(optimum.gm, rel=0.02)
    assert wide.current < optimum.current


def test_gate_area_already_met_keeps_the_optimum():
    fit = uniform_fit(n=1.3, i_se=250e-9, early=40.0, mobility=0.05)
    optimum = sizing.size(fit, 40, 50e6, 2e-12)
    same = sizing.size(fit, 40, 50e6, 2e-12, gate_area=0.5 * optimum.width * optimum.length)
    assert same.i_d == pytest.approx(optimum.i_d)
    assert same.width == pytest.approx(optimum.width)


def test_gate_area_notes_a_missed_ft():
    fit = uniform_fit(n=1.3, i_se=250e-9, early=40.0, mobility=0.0005)
    optimum = sizing.size(fit, 40, 50e6, 2e-12)
    assert optimum.ft_met
    slow = sizing.size(fit, 40, 50e6, 2e-12, ft_factor=4, gate_area=8 * optimum.width * optimum.length)
    assert slow.ft < 4 * 50e6
    assert not slow.ft_met
    assert "short of" in slow.note


def test_gate_area_out_of_reach_fails():
    fit = uniform_fit(n=1.3, i_se=250e-9, early=40.0, mobility=0.05)
    optimum = sizing.size(fit, 40, 50e6, 2e-12)
    with pytest.raises(ValueError, match="out of reach"):
        sizing.size(fit, 40, 50e6, 2e-12, gate_area=100 * optimum.width * optimum.length)
