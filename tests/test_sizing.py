import dataclasses
import json
import os
import shutil
from pathlib import Path

import pytest

from athwart_sizer import sizing
from athwart_sizer.benches import render_offset
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("specs", "kit"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_committed_sizing_is_what_the_sizer_writes(project):
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert (project / "design/sizing.json").read_text() == (ROOT / "design/sizing.json").read_text()
    assert (project / "design/sizing_report.md").read_text() == (ROOT / "design/sizing_report.md").read_text()


def test_pair_meets_the_sigma_share():
    spec = load_spec(ROOT / "specs/dldo.toml")
    sizes, prediction = sizing.size(spec, Tables.load(ROOT / "kit"))
    assert prediction["offset_sigma_mv"] <= spec.accuracy.comparator_sigma_mv
    assert sizes["input_pair"][0] >= 0.42


def test_delay_with_the_model_error_fits_half_the_high_phase_at_each_checked_corner():
    spec = load_spec(ROOT / "specs/dldo.toml")
    _, prediction = sizing.size(spec, Tables.load(ROOT / "kit"))
    assert list(prediction["delay_ns"]) == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert prediction["high_phase_ns"]["sf"] == prediction["high_phase_ns"]["fs"] == 10.0
    for corner, value in prediction["delay_ns"].items():
        assert 1.3 * value <= 0.5 * prediction["high_phase_ns"][corner]


# DELAY AND SUPPLY ESTIMATES


@pytest.fixture(scope="module")
def design():
    spec = load_spec(ROOT / "specs/dldo.toml")
    tables = Tables.load(ROOT / "kit")
    sizes, _ = sizing.size(spec, tables)
    return spec, tables, sizes


@pytest.mark.parametrize("drain_voltage, share", [(0.0, 0.0), (0.3, 0.75), (0.6, 1.0), (0.9, 1.0)])
def test_triode_current_follows_the_square_law_up_to_saturation(design, drain_voltage, share):
    spec, tables, sizes = design
    tables = Tables(tables.pelgrom, [dict(row) for row in tables.drive])
    for row in tables.drive:
        if (row["corner"], row["type"], row["quantity"]) == ("tt", "nfet", "vt") and row["l_um"] == 1.0:
            row["value"] = spec.vin - 0.6
    full_on = tables.id_per_um("tt", "nfet", 2.0) * 4.0
    current = sizing.triode_current(spec, tables, "tt", "nfet", (4.0, 2.0), drain_voltage)
    assert current == pytest.approx(share * full_on)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "sf", "fs"])
def test_tail_point_carries_the_pair_current_at_vref(design, corner):
    spec, tables, sizes = design
    voltage, current = sizing.tail_point(spec, tables, corner, sizes)
    width = sizes["input_pair"][0] * sizes["input_units"]
    gate = tables.gate_voltage(corner, "nfet", sizes["input_pair"][1], current / 2 / width)
    assert spec.vref - voltage == pytest.approx(gate, abs=1e-4)
    assert 0 < voltage < spec.vin - tables.vt(corner, "nfet", sizes["tail1"][1])
    assert current < sizing.tail1_current(tables, corner, sizes["tail1"])


def test_tail_point_without_room_under_vref_names_the_field(design):
    spec, tables, sizes = design
    low = dataclasses.replace(spec, ladder=dataclasses.replace(spec.ladder, tap_ratio=0.4))
    with pytest.raises(sizing.SizingError, match="ladder.tap_ratio"):
        sizing.tail_point(low, tables, "tt", sizes)


def test_delay_adds_the_set_reset_latch(design):
    spec, tables, sizes = design
    latch = sizing.set_reset_time(spec, tables, "tt", sizes)
    assert 0 < latch < sizing.delay(spec, tables, "tt", sizes) - sizing.integration_time(spec, tables, "tt", sizes)
    # the series pfets are weakest at ss_cold
    assert sizing.set_reset_time(spec, tables, "ss_cold", sizes) > latch


def test_supply_charge_counts_the_set_reset_latch(design):
    spec, tables, sizes = design
    charge = sizing.supply_charge(spec, tables, sizes)
    assert charge["set-reset latch"] == pytest.approx(sizing.latch_node_capacitance(tables, "tt", sizes) * spec.vin)
    assert sizing.supply_current(spec, tables, sizes, 50e6) == pytest.approx(sum(charge.values()) * 50e6)


def test_tighter_share_is_met(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
    Path("specs/tight.toml").write_text(text)
    _, prediction = sizing.size(load_spec("specs/tight.toml"), Tables.load("kit"))
    assert prediction["offset_sigma_mv"] <= 1.8


def test_pair_is_the_fixed_point_of_its_own_overdrive():
    spec = load_spec(ROOT / "specs/dldo.toml")
    tables = Tables.load(ROOT / "kit")
    sizes, _ = sizing.size(spec, tables)
    width = sizes["input_pair"][0]
    assert sizing.required_width(spec, tables, sizes, width) <= width
    assert sizing.required_width(spec, tables, sizes, width - 0.05) > width - 0.05


def test_unreachable_share_names_the_field(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 0.2")
    Path("specs/bad.toml").write_text(text)
    with pytest.raises(sizing.SizingError, match="comparator_sigma_mv|clock_ceiling_mhz"):
        sizing.size(load_spec("specs/bad.toml"), Tables.load("kit"))


@pytest.mark.parametrize("case", ["spec_missing_field.toml", "spec_garbled.toml", "spec_vout_equal_vin.toml"])
def test_bad_specification_writes_nothing(project, case, capsys):
    shutil.copy(CASES / case, "specs/bad.toml")
    assert sizing.main(["specs/bad.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert not Path("design/sizing_report.md").exists()
    assert "athwart_sizer size:" in capsys.readouterr().out


def test_missing_table_writes_nothing(project, capsys):
    os.remove("kit/drive.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "drive.csv" in capsys.readouterr().out


def test_garbled_table_writes_nothing(project, capsys):
    Path("kit/pelgrom.csv").write_text("type,w_um\nnfet,abc\n")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "pelgrom.csv" in capsys.readouterr().out


def test_failed_run_keeps_the_old_sizing(project):
    Path("design/sizing.json").write_text('{"old": true}\n')
    os.remove("kit/pelgrom.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert json.loads(Path("design/sizing.json").read_text()) == {"old": True}


def test_offset_bench_is_deterministic_and_spans_the_search():
    first = render_offset(0.88, 50e6, 1.2)
    assert first == render_offset(0.88, 50e6, 1.2)
    assert ".param span = 0.25" in first
    assert "print offset_mv" in first
    assert "XDUT VDD VSS CLK INP INN Q QB main_comparator" in first
