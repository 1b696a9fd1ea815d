import contextlib
import copy
import dataclasses
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from athwart_sizer import benches, devices, estimates, layout, paths, sizing, sizing_file, views
from athwart_sizer.benches import render_offset
from athwart_sizer.cells import double_tail
from athwart_sizer.checks import command as checks_command, common
from athwart_sizer.sizing_file import SizingError
from athwart_sizer.spec import load_spec, spec_from_dict
from athwart_sizer.tables import Tables, interpolate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("specs", "kit"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "decision.csv", tmp_path / "design")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def core(spec, tables):
    """Sizes of the double-tail core and the prediction of the size step."""
    sized, prediction, _ = sizing.size(spec, tables)
    return sized["double_tail"]["sizes"], prediction


def committed_pair(project):
    """The committed sizing file and report, which the sizer writes byte for byte"""
    for name in ("sizing.json", "sizing_report.md"):
        shutil.copy(ROOT / "design" / name, project / "design")


def test_committed_sizing_is_what_the_sizer_writes(project):
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert (project / "design/sizing.json").read_text() == (ROOT / "design/sizing.json").read_text()
    assert (project / "design/sizing_report.md").read_text() == (ROOT / "design/sizing_report.md").read_text()


@pytest.fixture(scope="module")
def committed_core():
    """Sizes of the double-tail core and the prediction of the committed specification."""
    return core(load_spec(ROOT / "specs/dldo.toml"), Tables.load(ROOT / "kit"))


def test_pair_meets_the_sigma_share(committed_core):
    spec = load_spec(ROOT / "specs/dldo.toml")
    sizes, prediction = committed_core
    assert prediction["offset_sigma_mv"] <= spec.accuracy.comparator_sigma_mv
    assert sizes["input_pair"][0] >= 0.42


def test_delay_with_the_model_error_fits_half_the_high_phase_at_each_checked_corner(committed_core):
    _, prediction = committed_core
    assert list(prediction["delay_ns"]) == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert prediction["high_phase_ns"]["sf"] == prediction["high_phase_ns"]["fs"] == 10.0
    for corner, value in prediction["delay_ns"].items():
        assert 1.3 * value <= 0.5 * prediction["high_phase_ns"][corner]


# DELAY AND SUPPLY ESTIMATES


@pytest.fixture(scope="module")
def design(committed_core):
    spec = load_spec(ROOT / "specs/dldo.toml")
    return spec, estimates.bound_tables(spec, Tables.load(ROOT / "kit")), committed_core[0]


@pytest.mark.parametrize("drain_voltage, share", [(0.0, 0.0), (0.3, 0.75), (0.6, 1.0), (0.9, 1.0)])
def test_triode_current_follows_the_square_law_up_to_saturation(design, drain_voltage, share):
    spec, tables, sizes = design
    tables = Tables(tables.pelgrom, [dict(row) for row in tables.drive]).at(spec.vin)
    for row in tables.drive:
        if (row["corner"], row["type"], row["quantity"]) == ("tt", "nfet", "vt") and row["l_um"] == 1.0:
            row["value"] = spec.vin - 0.6
    full_on = tables.id_per_um("tt", "nfet", 2.0) * 4.0
    current = estimates.triode_current(spec, tables, "tt", "nfet", (4.0, 2.0), drain_voltage)
    assert current == pytest.approx(share * full_on)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "sf", "fs"])
def test_tail_point_carries_the_pair_current_at_vref(design, corner):
    spec, tables, sizes = design
    voltage, current = double_tail.tail_point(spec, tables, corner, sizes)
    width = sizes["input_pair"][0] * sizes["input_units"]
    gate = tables.pair_gate_voltage(corner, sizes["input_pair"][1], current / 2 / width, spec.vref)
    assert spec.vref - voltage == pytest.approx(gate, abs=1e-4)
    assert 0 < voltage < spec.vin - tables.vt(corner, "nfet", sizes["tail1"][1])
    assert current < double_tail.tail1_current(tables, corner, sizes["tail1"])


def test_tail_point_without_room_under_vref_names_the_field(design):
    spec, tables, sizes = design
    low = dataclasses.replace(spec, ladder=dataclasses.replace(spec.ladder, tap_ratio=0.4))
    with pytest.raises(estimates.SizingError, match="ladder.tap_ratio"):
        double_tail.tail_point(low, tables, "tt", sizes)


def test_delay_adds_the_set_reset_latch(design):
    spec, tables, sizes = design
    latch = double_tail.set_reset_time(spec, tables, "tt", sizes)
    assert 0 < latch < double_tail.delay(spec, tables, "tt", sizes) - double_tail.integration_time(spec, tables, "tt", sizes)
    # the series pfets are weakest at ss_cold
    assert double_tail.set_reset_time(spec, tables, "ss_cold", sizes) > latch


def test_supply_charge_counts_the_set_reset_latch(design):
    spec, tables, sizes = design
    charge = double_tail.supply_charge(spec, tables, sizes)
    assert charge["set-reset latch"] == pytest.approx(double_tail.latch_node_capacitance(tables, "tt", sizes) * spec.vin)
    assert double_tail.supply_current(spec, tables, sizes, 50e6) == pytest.approx(sum(charge.values()) * 50e6)


def test_tighter_share_is_met(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
    Path("specs/tight.toml").write_text(text)
    _, prediction = core(load_spec("specs/tight.toml"), Tables.load("kit"))
    assert prediction["offset_sigma_mv"] <= 1.8


def test_pair_is_the_fixed_point_of_its_own_overdrive():
    spec = load_spec(ROOT / "specs/dldo.toml")
    tables = estimates.bound_tables(spec, Tables.load(ROOT / "kit"))
    sizes, _ = core(spec, tables)
    width = sizes["input_pair"][0]
    assert double_tail.required_width(spec, tables, sizes, width) <= width
    assert double_tail.required_width(spec, tables, sizes, width - 0.05) > width - 0.05


def test_unreachable_share_names_the_field(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 0.2")
    Path("specs/bad.toml").write_text(text)
    with pytest.raises(estimates.SizingError, match="^accuracy.comparator_sigma_mv: "):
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


# REFUSALS

TABLES = Tables.load(ROOT / "kit")


@pytest.fixture
def data():
    with (ROOT / "specs/dldo.toml").open("rb") as stream:
        return tomllib.load(stream)


def refusal(data):
    with pytest.raises(estimates.SizingError) as caught:
        sizing.size(spec_from_dict(data), TABLES)
    return str(caught.value)


def sized(data):
    sizes, prediction = core(spec_from_dict(data), TABLES)
    return sizes, prediction


@pytest.mark.parametrize(
    ("case", "field_path", "words"),
    [
        ("corner_process_sf", "corner[2].process", "sf differs from ff"),
        ("corner_150c", "corner[2].temperature_c", "150 C differs from 85 C"),
        ("corner_no_rows", "corner[3].name", "no rows of corner 'tt_warm'"),
        ("vin_below_tables", "supply.vin_v", "0.9 V lies outside 1.1 to 1.3 V"),
        ("vin_above_tables", "supply.vin_v", "1.4 V lies outside 1.1 to 1.3 V"),
        ("vout_0p3", "supply.vout_v", "VREF 0.24 V (0.8 of VOUT 0.3 V) cannot hold the input pair in strong inversion"),
        ("tap_ratio_low", "ladder.tap_ratio", "cannot hold the input pair in strong inversion at ss_cold"),
        ("vref_above_tables", "ladder.tap_ratio", "lies above 1 V"),
        ("vref_tail_headroom", "ladder.tap_ratio", "less than 0.1 V above ground"),
        ("clock_ceiling_high", "corner[1].clock_ceiling_mhz", "decides 1 mV at ss_cold"),
    ],
)
def test_sizer_refusal_names_the_field(project, case, field_path, words, capsys):
    shutil.copy(CASES / f"spec_{case}.toml", "specs/bad.toml")
    with pytest.raises(estimates.SizingError) as caught:
        sizing.size(load_spec("specs/bad.toml"), Tables.load("kit"))
    assert str(caught.value).startswith(f"{field_path}: ")
    assert words in str(caught.value)
    assert sizing.main(["specs/bad.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert not Path("design/sizing_report.md").exists()
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith(f"athwart_sizer size: specs/bad.toml: {field_path}: ")


def test_corner_temperature_just_off_the_table(data):
    data["corner"][2]["temperature_c"] = 85.001
    assert refusal(data).startswith("corner[2].temperature_c: ")
    data["corner"][2]["temperature_c"] = 85
    sized(data)


def with_supply(data, vin, vref):
    data["supply"]["vin_v"] = vin
    data["supply"]["vout_v"] = min(1.1, vin - 0.05)
    data["ladder"]["tap_ratio"] = vref / data["supply"]["vout_v"]
    return data


@pytest.mark.parametrize(("vin", "inside"), [(1.1, True), (1.099, False), (1.3, True), (1.301, False)])
def test_supply_range(data, vin, inside):
    with_supply(data, vin, 0.88)
    if inside:
        # inside the drive tables, but the ring's stage table holds VIN 1.2 V only
        assert refusal(data).startswith("supply.vin_v: kit tables: the ring_stage table holds VDD 1.2 V")
    else:
        assert refusal(data).startswith("supply.vin_v: ")


@pytest.mark.parametrize(("vref", "inside"), [(0.96, True), (0.961, False), (1.0, False), (1.001, False)])
def test_common_mode_ceiling(data, vref, inside):
    # the ring's current table ends at 0.96 V, under the comparator's 1.0 V, and at 0.96 V the VREF-gated
    # units run the ring past its quiescent share
    with_supply(data, 1.2, vref)
    if inside:
        words = refusal(data)
        assert words.startswith("clock.steady_mhz: no ring of the unit stage meets its bounds")
        assert "shares allow" in words
    else:
        assert refusal(data).startswith("ladder.tap_ratio: ")


def test_strong_inversion_floor_at_ss_cold():
    # threshold 0.657 V at VSB 0.1 V in kit/drive.csv, plus 50 mV and 0.1 V
    assert double_tail.strong_inversion_floor(TABLES, "ss_cold") == pytest.approx(0.807, abs=1e-6)
    assert double_tail.strong_inversion_floor(TABLES, "tt") < double_tail.strong_inversion_floor(TABLES, "ss_cold")


@pytest.mark.parametrize(("vref", "inside"), [(0.808, True), (0.806, False)])
def test_strong_inversion_floor_edges(data, vref, inside):
    spec = spec_from_dict(with_supply(data, 1.2, vref))
    if inside:
        double_tail.refuse_bias(spec, TABLES)
    else:
        with pytest.raises(estimates.SizingError, match="^ladder.tap_ratio: .* strong inversion at ss_cold"):
            double_tail.refuse_bias(spec, TABLES)


@pytest.mark.parametrize(
    ("overdrive", "tail", "field_path", "rank"),
    [
        (0.0505, 0.2, None, None),
        (0.0495, 0.2, "accuracy.comparator_sigma_mv", 1),
        (0.1, 0.1005, None, None),
        (0.1, 0.0995, "ladder.tap_ratio", 2),
    ],
)
def test_pair_bias_rule_edges(data, monkeypatch, overdrive, tail, field_path, rank):
    spec = spec_from_dict(data)
    monkeypatch.setattr(double_tail, "pair_bias", lambda spec, tables, corner, sizes: (0.7, 0.7 - overdrive, tail))
    found = double_tail.weak_pair(spec, TABLES, {"tail1": (2.0, 2.0)})
    if field_path is None:
        assert found is None
    else:
        assert str(found[0]).startswith(f"{field_path}: ")
        assert found[1] == rank


def test_weak_pair_names_the_first_corner_that_misses(data, monkeypatch):
    spec = spec_from_dict(data)
    tails = {"tt": 0.3, "ss_cold": 0.05, "ff_hot": 0.02}
    monkeypatch.setattr(double_tail, "pair_bias", lambda spec, tables, corner, sizes: (0.7, 0.6, tails[corner]))
    assert "at ss_cold" in str(double_tail.weak_pair(spec, TABLES, {"tail1": (2.0, 2.0)})[0])


@pytest.mark.parametrize(("vout", "field_path"), [(0.81, "ladder.tap_ratio"), (0.8, "supply.vout_v")])
def test_vref_field(data, vout, field_path):
    data["supply"]["vout_v"] = vout
    assert double_tail.vref_field(spec_from_dict(data), 0.807, 1.0) == field_path


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_slow_corner_picks_the_worst_in_either_order(data, order):
    spec = spec_from_dict(data)
    high_phase = {"tt": 10e-9, "ss_cold": 17e-9}
    values = {"tt": 3e-9, "ss_cold": 4e-9}
    delays = {name: values[name] for name in order}
    found = str(double_tail.slow_corner(spec, {"tail1": (8.0, 2.0)}, delays, high_phase))
    assert found.startswith("corner[0].clock_ceiling_mhz: ")
    values = {"tt": 1e-9, "ss_cold": 4e-9}
    delays = {name: values[name] for name in order}
    found = str(double_tail.slow_corner(spec, {"tail1": (8.0, 2.0)}, delays, high_phase))
    assert found.startswith("corner[1].clock_ceiling_mhz: ")


def test_low_vref_is_not_blamed_on_the_clock(data):
    # VREF 0.825 V: the tails strong enough for ff_hot leave ss_cold no headroom
    with_supply(data, 1.2, 0.825)
    assert refusal(data).startswith("ladder.tap_ratio: ")


def test_overdrive_follows_vref(data):
    spec = spec_from_dict(data)
    tables = estimates.bound_tables(spec, TABLES)
    sizes, _ = core(spec, TABLES)
    at_088 = double_tail.pair_bias(spec, tables, "ss_cold", sizes)
    high = spec_from_dict(with_supply(copy.deepcopy(data), 1.2, 0.97))
    at_097 = double_tail.pair_bias(high, tables, "ss_cold", sizes)
    assert at_097[0] > at_088[0] + 0.005
    assert at_097[1] > at_088[1] + 0.005
    assert at_097[2] > at_088[2] + 0.05


def test_tail_current_follows_vin():
    low = double_tail.tail1_current(TABLES.at(1.1), "ss_cold", (2.0, 2.0))
    high = double_tail.tail1_current(TABLES.at(1.3), "ss_cold", (2.0, 2.0))
    assert high > 1.5 * low


# TABLES


def test_tables_bias_range():
    assert TABLES.supply_range() == (1.1, 1.3)
    assert TABLES.common_mode_range() == (0.7, 1.0)
    assert TABLES.supply_range(["ss_cold"]) == (1.1, 1.3)


def test_unbound_tables_refuse_the_full_on_current():
    with pytest.raises(ValueError, match="no supply bound"):
        TABLES.id_per_um("tt", "nfet", 1.0)


def test_full_on_current_is_the_row_on_a_supply_point():
    # kit/drive.csv: ss_cold nfet L 1 at 1.1, 1.2 and 1.3 V
    assert TABLES.at(1.1).id_per_um("ss_cold", "nfet", 1.0) == pytest.approx(27.197e-6, rel=1e-4)
    assert TABLES.at(1.2).id_per_um("ss_cold", "nfet", 1.0) == pytest.approx(39.971e-6, rel=1e-4)
    between = TABLES.at(1.15).id_per_um("ss_cold", "nfet", 1.0)
    assert between == pytest.approx((27.197e-6 + 39.971e-6) / 2, rel=1e-4)


@pytest.mark.parametrize(("supply", "inside"), [(1.1, True), (1.0999, False), (1.3, True), (1.3001, False)])
def test_tables_supply_edges(supply, inside):
    if inside:
        TABLES.at(supply)
    else:
        with pytest.raises(ValueError, match="supply"):
            TABLES.at(supply)


def test_pair_gate_voltage_on_a_table_point():
    # kit/drive.csv: ss_cold nfet L 1, VGS 0.75 V and VSB 0.13 V at common mode 0.88 V carries 0.78669 uA/um
    assert TABLES.pair_gate_voltage("ss_cold", 1.0, 0.78669e-6, 0.88) == pytest.approx(0.75, abs=1e-4)
    with pytest.raises(ValueError, match="common mode"):
        TABLES.pair_gate_voltage("ss_cold", 1.0, 0.78669e-6, 1.001)
    with pytest.raises(ValueError, match="common mode"):
        TABLES.pair_gate_voltage("ss_cold", 1.0, 0.78669e-6, 0.699)


def test_threshold_with_body_effect():
    # kit/drive.csv: ss_cold nfet L 1 at VSB 0 and 0.1 V
    assert TABLES.vt("ss_cold", "nfet", 1.0) == pytest.approx(0.6344, abs=1e-4)
    assert TABLES.vt("ss_cold", "nfet", 1.0, vsb=0.05) == pytest.approx((0.6344 + 0.657) / 2, abs=1e-4)
    with pytest.raises(ValueError, match="VSB"):
        TABLES.vt("ss_cold", "nfet", 1.0, vsb=0.61)
    with pytest.raises(ValueError, match="VSB"):
        TABLES.vt("ss_cold", "pfet", 1.0, vsb=0.1)


@pytest.mark.parametrize(("x", "inside"), [(1.0, True), (0.999, False), (2.0, True), (2.001, False)])
def test_interpolate_edges(x, inside):
    points = [(1.0, 10.0), (1.5, 20.0), (2.0, 40.0)]
    if inside:
        assert interpolate(points, x, "test") in (10.0, 40.0)
    else:
        with pytest.raises(ValueError, match="outside"):
            interpolate(points, x, "test")
    assert interpolate(points, 1.25, "test") == pytest.approx(15.0)
    assert interpolate(points, 1.75, "test") == pytest.approx(30.0)


def test_corner_with_two_processes_is_refused(tmp_path):
    for name in ("pelgrom.csv", "resistor.csv", "mos_capacitance.csv", "ring_stage.csv", "ring_current.csv"):
        shutil.copy(ROOT / "kit" / name, tmp_path)
    committed = (ROOT / "kit/drive.csv").read_text()
    text = committed.replace("ff_hot,ff,85,nfet,1,0.15,vt,,0.1,0,", "ff_hot,sf,85,nfet,1,0.15,vt,,0.1,0,")
    assert text != committed
    (tmp_path / "drive.csv").write_text(text)
    with pytest.raises(ValueError, match="ff_hot has rows at two processes"):
        Tables.load(tmp_path).corners()


# BENCHES


def test_benches_refuse_a_bad_specification(project, capsys):
    shutil.copy(CASES / "spec_vin_120.toml", "specs/bad.toml")
    assert benches.main(["specs/bad.toml"]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("athwart_sizer benches: specs/bad.toml: supply.vin_v: ")
    assert not Path("build").exists()


@pytest.mark.parametrize("case", ["spec_vin_120.toml", "spec_garbled.toml", "spec_byte_order_mark.toml"])
def test_benches_command_gives_one_line(project, case):
    shutil.copy(CASES / case, "specs/bad.toml")
    result = subprocess.run([sys.executable, "-m", "athwart_sizer", "benches", "specs/bad.toml", "--commit"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr
    assert not Path("build").exists()
    assert not Path("benches").exists()
# SIZING FILE AND REPORT

TIGHT = ("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
# a sizer whose writes meet the other sizer's wherever no lock keeps them apart: the first writer waits after its
# sizing file for the second's whole pair, and the second waits before its writes for the first's sizing file
MEETING_SIZER = """
import sys, time
from pathlib import Path
from athwart_sizer import sizing
role, patience = sys.argv[1], float(sys.argv[2])
first, second = Path("first.written"), Path("second.written")
write = sizing.write_atomically
written = []
def until(mark):
    end = time.monotonic() + patience
    while not mark.exists() and time.monotonic() < end:
        time.sleep(0.01)
def meeting(path, text):
    if role == "second" and not written:
        until(first)
    write(path, text)
    written.append(path)
    if role == "first" and len(written) == 1:
        first.touch()
        until(second)
    if role == "second" and len(written) == 2:
        second.touch()
sizing.write_atomically = meeting
sys.exit(sizing.main(sys.argv[3:]))
"""
# bound each wait, since under the lock one sizer waits for a write that comes only after it ends
MEETING_PATIENCE_S = 3.0
READ_PAUSE_S = 0.001


def tight_spec():
    Path("specs/tight.toml").write_text(Path("specs/dldo.toml").read_text().replace(*TIGHT))
    return "specs/tight.toml"


def report_specification():
    """Path and sha256 of the specification row of the report."""
    text = Path("design/sizing_report.md").read_text()
    return re.findall(r"(?m)^\| Specification \| (\S+) \| ([0-9a-f]{64}) \|$", text)


def test_sizing_file_records_its_specification(project):
    assert sizing.main([str(project / "specs/dldo.toml")]) == 0
    document = json.loads(Path("design/sizing.json").read_text())
    digest = hashlib.sha256(Path("specs/dldo.toml").read_bytes()).hexdigest()
    assert document["specification"] == {"path": "specs/dldo.toml", "sha256": digest}
    assert document["report"] == "sizing_report.md"
    assert report_specification() == [("specs/dldo.toml", digest)]


@pytest.mark.slow
def test_two_sizes_at_once_leave_a_whole_pair(project):
    names = ("specs/dldo.toml", tight_spec())
    pairs = [core(load_spec(name), Tables.load("kit"))[0]["input_pair"] for name in names]
    assert pairs[0] != pairs[1]
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    # each specification writes first once
    for roles in (("first", "second"), ("second", "first")):
        for mark in ("first.written", "second.written"):
            Path(mark).unlink(missing_ok=True)
        runs = [subprocess.Popen([sys.executable, "-c", MEETING_SIZER, role, str(MEETING_PATIENCE_S), name],
                                 env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
                for role, name in zip(roles, names)]
        while running := [run for run in runs if run.poll() is None]:
            # a reader meanwhile takes a whole pair or refuses, and never crashes
            with contextlib.suppress(SizingError):
                sizing_file.read_document("design/sizing.json")
            # pause a millisecond between reads, so that the reader leaves the cores to the sizers
            with contextlib.suppress(subprocess.TimeoutExpired):
                running[0].wait(timeout=READ_PAUSE_S)
        assert [run.returncode for run in runs] == [0, 0]
        document = sizing_file.read_document("design/sizing.json")
        assert report_specification() == [(document["specification"]["path"], document["specification"]["sha256"])]
    assert not list(Path("design").glob("*.partial"))


def readers_refuse(capsys, words):
    with pytest.raises(SizingError, match=words):
        sizing_file.load_sizing("design/sizing.json")
    with pytest.raises(SizingError, match=words):
        common.prediction(Path("design/sizing.json"))
    assert views.main(["--out", "build"]) == 1
    assert devices.main(["--out", "build/devices"]) == 1
    assert layout.main(["--devices", "build/devices", "--out", "build/gds"]) == 1
    assert benches.main(["specs/dldo.toml"]) == 1
    assert checks_command.main(["delay", "--spec", "specs/dldo.toml"]) == 1
    assert checks_command.main(["supply", "--spec", "specs/dldo.toml"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 6 and all(re.search(words, line) and "run make size" in line for line in errors)
    assert not Path("build").exists()


def test_size_killed_between_the_writes_is_refused_until_the_next(project, monkeypatch, capsys):
    committed_pair(project)
    write = sizing.write_atomically

    def killed(path, text):
        if Path(path) == paths.SIZING_REPORT:
            Path(f"design/.{Path(path).name}.killed.partial").write_text(text[:100])
            raise KeyboardInterrupt
        write(path, text)

    with monkeypatch.context() as patch:
        patch.setattr(sizing, "write_atomically", killed)
        with pytest.raises(KeyboardInterrupt):
            sizing.main([tight_spec()])
    assert list(Path("design").glob("*.partial"))
    readers_refuse(capsys, "design/sizing_report.md describes another sizing file than design/sizing.json")
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert sizing_file.load_sizing("design/sizing.json")
    assert common.prediction(Path("design/sizing.json"))
    assert not list(Path("design").glob("*.partial"))


def without_row(report):
    report.write_text(re.sub(r"(?m)^\| Sizing file .*\n", "", report.read_text()))


def with_two_rows(report):
    text = report.read_text()
    report.write_text(text + text.splitlines()[-1] + "\n")


def with_another_digest(report):
    report.write_text(re.sub(r"(?m)^(\| Sizing file \| \S+ \| )[0-9a-f]{64}", r"\g<1>" + "0" * 64, report.read_text()))


@pytest.mark.parametrize("edit_sizing, edit_report, words", [
    pytest.param(None, Path.unlink, "its report design/sizing_report.md is missing", id="no_report"),
    pytest.param(None, without_row, "no single sizing file row", id="no_row"),
    pytest.param(None, with_two_rows, "no single sizing file row", id="two_rows"),
    pytest.param(None, with_another_digest, "describes another sizing file", id="another_digest"),
    pytest.param(lambda document: document.pop("report"), None, "report: missing", id="no_report_field"),
    pytest.param(lambda document: document.pop("specification"), None, "specification: missing", id="no_record"),
    pytest.param(lambda document: document["specification"].update(sha256="0" * 63), None,
                 "specification: missing", id="short_digest"),
])
def test_sizer_file_without_a_whole_report_is_refused(project, edit_sizing, edit_report, words, capsys):
    committed_pair(project)
    document = json.loads(Path("design/sizing.json").read_text())
    if edit_sizing:
        edit_sizing(document)
    text = json.dumps(document, indent=1) + "\n"
    Path("design/sizing.json").write_text(text)
    # name the edited file's sha256, so that only the change under test is refused
    report = Path("design/sizing_report.md")
    digest = hashlib.sha256(text.encode()).hexdigest()
    report.write_text(re.sub(r"(?m)^(\| Sizing file \| \S+ \| )[0-9a-f]{64}", r"\g<1>" + digest, report.read_text()))
    if edit_report:
        edit_report(report)
    readers_refuse(capsys, re.escape(words))


def test_hand_written_sizing_needs_no_report():
    assert sizing_file.load_sizing(CASES / "layout_inverter.json")
    sizing_file.check_specification(CASES / "checks_sizing.json", ROOT / "specs/dldo.toml")


def test_partial_and_lock_files_are_ignored_by_git():
    patterns = [line for line in (ROOT / ".gitignore").read_text().splitlines() if line and not line.startswith("#")]
    for name in (".sizing.json.x1y2.partial", ".sizing_report.md.x1y2.partial", sizing_file.LOCK):
        assert any(fnmatch.fnmatch(name, pattern) for pattern in patterns), name
