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
