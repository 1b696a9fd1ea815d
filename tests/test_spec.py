import copy
import os
import tomllib
from dataclasses import FrozenInstanceError, fields
from pathlib import Path

import pytest

from athwart_sizer.spec import RANGES, SECTIONS, Corner, SpecError, load_spec, spec_from_dict, write_atomically

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dldo.toml"
LIMITS = ROOT / "signoff" / "dldo.limits.toml"
CASES = ROOT / "tests" / "cases"
UNIT_SUFFIX = {"mV": "mv", "uA": "ua", "us": "us", "nA": "na", "um2": "um2"}


@pytest.fixture
def data():
    with SPEC.open("rb") as stream:
        return tomllib.load(stream)


def rejected(data, field_path):
    with pytest.raises(SpecError) as caught:
        spec_from_dict(data)
    assert caught.value.field == field_path
    assert str(caught.value).startswith(f"{field_path}: ")
    return str(caught.value)


# GOOD FILE


def test_good_file_loads():
    spec = load_spec(SPEC)
    assert spec.kit == "sky130"
    assert (spec.supply.vin_v, spec.supply.vout_v) == (1.2, 1.1)
    assert (spec.load.min_ma, spec.load.max_ma) == (0.2, 2.0)
    assert spec.output.capacitance_pf == 100
    assert (spec.vin, spec.vout) == (1.2, 1.1)
    assert spec.vref == pytest.approx(0.88)
    assert spec.steady_clock_hz == 8e6
    assert spec.clock_ceiling_hz == {"tt": 50e6, "ss_cold": 29e6, "ff_hot": 70e6}
    assert spec.decision_input == pytest.approx(1e-3)
    assert spec.clock.steady_mhz == 8
    assert spec.comparator.decision_input_mv == 1
    assert [(c.name, c.process, c.temperature_c, c.clock_ceiling_mhz) for c in spec.corners] == [
        ("tt", "tt", 27, 50),
        ("ss_cold", "ss", -40, 29),
        ("ff_hot", "ff", 85, 70),
    ]
    assert spec.corner("ss_cold").process == "ss"
    with pytest.raises(FrozenInstanceError):
        spec.supply.vin_v = 1.0


def test_budgets_close():
    spec = load_spec(SPEC)
    # 2 mV / 0.8 = 2.5 mV at VOUT, 3 * sqrt(2.5^2 + 1^2) = 8.078, + 5 + 3 = 16.078 mV
    assert spec.accuracy_budget_mv == pytest.approx(16.078, abs=1e-3)
    # 10 + 15 + 5 + 20 + 10 uA
    assert spec.quiescent.total_ua == 60


def test_targets_follow_locked_limits():
    spec = load_spec(SPEC)
    with LIMITS.open("rb") as stream:
        limits = tomllib.load(stream)
    names = set()
    for row in limits["spec"]:
        name = f"{row['name']}_{UNIT_SUFFIX[row['unit']]}"
        names.add(name)
        if "min" in row:
            assert row["min"] == -row["max"], row["name"]
        assert getattr(spec.targets, name) == row["max"], row["name"]
    assert names == {item.name for item in fields(spec.targets)}
    assert [(c["name"], c["process"], c["temp"]) for c in limits["corner"]] == [
        (c.name, c.process, c.temperature_c) for c in spec.corners
    ]
    assert spec.kit == limits["kit"]


def test_reader_writes_nothing(tmp_path):
    copied = tmp_path / "dldo.toml"
    copied.write_bytes(SPEC.read_bytes())
    before = {p: p.stat().st_mtime_ns for p in tmp_path.rglob("*")}
    cases_before = sorted(CASES.iterdir())
    load_spec(copied)
    with pytest.raises(SpecError):
        load_spec(CASES / "spec_vout_equal_vin.toml")
    assert {p: p.stat().st_mtime_ns for p in tmp_path.rglob("*")} == before
    assert sorted(CASES.iterdir()) == cases_before


# BAD FILES


@pytest.mark.parametrize(
    ("case", "field_path", "words"),
    [
        ("missing_field", "targets.ripple_mv", "missing"),
        ("wrong_type", "supply.vin_v", "must be a number"),
        ("unknown_field", "supply.vdd_v", "unknown field"),
        ("vout_equal_vin", "supply.vout_v", "must be less than supply.vin_v"),
        ("load_min_equal_max", "load.max_ma", "must be greater than load.min_ma"),
        ("tap_ratio_one", "ladder.tap_ratio", "must be less than 1"),
        ("tap_ratio_zero", "ladder.tap_ratio", "must be positive"),
        ("negative_capacitance", "output.capacitance_pf", "must be positive"),
        ("unknown_process", "corner[1].process", "unknown process 'noprocess'"),
        ("nokit", "kit", "unknown kit 'nokit'"),
        ("vin_120", "supply.vin_v", "120 V lies outside the plausible range 0.5 to 1.95 V"),
        ("capacitance_absurd", "output.capacitance_pf", "1e+30 pF lies outside the plausible range"),
        ("temperature_absurd", "corner[1].temperature_c", "-1e+06 C lies outside the plausible range -55 to 150 C"),
        ("clock_absurd", "clock.steady_mhz", "1e-30 MHz lies outside the plausible range"),
        ("corner_name_space", "corner[0].name", "'tt ' is not a corner name"),
        ("no_tt_corner", "corner", "needs a corner named tt"),
    ],
)
def test_bad_file_names_field(case, field_path, words):
    path = CASES / f"spec_{case}.toml"
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    assert caught.value.field == field_path
    assert str(caught.value) == f"{path}: {field_path}: {caught.value.problem}"
    assert words in caught.value.problem


def test_garbled_toml():
    path = CASES / "spec_garbled.toml"
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    assert caught.value.field == str(path)
    assert "not valid TOML" in str(caught.value)
    assert "line 6" in str(caught.value)


def test_byte_order_mark_is_refused_by_name():
    path = CASES / "spec_byte_order_mark.toml"
    assert path.read_bytes()[:3] == b"\xef\xbb\xbf"
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    assert caught.value.field == str(path)
    assert "byte-order mark" in caught.value.problem


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    assert str(caught.value) == f"{path}: no such file"
    assert not path.exists()


def test_folder_in_place_of_file(tmp_path):
    with pytest.raises(SpecError) as caught:
        load_spec(tmp_path)
    assert caught.value.field == str(tmp_path)


# LIMITS OF EACH FIELD


def positive_fields():
    for section, kind in SECTIONS.items():
        for item in fields(kind):
            yield section, item.name
    for item in fields(Corner):
        if item.type is float and not item.metadata.get("signed"):
            yield "corner", item.name


@pytest.mark.parametrize(("section", "name"), list(positive_fields()))
@pytest.mark.parametrize("value", [0, -1.0])
def test_every_number_must_be_positive(data, section, name, value):
    if section == "corner":
        data["corner"][2][name] = value
        rejected(data, f"corner[2].{name}")
    else:
        data[section][name] = value
        rejected(data, f"{section}.{name}")


@pytest.mark.parametrize("value", ["1.2", True, [1.2], {"v": 1.2}, float("nan"), float("inf")])
def test_number_of_wrong_kind(data, value):
    data["supply"]["vin_v"] = value
    rejected(data, "supply.vin_v")


def test_temperature_may_be_negative_but_not_text(data):
    data["corner"][0]["temperature_c"] = -55
    assert spec_from_dict(data).corners[0].temperature_c == -55
    data["corner"][0]["temperature_c"] = "27"
    rejected(data, "corner[0].temperature_c")


def test_text_of_wrong_kind(data):
    data["kit"] = 130
    rejected(data, "kit")
    data["kit"] = "sky130"
    data["corner"][0]["name"] = ""
    rejected(data, "corner[0].name")


@pytest.mark.parametrize("section", ["kit", "supply", "targets", "corner"])
def test_missing_section(data, section):
    del data[section]
    assert rejected(data, section) == f"{section}: missing"


def test_unknown_section_and_corner_field(data):
    bad = copy.deepcopy(data)
    bad["extras"] = {}
    rejected(bad, "extras")
    data["corner"][1]["vdd"] = 1.2
    rejected(data, "corner[1].vdd")


def test_section_of_wrong_kind(data):
    data["load"] = 2.0
    rejected(data, "load")


def test_corners_shape(data):
    bad = copy.deepcopy(data)
    bad["corner"] = []
    rejected(bad, "corner")
    bad["corner"] = {"name": "tt"}
    rejected(bad, "corner")
    data["corner"][2]["name"] = "tt"
    assert "repeats corner[0].name" in rejected(data, "corner[2].name")


# (lowest, highest) accepted, then a value just below and one just above
EXPECTED_RANGES = {
    "supply.vin_v": (0.5, 1.95, 0.499, 1.951),
    "supply.vout_v": (0.2, 1.9, 0.199, 1.901),
    "load.min_ma": (0.001, 100, 0.000999, 100.1),
    "load.max_ma": (0.001, 100, 0.000999, 100.1),
    "output.capacitance_pf": (1, 10000, 0.999, 10001),
    "targets.vout_accuracy_mv": (0.1, 500, 0.0999, 500.1),
    "targets.vout_accuracy_mc_mv": (0.1, 500, 0.0999, 500.1),
    "targets.quiescent_current_ua": (0.01, 10000, 0.00999, 10001),
    "targets.ripple_mv": (0.1, 500, 0.0999, 500.1),
    "targets.startup_time_us": (0.001, 10000, 0.000999, 10001),
    "targets.step_recovery_us": (0.001, 10000, 0.000999, 10001),
    "targets.comparator_offset_sigma_mv": (0.01, 100, 0.00999, 100.1),
    "targets.comparator_offset_spread_mv": (0.01, 300, 0.00999, 300.1),
    "targets.undershoot_mv": (0.1, 1000, 0.0999, 1000.1),
    "targets.powerdown_current_na": (0.001, 1e6, 0.000999, 1.001e6),
    "targets.area_um2": (1, 1e7, 0.999, 1.001e7),
    "accuracy.comparator_sigma_mv": (0.01, 100, 0.00999, 100.1),
    "accuracy.ladder_sigma_mv": (0.01, 100, 0.00999, 100.1),
    "accuracy.half_ripple_mv": (0.01, 250, 0.00999, 250.1),
    "accuracy.systematic_mv": (0.01, 250, 0.00999, 250.1),
    "quiescent.ladder_ua": (0.001, 10000, 0.000999, 10001),
    "quiescent.comparators_ua": (0.001, 10000, 0.000999, 10001),
    "quiescent.ring_and_mirror_ua": (0.001, 10000, 0.000999, 10001),
    "quiescent.registers_and_logic_ua": (0.001, 10000, 0.000999, 10001),
    "quiescent.margin_ua": (0.001, 10000, 0.000999, 10001),
    "ladder.tap_ratio": (0.1, 0.999, 0.0999, 1.001),
    "ladder.window_half_width_mv": (1, 200, 0.999, 200.1),
    "clock.steady_mhz": (0.1, 1000, 0.0999, 1000.1),
    "comparator.decision_input_mv": (0.01, 100, 0.00999, 100.1),
    "corner.temperature_c": (-55, 150, -55.1, 150.1),
    "corner.clock_ceiling_mhz": (0.1, 1000, 0.0999, 1000.1),
}


def set_field(data, key, value):
    section, name = key.split(".")
    if section == "corner":
        data["corner"][1][name] = value
        return f"corner[1].{name}"
    data[section][name] = value
    return key


def test_every_number_has_a_range():
    numbers = {f"{section}.{item.name}" for section, kind in SECTIONS.items() for item in fields(kind)}
    numbers |= {f"corner.{item.name}" for item in fields(Corner) if item.type is float}
    assert set(EXPECTED_RANGES) == numbers == set(RANGES)


@pytest.mark.parametrize("key", list(EXPECTED_RANGES))
@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_range_just_inside_is_accepted(data, key, end):
    value = EXPECTED_RANGES[key][0 if end == "lowest" else 1]
    path = set_field(data, key, value)
    try:
        spec_from_dict(data)
    except SpecError as error:
        # a relation with another field may still refuse the value
        assert "plausible range" not in error.problem, (path, error)


@pytest.mark.parametrize("key", list(EXPECTED_RANGES))
@pytest.mark.parametrize("end", ["below", "above"])
def test_range_just_outside_is_refused(data, key, end):
    value = EXPECTED_RANGES[key][2 if end == "below" else 3]
    path = set_field(data, key, value)
    assert "plausible range" in rejected(data, path)


def test_integer_too_large_for_a_float(data):
    data["output"]["capacitance_pf"] = 10**400
    assert "plausible range" in rejected(data, "output.capacitance_pf")


@pytest.mark.parametrize("name", ["f", "ff_cold", "corner2", "a1_b2"])
def test_corner_name_pattern_accepts(data, name):
    data["corner"][2]["name"] = name
    assert spec_from_dict(data).corners[2].name == name


@pytest.mark.parametrize("name", ["tt ", " tt", "TT", "2tt", "_tt", "ss-cold", "ss.cold", "ff\u00e9"])
def test_corner_name_pattern_refuses(data, name):
    data["corner"][2]["name"] = name
    assert "is not a corner name" in rejected(data, "corner[2].name")


def test_tap_ratio_just_inside(data):
    data["ladder"]["tap_ratio"] = 0.999
    assert spec_from_dict(data).ladder.tap_ratio == 0.999


def test_vout_just_below_vin(data):
    data["supply"]["vout_v"] = 1.199
    assert spec_from_dict(data).supply.vout_v == 1.199


def test_clock_ceiling_above_steady(data):
    data["corner"][1]["clock_ceiling_mhz"] = 8
    rejected(data, "corner[1].clock_ceiling_mhz")


def test_comparator_share_within_target(data):
    data["accuracy"]["comparator_sigma_mv"] = 4.01
    rejected(data, "accuracy.comparator_sigma_mv")


def test_accuracy_shares_within_target(data):
    # 16.078 mV with 5 mV of half ripple, so 8.9 mV gives 19.978 and 9 mV gives 20.078
    data["accuracy"]["half_ripple_mv"] = 8.9
    spec_from_dict(data)
    data["accuracy"]["half_ripple_mv"] = 9.0
    assert "20.08 mV" in rejected(data, "accuracy")


def test_quiescent_shares_within_target(data):
    data["quiescent"]["margin_ua"] = 30
    assert spec_from_dict(data).quiescent.total_ua == 80
    data["quiescent"]["margin_ua"] = 31
    assert "81 uA" in rejected(data, "quiescent")


# ATOMIC WRITE


def test_write_atomically_replaces(tmp_path):
    path = tmp_path / "sizing.json"
    write_atomically(path, "first\n")
    assert path.read_text() == "first\n"
    assert path.stat().st_mode & 0o777 == 0o644
    os.chmod(path, 0o600)
    write_atomically(path, "second\n")
    assert path.read_text() == "second\n"
    assert path.stat().st_mode & 0o777 == 0o600
    assert [p.name for p in tmp_path.iterdir()] == ["sizing.json"]


def test_write_atomically_failure_leaves_old_file(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        write_atomically(path, b"not text")
    assert path.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["sizing.json"]


def test_write_atomically_missing_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_atomically(tmp_path / "absent" / "sizing.json", "text")
    assert list(tmp_path.iterdir()) == []
