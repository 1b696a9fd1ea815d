import math
import re
from pathlib import Path

import pytest

from athwart_sizer import characterise

KIT = Path(__file__).resolve().parent.parent / "kit"
PELGROM = KIT / "pelgrom.csv"
DRIVE = KIT / "drive.csv"

# The sample standard deviation of n Gaussian pair differences has a relative standard error of
# 1/sqrt(2(n-1)). The rerun and the committed row each carry one, and we allow three combined errors.
RERUN_PAIRS = 400
RERUN_SEED = 4242  # none of the table's seeds, so the rerun is an independent draw
RERUN_GEOMETRY = ("nfet", 2.0, 1.0)

# A drive point is deterministic, so only ngspice's relative tolerance of 1e-3 and the table's 5 digits remain
DRIVE_RELATIVE = 0.001
DRIVE_THRESHOLD_V = 0.001

# The threshold is interpolated on a 1 mV sweep, and 0.3 mV moves a subthreshold current by about 1 % at -40 C
THRESHOLD_CURRENT_RELATIVE = 0.01


def standard_error(pairs):
    return 1 / math.sqrt(2 * (pairs - 1))


def drive_key(row):
    return (row["corner"], row["type"], round(row["w_um"], 6), round(row["l_um"], 6), row["quantity"],
            None if row["vgs_v"] in (None, "") else round(row["vgs_v"], 6), round(row["vds_v"], 6), round(row["vsb_v"], 6))


# COMMITTED TABLES

def test_pelgrom_table_covers_the_geometries():
    rows = characterise.read_pelgrom(PELGROM)
    assert PELGROM.read_text().split("\n")[0] == f"# {characterise.GENERATOR}"
    for kind, geometries in characterise.PELGROM_GEOMETRIES.items():
        found = {(row["w_um"], row["l_um"]): row for row in rows if row["type"] == kind}
        assert set(geometries) | {("fit", "fit")} == set(found)
        assert all(found[geometry]["samples"] >= 200 for geometry in geometries)


def test_drive_table_covers_the_corners():
    rows = characterise.read_drive(DRIVE)
    # the drive table may come from a run of the drive sweeps alone
    header = DRIVE.read_text().split("\n")[0]
    assert re.fullmatch(rf"# {re.escape(characterise.GENERATOR)}( --only drive)?( --jobs \d+)?", header)
    for corner in characterise.CORNERS:
        for kind in characterise.MODELS:
            for length in characterise.DRIVE_LENGTHS:
                quantities = {row["quantity"] for row in rows
                              if (row["corner"], row["type"], row["l_um"]) == (corner.name, kind, length)}
                assert quantities == set(characterise.UNITS), (corner.name, kind, length)


def test_drive_table_covers_the_bias_range():
    rows = characterise.read_drive(DRIVE)

    def found(corner, kind, length, quantity):
        return [row for row in rows if (row["corner"], row["type"], row["l_um"], row["quantity"])
                == (corner, kind, length, quantity)]

    for corner in characterise.CORNERS:
        for length in characterise.DRIVE_LENGTHS:
            for kind in characterise.MODELS:
                supplies = {row["vds_v"] for row in found(corner.name, kind, length, "id")
                            if row["vgs_v"] == row["vds_v"] > 0.6}
                assert supplies == {1.1, 1.2, 1.3}, (corner.name, kind, length)
            body = {row["vsb_v"] for row in found(corner.name, "nfet", length, "vt")}
            assert body == {0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6}, (corner.name, length)
            for quantity in ("id", "gm"):
                modes = {round(row["vgs_v"] + row["vsb_v"], 6) for row in found(corner.name, "nfet", length, quantity)
                         if row["vsb_v"] > 0}
                assert modes == {0.7, 0.76, 0.82, 0.88, 0.94, 1.0}, (corner.name, length, quantity)


# RERUNS

def test_pelgrom_rerun_agrees(tmp_path):
    kind, width, length = RERUN_GEOMETRY
    committed = next(row for row in characterise.read_pelgrom(PELGROM)
                     if (row["type"], row["w_um"], row["l_um"]) == RERUN_GEOMETRY)
    assert committed["seed"] != RERUN_SEED
    (found,) = characterise.pelgrom_rows(kind, [(width, length)], RERUN_PAIRS, tmp_path, 1,
                                         seeds={(width, length): RERUN_SEED})
    tolerance = 3 * math.hypot(standard_error(RERUN_PAIRS), standard_error(committed["samples"]))
    for field in ("sigma_dvt_mv", "sigma_dbeta_pct"):
        ratio = found[field] / committed[field]
        assert abs(ratio - 1) < tolerance, f"{field}: rerun {found[field]:.4g}, table {committed[field]:.4g}"


def test_drive_rerun_agrees(tmp_path):
    committed = {drive_key(row): row for row in characterise.read_drive(DRIVE)}
    rows = characterise.drive_rows(characterise.CORNERS[:1], ("nfet",), (0.15,), tmp_path, 2)
    assert len(rows) > 10
    for row in rows:
        key = drive_key(row)
        assert key in committed, key
        expected = committed[key]["value"]
        if row["quantity"] == "vt":
            assert abs(row["value"] - expected) < DRIVE_THRESHOLD_V, key
        else:
            assert abs(row["value"] / expected - 1) < DRIVE_RELATIVE, (key, row["value"], expected)


def test_new_drive_rows_agree_with_a_plain_deck(tmp_path):
    """ss_cold nfet L 1 um without the sweep decks: the input pair at common mode 0.94 V and |VGS| 0.75 V,
    the full-on current at 1.1 V, and the current at the threshold listed for VSB 0.3 V."""
    corner = characterise.CORNERS[1]
    assert corner.name == "ss_cold"
    committed = {drive_key(row): row["value"] for row in characterise.read_drive(DRIVE)}
    pair = committed[("ss_cold", "nfet", 1.0, 1.0, "id", 0.75, 0.6, 0.19)]
    pair_gm = committed[("ss_cold", "nfet", 1.0, 1.0, "gm", 0.75, 0.6, 0.19)]
    full_on = committed[("ss_cold", "nfet", 1.0, 1.0, "id", 1.1, 1.1, 0.0)]
    threshold = committed[("ss_cold", "nfet", 1.0, 1.0, "vt", None, 0.1, 0.3)]
    lines = [
        "* plain deck", *characterise.model_header(corner),
        "Vsweep x 0 0", "Vsourcelow slow 0 0.19", "Vsourcehigh shigh 0 0.19", "Vdrain d 0 0.79",
        "Vlow glow 0 0.9395", "Vhigh ghigh 0 0.9405",
        characterise.instance("low", "d", "glow", "slow", "0", "nfet", 1.0, 1.0),
        characterise.instance("high", "d", "ghigh", "shigh", "0", "nfet", 1.0, 1.0),
        "Vfull dfull 0 1.1", "Vfullgate gfull 0 1.1",
        characterise.instance("full", "dfull", "gfull", "0", "0", "nfet", 1.0, 1.0),
        "Vbody dbody 0 0.1", f"Vbodygate gbody 0 {threshold:.5f}", "Vbodybulk bbody 0 -0.3",
        characterise.instance("body", "dbody", "gbody", "0", "bbody", "nfet", 1.0, 1.0),
        ".save i(vsourcelow) i(vsourcehigh) i(vfull) i(vbody)",
        ".dc Vsweep 0 0 1",
    ]
    (traces,) = characterise.simulate([("plain", lines)], tmp_path, 1).values()
    low, high = (abs(traces[f"i(vsource{side})"][0]) * 1e6 for side in ("low", "high"))
    assert abs((low + high) / 2 / pair - 1) < DRIVE_RELATIVE
    assert abs((high - low) / 0.001 / pair_gm - 1) < DRIVE_RELATIVE
    assert abs(abs(traces["i(vfull)"][0]) * 1e6 / full_on - 1) < DRIVE_RELATIVE
    # 100 nA times W/L of 1
    assert abs(abs(traces["i(vbody)"][0]) / 100e-9 - 1) < THRESHOLD_CURRENT_RELATIVE


# READERS

def replace_field(text, line, column, value):
    lines = text.split("\n")
    fields = lines[line].split(",")
    fields[column] = value
    lines[line] = ",".join(fields)
    return "\n".join(lines)


def drop_line(text, predicate):
    return "\n".join(line for line in text.split("\n") if not predicate(line))


PELGROM_DAMAGE = {
    "sigma_dvt_mv": lambda text: replace_field(text, 2, 4, "abc"),
    "type": lambda text: replace_field(text, 2, 0, "nokit"),
    "samples": lambda text: replace_field(text, 3, 3, "2.5"),
    "a_vt_mv_um": lambda text: replace_field(text, 4, 6, "-1"),
    "header": lambda text: text.replace("sigma_dvt_mv", "sigma_mv"),
    "fields": lambda text: replace_field(text, 5, 8, "7,8"),
    "fit": lambda text: drop_line(text, lambda line: line.startswith("pfet,fit")),
    "listed twice": lambda text: text + text.split("\n")[2] + "\n",
    "empty": lambda text: "",
}

DRIVE_DAMAGE = {
    "value": lambda text: replace_field(text, 3, 10, "nan"),
    "unit": lambda text: replace_field(text, 3, 11, "mA/um"),
    "vgs_v": lambda text: replace_field(text, 3, 7, ""),
    "process": lambda text: replace_field(text, 3, 1, "nokit"),
    "quantity": lambda text: replace_field(text, 4, 6, "beta"),
    "listed twice": lambda text: text + text.split("\n")[3] + "\n",
    "header": lambda text: "\n".join(text.split("\n")[2:]),
}


def test_missing_tables_fail(tmp_path):
    for reader, name in ((characterise.read_pelgrom, "pelgrom.csv"), (characterise.read_drive, "drive.csv")):
        with pytest.raises(ValueError, match=name):
            reader(tmp_path / name)


GARBLED = [("pelgrom", field) for field in PELGROM_DAMAGE] + [("drive", field) for field in DRIVE_DAMAGE]


@pytest.mark.parametrize("table, field", GARBLED)
def test_garbled_table_fails(tmp_path, table, field):
    reader, committed, damage = {
        "pelgrom": (characterise.read_pelgrom, PELGROM, PELGROM_DAMAGE),
        "drive": (characterise.read_drive, DRIVE, DRIVE_DAMAGE),
    }[table]
    path = tmp_path / f"{table}.csv"
    path.write_text(damage[field](committed.read_text()))
    with pytest.raises(ValueError) as caught:
        reader(path)
    assert str(path) in str(caught.value)
    assert field in str(caught.value)
