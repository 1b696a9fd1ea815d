import argparse
import json
import math
from pathlib import Path

from athwart_sizer import equations, topology
from athwart_sizer.spec import SpecError, load_spec, write_atomically
from athwart_sizer.tables import Tables

SIZING_FILE = Path("design/sizing.json")
REPORT_FILE = Path("design/sizing_report.md")
GENERATOR = "python -m athwart_sizer size"

# FIXED CHOICES
PAIR_LENGTH = 1.0
PAIR_UNITS = 2
SHORT = 0.15
TAIL_DROP = 0.1  # volts across the clocked tail at the start of integration
LATCH_SHARE = 1 / 3  # of the comparator sigma, left to the latch
DELAY_MARGIN = 0.5  # of the clock's high phase
TAIL_WIDTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)
RESET_GEOMETRIES = ((1.0, 0.15), (1.0, 0.3), (1.0, 0.5), (2.0, 0.5), (2.0, 1.0), (4.0, 1.0))
JUNCTION_SHARE = 0.5  # drain capacitance per um of width as a share of the gate's at L 0.15

LOGIC_P = (1.0, SHORT)
LOGIC_N = (0.5, SHORT)
PRECHARGE = (1.0, SHORT)
LATCH_P = (2.0, SHORT)
LATCH_N = (1.0, SHORT)


class SizingError(ValueError):
    pass


def ceil_to(value, grid=0.01):
    return math.ceil(round(value / grid, 6)) * grid


def gate_cap(tables, corner, kind, size):
    w, l = size
    return tables.cgg_per_um2(corner, kind) * w * l


def drain_cap(tables, corner, kind, size):
    return JUNCTION_SHARE * tables.cgg_per_um2(corner, kind) * size[0] * SHORT


# OFFSET


def size_offset(spec, tables):
    share = spec.accuracy.comparator_sigma_mv * 1e-3
    a_vt = tables.a_vt("nfet")
    a_beta = tables.a_beta("nfet")
    overdrive = spec.vref - tables.vth("tt", "nfet", PAIR_LENGTH) - TAIL_DROP
    if overdrive <= 0:
        raise SizingError(f"ladder.tap_ratio: VREF {spec.vref:.3f} V leaves no overdrive on the input pair")

    reset_vth = tables.vth("tt", "nfet", SHORT)
    gain = 2 * reset_vth / overdrive
    for reset in RESET_GEOMETRIES:
        latch_sigma = tables.a_vt("nfet") / math.sqrt(reset[0] * reset[1])
        if latch_sigma / gain <= LATCH_SHARE * share:
            break
    else:
        raise SizingError("accuracy.comparator_sigma_mv: no reset device keeps the latch within its share")

    area = equations.pair_area(share, a_vt, a_beta, overdrive, 0.0, latch_sigma, gain)
    width = max(0.42, ceil_to(area / PAIR_LENGTH / PAIR_UNITS))
    drawn_area = width * PAIR_LENGTH * PAIR_UNITS
    sigma = equations.offset_sigma(drawn_area, a_vt, a_beta, overdrive, 0.0, latch_sigma, gain)
    return {
        "input_pair": (width, PAIR_LENGTH),
        "reset_n": reset,
        "overdrive_v": overdrive,
        "preamp_gain": gain,
        "latch_sigma_v": latch_sigma,
        "pair_area_um2": drawn_area,
        "sigma_v": sigma,
    }


# DELAY


def node_capacitances(tables, corner, sizes):
    output = (
        gate_cap(tables, corner, "pfet", sizes["latch_p"])
        + gate_cap(tables, corner, "nfet", sizes["latch_n"])
        + gate_cap(tables, corner, "pfet", sizes["logic_p"])
        + gate_cap(tables, corner, "nfet", sizes["logic_n"])
        + drain_cap(tables, corner, "pfet", sizes["latch_p"])
        + drain_cap(tables, corner, "nfet", sizes["latch_n"])
        + drain_cap(tables, corner, "nfet", sizes["reset_n"])
    )
    pair_width = sizes["input_pair"][0] * sizes["input_units"]
    node = (
        gate_cap(tables, corner, "nfet", sizes["reset_n"])
        + drain_cap(tables, corner, "nfet", (pair_width, SHORT))
        + drain_cap(tables, corner, "pfet", sizes["precharge"])
    )
    return output, node


def delay(spec, tables, corner, sizes, overdrive):
    output, node = node_capacitances(tables, corner, sizes)
    tail1 = tables.id_per_um(corner, "nfet", SHORT) * sizes["tail1"][0]
    tail2 = tables.id_per_um(corner, "pfet", SHORT) * sizes["tail2"][0]
    threshold = tables.vth(corner, "nfet", sizes["reset_n"][1])
    input_gm = tail1 / overdrive
    reset_gm = tables.gm_per_um(corner, "nfet", sizes["reset_n"][1]) * sizes["reset_n"][0]
    inverter_gm = (
        tables.gm_per_um(corner, "nfet", SHORT) * sizes["latch_n"][0]
        + tables.gm_per_um(corner, "pfet", SHORT) * sizes["latch_p"][0]
    )
    return equations.comparator_delay(
        threshold, output, tail2, inverter_gm, spec.vin, node, input_gm, reset_gm, spec.decision_input
    )


def supply_current(spec, tables, sizes, clock_hz):
    output, node = node_capacitances(tables, "tt", sizes)
    clock = (
        gate_cap(tables, "tt", "nfet", sizes["tail1"])
        + gate_cap(tables, "tt", "pfet", sizes["precharge"]) * 2
        + gate_cap(tables, "tt", "pfet", sizes["logic_p"])
        + gate_cap(tables, "tt", "nfet", sizes["logic_n"])
        + gate_cap(tables, "tt", "pfet", sizes["tail2"])
    )
    # both preamplifier nodes and one output swing fully every cycle
    charge = (2 * node + output + clock) * spec.vin
    return charge * clock_hz


def size_speed(spec, tables, sizes, overdrive):
    for width in TAIL_WIDTHS:
        trial = dict(sizes, tail1=(width, SHORT), tail2=(2 * width, SHORT))
        delays = {c.name: delay(spec, tables, c.name, trial, overdrive) for c in spec.corners}
        high_phase = {c.name: 0.5 / spec.clock_ceiling_hz[c.name] for c in spec.corners}
        if all(delays[name] <= DELAY_MARGIN * high_phase[name] for name in delays):
            return trial, delays, high_phase
    raise SizingError(
        "corner.clock_ceiling_mhz: no tail width up to "
        f"{TAIL_WIDTHS[-1]} um decides {spec.comparator.decision_input_mv} mV within the margin"
    )


# SIZING


def size(spec, tables):
    offset = size_offset(spec, tables)
    sizes = {
        "input_pair": offset["input_pair"],
        "input_units": PAIR_UNITS,
        "reset_n": offset["reset_n"],
        "precharge": PRECHARGE,
        "latch_p": LATCH_P,
        "latch_n": LATCH_N,
        "logic_p": LOGIC_P,
        "logic_n": LOGIC_N,
    }
    sizes, delays, high_phase = size_speed(spec, tables, sizes, offset["overdrive_v"])
    current = supply_current(spec, tables, sizes, spec.steady_clock_hz)
    ceiling_current = supply_current(spec, tables, sizes, spec.clock_ceiling_hz["tt"])
    prediction = {
        "offset_sigma_mv": round(offset["sigma_v"] * 1e3, 3),
        "overdrive_v": round(offset["overdrive_v"], 3),
        "preamp_gain": round(offset["preamp_gain"], 2),
        "latch_sigma_mv": round(offset["latch_sigma_v"] * 1e3, 2),
        "delay_ns": {name: round(value * 1e9, 3) for name, value in delays.items()},
        "high_phase_ns": {name: round(value * 1e9, 3) for name, value in high_phase.items()},
        "supply_ua_steady": round(current * 1e6, 2),
        "supply_ua_ceiling_tt": round(ceiling_current * 1e6, 2),
    }
    return sizes, prediction


def report(spec, sizes, prediction):
    rows = [
        "# Sizing report",
        "",
        f"Generated by `{GENERATOR}` from the specification; do not edit.",
        "",
        "## Main comparator",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Input pair, each side | {sizes['input_units']} x W {sizes['input_pair'][0]} um, L {sizes['input_pair'][1]} um |",
        f"| Input pair overdrive at VREF {spec.vref:.3f} V (tt) | {prediction['overdrive_v']} V |",
        f"| Preamplifier gain, equation (4) | {prediction['preamp_gain']} |",
        f"| Reset device MN5, MN6 | W {sizes['reset_n'][0]} um, L {sizes['reset_n'][1]} um |",
        f"| Latch offset before division | {prediction['latch_sigma_mv']} mV |",
        f"| Predicted offset sigma, equations (4) and (5) | {prediction['offset_sigma_mv']} mV |",
        f"| Sigma share of the accuracy budget | {spec.accuracy.comparator_sigma_mv} mV |",
        f"| Sigma limit | {spec.targets.comparator_offset_sigma_mv} mV |",
        f"| First-stage tail MT1 | W {sizes['tail1'][0]} um, L {sizes['tail1'][1]} um |",
        f"| Latch tail MT2 | W {sizes['tail2'][0]} um, L {sizes['tail2'][1]} um |",
        f"| Supply current at the steady {spec.clock.steady_mhz:g} MHz | {prediction['supply_ua_steady']} uA |",
        f"| Supply current at the tt ceiling | {prediction['supply_ua_ceiling_tt']} uA |",
        f"| Comparator share of the quiescent budget | {spec.quiescent.comparators_ua} uA |",
        "",
        f"Delay for a {spec.comparator.decision_input_mv:g} mV decision, equation (3), "
        f"against {DELAY_MARGIN:g} of the high phase of the clock ceiling:",
        "",
        "| Corner | Delay (ns) | High phase (ns) |",
        "|---|---|---|",
    ]
    for name, value in prediction["delay_ns"].items():
        rows.append(f"| {name} | {value} | {prediction['high_phase_ns'][name]} |")
    return "\n".join(rows) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="athwart_sizer size")
    parser.add_argument("spec", nargs="?", default="specs/dldo.toml")
    parser.add_argument("--kit-tables", default="kit")
    args = parser.parse_args(argv)
    try:
        spec = load_spec(args.spec)
        tables = Tables.load(args.kit_tables)
        sizes, prediction = size(spec, tables)
    except (SpecError, SizingError, ValueError) as error:
        print(f"athwart_sizer size: {error}")
        return 1
    document = {
        "generated_by": GENERATOR,
        "prediction": prediction,
        "cells": topology.cells(sizes),
    }
    write_atomically(SIZING_FILE, json.dumps(document, indent=1) + "\n")
    write_atomically(REPORT_FILE, report(spec, sizes, prediction))
    return 0
