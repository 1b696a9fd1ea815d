import math
import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from athwart_sizer import characterise, simulate
from athwart_sizer.cells import ring_clock
from athwart_sizer.tables import Tables

KIT = Path(__file__).resolve().parent.parent / "kit"
PELGROM = KIT / "pelgrom.csv"
DRIVE = KIT / "drive.csv"
RESISTOR = KIT / "resistor.csv"
MOS_CAPACITANCE = KIT / "mos_capacitance.csv"
RING_STAGE = KIT / "ring_stage.csv"
RING_CURRENT = KIT / "ring_current.csv"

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


# A resistor point is deterministic, and the sheet, shrink and heads come from a straight line on four lengths
RESISTOR_RELATIVE = 0.001
# The transient charge averages the capacitance over a 10 mV step, where it changes by about 0.3 %
MOS_CAPACITANCE_RELATIVE = 0.005

# A ring point is deterministic, and its rerun takes the same steps
RING_RELATIVE = 0.001
# The table's step against one four times finer, and a node other than the probe
RING_PLAIN_RELATIVE = 0.005
# Every stage is alike, so eleven stage delays make the period, within the averaging over whole cycles
RING_SUM_RELATIVE = 0.005

# KIT MODEL
# sw_mm_sky130_fd_pr__res_xhigh_po, the body's relative sigma times sqrt(W L), %um
MODEL_BODY_PELGROM = 4.64
# sw_mm_sky130_fd_pr__res_generic_po_head, one head's relative sigma times sqrt(W), %um^0.5
MODEL_HEAD_PELGROM = 6.3
MODEL_SHEET = 2000.0
# the body's width loss and the current-crowding term below W 0.69 um
MODEL_WIDTH_LOSS = 0.056
MODEL_CROWDING = 0.0672
# poly over field oxide, aF/um2
MODEL_POLY_CAPACITANCE = 106.0
# nfet_01v8 toxe 4.148 nm and epsrox 3.9, fF/um2
MODEL_OXIDE_CAPACITANCE = 3.9 * 8.854e-12 / 4.148e-9 * 1e3


def standard_error(pairs):
    return 1 / math.sqrt(2 * (pairs - 1))


def resistor_row(corner, width):
    (row,) = [row for row in characterise.read_resistor(RESISTOR) if (row["corner"], row["width_um"]) == (corner, width)]
    return row


def ring_row(corner, pull_up, unit, units):
    point = (corner, pull_up, unit, units)
    (row,) = [row for row in characterise.read_ring_stage(RING_STAGE)
              if (row["corner"], row["pull_up_ua"], row["unit_ua"], row["pull_down_units"]) == point]
    return row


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


def test_resistor_table_covers_the_widths():
    rows = characterise.read_resistor(RESISTOR)
    first, note = RESISTOR.read_text().split("\n")[:2]
    assert re.fullmatch(rf"# {re.escape(characterise.GENERATOR)}( --only resistor)?( --jobs \d+)?", first)
    assert note.startswith("# bias 0.1 V across each resistor")
    for corner in characterise.SPECIFICATION_CORNERS:
        found = {row["width_um"]: row for row in rows if row["corner"] == corner.name}
        assert set(found) == set(characterise.RESISTOR_WIDTHS), corner.name
        for row in found.values():
            assert (row["process"], row["temperature_c"]) == (corner.process, corner.temp)
            assert row["res"] == row["cap"] == corner.passives
            assert row["samples"] >= 200


def test_mos_capacitance_table_covers_the_gate_range():
    rows = characterise.read_mos_capacitance(MOS_CAPACITANCE)
    first = MOS_CAPACITANCE.read_text().split("\n")[0]
    assert re.fullmatch(rf"# {re.escape(characterise.GENERATOR)}( --only mos_capacitance)?( --jobs \d+)?", first)
    for corner in characterise.SPECIFICATION_CORNERS:
        for length in characterise.MOS_CAPACITANCE_LENGTHS:
            gates = sorted(row["gate_v"] for row in rows if (row["corner"], row["length_um"]) == (corner.name, length))
            assert gates == [round(0.6 + 0.05 * step, 6) for step in range(11)], (corner.name, length)


def test_ring_stage_table_covers_the_grid():
    rows = characterise.read_ring_stage(RING_STAGE)
    first, method = RING_STAGE.read_text().split("\n")[:2]
    assert re.fullmatch(rf"# {re.escape(characterise.GENERATOR)}( --only ring_stage)?( --jobs \d+)?", first)
    assert method == f"# {characterise.ring_method()}"
    for corner in characterise.CORNERS:
        found = {(row["pull_up_ua"], row["unit_ua"], row["pull_down_units"]) for row in rows
                 if (row["corner"], row["process"], row["temperature_c"]) == (corner.name, corner.process, corner.temp)}
        assert found == set(characterise.ring_points()), corner.name
    assert {row["supply_v"] for row in rows} == {1.2}


def test_ring_stage_delays_make_the_period():
    for row in characterise.read_ring_stage(RING_STAGE):
        stages = ring_clock.STAGES * (row["t_pu_ns"] + row["t_pd_ns"])
        assert stages == pytest.approx(row["period_ns"], rel=RING_SUM_RELATIVE), row


def test_ring_current_table_covers_the_bias():
    rows = characterise.read_ring_current(RING_CURRENT)
    first = RING_CURRENT.read_text().split("\n")[0]
    assert re.fullmatch(rf"# {re.escape(characterise.GENERATOR)}( --only ring_current)?( --jobs \d+)?", first)
    assert {(row["width_um"], row["length_um"]) for row in rows} == {ring_clock.CURRENT_UNIT}
    for corner in characterise.CORNERS:
        found = {(row["vgs_v"], row["vds_v"]) for row in rows if row["corner"] == corner.name}
        assert found == {(round(0.8 + 0.02 * step, 6), vds) for step in range(9) for vds in (0.2, 0.4, 0.6)}, corner


# HAND CHECKS

def test_resistor_sheet_follows_the_model_at_tt():
    """The kit's body is 2000 ohm per effective square, its width short by 0.056 um and, below W 0.69 um,
    by current crowding too, so a drawn square of a wide body reads near 2000 ohm."""
    for row in characterise.read_resistor(RESISTOR):
        if row["corner"] != "tt":
            continue
        width = row["width_um"]
        effective = width - MODEL_WIDTH_LOSS - MODEL_CROWDING * max(0.69 - width, 0)
        assert row["sheet_ohm"] == pytest.approx(MODEL_SHEET * width / effective, rel=RESISTOR_RELATIVE), width
        if width >= 2.85:
            assert row["sheet_ohm"] == pytest.approx(MODEL_SHEET, rel=0.025), width
        poly = MODEL_POLY_CAPACITANCE * (width - MODEL_WIDTH_LOSS) / width
        assert row["capacitance_af_per_um2"] == pytest.approx(poly, rel=RESISTOR_RELATIVE), width


def test_resistor_mismatch_follows_the_model():
    """Each row pools two lengths. ngspice draws the two heads of one resistor apart, so both together
    spread by 1/sqrt(2) of one."""
    for row in characterise.read_resistor(RESISTOR):
        tolerance = 3 * standard_error(2 * row["samples"])
        assert abs(row["body_pelgrom_pct_um"] / MODEL_BODY_PELGROM - 1) < tolerance, row
        head = MODEL_HEAD_PELGROM / math.sqrt(2 * row["width_um"])
        assert abs(row["head_mismatch_pct"] / head - 1) < tolerance, row


def test_mos_capacitance_lies_below_the_oxide():
    """Strong inversion at 1.1 V reads between 85 and 100 % of the oxide capacitance, less the poly depletion and
    the inversion layer's depth, the overlaps adding back a little on the shorter lengths."""
    for row in characterise.read_mos_capacitance(MOS_CAPACITANCE):
        if row["gate_v"] == 1.1:
            assert 0.85 < row["capacitance_ff_per_um2"] / MODEL_OXIDE_CAPACITANCE < 1.0, row


def test_ring_stage_delays_follow_the_node_capacitance():
    """tt with pull-up 2 uA and two pull-down units of 1 uA, where both currents set the edges. Each delay times its
    current over half the supply is the node's charge per volt. It must lie between the next stage's gate
    capacitance (MPI and MNI at 1.2 V from the drive table) and twice that, since the two drains and the Miller
    charge add less than the gates do."""
    tables = Tables.load(KIT)
    (pfet_width, pfet_length), (nfet_width, nfet_length) = ring_clock.INVERTER_P, ring_clock.INVERTER_N
    gate = (tables.cgg_per_um2("tt", "pfet", pfet_length) * pfet_width * pfet_length
            + tables.cgg_per_um2("tt", "nfet", nfet_length) * nfet_width * nfet_length)
    row = ring_row("tt", 2.0, 1.0, 2)
    for delay, current in ((row["t_pu_ns"], row["pull_up_ua"]), (row["t_pd_ns"], row["pull_down_ua"])):
        node = delay * 1e-9 * current * 1e-6 / (row["supply_v"] / 2)
        assert gate < node < 2 * gate, (delay, node, gate)


# RERUNS

@pytest.mark.slow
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


def test_drive_rerun_agrees(tmp_path, monkeypatch):
    """tt nfet L 0.15 um, each quantity at one bias of the table: the full-on current at 1.2 V, |VGS| 0.6 V in
    saturation, the threshold at VSB 0.3 V and the input pair at common mode 0.88 V."""
    for name, values in (("SUPPLIES", (1.2,)), ("OVERDRIVE_VGS", (0.6,)), ("BODY_VSB", (0.3,)),
                         ("PAIR_COMMON_MODES", (0.88,)), ("PAIR_VGS", (0.6,))):
        monkeypatch.setattr(characterise, name, values)
    committed = {drive_key(row): row for row in characterise.read_drive(DRIVE)}
    rows = characterise.drive_rows(characterise.CORNERS[:1], ("nfet",), (0.15,), tmp_path, 2)
    assert {row["quantity"] for row in rows} == set(characterise.UNITS)
    assert {(row["vsb_v"], row["quantity"]) for row in rows if row["vsb_v"] > 0} == {
        (0.3, "vt"), (0.28, "id"), (0.28, "gm"), (0.28, "cgg")}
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
    (traces,) = simulate.run_decks([("plain", lines)], tmp_path, 1).values()
    low, high = (abs(traces[f"i(vsource{side})"][0]) * 1e6 for side in ("low", "high"))
    assert abs((low + high) / 2 / pair - 1) < DRIVE_RELATIVE
    assert abs((high - low) / 0.001 / pair_gm - 1) < DRIVE_RELATIVE
    assert abs(abs(traces["i(vfull)"][0]) * 1e6 / full_on - 1) < DRIVE_RELATIVE
    # 100 nA times W/L of 1
    assert abs(abs(traces["i(vbody)"][0]) / 100e-9 - 1) < THRESHOLD_CURRENT_RELATIVE


def test_resistor_point_agrees_with_a_plain_deck(tmp_path):
    """ss_cold W 2.85 um at L 25 um, a length that the fit did not use: the current at 0.1 V and the
    ac current to the substrate at 1 MHz against the table's line."""
    corner = characterise.CORNERS[1]
    assert corner.name == "ss_cold"
    row = resistor_row("ss_cold", 2.85)
    resistance = row["sheet_ohm"] * (25 - row["length_shrink_um"]) / 2.85 + row["head_ohm"]
    capacitance = row["capacitance_af_per_um2"] * 1e-18 * 2.85 * 25 + row["head_capacitance_ff"] * 1e-15
    header = characterise.model_header(corner)
    dc = ["* plain resistor", *header, "Vtop top 0 0.1", "Xunit top 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=25",
          ".save i(vtop)", ".dc Vtop 0.1 0.1 1"]
    ac = ["* plain resistor capacitance", *header, "Vtop top 0 DC 0 AC 1",
          "Xunit top top 0 sky130_fd_pr__res_xhigh_po_2p85 l=25", ".save i(vtop)", ".ac lin 1 1e6 1e6"]
    runs = simulate.run_decks([("dc", dc), ("ac", ac)], tmp_path, 2)
    assert 0.1 / abs(runs["dc"]["i(vtop)"][0]) == pytest.approx(resistance, rel=RESISTOR_RELATIVE)
    assert abs(runs["ac"]["i(vtop)"][0].imag) / (2 * math.pi * 1e6) == pytest.approx(capacitance, rel=RESISTOR_RELATIVE)


def test_resistor_mismatch_agrees_with_a_plain_deck(tmp_path):
    """400 whole resistors of W 1.41 um and L 20 um at ff_hot with a seed of none of the table's: their
    relative sigma against the body and heads of the table's row."""
    corner = characterise.CORNERS[2]
    assert corner.name == "ff_hot"
    row = resistor_row("ff_hot", 1.41)
    assert row["seed"] != RERUN_SEED
    body = row["sheet_ohm"] * (20 - row["length_shrink_um"]) / 1.41
    body_sigma = body * row["body_pelgrom_pct_um"] / math.sqrt(1.41 * 20)
    sigma = math.hypot(body_sigma, row["head_ohm"] * row["head_mismatch_pct"])
    expected = sigma / (body + row["head_ohm"]) / 100
    lines = ["* plain resistor mismatch", *characterise.model_header(corner, RERUN_SEED)]
    for index in range(RERUN_PAIRS):
        lines += [f"V{index} top{index} 0 0.1", f"X{index} top{index} 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20"]
    lines += [".save " + " ".join(f"i(v{index})" for index in range(RERUN_PAIRS)), ".dc V0 0.1 0.1 1"]
    (traces,) = simulate.run_decks([("mismatch", lines)], tmp_path, 1).values()
    resistance = [0.1 / abs(traces[f"i(v{index})"][0]) for index in range(RERUN_PAIRS)]
    found = statistics.stdev(resistance) / statistics.mean(resistance)
    tolerance = 3 * math.hypot(standard_error(RERUN_PAIRS), standard_error(2 * row["samples"]))
    assert abs(found / expected - 1) < tolerance, (found, expected)


def test_mos_capacitance_point_agrees_with_a_transient_charge(tmp_path):
    """ss_cold nfet W 6 um, L 4 um: the charge that a 10 mV step about 0.85 V draws into the gate, against the table."""
    corner = characterise.CORNERS[1]
    assert corner.name == "ss_cold"
    (row,) = [row for row in characterise.read_mos_capacitance(MOS_CAPACITANCE)
              if (row["corner"], row["length_um"], row["gate_v"]) == ("ss_cold", 4.0, 0.85)]
    lines = ["* plain gate charge", *characterise.model_header(corner), "Vgate gate 0 PWL(0 0.845 1u 0.855)",
             characterise.instance("cap", "0", "gate", "0", "0", "nfet", 6.0, 4.0),
             ".save i(vgate) time", ".tran 10n 1u 0 10n"]
    (traces,) = simulate.run_decks([("charge", lines)], tmp_path, 1).values()
    charge = abs(np.trapezoid(traces["i(vgate)"], traces["time"]))
    assert charge / 0.01 / 24 * 1e15 == pytest.approx(row["capacitance_ff_per_um2"], rel=MOS_CAPACITANCE_RELATIVE)


@pytest.mark.slow
def test_ring_stage_rerun_agrees(tmp_path):
    committed = ring_row("tt", 2.0, 1.0, 3)
    (row,) = characterise.ring_stage_rows(characterise.CORNERS[:1], tmp_path, 1, points=[(2.0, 1.0, 3)])
    for field in ("t_pu_ns", "t_pd_ns", "period_ns", "supply_ua", "pull_up_gate_v", "pull_down_gate_v"):
        assert row[field] == pytest.approx(committed[field], rel=RING_RELATIVE), field


@pytest.mark.slow
def test_ring_stage_runs_a_short_ring_again(tmp_path, monkeypatch):
    """A node bound of 5 fF stops the first run after less than two of the ring's periods, and the rerun four
    times as long holds every due edge."""
    committed = ring_row("tt", 1.0, 1.0, 2)
    monkeypatch.setattr(characterise, "RING_NODE_MOST_F", 5e-15)
    (row,) = characterise.ring_stage_rows(characterise.CORNERS[:1], tmp_path, 1, points=[(1.0, 1.0, 2)])
    assert (tmp_path / "ring_tt_d2u1p1_long.raw").is_file()
    assert row["period_ns"] == pytest.approx(committed["period_ns"], rel=RING_RELATIVE)


def plain_ring_device(name, drain, gate, source, body, model, width, length):
    """A device as the schematic netlist writes it, its junctions from the kit symbol's expressions."""
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length} W={width} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


@pytest.mark.slow
def test_ring_stage_period_agrees_with_a_plain_transient(tmp_path):
    """tt, pull-up 1 uA, two pull-down units of 1 uA: the same ring written as the schematic netlist writes its
    devices, run with a step four times finer than the table's, its period read at N1 over six cycles."""
    committed = ring_row("tt", 1.0, 1.0, 2)
    step, _ = characterise.ring_timing(1.0, 2.0)
    lines = ["* plain ring", *characterise.model_header(characterise.CORNERS[0]), "Vdd vdd 0 1.2",
             "Ipu pb 0 1u", "Iunit 0 nb 1u",
             plain_ring_device("MPD", "pb", "pb", "vdd", "vdd", "pfet_01v8", *ring_clock.PULL_UP),
             plain_ring_device("MND", "nb", "nb", "0", "0", "nfet_01v8", *ring_clock.CURRENT_UNIT)]
    for stage in range(1, 12):
        before = 11 if stage == 1 else stage - 1
        lines += [plain_ring_device(f"MPS{stage}", f"sp{stage}", "pb", "vdd", "vdd", "pfet_01v8", *ring_clock.PULL_UP),
                  plain_ring_device(f"MPI{stage}", f"n{stage}", f"n{before}", f"sp{stage}", "vdd", "pfet_01v8",
                                    *ring_clock.INVERTER_P),
                  plain_ring_device(f"MNI{stage}", f"n{stage}", f"n{before}", f"sn{stage}", "0", "nfet_01v8",
                                    *ring_clock.INVERTER_N)]
        lines += [plain_ring_device(f"MNS{stage}{unit}", f"sn{stage}", "nb", "0", "0", "nfet_01v8",
                                    *ring_clock.CURRENT_UNIT) for unit in "ab"]
    lines += [".ic v(n1)=1.2 v(n2)=0", ".save v(n1)", f".tran {step / 4:g} 1.5u 0 {step / 4:g}"]
    (traces,) = simulate.run_decks([("plain", lines)], tmp_path, 1).values()
    time_points, node = traces["time"], traces["v(n1)"]
    index = np.nonzero((node[:-1] < 0.6) & (node[1:] >= 0.6))[0]
    rises = time_points[index] + (0.6 - node[index]) / (node[index + 1] - node[index]) * (
        time_points[index + 1] - time_points[index])
    assert len(rises) >= 9
    period = (rises[8] - rises[2]) / 6 * 1e9
    assert period == pytest.approx(committed["period_ns"], rel=RING_PLAIN_RELATIVE)


def test_ring_current_rerun_agrees(tmp_path, monkeypatch):
    """tt at VGS 0.88 V and VDS 0.4 V, one point of the sweep."""
    monkeypatch.setattr(characterise, "RING_CURRENT_VGS", (0.88,))
    monkeypatch.setattr(characterise, "RING_CURRENT_VDS", (0.4,))
    committed = {(row["corner"], row["vgs_v"], row["vds_v"]): row["current_ua"]
                 for row in characterise.read_ring_current(RING_CURRENT)}
    (row,) = characterise.ring_current_rows(characterise.CORNERS[:1], tmp_path, 1)
    assert (row["corner"], row["vgs_v"], row["vds_v"]) == ("tt", 0.88, 0.4)
    assert row["current_ua"] == pytest.approx(committed[("tt", 0.88, 0.4)], rel=DRIVE_RELATIVE)


def test_ring_current_point_agrees_with_a_plain_deck(tmp_path):
    """ff_hot at VGS 0.88 V and VDS 0.4 V, one operating point of a device written as the schematic netlist does."""
    corner = characterise.CORNERS[2]
    assert corner.name == "ff_hot"
    committed = {(row["corner"], row["vgs_v"], row["vds_v"]): row["current_ua"]
                 for row in characterise.read_ring_current(RING_CURRENT)}
    lines = ["* plain current unit", *characterise.model_header(corner), "Vgate g 0 0.88", "Vdrain d 0 0.4",
             plain_ring_device("unit", "d", "g", "0", "0", "nfet_01v8", *ring_clock.CURRENT_UNIT),
             ".save i(vdrain)", ".dc Vgate 0.88 0.88 1"]
    (traces,) = simulate.run_decks([("plain", lines)], tmp_path, 1).values()
    current = abs(traces["i(vdrain)"][0]) * 1e6
    assert current == pytest.approx(committed[("ff_hot", 0.88, 0.4)], rel=DRIVE_RELATIVE)


# RING MEASUREMENT

def square_wave(time_points, rises, falls, ramp=0.2e-9):
    """0 to 1.2 V edges centred on the given times, low before the first edge if it rises."""
    edges = sorted([(edge, 1.2) for edge in rises] + [(edge, 0.0) for edge in falls])
    level = 1.2 - edges[0][1]
    corners_x, corners_y = [time_points[0]], [level]
    for edge, target in edges:
        corners_x += [edge - ramp / 2, edge + ramp / 2]
        corners_y += [level, target]
        level = target
    corners_x.append(time_points[-1])
    corners_y.append(level)
    return np.interp(time_points, corners_x, corners_y)


def ring_traces(t_pu, t_pd, cycles, period=40e-9):
    time_points = np.linspace(0, (cycles + 1) * period, 20001)
    input_falls = [period * (cycle + 0.25) for cycle in range(cycles + 1)]
    input_rises = [period * (cycle + 0.75) for cycle in range(cycles + 1)]
    rises = [edge + t_pu for edge in input_falls][:cycles]
    falls = [edge + t_pd for edge in input_rises][:cycles]
    probe = ring_clock.node(characterise.RING_PROBE).lower()
    before = ring_clock.node(characterise.RING_PROBE - 1).lower()
    return {"time": time_points, f"v({before})": square_wave(time_points, input_rises, input_falls),
            f"v({probe})": square_wave(time_points, rises, falls), "i(vring)": np.full(len(time_points), -2e-6),
            "v(pb)": np.full(len(time_points), 0.45), "v(nb)": np.full(len(time_points), 0.85)}


def test_ring_cycles_reads_unequal_delays_in_either_order():
    due = characterise.RING_SETTLE + characterise.RING_CYCLES + 1
    for t_pu, t_pd in ((3e-9, 1e-9), (1e-9, 3e-9), (-0.5e-9, 3e-9), (3e-9, -0.5e-9)):
        found = characterise.ring_cycles(ring_traces(t_pu, t_pd, due), "synthetic")
        assert found["t_pu"] == pytest.approx(t_pu, rel=1e-3)
        assert found["t_pd"] == pytest.approx(t_pd, rel=1e-3)
        assert found["period"] == pytest.approx(40e-9, rel=1e-6)
        assert found["supply"] == pytest.approx(2e-6)
        assert (found["pull_up_gate"], found["pull_down_gate"]) == pytest.approx((0.45, 0.85))


def test_ring_cycles_refuses_a_ring_short_of_its_edges():
    due = characterise.RING_SETTLE + characterise.RING_CYCLES + 1
    characterise.ring_cycles(ring_traces(2e-9, 1e-9, due), "synthetic")
    with pytest.raises(characterise.RingShortError, match=rf"does not oscillate in 320 ns, {due - 1} rising edges"):
        characterise.ring_cycles(ring_traces(2e-9, 1e-9, due - 1), "synthetic")


def test_ring_cycles_refuses_a_still_or_broken_ring():
    traces = ring_traces(2e-9, 1e-9, 10)
    probe = f"v({ring_clock.node(characterise.RING_PROBE).lower()})"
    still = dict(traces, **{probe: np.full(len(traces["time"]), 0.6)})
    with pytest.raises(characterise.RingShortError, match="does not oscillate in 440 ns, 0 rising edges"):
        characterise.ring_cycles(still, "synthetic")
    broken = dict(traces, **{probe: np.where(traces["time"] > 100e-9, np.nan, traces[probe])})
    with pytest.raises(characterise.CharacteriseError, match="not finite"):
        characterise.ring_cycles(broken, "synthetic")
    before = f"v({ring_clock.node(characterise.RING_PROBE - 1).lower()})"
    quiet = dict(traces, **{before: np.full(len(traces["time"]), 0.0)})
    with pytest.raises(characterise.CharacteriseError, match="n5 has no edge to match n6's"):
        characterise.ring_cycles(quiet, "synthetic")
    missing = {name: values for name, values in traces.items() if name != "i(vring)"}
    with pytest.raises(characterise.CharacteriseError, match=r"no trace i\(vring\)"):
        characterise.ring_cycles(missing, "synthetic")


def test_a_size_without_a_model_bin_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no model bin"):
        characterise.mos_capacitance_rows(characterise.CORNERS[:1], (30.0,), tmp_path, 1, gates=(0.88,))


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


RESISTOR_DAMAGE = {
    "sheet_ohm": lambda text: replace_field(text, 3, 6, "2k"),
    "res": lambda text: replace_field(text, 3, 3, "typical"),
    "process": lambda text: replace_field(text, 4, 1, "nokit"),
    "head_mismatch_pct": lambda text: replace_field(text, 4, 10, "-2.5"),
    "samples": lambda text: replace_field(text, 5, 13, "300.5"),
    "corner": lambda text: replace_field(text, 5, 0, "tt corner"),
    "width_um": lambda text: text + text.split("\n")[3] + "\n",
    "header": lambda text: text.replace("sheet_ohm", "sheet"),
    "fields": lambda text: replace_field(text, 6, 14, "501,7"),
}

MOS_CAPACITANCE_DAMAGE = {
    "capacitance_ff_per_um2": lambda text: replace_field(text, 3, 7, "inf"),
    "gate_v": lambda text: replace_field(text, 4, 6, ""),
    "type": lambda text: replace_field(text, 4, 3, "nokit"),
    "temperature_c": lambda text: replace_field(text, 5, 2, "-300"),
    "listed twice": lambda text: text + text.split("\n")[3] + "\n",
    "no rows": lambda text: "\n".join(text.split("\n")[:3]),
}

RING_STAGE_DAMAGE = {
    "t_pu_ns": lambda text: replace_field(text, 3, 8, "1 ns"),
    "period_ns": lambda text: replace_field(text, 3, 10, "0"),
    "pull_down_units": lambda text: replace_field(text, 3, 4, "2.5"),
    "pull_down_ua": lambda text: replace_field(text, 4, 7, "99"),
    "pull_up_gate_v": lambda text: replace_field(text, 4, 12, "nan"),
    "corner": lambda text: replace_field(text, 5, 0, "tt corner"),
    "process": lambda text: replace_field(text, 5, 1, "nokit"),
    "listed twice": lambda text: text + text.split("\n")[3] + "\n",
    "header": lambda text: text.replace("t_pu_ns", "t_pu"),
    "fields": lambda text: replace_field(text, 6, 13, "0.8,0.9"),
}

RING_CURRENT_DAMAGE = {
    "current_ua": lambda text: replace_field(text, 3, 8, "-1"),
    "vds_v": lambda text: replace_field(text, 4, 7, ""),
    "type": lambda text: replace_field(text, 4, 3, "nokit"),
    "listed twice": lambda text: text + text.split("\n")[3] + "\n",
    "no rows": lambda text: "\n".join(text.split("\n")[:3]),
}


def test_missing_tables_fail(tmp_path):
    for reader, name in ((characterise.read_pelgrom, "pelgrom.csv"), (characterise.read_drive, "drive.csv"),
                         (characterise.read_resistor, "resistor.csv"),
                         (characterise.read_mos_capacitance, "mos_capacitance.csv"),
                         (characterise.read_ring_stage, "ring_stage.csv"),
                         (characterise.read_ring_current, "ring_current.csv")):
        with pytest.raises(ValueError, match=name):
            reader(tmp_path / name)


GARBLED = ([("pelgrom", field) for field in PELGROM_DAMAGE] + [("drive", field) for field in DRIVE_DAMAGE]
           + [("resistor", field) for field in RESISTOR_DAMAGE]
           + [("mos_capacitance", field) for field in MOS_CAPACITANCE_DAMAGE]
           + [("ring_stage", field) for field in RING_STAGE_DAMAGE]
           + [("ring_current", field) for field in RING_CURRENT_DAMAGE])


@pytest.mark.parametrize("table, field", GARBLED)
def test_garbled_table_fails(tmp_path, table, field):
    reader, committed, damage = {
        "pelgrom": (characterise.read_pelgrom, PELGROM, PELGROM_DAMAGE),
        "drive": (characterise.read_drive, DRIVE, DRIVE_DAMAGE),
        "resistor": (characterise.read_resistor, RESISTOR, RESISTOR_DAMAGE),
        "mos_capacitance": (characterise.read_mos_capacitance, MOS_CAPACITANCE, MOS_CAPACITANCE_DAMAGE),
        "ring_stage": (characterise.read_ring_stage, RING_STAGE, RING_STAGE_DAMAGE),
        "ring_current": (characterise.read_ring_current, RING_CURRENT, RING_CURRENT_DAMAGE),
    }[table]
    path = tmp_path / f"{table}.csv"
    path.write_text(damage[field](committed.read_text()))
    with pytest.raises(ValueError) as caught:
        reader(path)
    assert str(path) in str(caught.value)
    assert field in str(caught.value)
