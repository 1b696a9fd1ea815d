import argparse
import json
import math
import os
from pathlib import Path

import scipy.optimize

from athwart_sizer import equations, paths, sizing_file, topology
from athwart_sizer.checks import DELAY_RATIO, RAIL_MARGIN, SKEW_CLOCK_CORNER, CheckError, delay_corners
from athwart_sizer.spec import RANGES, SpecError, load_spec, write_atomically
from athwart_sizer.tables import Tables
from athwart_sizer.technology import MINIMUM_WIDTH

GENERATOR = "python -m athwart_sizer size"

# FIXED CHOICES
PAIR_LENGTH = 1.0
PAIR_UNITS = 2
PAIR_START_WIDTH = 8.0
MAX_PAIR_WIDTH = 40.0
SHORT = 0.15
TAIL1_LENGTH = 2.0
TAIL1_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
DELAY_MARGIN = 0.5  # of the clock's high phase

# The prediction must leave room for its own error, which the delay check
# bounds by the upper end of its band against simulation.
DELAY_MODEL_ERROR = DELAY_RATIO[1]
JUNCTION_SHARE = 0.5  # drain capacitance per um of width as a share of the gate's at L 0.15

# The latch pfets stay at the smallest drive. Their pull-up fights MN5 and
# MN6, so a wider or longer pfet raises its share of the offset although its
# own mismatch falls.
LATCH_P = (1.0, SHORT)
LATCH_N = (1.0, SHORT)
RESET_N = (4.0, 0.5)
PRECHARGE = (2.0, SHORT)
TAIL2 = (4.0, SHORT)
LOGIC_P = (1.0, SHORT)
LOGIC_N = (0.5, SHORT)

# INPUT PAIR BIAS
# We take the pair as in strong inversion at a corner when VGS - VT, both at
# its own VSB, is at least 50 mV (2.5 kT/q at -40 C) and the tail node stays at
# least 0.1 V above ground, which leaves MT1 a VDS to carry the tail current.
MIN_OVERDRIVE = 0.05
TAIL_HEADROOM = 0.1
TOLERANCE = 1e-6  # volts or degrees


class SizingError(ValueError):
    """A refusal of the specification, its message beginning with the field to change."""


def ceil_to(value, grid=0.01):
    return round(math.ceil(round(value / grid, 6)) * grid, 3)


def gate_cap(tables, corner, kind, size):
    w, l = size
    return tables.cgg_per_um2(corner, kind) * w * l


def drain_cap(tables, corner, kind, size):
    return JUNCTION_SHARE * tables.cgg_per_um2(corner, kind) * size[0] * SHORT


def tail1_current(tables, corner, size):
    """MT1 fully on, VDS at VIN"""
    return tables.id_per_um(corner, "nfet", size[1]) * size[0]


def pair_bias(spec, tables, corner, sizes):
    """(|VGS|, threshold at its own VSB, tail node) of one input device while the pair integrates"""
    tail, _ = tail_point(spec, tables, corner, sizes)
    return spec.vref - tail, tables.vt(corner, "nfet", sizes["input_pair"][1], vsb=tail), tail


def pair_overdrive(spec, tables, corner, sizes):
    """VGS - VT of one input device, both at its own source-body voltage."""
    vgs, threshold, _ = pair_bias(spec, tables, corner, sizes)
    return vgs - threshold


# REFUSALS


def refuse_corners(spec, tables):
    """Each corner of the specification must have kit-table rows of its name at its process and temperature."""
    characterised = tables.corners()
    for index, corner in enumerate(spec.corners):
        if corner.name not in characterised:
            raise SizingError(f"corner[{index}].name: the kit tables hold no rows of corner {corner.name!r}, "
                              f"only of {', '.join(characterised)}")
        process, temperature = characterised[corner.name]
        if corner.process != process:
            raise SizingError(f"corner[{index}].process: {corner.process} differs from {process}, "
                              f"the process of the kit tables' rows of {corner.name}")
        if not math.isclose(corner.temperature_c, temperature, abs_tol=TOLERANCE):
            raise SizingError(f"corner[{index}].temperature_c: {corner.temperature_c:g} C differs from "
                              f"{temperature:g} C, the temperature of the kit tables' rows of {corner.name}")


def vref_field(spec, low, high):
    """ladder.tap_ratio when a tap ratio that the reader accepts brings VREF within low to high V,
    otherwise supply.vout_v."""
    least, greatest = RANGES["ladder.tap_ratio"]
    if spec.vout * least <= high and spec.vout * greatest > low:
        return "ladder.tap_ratio"
    return "supply.vout_v"


def strong_inversion_floor(tables, corner):
    """Least VREF at which the pair meets the strong-inversion rule at corner: the tail node at the headroom
    and VGS - VT(VSB) at the least overdrive. A lower VGS only lowers the overdrive."""
    return TAIL_HEADROOM + tables.vt(corner, "nfet", PAIR_LENGTH, vsb=TAIL_HEADROOM) + MIN_OVERDRIVE


def refuse_bias(spec, tables):
    """VIN within the characterised supplies, VREF within the characterised common modes and high enough
    for strong inversion at every corner."""
    names = [corner.name for corner in spec.corners]
    low, high = tables.supply_range(names)
    if not low - TOLERANCE <= spec.vin <= high + TOLERANCE:
        raise SizingError(f"supply.vin_v: {spec.vin:g} V lies outside {low:g} to {high:g} V, "
                          f"the supplies of the kit tables")
    low, high = tables.common_mode_range(names)
    vref = f"VREF {spec.vref:.4g} V ({spec.ladder.tap_ratio:g} of VOUT {spec.vout:g} V)"
    if spec.vref > high + TOLERANCE:
        raise SizingError(f"{vref_field(spec, low, high)}: {vref} lies above {high:g} V, "
                          f"the highest input-pair common mode of the kit tables")
    floors = {name: strong_inversion_floor(tables, name) for name in names}
    worst = max(floors, key=floors.get)
    if floors[worst] > low and spec.vref < floors[worst] - TOLERANCE:
        raise SizingError(
            f"{vref_field(spec, floors[worst], high)}: {vref} cannot hold the input pair in strong inversion "
            f"at {worst}, which needs at least {floors[worst]:.3f} V ({MIN_OVERDRIVE * 1e3:g} mV above the "
            f"threshold at VSB {TAIL_HEADROOM:g} V, with the tail node {TAIL_HEADROOM:g} V above ground)"
        )
    if spec.vref < low - TOLERANCE:
        raise SizingError(f"{vref_field(spec, low, high)}: {vref} lies below {low:g} V, "
                          f"the lowest input-pair common mode of the kit tables")


def bound_tables(spec, tables):
    """The tables at the specification's VIN, once its corners and bias are within them."""
    refuse_corners(spec, tables)
    refuse_bias(spec, tables)
    return tables.at(spec.vin)


def weak_pair(spec, tables, sizes):
    """The first corner where the sized pair misses the strong-inversion rule, as (refusal, rank), or None."""
    for corner in spec.corners:
        vgs, threshold, tail = pair_bias(spec, tables, corner.name, sizes)
        overdrive = vgs - threshold
        found = (f"with tail W {sizes['tail1'][0]:g} um the sized input pair at {corner.name} has "
                 f"{overdrive * 1e3:.0f} mV of overdrive and its tail node at {tail:.3f} V")
        if overdrive < MIN_OVERDRIVE:
            return SizingError(f"accuracy.comparator_sigma_mv: {found}, below {MIN_OVERDRIVE * 1e3:g} mV, "
                               f"as the share asks for a pair too wide for its tail"), 1
        if tail < TAIL_HEADROOM:
            needed = spec.vref + TAIL_HEADROOM - tail
            _, high = tables.common_mode_range([corner.name])
            return SizingError(f"{vref_field(spec, needed, high)}: {found}, less than {TAIL_HEADROOM:g} V "
                               f"above ground at VREF {spec.vref:.4g} V"), 2
    return None


def slow_corner(spec, sizes, delays, high_phase):
    """A refusal naming the ceiling of the corner whose delay comes nearest its high phase."""
    ratios = {name: DELAY_MODEL_ERROR * delays[name] / (DELAY_MARGIN * high_phase[name]) for name in delays}
    name = max(ratios, key=ratios.get)
    # a skew corner runs on the tt ceiling, so that is the field to change
    held = name if any(corner.name == name for corner in spec.corners) else SKEW_CLOCK_CORNER
    index = next(index for index, corner in enumerate(spec.corners) if corner.name == held)
    return SizingError(
        f"corner[{index}].clock_ceiling_mhz: no first-stage tail up to {TAIL1_WIDTHS[-1]:g} um decides "
        f"{spec.comparator.decision_input_mv:g} mV at {name} within {DELAY_MARGIN:g} of the "
        f"{high_phase[name] * 1e9:.3g} ns high phase with the delay model's error of {DELAY_MODEL_ERROR:g} "
        f"(tail W {sizes['tail1'][0]:g} um predicts {delays[name] * 1e9:.3g} ns)"
    )


# OFFSET


def latch_sigma(tables, sizes):
    """Offset of the latch stage before division by the preamplifier gain, equation (4)."""
    reset = tables.sigma_vt("nfet", *sizes["reset_n"])
    pull_up = tables.sigma_vt("pfet", *sizes["latch_p"])
    return math.hypot(reset, pull_up)


def offset_terms(spec, tables, sizes):
    overdrive = max(pair_overdrive(spec, tables, "tt", sizes), 0.02)
    gain = 2 * tables.vt("tt", "nfet", sizes["reset_n"][1]) / overdrive
    return overdrive, gain, latch_sigma(tables, sizes)


def required_width(spec, tables, sizes, width):
    """Unit width that equations (4) and (5) ask for when the pair is drawn at width."""
    trial = dict(sizes, input_pair=(width, sizes["input_pair"][1]))
    length = trial["input_pair"][1]
    overdrive, gain, latch = offset_terms(spec, tables, trial)
    area = equations.pair_area(
        spec.accuracy.comparator_sigma_mv * 1e-3,
        tables.a_vt("nfet", length),
        tables.a_beta("nfet", length),
        overdrive,
        0.0,
        latch,
        gain,
    )
    return area / length / trial["input_units"]


def size_pair(spec, tables, sizes):
    """The pair's overdrive, and so the gain, depends on its own width: solve for the fixed point."""

    def excess(width):
        try:
            return required_width(spec, tables, sizes, width) - width
        except ValueError:
            return math.inf

    low, high = MINIMUM_WIDTH, MAX_PAIR_WIDTH
    if excess(low) <= 0:
        return (low, sizes["input_pair"][1])
    if not excess(high) < 0:
        raise SizingError(
            "accuracy.comparator_sigma_mv: no input pair up to "
            f"{MAX_PAIR_WIDTH} um per unit meets the share with this tail"
        )
    width = scipy.optimize.brentq(excess, low, high, xtol=1e-4)
    return (ceil_to(width, 0.05), sizes["input_pair"][1])


def predicted_sigma(spec, tables, sizes):
    length = sizes["input_pair"][1]
    area = sizes["input_pair"][0] * length * sizes["input_units"]
    overdrive, gain, latch = offset_terms(spec, tables, sizes)
    sigma = equations.offset_sigma(
        area, tables.a_vt("nfet", length), tables.a_beta("nfet", length), overdrive, 0.0, latch, gain
    )
    return sigma, overdrive, gain, latch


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


def tail_capacitance(tables, corner, sizes):
    length = sizes["input_pair"][1]
    width = sizes["input_pair"][0] * sizes["input_units"]
    # the pair's source share of its channel in saturation, both sides
    channel = 2 * 2 / 3 * tables.cgg_per_um2(corner, "nfet", length) * width * length
    junctions = drain_cap(tables, corner, "nfet", (2 * width, SHORT)) + drain_cap(tables, corner, "nfet", sizes["tail1"])
    return channel + junctions


def latch_node_capacitance(tables, corner, sizes):
    """Q or QB"""
    pfet, nfet = sizes["logic_p"], sizes["logic_n"]
    return (gate_cap(tables, corner, "pfet", pfet) + gate_cap(tables, corner, "nfet", nfet)
            + drain_cap(tables, corner, "pfet", pfet) + 2 * drain_cap(tables, corner, "nfet", nfet))


def triode_current(spec, tables, corner, kind, size, drain_voltage):
    """Square law below saturation, from the full-on current"""
    overdrive = spec.vin - tables.vt(corner, kind, size[1])
    share = min(drain_voltage / overdrive, 1.0)
    return tables.id_per_um(corner, kind, size[1]) * size[0] * share * (2 - share)


def tail_point(spec, tables, corner, sizes):
    """TAIL voltage and MT1 current while the pair integrates"""
    length = sizes["input_pair"][1]
    width = sizes["input_pair"][0] * sizes["input_units"]

    # MT1 is in triode, so its current and the tail voltage set each other
    def excess(voltage):
        current = triode_current(spec, tables, corner, "nfet", sizes["tail1"], voltage)
        return spec.vref - tables.pair_gate_voltage(corner, length, current / 2 / width, spec.vref) - voltage

    top = spec.vref - tables.vt(corner, "nfet", length)
    if top <= 0 or excess(top) >= 0:
        raise SizingError(f"ladder.tap_ratio: VREF {spec.vref:.3f} V leaves the input pair no tail voltage at {corner}")
    voltage = scipy.optimize.brentq(excess, 1e-4 * top, top, xtol=1e-6)
    return voltage, triode_current(spec, tables, corner, "nfet", sizes["tail1"], voltage)


def integrating_overdrive(spec, tables, corner, sizes, tail_voltage):
    threshold = tables.vt(corner, "nfet", sizes["input_pair"][1], vsb=tail_voltage)
    return max(spec.vref - tail_voltage - threshold, 0.02)


def set_reset_time(spec, tables, corner, sizes):
    """One NOR output to its low margin, then the other to its high one"""
    load = latch_node_capacitance(tables, corner, sizes)
    swing = (1 - RAIL_MARGIN) * spec.vin
    pfet, nfet = sizes["logic_p"], sizes["logic_n"]
    pull_down = tables.id_per_um(corner, "nfet", nfet[1]) * nfet[0]
    # two pfets in series, half the current of one
    pull_up = tables.id_per_um(corner, "pfet", pfet[1]) * pfet[0] / 2
    return load * swing * (1 / pull_down + 1 / pull_up)


def delay(spec, tables, corner, sizes):
    """Integration, equation (3), then the set-reset latch"""
    output, node = node_capacitances(tables, corner, sizes)
    voltage, tail1 = tail_point(spec, tables, corner, sizes)
    tail2 = tables.id_per_um(corner, "pfet", sizes["tail2"][1]) * sizes["tail2"][0]
    threshold = tables.vt(corner, "nfet", sizes["reset_n"][1])
    integration = integration_time(spec, tables, corner, sizes)
    overdrive = integrating_overdrive(spec, tables, corner, sizes, voltage)
    input_gm = tail1 / overdrive
    reset_gm = tables.gm_per_um(corner, "nfet", sizes["reset_n"][1]) * sizes["reset_n"][0]
    inverter_gm = (
        tables.gm_per_um(corner, "nfet", sizes["latch_n"][1]) * sizes["latch_n"][0]
        + tables.gm_per_um(corner, "pfet", sizes["latch_p"][1]) * sizes["latch_p"][0]
    )
    latch = equations.comparator_delay(
        threshold, output, tail2, inverter_gm, spec.vin, node, input_gm, reset_gm, spec.decision_input
    )
    return integration + latch + set_reset_time(spec, tables, corner, sizes)


def integration_time(spec, tables, corner, sizes):
    """FN and FP from VDD to MN5's threshold"""
    _, node = node_capacitances(tables, corner, sizes)
    threshold = tables.vt(corner, "nfet", sizes["reset_n"][1])
    voltage, current = tail_point(spec, tables, corner, sizes)
    # TAIL falls by the pair's overdrive before the pair conducts
    settling = tail_capacitance(tables, corner, sizes) * integrating_overdrive(spec, tables, corner, sizes, voltage)
    return (2 * node * (spec.vin - threshold) + settling) / current


def supply_charge(spec, tables, sizes):
    """Charge drawn from VDD per decision at tt. The clock's own gate load is the ring's."""
    output, node = node_capacitances(tables, "tt", sizes)
    length = sizes["input_pair"][1]
    pair_gate = sizes["input_pair"][0] * sizes["input_units"] * length
    # the precharge also refills the pair's channel, fully on at the end of each decision
    channel = 2 * tables.cgg_per_um2("tt", "nfet", length) * pair_gate * (spec.vref - tables.vt("tt", "nfet", length))
    # MP3 and MP4 conduct into MN5 and MN6 until FN and FP fall past their threshold, MT2 in series
    pull_up = 2 * tables.id_per_um("tt", "pfet", sizes["latch_p"][1]) * sizes["latch_p"][0]
    tail2 = tables.id_per_um("tt", "pfet", sizes["tail2"][1]) * sizes["tail2"][0]
    crowbar = integration_time(spec, tables, "tt", sizes) / (1 / pull_up + 1 / tail2)
    inverter = gate_cap(tables, "tt", "pfet", sizes["tail2"]) * spec.vin
    return {
        "preamplifier": 2 * node * spec.vin + channel,
        "latch": output * spec.vin + crowbar,
        "clock inverter": inverter,
        # one of Q and QB rises each decision
        "set-reset latch": latch_node_capacitance(tables, "tt", sizes) * spec.vin,
    }


def supply_current(spec, tables, sizes, clock_hz):
    return sum(supply_charge(spec, tables, sizes).values()) * clock_hz


def high_phases(spec):
    """High phase of the ceiling clock in s, by checked corner"""
    try:
        corners = delay_corners(spec)
    except CheckError as error:
        raise SizingError(str(error)) from None
    return {corner.name: 0.5e-6 / corner.clock_ceiling_mhz for corner in corners}


# SIZING


def size(spec, tables):
    """The weakest first-stage tail that meets the delay margin, then the pair for the sigma share.

    A weak tail keeps the integration slow against the latch, which is what
    gives the preamplifier its gain in equation (4).
    """
    base = {
        "input_pair": (PAIR_START_WIDTH, PAIR_LENGTH),
        "input_units": PAIR_UNITS,
        "reset_n": RESET_N,
        "precharge": PRECHARGE,
        "tail2": TAIL2,
        "latch_p": LATCH_P,
        "latch_n": LATCH_N,
        "logic_p": LOGIC_P,
        "logic_n": LOGIC_N,
    }
    tables = bound_tables(spec, tables)
    high_phase = high_phases(spec)
    # Report a headroom refusal first, since only a higher VREF frees the
    # stronger tails. A low overdrive and a slow decision rank alike, and the
    # strongest tail's reason stands, since a stronger tail cures the first.
    # A sigma-share refusal comes last.
    refusal, rank = None, -1
    for width in TAIL1_WIDTHS:
        sizes = dict(base, tail1=(width, TAIL1_LENGTH))
        try:
            sizes["input_pair"] = size_pair(spec, tables, sizes)
        except SizingError as error:
            found, stage = error, 0
        else:
            weak = weak_pair(spec, tables, sizes)
            found, stage = weak if weak else (None, 0)
            if found is None:
                delays = {name: delay(spec, tables, name, sizes) for name in high_phase}
                if all(DELAY_MODEL_ERROR * delays[name] <= DELAY_MARGIN * high_phase[name] for name in delays):
                    break
                found, stage = slow_corner(spec, sizes, delays, high_phase), 1
        if stage >= rank:
            refusal, rank = found, stage
    else:
        raise refusal
    sigma, overdrive, gain, latch = predicted_sigma(spec, tables, sizes)
    prediction = {
        "offset_sigma_mv": round(sigma * 1e3, 3),
        "overdrive_v": round(overdrive, 3),
        "preamp_gain": round(gain, 2),
        "latch_sigma_mv": round(latch * 1e3, 2),
        "delay_ns": {name: round(value * 1e9, 3) for name, value in delays.items()},
        "high_phase_ns": {name: round(value * 1e9, 3) for name, value in high_phase.items()},
        "supply_ua_steady": round(supply_current(spec, tables, sizes, spec.steady_clock_hz) * 1e6, 2),
        "supply_ua_ceiling_tt": round(supply_current(spec, tables, sizes, spec.clock_ceiling_hz["tt"]) * 1e6, 2),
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
        f"Delay from the clock to Q and QB for a {spec.comparator.decision_input_mv:g} mV decision "
        f"(integration, equation (3) and the set-reset latch), against {DELAY_MARGIN:g} of the high phase "
        f"of the clock ceiling. sf and fs are not corners of the specification and are held to the tt ceiling.",
        "",
        "| Corner | Delay (ns) | High phase (ns) |",
        "|---|---|---|",
    ]
    for name, value in prediction["delay_ns"].items():
        rows.append(f"| {name} | {value} | {prediction['high_phase_ns'][name]} |")
    return "\n".join(rows) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="athwart_sizer size")
    parser.add_argument("spec", nargs="?", default=paths.SPEC)
    parser.add_argument("--kit-tables", default=paths.KIT_TABLES)
    args = parser.parse_args(argv)
    # one sizer at a time, so that the last one writes both files
    with sizing_file.locked(paths.SIZING.parent):
        try:
            spec = load_spec(args.spec)
            tables = Tables.load(args.kit_tables)
            sizes, prediction = size(spec, tables)
            specification = sizing_file.specification_record(args.spec)
        except SizingError as error:
            print(f"athwart_sizer size: {args.spec}: {error}")
            return 1
        except (SpecError, ValueError, OSError) as error:
            print(f"athwart_sizer size: {error}")
            return 1
        write_pair(spec, specification, sizes, prediction)
    return 0


def write_pair(spec, specification, sizes, prediction, sizing=paths.SIZING, report_path=paths.SIZING_REPORT):
    """The sizing file, then its report, which names the sizing file's sha256 for every reader to check."""
    document = {
        "generated_by": GENERATOR,
        "specification": specification,
        "report": Path(os.path.relpath(report_path, Path(sizing).parent)).as_posix(),
        "prediction": prediction,
        "cells": topology.cells(sizes),
    }
    text = json.dumps(document, indent=1) + "\n"
    # clear what a killed sizer left, which the lock keeps from being another's
    for path in (Path(sizing), Path(report_path)):
        for stale in path.parent.glob(f".{path.name}.*.partial"):
            stale.unlink(missing_ok=True)
    write_atomically(sizing, text)
    files = sizing_file.report_files(specification, sizing, text)
    write_atomically(report_path, report(spec, sizes, prediction) + "\n" + files)
