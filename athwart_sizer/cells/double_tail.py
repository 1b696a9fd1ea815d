import math

import scipy.optimize

from athwart_sizer import equations, placement
from athwart_sizer.estimates import (SHORT, TOLERANCE, SizingError, ceil_to, drain_cap, gate_cap,
                                     triode_current)
from athwart_sizer.spec import RANGES, Corner
from athwart_sizer.technology import MINIMUM_WIDTH
from athwart_sizer.topology import device

NAME = "double_tail"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]

# FIXED CHOICES
PAIR_LENGTH = 1.0
PAIR_UNITS = 2
PAIR_START_WIDTH = 8.0
MAX_PAIR_WIDTH = 40.0
TAIL1_LENGTH = 2.0
TAIL1_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
DELAY_MARGIN = 0.5  # of the clock's high phase
RAIL_MARGIN = 0.1  # of VDD, Q and QB settled

# The prediction must leave room for its own error, which the delay check
# bounds by the upper end of its band against simulation.
DELAY_MODEL_ERROR = 1.3

# SKEWS
# not corners of the specification, so they run at the tt ceiling clock
SKEWS = ("sf", "fs")
SKEW_TEMPERATURE_C = 27.0
SKEW_CLOCK_CORNER = "tt"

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


# TOPOLOGY


def topology(sizes):
    """Preamplifier and latch stages. OUTP rises when INP is above INN."""
    pair = sizes["input_pair"]
    units = sizes["input_units"]
    return {
        "ports": PORTS,
        "devices": [
            # preamplifier
            device("MT1", "nfet", "TAIL", "CLK", "VSS", sizes["tail1"], "preamp"),
            device("M1", "nfet", "FN", "INP", "TAIL", pair, "input_pair", units),
            device("M2", "nfet", "FP", "INN", "TAIL", pair, "input_pair", units),
            device("MD", "nfet", "VSS", "VSS", "VSS", pair, "input_pair", 2, dummy=True),
            device("MP1", "pfet", "FN", "CLK", "VDD", sizes["precharge"], "preamp"),
            device("MP2", "pfet", "FP", "CLK", "VDD", sizes["precharge"], "preamp"),
            # latch
            device("MT2", "pfet", "PTAIL", "CLKB", "VDD", sizes["tail2"], "latch"),
            device("MP3", "pfet", "OUTP", "OUTN", "PTAIL", sizes["latch_p"], "latch"),
            device("MP4", "pfet", "OUTN", "OUTP", "PTAIL", sizes["latch_p"], "latch"),
            device("MN3", "nfet", "OUTP", "OUTN", "VSS", sizes["latch_n"], "latch"),
            device("MN4", "nfet", "OUTN", "OUTP", "VSS", sizes["latch_n"], "latch"),
            device("MN5", "nfet", "OUTP", "FN", "VSS", sizes["reset_n"], "latch"),
            device("MN6", "nfet", "OUTN", "FP", "VSS", sizes["reset_n"], "latch"),
            # clock inverter
            device("MCP", "pfet", "CLKB", "CLK", "VDD", sizes["logic_p"], "clock"),
            device("MCN", "nfet", "CLKB", "CLK", "VSS", sizes["logic_n"], "clock"),
        ],
    }


# BIAS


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
    """VREF within the characterised common modes and high enough for strong inversion at every corner."""
    names = [corner.name for corner in spec.corners]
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


def delay_corners(spec):
    """Specification's corners, then the skews"""
    try:
        ceiling = spec.corner(SKEW_CLOCK_CORNER).clock_ceiling_mhz
    except KeyError:
        raise SizingError(f"the specification has no corner {SKEW_CLOCK_CORNER}") from None
    names = {corner.name for corner in spec.corners}
    skews = tuple(Corner(name, name, SKEW_TEMPERATURE_C, ceiling) for name in SKEWS if name not in names)
    return tuple(spec.corners) + skews


def high_phases(spec):
    """High phase of the ceiling clock in s, by checked corner"""
    return {corner.name: 0.5e-6 / corner.clock_ceiling_mhz for corner in delay_corners(spec)}


# SET-RESET LATCH
# Size the core for its decision to Q and QB of the set-reset latch behind it,
# since the registers read those. main_comparator draws that latch at the
# core's logic sizes.


def latch_node_capacitance(tables, corner, sizes):
    """Q or QB"""
    pfet, nfet = sizes["logic_p"], sizes["logic_n"]
    return (gate_cap(tables, corner, "pfet", pfet) + gate_cap(tables, corner, "nfet", nfet)
            + drain_cap(tables, corner, "pfet", pfet) + 2 * drain_cap(tables, corner, "nfet", nfet))


def set_reset_time(spec, tables, corner, sizes):
    """One NOR output to its low margin, then the other to its high one"""
    load = latch_node_capacitance(tables, corner, sizes)
    swing = (1 - RAIL_MARGIN) * spec.vin
    pfet, nfet = sizes["logic_p"], sizes["logic_n"]
    pull_down = tables.id_per_um(corner, "nfet", nfet[1]) * nfet[0]
    # two pfets in series, half the current of one
    pull_up = tables.id_per_um(corner, "pfet", pfet[1]) * pfet[0] / 2
    return load * swing * (1 / pull_down + 1 / pull_up)


# SIZING


def size(spec, tables, sized):
    """The weakest first-stage tail that meets the delay margin, then the pair for the sigma share.

    A weak tail keeps the integration slow against the latch, which is what
    gives the preamplifier its gain in equation (4).
    """
    refuse_bias(spec, tables)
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
    return sizes, prediction, None


# FLOORPLAN


def floorplan(layout, cell, devices, plans, cells):
    return placement.place_rows(layout, cell, devices, plans)
