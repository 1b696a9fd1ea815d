import itertools
import math
from dataclasses import dataclass

import klayout.db as db

from athwart_sizer import decision_table, equations, paths, placement
from athwart_sizer.cells import double_tail
from athwart_sizer.devices import units_of
from athwart_sizer.estimates import SHORT, SizingError, drain_cap, gate_cap, triode_current
from athwart_sizer.placement import (LayoutError, Painter, TRACK_OVERHANG, TRACK_PITCH, TRACK_WIDTH,
                                     VIA1_PAD_LONG, VIA1_PAD_SHORT, snap)
from athwart_sizer.simulate import SimulationError
from athwart_sizer.technology import LI, MET1, NWELL, PSDM
from athwart_sizer.topology import device

NAME = "ring_clock"
PORTS = ["VDD", "VSS", "VREF", "VH", "VL", "UNDER", "OVER", "EN", "CLK"]
STAGES = 11
NOMINAL = "tt"
DECISION_INPUT_V = 1e-3

# UNIT STAGE
# Every ring current is a whole number of VREF-gated units. The pull-down of
# each stage is its own units at VREF, and the pull-up mirrors the reference
# and boost units through PB.
CURRENT_UNIT = (0.42, 4.0)  # nfet_01v8, gate at VREF
PULL_UP = (0.5, 0.15)  # pfet_01v8 starving device and PB diode, 1:1
INVERTER_P = (4.0, 0.15)
INVERTER_N = (1.0, 0.5)
ENABLE_P = (0.42, 0.15)  # stage 1 held high while EN is low
ENABLE_N = (2.0, 0.15)  # in series with the stage 1 inverter nfet
SWITCH_N = (1.0, 0.15)
SWITCH_P = (1.0, 0.15)
BOOST_PAIR = (1.0, 1.0)
LOGIC_P = (1.0, 0.15)
LOGIC_N = (0.5, 0.15)
BUFFER = ((1.0, 0.5), (4.0, 2.0), (16.0, 8.0))  # (pfet, nfet) widths at L 0.15, from the ring node out
TAPPED_STAGE = STAGES  # CLK is taken from the last stage's output


def node(stage):
    return f"N{(stage - 1) % STAGES + 1}"


# TOPOLOGY


def stage_devices(stage, sizes):
    """Current-starved inverter. Stage 1 is a NAND with EN, so EN low holds N1 high and the ring still."""
    inp, out = node(stage - 1), node(stage)
    up, down = f"SP{stage}", f"SN{stage}"
    group = f"stage{stage}"
    devices = [
        device(f"MPS{stage}", "pfet", up, "PB", "VDD", sizes["pull_up"], group, sizes["pull_up_units"]),
        device(f"MPI{stage}", "pfet", out, inp, up, sizes["inverter_p"], group),
    ]
    if stage == 1:
        devices += [
            device("MPEN", "pfet", out, "EN", "VDD", sizes["enable_p"], group),
            device(f"MNI{stage}", "nfet", out, inp, "SE", sizes["inverter_n"], group),
            device("MNEN", "nfet", "SE", "EN", down, sizes["enable_n"], group),
        ]
    else:
        devices.append(device(f"MNI{stage}", "nfet", out, inp, down, sizes["inverter_n"], group))
    devices.append(device(f"MNS{stage}", "nfet", down, "VREF", "VSS", sizes["current_unit"], group,
                          sizes["pull_down_units"]))
    return devices


def topology(sizes):
    """Eleven current-starved stages, the VREF-gated reference mirrored into the pull-ups through PB, the two
    boost pairs, the enable logic and the CLK buffer. CLK is the last stage's output through three inverters."""
    unit, switch_n, switch_p = sizes["current_unit"], sizes["switch_n"], sizes["switch_p"]
    devices = []
    for stage in range(1, STAGES + 1):
        devices += stage_devices(stage, sizes)
    devices += [
        # reference and mirror
        device("MREF", "nfet", "REFD", "VREF", "VSS", unit, "mirror", sizes["reference_units"]),
        device("MREFS", "nfet", "PB", "EN", "REFD", switch_n, "mirror"),
        device("MPD", "pfet", "PB", "PB", "PBS", sizes["pull_up"], "mirror", sizes["pull_up_units"]),
        device("MPDS", "pfet", "PBS", "ENB", "VDD", switch_p, "mirror"),
        device("MPBOFF", "nfet", "PB", "ENB", "VSS", switch_n, "mirror"),
        # undershoot boost, VH below VREF
        device("MTU", "nfet", "TU1", "VREF", "VSS", unit, "boost", sizes["tail_units"]),
        device("MSU1", "nfet", "TU2", "UNDER", "TU1", switch_n, "boost"),
        device("MSU2", "nfet", "TUS", "EN", "TU2", switch_n, "boost"),
        device("MU1", "nfet", "PB", "VREF", "TUS", sizes["boost_pair"], "boost"),
        device("MU2", "nfet", "VDD", "VH", "TUS", sizes["boost_pair"], "boost"),
        # overshoot boost, VL above VREF
        device("MTO", "nfet", "TO1", "VREF", "VSS", unit, "boost", sizes["tail_units"]),
        device("MSO1", "nfet", "TO2", "OVER", "TO1", switch_n, "boost"),
        device("MSO2", "nfet", "TOS", "EN", "TO2", switch_n, "boost"),
        device("MO1", "nfet", "PB", "VL", "TOS", sizes["boost_pair"], "boost"),
        device("MO2", "nfet", "VDD", "VREF", "TOS", sizes["boost_pair"], "boost"),
        # enable
        device("MENP", "pfet", "ENB", "EN", "VDD", sizes["logic_p"], "logic"),
        device("MENN", "nfet", "ENB", "EN", "VSS", sizes["logic_n"], "logic"),
    ]
    # CLK buffer
    nets = [node(TAPPED_STAGE), "B1", "B2", "CLK"]
    for index, (p_width, n_width) in enumerate(sizes["buffer"], start=1):
        devices += [
            device(f"MBP{index}", "pfet", nets[index], nets[index - 1], "VDD", (p_width, 0.15), "buffer"),
            device(f"MBN{index}", "nfet", nets[index], nets[index - 1], "VSS", (n_width, 0.15), "buffer"),
        ]
    entry = {"ports": PORTS, "devices": devices}
    for key in ("clock_load", "comparator_output"):
        if key in sizes:
            entry[key] = sizes[key]
    return entry


# SIZING

# steady rate at the nominal corner, share of the specification's
STEADY_TOLERANCE = 0.25
REFERENCE_UNITS = (1, 2, 3)
PULL_DOWN_UNITS = (1, 2, 3)
MAX_TAIL_UNITS = 24
# Stage and unit currents are read at this drain voltage. The pull-down's
# swings during an edge and the reference's sits at PB.
UNIT_VDS = 0.4
HIGH_PHASE_MARGIN = 0.25  # over the buffered decision and the setup
# The stage table has no wiring. Each ring node of the drawn floorplan carries
# about this much (signoff extract of ring_clock, 6.3 to 8.1 fF on N1 to N10),
# which stretches both edges in proportion to the node's own capacitance.
WIRING_PER_NODE_FF = 8.0
BOOST_STEP_V = 0.1  # tap below or above VREF in the bench's boost cases
PAIR_SLOPE = 1.4  # subthreshold slope factor of the boost pair

# CLOCK LOAD
REGISTER_BITS = 40
REGISTER_CELL = "sky130_fd_sc_hd__dfrtn_1"
REGISTER_CLOCK_FF = 1.789  # CLK_N, the kit Liberty at tt 1.8 V
CLOCK_WIRING_FF = 50.0

# START-UP ESTIMATE
# The coarse array is not sized yet. Its first estimate carries the largest
# load with this margin at the slow corner in this many units, one more unit
# on at each cycle of the ceiling. The fine loop then needs about half its
# first-estimate span of steady cycles.
COARSE_MARGIN = 1.3
COARSE_UNITS = 20
COARSE_LENGTH = 0.15
HANDOVER_CYCLES = 12
STARTUP_BAND_V = 0.02
STARTUP_STEPS = 20000


def first_sizes():
    return {
        "current_unit": CURRENT_UNIT,
        "pull_up": PULL_UP,
        "pull_up_units": 1,
        "pull_down_units": 2,
        "reference_units": 1,
        "tail_units": 4,
        "inverter_p": INVERTER_P,
        "inverter_n": INVERTER_N,
        "enable_p": ENABLE_P,
        "enable_n": ENABLE_N,
        "switch_n": SWITCH_N,
        "switch_p": SWITCH_P,
        "boost_pair": BOOST_PAIR,
        "logic_p": LOGIC_P,
        "logic_n": LOGIC_N,
        "buffer": [list(pair) for pair in BUFFER],
    }


def thermal_voltage(temperature_c):
    return 8.617333e-5 * (temperature_c + 273.15)


def pair_share(spec, corner, step):
    """Share of a boost tail that reaches PB with one gate step volts above the other, subthreshold"""
    slope = PAIR_SLOPE * thermal_voltage(spec.corner(corner).temperature_c)
    return 1.0 / (1.0 + math.exp(-step / slope))


def unit_current(spec, tables, corner):
    return tables.ring_unit_current(corner, spec.vref, UNIT_VDS) * 1e-6


def node_capacitance(tables, corner, sizes):
    """A ring node's own capacitance in F: the next stage's gates and this stage's drains"""
    return (gate_cap(tables, corner, "pfet", sizes["inverter_p"]) + gate_cap(tables, corner, "nfet", sizes["inverter_n"])
            + drain_cap(tables, corner, "pfet", sizes["inverter_p"]) + drain_cap(tables, corner, "nfet", sizes["inverter_n"]))


def wiring_stretch(tables, corner, sizes):
    own = node_capacitance(tables, corner, sizes)
    return (own + WIRING_PER_NODE_FF * 1e-15) / own


def ring_point(tables, corner, pull_up, pull_down, pull_down_units, stretch=1.0):
    """(t_pu, t_pd) and (CLK high, CLK low), all in s. CLK is a ring node inverted, so it is high while the
    node is low, for T_res of equation (6)."""
    up_ns, down_ns = tables.ring_stage(corner, pull_up * 1e6, pull_down * 1e6, pull_down_units)
    up, down = up_ns * 1e-9 * stretch, down_ns * 1e-9 * stretch
    return (up, down), equations.ring_phases(up, down)


def clock_load(spec, tables, comparator):
    """CLK's load in F at tt: the comparator's clocked gates, the register bits' clock pins and wiring"""
    gates = [("nfet", comparator["tail1"]), ("pfet", comparator["precharge"]), ("pfet", comparator["precharge"]),
             ("pfet", comparator["logic_p"]), ("nfet", comparator["logic_n"])]
    comparator_f = sum(gate_cap(tables, "tt", kind, size) for kind, size in gates)
    registers_f = REGISTER_BITS * REGISTER_CLOCK_FF * 1e-15
    return {"comparator_ff": round(comparator_f * 1e15, 2), "register_bits": REGISTER_BITS,
            "register_cell": REGISTER_CELL, "register_clock_pin_ff": REGISTER_CLOCK_FF,
            "wiring_ff": CLOCK_WIRING_FF,
            "total_ff": round((comparator_f + registers_f) * 1e15 + CLOCK_WIRING_FF, 2)}


def switched_capacitance(tables, corner, sizes, load_ff):
    """Charge per CLK period over VDD in F: every ring node, the buffer's nodes and the CLK load"""
    node = node_capacitance(tables, corner, sizes) + WIRING_PER_NODE_FF * 1e-15
    buffer = 0.0
    stages = sizes["buffer"]
    for index, (p_width, n_width) in enumerate(stages):
        buffer += drain_cap(tables, corner, "pfet", (p_width, SHORT)) + drain_cap(tables, corner, "nfet", (n_width, SHORT))
        buffer += gate_cap(tables, corner, "pfet", (p_width, SHORT)) + gate_cap(tables, corner, "nfet", (n_width, SHORT))
    return STAGES * node + buffer + load_ff * 1e-15


def coarse_unit_current(spec, tables, corner):
    """First estimate of one coarse pfet unit at VSD = VIN - VOUT, the units sized at the weakest corner"""
    dropout = spec.vin - spec.vout
    weakest = min(triode_current(spec, tables, name, "pfet", (1.0, COARSE_LENGTH), dropout) for name in names(spec))
    width = COARSE_MARGIN * spec.load.max_ma * 1e-3 / (weakest * 1e-6) / COARSE_UNITS
    return triode_current(spec, tables, corner, "pfet", (width, COARSE_LENGTH), dropout) * 1e-6


def startup_estimate(spec, unit, ceiling_hz):
    """Time for VOUT to come within the band of its target from 0 V at the largest load, one coarse unit more
    at each ceiling cycle, each unit a current source. The load is iload * min(1, VOUT / target)."""
    capacitance = spec.output.capacitance_pf * 1e-12
    load = spec.load.max_ma * 1e-3
    target = spec.vout - STARTUP_BAND_V
    step = 1.0 / ceiling_hz / 20
    voltage, time = 0.0, 0.0
    for _ in range(STARTUP_STEPS * 20):
        units = min(COARSE_UNITS, math.floor(time * ceiling_hz))
        voltage += (units * unit - load * min(1.0, voltage / spec.vout)) / capacitance * step
        voltage = max(voltage, 0.0)
        time += step
        if voltage >= target:
            return time
    return math.inf


def names(spec):
    return [corner.name for corner in spec.corners]


def evaluate(spec, tables, sizes, load_ff, corner):
    """Steady, boosted and ceiling figures at one corner"""
    unit = unit_current(spec, tables, corner)
    reference, down_units, tail = sizes["reference_units"], sizes["pull_down_units"], sizes["tail_units"]
    pull_down = down_units * unit
    steady_up = reference * unit
    stretch = wiring_stretch(tables, corner, sizes)
    steady_delays, (steady_high, steady_low) = ring_point(tables, corner, steady_up, pull_down, down_units, stretch)
    boost_up = (reference + tail * pair_share(spec, corner, BOOST_STEP_V * spec.ladder.tap_ratio)) * unit
    _, (boost_high, boost_low) = ring_point(tables, corner, boost_up, pull_down, down_units, stretch)
    ceiling_up = (reference + tail) * unit
    ceiling_delays, (ceiling_high, ceiling_low) = ring_point(tables, corner, ceiling_up, pull_down, down_units,
                                                             stretch)
    steady_hz = 1.0 / (steady_high + steady_low)
    supply = reference * unit + switched_capacitance(tables, corner, sizes, load_ff) * spec.vin * steady_hz
    return {
        "unit_ua": unit * 1e6,
        "pull_up_ua": steady_up * 1e6,
        "pull_down_ua": pull_down * 1e6,
        "t_pu_ns": steady_delays[0] * 1e9,
        "t_pd_ns": steady_delays[1] * 1e9,
        "steady_mhz": steady_hz / 1e6,
        "steady_high_ns": steady_high * 1e9,
        "duty": steady_high * steady_hz,
        "boost_mhz": 1e-6 / (boost_high + boost_low),
        "ceiling_mhz": 1e-6 / (ceiling_high + ceiling_low),
        "high_ns": ceiling_high * 1e9,
        "ceiling_t_pu_ns": ceiling_delays[0] * 1e9,
        "ceiling_t_pd_ns": ceiling_delays[1] * 1e9,
        "supply_ua": supply * 1e6,
        # each load's charge counts in the share of the cell that carries it
        "ring_share_ua": (supply - load_ff * 1e-15 * spec.vin * steady_hz) * 1e6,
    }


def steady_bounds(spec, tables, figures, comparator_supply_ua, comparator_ff=0.0):
    """(least, greatest) steady rate in Hz at each corner. The least finishes the hand-over within its share
    of the start-up time after the coarse ramp at the ceiling. The greatest keeps the ring and the comparator
    inside their quiescent shares."""
    bounds = {}
    limit = spec.targets.startup_time_us * 1e-6
    for corner, figure in figures.items():
        ramp = startup_estimate(spec, coarse_unit_current(spec, tables, corner), figure["ceiling_mhz"] * 1e6)
        least = HANDOVER_CYCLES / (limit - ramp) if ramp < limit else math.inf
        static = figure["pull_up_ua"]
        per_hz = (figure["ring_share_ua"] - static) / (figure["steady_mhz"] * 1e6)
        ring_most = (spec.quiescent.ring_and_mirror_ua - static) / per_hz if per_hz > 0 else math.inf
        comparator_per_hz = comparator_supply_ua * 1e-6 / spec.steady_clock_hz + comparator_ff * 1e-15 * spec.vin
        comparator_most = spec.quiescent.comparators_ua * 1e-6 / comparator_per_hz
        bounds[corner] = (least, min(ring_most, comparator_most), ramp)
    return bounds


def decision_need(decision, corner):
    row = decision[corner]
    return (row["decision_ns"] + row["setup_ns"]) * (1 + HIGH_PHASE_MARGIN)


def most_tail(spec, tables, decision, load_ff, reference, down_units):
    """The most tail units whose ceiling keeps the high phase over the buffered decision and setup with margin,
    stays under the specification's ceiling and is carried by the pull-up mirror at every corner, with the
    figures, or None"""
    best = None
    for tail in range(1, MAX_TAIL_UNITS + 1):
        sizes = {**first_sizes(), "reference_units": reference, "pull_down_units": down_units, "tail_units": tail}
        try:
            figures = {corner: evaluate(spec, tables, sizes, load_ff, corner) for corner in names(spec)}
        except ValueError:
            # the pull-up mirror cannot carry this tail at some corner
            break
        fits = all(figure["high_ns"] >= decision_need(decision, corner)
                   and figure["ceiling_mhz"] <= spec.corner(corner).clock_ceiling_mhz
                   for corner, figure in figures.items())
        if not fits:
            break
        best = (sizes, figures)
    return best


def slow_corners(figures, bounds):
    """Corners whose steady rate is under the least that the first estimate of start-up allows"""
    return [corner for corner, (least, _, _) in bounds.items() if figures[corner]["steady_mhz"] * 1e6 < least]


def out_of_bounds(spec, figures, bounds):
    """The first corner's reason to refuse a steady rate, as (field, words), or None. A rate under the start-up
    estimate's least is not refused: the estimate is a first one, which the loop model replaces, and the
    shortfall is reported."""
    for corner, (least, most, _) in bounds.items():
        steady = figures[corner]["steady_mhz"] * 1e6
        if steady > most:
            return ("quiescent.ring_and_mirror_ua", f"the steady rate at {corner} ({steady / 1e6:.2f} MHz) passes "
                    f"the {most / 1e6:.2f} MHz that the ring's and comparator's shares allow")
    return None


def choose(spec, tables, decision, load_ff, comparator_supply_ua, comparator_ff=0.0):
    """Of the reference and pull-down unit counts whose pull-up is the slower edge at every corner, whose most
    tail keeps the ceiling's high phase and whose steady rate lies inside its bounds at every corner, the one
    with the nominal steady rate nearest the specification's"""
    target = spec.steady_clock_hz / 1e6
    refusals = []
    candidates = []
    for reference in REFERENCE_UNITS:
        for down_units in PULL_DOWN_UNITS:
            label = f"{reference} reference and {down_units} pull-down units"
            sizes = {**first_sizes(), "reference_units": reference, "pull_down_units": down_units, "tail_units": 0}
            figures = {corner: evaluate(spec, tables, sizes, load_ff, corner) for corner in names(spec)}
            if any(figure["t_pu_ns"] <= figure["t_pd_ns"] for figure in figures.values()):
                refusals.append(("clock.steady_mhz", f"{label} leave the pull-down the slower edge"))
                continue
            chosen = most_tail(spec, tables, decision, load_ff, reference, down_units)
            if chosen is None:
                worst = min(figures, key=lambda corner: figures[corner]["high_ns"] - decision_need(decision, corner))
                refusals.append(("comparator.decision_input_mv", f"{label} with one tail unit leave the high phase "
                                 f"at {worst} under {decision_need(decision, worst):.1f} ns of buffered decision and "
                                 f"setup with {HIGH_PHASE_MARGIN:.0%} margin, or pass the corner's clock_ceiling_mhz"))
                continue
            sizes, figures = chosen
            bounds = steady_bounds(spec, tables, figures, comparator_supply_ua, comparator_ff)
            refusal = out_of_bounds(spec, figures, bounds)
            if refusal:
                refusals.append((refusal[0], f"{label}: {refusal[1]}"))
                continue
            candidates.append((len(slow_corners(figures, bounds)), abs(figures[NOMINAL]["steady_mhz"] - target),
                               reference, down_units, sizes, figures, bounds))
    if not candidates:
        field = refusals[0][0]
        raise SizingError(f"{field}: no ring of the unit stage meets its bounds ({'; '.join(words for _, words in refusals)})")
    *_, sizes, figures, bounds = min(candidates, key=lambda candidate: candidate[:4])
    return sizes, figures, bounds


def metastability(decision, corner, high_ns):
    """Input in V below which Q is not settled at the falling edge, from the latch's time constant and the time
    left after a decision on the 1 mV input and the setup"""
    row = decision[corner]
    left = high_ns - row["decision_ns"] - row["setup_ns"]
    return DECISION_INPUT_V * math.exp(-left / row["tau_ns"]) if left > 0 else DECISION_INPUT_V


def refuse_tables(spec, tables):
    """VREF and VIN within the ring tables"""
    for corner in names(spec):
        try:
            tables.ring_unit_current(corner, spec.vref, UNIT_VDS)
        except ValueError as error:
            raise SizingError(f"ladder.tap_ratio: VREF {spec.vref:.4g} V is outside the ring's current table ({error})") from None
    try:
        tables.ring_stage(NOMINAL, 1.0, 2.0, first_sizes()["pull_down_units"])
    except ValueError as error:
        raise SizingError(f"supply.vin_v: {error}") from None


def size(spec, tables, sized):
    refuse_tables(spec, tables)
    comparator = sized[double_tail.NAME]
    try:
        decision = decision_table.read_table(paths.DECISION, names(spec))
    except SimulationError as error:
        raise SizingError(f"corner: {error}") from None
    load = clock_load(spec, tables, comparator["sizes"])
    comparator_supply = comparator["prediction"]["supply_ua_steady"]
    sizes, figures, bounds = choose(spec, tables, decision, load["total_ff"], comparator_supply, load["comparator_ff"])
    sizes["clock_load"] = load
    sizes["comparator_output"] = {key: decision[NOMINAL][key] for key in ("buffer", "load")}
    rounded = {}
    for key in figures[NOMINAL]:
        rounded[key] = {corner: round(figure[key], 4 if key == "duty" else 3) for corner, figure in figures.items()}
    rounded["steady_min_mhz"] = {corner: round(least / 1e6, 3) for corner, (least, _, _) in bounds.items()}
    rounded["steady_max_mhz"] = {corner: round(most / 1e6, 3) for corner, (_, most, _) in bounds.items()}
    rounded["startup_ramp_us"] = {corner: round(ramp * 1e6, 3) for corner, (_, _, ramp) in bounds.items()}
    rounded["startup_estimate_us"] = {
        corner: round((ramp + HANDOVER_CYCLES / (figures[corner]["steady_mhz"] * 1e6)) * 1e6, 3)
        for corner, (_, _, ramp) in bounds.items()}
    rounded["ceiling_max_mhz"] = {corner: round(ceiling_limit(tables, sizes, decision, corner, spec), 3)
                                  for corner in names(spec)}
    rounded["decision_ns"] = {corner: decision[corner]["decision_ns"] for corner in names(spec)}
    rounded["setup_ns"] = {corner: decision[corner]["setup_ns"] for corner in names(spec)}
    rounded["high_margin_ns"] = {corner: round(figures[corner]["high_ns"] - decision[corner]["decision_ns"]
                                               - decision[corner]["setup_ns"], 3) for corner in names(spec)}
    rounded["tau_ns"] = {corner: decision[corner]["tau_ns"] for corner in names(spec)}
    rounded["unsettled_input_uv"] = {
        corner: float(f"{metastability(decision, corner, figures[corner]['high_ns']) * 1e6:.3g}") for corner in names(spec)}
    rounded["steady_unsettled_input_uv"] = {
        corner: float(f"{metastability(decision, corner, figures[corner]['steady_high_ns']) * 1e6:.3g}")
        for corner in names(spec)}
    rounded["clk_load_ff"] = load["total_ff"]
    prediction = {"ring_clock": rounded}
    return sizes, prediction, report(spec, sizes, rounded, decision)


def ceiling_limit(tables, sizes, decision, corner, spec):
    """Fastest CLK in MHz whose high phase holds the buffered decision and setup with margin: the boosted
    pull-up current at which the high phase meets the need, searched between the steady and a large current"""
    unit = unit_current(spec, tables, corner)
    need = decision_need(decision, corner) * 1e-9
    down_units = sizes["pull_down_units"]
    pull_down = down_units * unit
    low, high = sizes["reference_units"] * unit, (sizes["reference_units"] + MAX_TAIL_UNITS) * unit

    stretch = wiring_stretch(tables, corner, sizes)

    def phases(pull_up):
        return ring_point(tables, corner, pull_up, pull_down, down_units, stretch)[1]

    def carried(pull_up):
        try:
            phases(pull_up)
            return True
        except ValueError:
            return False

    # the largest pull-up that the mirror carries at this corner
    if not carried(high):
        least = low
        for _ in range(40):
            middle = math.sqrt(least * high)
            if carried(middle):
                least = middle
            else:
                high = middle
        high = least

    if phases(high)[0] >= need:
        return 1e-6 / sum(phases(high))
    if phases(low)[0] < need:
        return 1e-6 / sum(phases(low))
    for _ in range(40):
        middle = math.sqrt(low * high)
        if phases(middle)[0] >= need:
            low = middle
        else:
            high = middle
    return 1e-6 / sum(phases(low))


def report(spec, sizes, figures, decision):
    load = sizes["clock_load"]
    rows = [
        "## Ring clock",
        "",
        f"Eleven current-starved stages. Every current is a whole number of nfet_01v8 units W "
        f"{sizes['current_unit'][0]} um, L {sizes['current_unit'][1]} um with the gate at VREF: "
        f"{sizes['pull_down_units']} per stage pull down, {sizes['reference_units']} feed the pull-ups through PB, "
        f"and each boost pair has a tail of {sizes['tail_units']}. The boost adds pull-up current only. "
        f"CLK is a ring node inverted, so its high phase is T_res of equation (6), 6 t_pu + 5 t_pd. "
        f"Stage delays are from kit/ring_stage.csv and the unit current from kit/ring_current.csv at VDS "
        f"{UNIT_VDS:g} V. Each delay is stretched by the share that {WIRING_PER_NODE_FF:g} fF of wiring adds to a "
        f"node's own capacitance, because the stage table has none.",
        "",
        f"CLK drives {load['total_ff']} fF: the main comparator's clocked gates ({load['comparator_ff']} fF), "
        f"{load['register_bits']} {load['register_cell']} clock pins at {load['register_clock_pin_ff']} fF and "
        f"{load['wiring_ff']:g} fF of wiring. The supply counts all of it. The ring's share of the quiescent "
        f"budget leaves the load out: the comparator's share carries its clocked gates and the registers' share the "
        f"clock pins and the wiring.",
        "",
        "| Corner | Unit (uA) | t_pu, t_pd (ns) | Steady (MHz) | Duty | Boost (MHz) | Ceiling (MHz) | "
        "High phase at the ceiling (ns) | Supply, steady (uA) | Ring's share (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in figures["steady_mhz"]:
        rows.append(
            f"| {corner} | {figures['unit_ua'][corner]:.3f} | {figures['t_pu_ns'][corner]:.2f}, "
            f"{figures['t_pd_ns'][corner]:.2f} | {figures['steady_mhz'][corner]:.2f} | {figures['duty'][corner]:.3f} | "
            f"{figures['boost_mhz'][corner]:.2f} | {figures['ceiling_mhz'][corner]:.2f} | "
            f"{figures['high_ns'][corner]:.2f} | {figures['supply_ua'][corner]:.2f} | "
            f"{figures['ring_share_ua'][corner]:.2f} |")
    rows += [
        "",
        f"Bounds of the steady rate: the least finishes the coarse ramp at the ceiling and {HANDOVER_CYCLES} steady "
        f"cycles within the {spec.targets.startup_time_us:g} us start-up limit (first "
        f"estimate with {COARSE_UNITS} coarse units), the greatest keeps the ring within "
        f"{spec.quiescent.ring_and_mirror_ua:g} uA and the comparator within {spec.quiescent.comparators_ua:g} uA. "
        f"The ceiling must leave the high phase {HIGH_PHASE_MARGIN:.0%} over the buffered decision and the "
        f"register setup (design/decision.csv), stay under the specification's clock ceiling and be carried by the "
        f"pull-up mirror at every corner. A steady rate under the start-up estimate's least is reported, not "
        f"refused, because the estimate is a first one.",
        "",
        "| Corner | Coarse ramp (us) | Steady bounds (MHz) | Ceiling limit (MHz) | Decision (ns) | Setup (ns) | "
        "High-phase margin (ns) | Latch tau (ns) | Unsettled below, ceiling (uV) | Unsettled below, steady (uV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in figures["steady_mhz"]:
        rows.append(
            f"| {corner} | {figures['startup_ramp_us'][corner]:.3f} | {figures['steady_min_mhz'][corner]:.2f} to "
            f"{figures['steady_max_mhz'][corner]:.2f} | {figures['ceiling_max_mhz'][corner]:.2f} | "
            f"{figures['decision_ns'][corner]:g} | {figures['setup_ns'][corner]:g} | "
            f"{figures['high_margin_ns'][corner]:.2f} | {figures['tau_ns'][corner]:g} | "
            f"{figures['unsettled_input_uv'][corner]:.3g} | {figures['steady_unsettled_input_uv'][corner]:.3g} |")
    rows += [
        "",
        "An input under the unsettled figure leaves Q or QB short of its rail at the falling edge, from the latch's "
        "time constant and the time left after the 1 mV decision and the setup.",
    ]
    return "\n".join(rows)


# FLOORPLAN

NSDM = (93, 44)
ROW = f"{NAME}_stages"
DEVICE_GAP = 300  # between the tap rings of neighbouring devices
SECTION_GAP = 1000  # nfet rings to pfet rings
LANE_PITCH = 440
TRACK_CLEARANCE = 600
TRACK_GAP = 400
IMPLANT_CLOSING = 250  # fills implant gaps under twice this
WELL_CLOSING = 700
BRIDGE = 170
ROW_PORTS = ["VDD", "VSS", "VREF", "PB", "EN", node(TAPPED_STAGE)]


def ring_order(count=STAGES):
    """Stages from left to right, first and last interleaved, so that every link spans at most two columns."""
    order, low, high = [], 1, count
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


# PARTS

@dataclass
class Part:
    unit: object
    device: placement.Device
    x: int
    y: int

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def ring(self):
        return self.moved(self.device.ring)

    @property
    def place(self):
        return self.moved(self.device.place)

    @property
    def bulk(self):
        return self.moved(self.device.bulk)

    @property
    def gate(self):
        return self.moved(self.device.gate)

    def strip(self, index):
        return self.moved(self.device.source_drain[index])

    def strip_x(self, index):
        return snap(self.strip(index).center().x)

    @property
    def gate_x(self):
        return snap(self.gate.center().x)

    @property
    def gate_y(self):
        return snap(self.gate.center().y)


def put(unit, devices, left, bottom):
    device = devices[unit.cell]
    return Part(unit, device, left - device.ring.left, bottom - device.ring.bottom)


def stack(units, devices, left, bottom):
    """Identical units one above the other, sharing their ring bars."""
    device = devices[units[0].cell]
    pitch = device.ring.height() - device.bar_width
    return [put(unit, devices, left, bottom + index * pitch) for index, unit in enumerate(units)]


def top(parts):
    return max(part.ring.top for part in parts)


def right(parts):
    return max(part.ring.right for part in parts)


class Quiet(Painter):
    def box(self, layer, box):
        pass


# WIRING

# Route the ring with lanes of its own, since placement's routing serves mirrored rows of matched pairs through
# channels about one axis, and the ring's stages stand in columns with neither an axis nor pairs.
class Router:
    """Lanes on met2 from device terminals to met3 tracks: fixed tracks by net, and band tracks packed by span."""

    def __init__(self, paint, fixed, band_levels=None, band_bottom=0):
        self.paint = paint
        self.fixed = fixed
        self.band_levels = band_levels or {}
        self.band_bottom = band_bottom
        self.reach = {}
        self.parts = []

    def track_y(self, net):
        if net in self.fixed:
            return self.fixed[net]
        level = self.band_levels.get(net, 0)
        return self.band_bottom + TRACK_WIDTH // 2 + level * TRACK_PITCH

    def strip_via(self, part, index, high=False):
        box = part.strip(index)
        y = box.top - VIA1_PAD_LONG // 2 if high else box.bottom + VIA1_PAD_LONG // 2
        point = db.Point(part.strip_x(index), y)
        self.paint.via1(point, False)
        return point

    def gate_via(self, part, x=None):
        x = part.gate_x if x is None else x
        gate, y = part.gate, part.gate_y
        if x != part.gate_x:
            self.paint.box(MET1, db.Box(min(gate.left, x), y - VIA1_PAD_SHORT // 2, max(gate.right, x),
                                        y + VIA1_PAD_SHORT // 2))
        point = db.Point(x, y)
        self.paint.via1(point, True)
        return point

    def bulk_via(self, part, x):
        point = db.Point(x, snap(part.bulk.center().y))
        self.paint.via1(point, True)
        return point

    def lane(self, first, second):
        if first.y != second.y:
            self.paint.stub(first.x, first.y, second.y)

    def join(self, net, point):
        """Lane from point to the track of net."""
        y = self.track_y(net)
        if y != point.y:
            self.paint.stub(point.x, point.y, y)
        self.paint.via2(db.Point(point.x, y))
        self.reach.setdefault(net, []).append(point.x)

    def tie(self, part, index):
        self.paint.box(MET1, part.moved(part.device.strip_tie(index)))

    def jumper(self, first, first_index, second, second_index):
        """Met1 between two strips at the height they share."""
        low = max(first.strip(first_index).bottom, second.strip(second_index).bottom)
        x0, x1 = sorted((first.strip_x(first_index), second.strip_x(second_index)))
        width = first.strip(first_index).width()
        self.paint.box(MET1, db.Box(x0 - width // 2, low, x1 + width // 2, low + VIA1_PAD_LONG))

    def diode(self, part, index):
        """Gate pad to one strip, on met1."""
        box, gate = part.strip(index), part.gate
        self.paint.box(MET1, db.Box(box.left, box.top - VIA1_PAD_LONG, box.right, gate.top))
        self.paint.box(MET1, db.Box(min(box.left, gate.left), gate.bottom, max(box.right, gate.right), gate.top))

    def bridge(self, lower, upper):
        """Li across the gap between two rings of one bulk, at their shared left bars or bottom bars."""
        a, b = lower.ring, upper.ring
        if a.top <= b.bottom:
            left = max(a.left, b.left)
            self.paint.box(LI, db.Box(left, a.top - BRIDGE, left + BRIDGE, b.bottom + BRIDGE))
        else:
            bottom = max(a.bottom, b.bottom)
            self.paint.box(LI, db.Box(a.right - BRIDGE, bottom, b.left + BRIDGE, bottom + BRIDGE))


def pack(spans, taken=None):
    """Lowest free level of each span, left edge first, clear of the spans already taken on each level."""
    levels, busy = {}, {level: list(found) for level, found in (taken or {}).items()}
    for net, (left, right_edge) in sorted(spans.items(), key=lambda entry: (entry[1][0], entry[1][1], entry[0])):
        level = 0
        while any(left < end + TRACK_GAP and start < right_edge + TRACK_GAP for start, end in busy.get(level, [])):
            level += 1
        busy.setdefault(level, []).append((left, right_edge))
        levels[net] = level
    return levels


# COLUMNS

def stage_column(router, units, devices, stage, left, pfet_bottom):
    """Starved stage: pull-down units stacked under the inverter nfet, pull-up units beside the inverter pfet.

    Left strips of the stacks face up the column. Stage 1 adds the enable nfet under and pfet beside its
    inverter."""
    inp, out = node(stage - 1), node(stage)
    pull_down = stack(units[f"MNS{stage}"], devices, left, 0)
    tier = top(pull_down) + DEVICE_GAP
    nfets, pfets = list(pull_down), []
    if stage == 1:
        enable_n = put(units["MNEN"][0], devices, left, tier)
        inverter_n = put(units["MNI1"][0], devices, enable_n.ring.right + DEVICE_GAP, tier)
        nfets += [enable_n, inverter_n]
    else:
        inverter_n = put(units[f"MNI{stage}"][0], devices, left, tier)
        nfets.append(inverter_n)
    pull_up = stack(units[f"MPS{stage}"], devices, left, pfet_bottom)
    inverter_p_left = right(pull_up) + DEVICE_GAP
    if stage == 1:
        # inverter pfet drain over the inverter nfet drain, so N1 runs straight up
        device = devices[units["MPI1"][0].cell]
        shift = inverter_n.strip_x(1) - (inverter_p_left - device.ring.left + device.source_drain[1].center().x)
        inverter_p_left += max(0, snap(shift))
    inverter_p = put(units[f"MPI{stage}"][0], devices, inverter_p_left, pfet_bottom)
    pfets += pull_up + [inverter_p]

    # pull-down
    for part in pull_down:
        router.tie(part, 1)
        router.join("VREF", router.gate_via(part))
    router.lane(router.gate_via(pull_down[0]), router.gate_via(pull_down[-1]))
    router.join("VSS", router.bulk_via(pull_down[0], pull_down[0].strip_x(0) + 2 * LANE_PITCH))
    down = [router.strip_via(part, 0) for part in pull_down]
    first = inverter_n if stage != 1 else enable_n
    router.lane(down[0], router.strip_via(first, 0))

    # inverter nfet and enable
    if stage == 1:
        router.jumper(enable_n, 1, inverter_n, 0)
        router.join("EN", router.gate_via(enable_n))
    router.join(out, router.strip_via(inverter_n, 1, high=True))
    gate_n = router.gate_via(inverter_n, inverter_n.strip_x(0))
    router.join(inp, gate_n)

    # pull-up
    for part in pull_up:
        router.tie(part, 0)
        router.join("PB", router.gate_via(part, part.strip_x(0) - LANE_PITCH))
    up = [router.strip_via(part, 1) for part in pull_up]
    router.lane(up[0], up[-1])
    router.jumper(pull_up[0], 1, inverter_p, 0)
    router.join("VDD", router.bulk_via(pull_up[0], pull_up[0].strip_x(1) + LANE_PITCH))

    # inverter pfet
    drain_p = router.strip_via(inverter_p, 1)
    if stage == 1:
        router.lane(drain_p, router.strip_via(inverter_n, 1, high=True))
        gate_p = router.gate_via(inverter_p, gate_n.x)
        router.lane(gate_n, gate_p)
        enable_p = put(units["MPEN"][0], devices, inverter_p.ring.right + DEVICE_GAP, pfet_bottom)
        pfets.append(enable_p)
        router.tie(enable_p, 1)
        router.join(out, router.strip_via(enable_p, 0))
        router.join("EN", router.gate_via(enable_p, enable_p.strip_x(1)))
        router.bridge(inverter_p, enable_p)
        router.bridge(enable_n, inverter_n)
    else:
        router.join(out, drain_p)
        router.join(inp, router.gate_via(inverter_p, inverter_p.strip_x(1) + LANE_PITCH))
    router.bridge(pull_down[-1], first)
    router.bridge(pull_up[0], inverter_p)
    return nfets, pfets


# STAGE ROW

def fill(paint, layer, places, rings, closing):
    """Implant or well over the gaps between neighbouring devices, which would otherwise leave slivers."""
    region = db.Region()
    for box in places:
        region.insert(box)
    region = region.merged().sized(closing).sized(-closing)
    holes = db.Region()
    for box in rings:
        holes.insert(box)
    for polygon in (region - holes).each():
        paint.cell.shapes(paint.layout.layer(*layer)).insert(polygon)


def build_columns(router, units, devices, pfet_bottom):
    left, nfets, pfets = 0, [], []
    for stage in ring_order():
        column_n, column_p = stage_column(router, units, devices, stage, left, pfet_bottom)
        nfets += column_n
        pfets += column_p
        left = max(right(column_n), right(column_p)) + DEVICE_GAP
    return nfets, pfets


def stage_row(layout, cell_entry, devices, outside=None):
    """The eleven stages in one row, interleaved, with VSS and VREF under the nfets, VDD and PB over the
    pfets, and the links and EN in a band between them. Band nets drawn outside the row share its levels,
    so a net on both sides keeps one level."""
    name = cell_entry["name"]
    units = {}
    for unit in units_of(cell_entry):
        units.setdefault(unit.device, []).append(unit)
    needed = [f"{prefix}{stage}" for stage in range(1, STAGES + 1) for prefix in ("MPS", "MPI", "MNI", "MNS")]
    missing = [device for device in needed + ["MPEN", "MNEN"] if device not in units]
    if missing:
        raise LayoutError(f"{name}: no {', '.join(missing)} in the stage row")
    cell = layout.create_cell(name)

    # MEASURE
    probe = Router(Quiet(layout, cell), {"VSS": 0, "VREF": 0, "VDD": 0, "PB": 0})
    nfets, pfets = build_columns(probe, units, devices, 0)
    fixed = {"VSS": snap(nfets[0].bulk.center().y), "VREF": nfets[0].gate_y}
    spans = {net: (min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG) for net, xs in probe.reach.items()
             if net not in ("VSS", "VREF", "VDD", "PB")}
    for net, (left, right_edge) in (outside or {}).items():
        known = spans.get(net, (left, right_edge))
        spans[net] = (min(known[0], left), max(known[1], right_edge))
    levels = pack(spans)
    band_bottom = top(nfets) + TRACK_CLEARANCE
    band_top = band_bottom + (max(levels.values(), default=0) + 1) * TRACK_PITCH + TRACK_CLEARANCE
    pfet_bottom = snap(max(top(nfets) + SECTION_GAP, band_top))
    fixed["VDD"] = pfet_bottom + snap(pfets[0].bulk.center().y)
    fixed["PB"] = pfet_bottom + top(pfets) + TRACK_CLEARANCE + TRACK_WIDTH // 2

    # DRAWING
    paint = Painter(layout, cell)
    router = Router(paint, fixed, levels, band_bottom)
    nfets, pfets = build_columns(router, units, devices, pfet_bottom)
    for part in nfets + pfets:
        cell.insert(db.CellInstArray(part.device.index, db.Trans(db.Trans.R0, part.x, part.y)))
    fill(paint, PSDM, [part.place for part in nfets], [part.ring for part in nfets], IMPLANT_CLOSING)
    fill(paint, NSDM, [part.place for part in pfets], [part.ring for part in pfets], IMPLANT_CLOSING)
    fill(paint, NWELL, [part.moved(part.device.nwell) for part in pfets], [], WELL_CLOSING)

    # TRACKS AND PORT STRAPS
    row_left = min(part.ring.left for part in nfets + pfets)
    row_right = max(part.ring.right for part in nfets + pfets)
    ceiling = fixed["PB"] + TRACK_WIDTH // 2 + TRACK_CLEARANCE
    used, columns, straps = [], {}, {}
    for port in cell_entry["ports"]:
        xs = router.reach[port]
        low, high = (row_left, row_right) if port in fixed else (min(xs), max(xs))
        x = placement.find_column((low + high) / 2, lambda x, low=low, high=high: low <= x <= high, used)
        used.append(x)
        columns[port] = [x]
        router.reach[port].append(x)
    for net, xs in router.reach.items():
        left, right_edge = (row_left, row_right) if net in fixed else (min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG)
        paint.track(router.track_y(net), left, right_edge)
    for port, (x,) in columns.items():
        y = router.track_y(port)
        paint.via3(db.Point(x, y))
        paint.strap(x, y - TRACK_WIDTH // 2, ceiling)
        straps[(port, x)] = (y - TRACK_WIDTH // 2, ceiling)

    bounds = cell.bbox()
    plan = placement.CellPlan(name=name, cell=cell, columns=columns, ceiling=ceiling,
                              doubled_axis=bounds.left + bounds.right, mirror={port: port for port in columns},
                              area_um2=bounds.width() * bounds.height() * layout.dbu ** 2,
                              devices=len(nfets) + len(pfets), straps=straps,
                              centres={part.unit.name: part.ring.left + part.ring.right for part in nfets + pfets},
                              spans={"stages": (row_left, row_right)})
    frame = Frame(fixed=fixed, levels=levels, band_bottom=band_bottom, pfet_bottom=pfet_bottom,
                  pfet_top=top(pfets), left=row_left, right=row_right, ceiling=ceiling,
                  reach={net: (min(xs), max(xs)) for net, xs in router.reach.items()})
    return plan, frame


@dataclass
class Frame:
    """Heights and tracks of the stage row that the support block beside it shares, in nm."""
    fixed: dict
    levels: dict
    band_bottom: int
    pfet_bottom: int
    pfet_top: int
    left: int
    right: int
    ceiling: int
    reach: dict


# SUPPORT BLOCK
# Columns left to right, each terminal on a lane of its own. An nfet and a
# pfet share a column when every lane position they both use carries one net,
# and the boost chains run from the pair to the tail.
SUPPORT_ORDER = ["MBP3", "MBN3", ("MBN2", "MBP2"), ("MBN1", "MBP1"), ("MENN", "MENP"), ("MPBOFF", "MPDS"), "MPD",
                 "MREFS", "MREF", "MU1", "MU2", "MSU2", "MSU1", ("MTU", "MTO"), "MSO1", "MSO2", "MO2", "MO1"]
WELL_GAP = 600  # nfet ring to pfet ring, over the well's enclosure and the tap to well spacing
BLOCK_GAP = 1000  # support block to stage row
RAILS = {"nfet": "VSS", "pfet": "VDD"}


def lanes(unit, device, swapped):
    """Lane position in the device's frame of each terminal that takes one, the source on strip 0 unless
    swapped. A source on the rail is tied to the ring instead."""
    source, drain = (1, 0) if swapped else (0, 1)
    strip = [snap(box.center().x) for box in device.source_drain]
    gate_x = snap(device.gate.center().x)
    if min(abs(gate_x - x) for x in strip) < LANE_PITCH:
        gate_x = strip[1] + LANE_PITCH
    found = {strip[drain]: unit.d, gate_x: unit.g}
    if unit.s != RAILS[unit.type]:
        found[strip[source]] = unit.s
    return found, source, drain, gate_x


def height(chain, devices):
    device = devices[chain[0].cell]
    return len(chain) * (device.ring.height() - device.bar_width) + device.bar_width


def sharing(units, devices, names, frame):
    """Swaps of the devices that share one column, nfets stacked from the foot and a pfet on the row's pfet
    band, or None when they do not fit or two of them need one lane position for two nets."""
    chains = [units[name] for name in names]
    rings = {(devices[chain[0].cell].ring.left, devices[chain[0].cell].ring.width()) for chain in chains}
    if len(rings) > 1:
        return None
    nfets = [chain for chain in chains if chain[0].type == "nfet"]
    pfets = [chain for chain in chains if chain[0].type == "pfet"]
    nfet_top = sum(height(chain, devices) for chain in nfets) + DEVICE_GAP * (len(nfets) - 1)
    if len(pfets) > 1 or chains[:len(nfets)] != nfets:
        return None
    if pfets and (nfet_top + SECTION_GAP > frame.pfet_bottom
                  or frame.pfet_bottom + height(pfets[0], devices) > frame.pfet_top):
        return None
    if nfet_top > frame.pfet_top:
        return None
    for swaps in itertools.product((False, True), repeat=len(chains)):
        taken = {}
        for chain, swapped in zip(chains, swaps):
            for x, net in lanes(chain[0], devices[chain[0].cell], swapped)[0].items():
                if taken.setdefault(x, net) != net:
                    break
            else:
                continue
            break
        else:
            return list(swaps)
    return None


def support_device(router, chain, devices, left, bottom, swapped):
    """One device, its units stacked"""
    unit = chain[0]
    rail = RAILS[unit.type]
    parts = stack(chain, devices, left, bottom)
    first = parts[0]
    _, source, drain, gate_x = lanes(unit, first.device, swapped)
    if unit.s == rail:
        for part in parts:
            router.tie(part, source)
    else:
        points = [router.strip_via(part, source) for part in parts]
        router.lane(points[0], points[-1])
        router.join(unit.s, points[0])
    points = [router.strip_via(part, drain) for part in parts]
    router.lane(points[0], points[-1])
    router.join(unit.d, points[0])
    points = [router.gate_via(part, first.x + gate_x) for part in parts]
    router.lane(points[0], points[-1])
    router.join(unit.g, points[0])
    router.join(rail, router.bulk_via(first, first.strip_x(0) - LANE_PITCH))
    return parts


def pfet_bottom(chain, devices, frame):
    """The row's pfet band, or the foot for a pfet taller than the band"""
    tall = height(chain, devices)
    return frame.pfet_bottom if frame.pfet_bottom + tall <= frame.pfet_top else max(0, frame.pfet_top - tall)


def support_plan(units, devices, frame):
    """Columns of (device, swapped) from left to right. A pair that cannot share its column stands in two."""
    columns = []
    for entry in SUPPORT_ORDER:
        swaps = sharing(units, devices, entry, frame) if isinstance(entry, tuple) else None
        if swaps:
            columns.append(list(zip(entry, swaps)))
        else:
            columns += [[(name, False)] for name in (entry if isinstance(entry, tuple) else (entry,))]
    return columns


def support_columns(router, units, devices, columns, frame):
    """The block from its left edge at 0, columns of unlike types a well gap apart"""
    left, parts, kinds = 0, [], None
    for column in columns:
        found = {units[name][0].type for name, _ in column}
        if kinds is not None:
            left += DEVICE_GAP if found == kinds else WELL_GAP
        placed, floor = [], 0
        for name, swapped in column:
            chain = units[name]
            bottom = floor if chain[0].type == "nfet" else pfet_bottom(chain, devices, frame)
            stacked = support_device(router, chain, devices, left, bottom, swapped)
            placed += stacked
            floor = top(stacked) + DEVICE_GAP
        parts += placed
        kinds = found
        left = right(placed)
    return parts


def support_units(cell_entry):
    units = {}
    for unit in units_of(cell_entry):
        units.setdefault(unit.device, []).append(unit)
    names = [name for entry in SUPPORT_ORDER for name in (entry if isinstance(entry, tuple) else (entry,))]
    missing = [name for name in names if name not in units]
    extra = sorted(set(units) - set(names))
    if missing or extra:
        raise LayoutError(f"{cell_entry['name']}: the support block places {', '.join(names)}, but "
                          f"{'no ' + ', '.join(missing) if missing else ''}"
                          f"{' and ' if missing and extra else ''}{'also ' + ', '.join(extra) if extra else ''}")
    return units


# FLOORPLAN

def floorplan(layout, cell, devices, plans, cells):
    """The stage row as a subcell, with the mirror, boost pairs, enable inverter and CLK buffer in columns to
    its left. The block shares the row's rails, its band levels and its height."""
    name = cell["name"]
    stages = [entry for entry in cell["devices"] if entry["group"].startswith("stage")]
    rest = [entry for entry in cell["devices"] if not entry["group"].startswith("stage")]
    units = support_units({"name": name, "devices": rest})
    row_entry = {"name": ROW, "ports": ROW_PORTS, "devices": stages}
    top_cell = layout.create_cell(name)

    # MEASURE
    probe_plan, probe_frame = stage_row(layout, row_entry, devices)
    layout.delete_cell(probe_plan.cell.cell_index())
    probe = Router(Quiet(layout, top_cell), {net: 0 for net in ("VSS", "VREF", "VDD", "PB")})
    # pairs chosen on the probe's band hold on the final one, which is never lower
    columns = support_plan(units, devices, probe_frame)
    parts = support_columns(probe, units, devices, columns, probe_frame)
    shift = probe_frame.left - BLOCK_GAP - right(parts)
    outside = {net: (min(xs) + shift - TRACK_OVERHANG, max(xs) + shift + TRACK_OVERHANG)
               for net, xs in probe.reach.items() if net not in probe.fixed}
    shared = {net: span for net, span in outside.items() if net in ROW_PORTS}
    plans[ROW], frame = stage_row(layout, row_entry, devices, shared)
    taken = {}
    for net, (left, _) in shared.items():
        taken.setdefault(frame.levels[net], []).append((left, frame.right))
    levels = {**pack({net: span for net, span in outside.items() if net not in shared}, taken),
              **{net: frame.levels[net] for net in shared}}
    fixed = dict(frame.fixed)
    band_levels = max(frame.levels.values(), default=0) + 1
    for net, level in levels.items():
        if level >= band_levels:
            # levels past the row's band go over the block's pfets, where the row draws no met3
            fixed[net] = frame.fixed["VDD"] + (level - band_levels + 1) * TRACK_PITCH
            if fixed[net] + TRACK_PITCH > frame.fixed["PB"]:
                raise LayoutError(f"{name}: {net} finds no free track in the support block")

    # DRAWING
    block = layout.create_cell(f"{name}_support")
    paint = Painter(layout, block)
    router = Router(paint, fixed, levels, frame.band_bottom)
    parts = support_columns(router, units, devices, columns, frame)
    for part in parts:
        block.insert(db.CellInstArray(part.device.index, db.Trans(db.Trans.R0, part.x, part.y)))
    nfets = [part for part in parts if part.unit.type == "nfet"]
    pfets = [part for part in parts if part.unit.type == "pfet"]
    fill(paint, PSDM, [part.place for part in nfets], [part.ring for part in nfets], IMPLANT_CLOSING)
    fill(paint, NSDM, [part.place for part in pfets], [part.ring for part in pfets], IMPLANT_CLOSING)
    fill(paint, NWELL, [part.moved(part.device.nwell) for part in pfets], [], WELL_CLOSING)
    top_cell.insert(db.CellInstArray(plans[ROW].cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    top_cell.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Trans.R0, shift, 0)))

    # TRACKS AND PORTS
    paint = Painter(layout, top_cell)
    reach = {net: [x + shift for x in xs] for net, xs in router.reach.items()}
    block_left = min(part.ring.left for part in parts) + shift
    block_right = right(parts) + shift
    used, columns = [], {}
    # lone-lane ports first, their straps stand on the lane
    for port in sorted(cell["ports"], key=lambda port: port in frame.fixed or len(set(reach[port])) > 1):
        if port in frame.fixed:
            low, high = block_left, block_right
        else:
            low, high = outside[port][0] + TRACK_OVERHANG, min(outside[port][1] - TRACK_OVERHANG, block_right)
        x = placement.find_column((low + high) / 2, lambda x, low=low, high=high: low <= x <= high, used)
        used.append(x)
        columns[port] = [x]
        reach[port].append(x)
    for net, xs in reach.items():
        if net in RAILS.values() or net in ("VREF", "PB"):
            left, right_edge = block_left, frame.left + TRACK_OVERHANG
        else:
            left, right_edge = min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG
            if net in frame.reach:
                right_edge = max(right_edge, frame.reach[net][0])
        paint.track(router.track_y(net), left, right_edge)
    straps = {}
    for port, (x,) in columns.items():
        y = router.track_y(port)
        paint.via3(db.Point(x, y))
        box = paint.strap(x, y - TRACK_WIDTH // 2, frame.ceiling)
        paint.port(port, box)
        straps[(port, x)] = (box.bottom, box.top)

    bounds = top_cell.bbox()
    return placement.CellPlan(name=name, cell=top_cell, columns=columns, ceiling=frame.ceiling,
                              doubled_axis=bounds.left + bounds.right, mirror={port: port for port in columns},
                              area_um2=bounds.width() * bounds.height() * layout.dbu ** 2,
                              devices=plans[ROW].devices + len(parts), straps=straps,
                              centres={part.unit.name: 2 * shift + part.ring.left + part.ring.right for part in parts},
                              spans={"support": (block_left, block_right), "stages": (frame.left, frame.right)})
