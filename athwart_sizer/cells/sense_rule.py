import math

from athwart_sizer import equations
from athwart_sizer.sizing_errors import SizingError

NAME = "sense"
PORTS = ["VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB"]
LABELS = ["VH", "VFB", "VL", "VREFC"]

# DECOUPLING
DECOUPLING_WIDTH = 6.0
DECOUPLING_LENGTHS = (8.0, 6.0, 4.0, 2.0)
TAU_SHARE = 0.25  # of the fastest steady clock period
# the two inputs' capacitances differ by wiring and the ladder's own body capacitance
WIRING_ASYMMETRY = 0.01
DEAD_BAND = 1.0e-3  # trip shift towards the last decision, at the comparator input


def steady_periods(spec):
    """Steady clock period by corner. Until the ring sets it, the steady rate follows the ceiling's spread."""
    nominal = spec.corner("tt").clock_ceiling_mhz
    return {corner.name: 1.0 / (spec.steady_clock_hz * corner.clock_ceiling_mhz / nominal) for corner in spec.corners}


def thevenin(units, unit_ohm):
    above = units[0] + units[1]
    below = units[2] + units[3]
    return above * below / (above + below) * unit_ohm


def pair_gate(tables, corner, comparator):
    width, length = comparator["input_pair"]
    return tables.cgg_per_um2(corner, "nfet", length) * width * length * comparator["input_units"]


def kick_charge(spec, tables, corner, comparator, tail_voltage):
    """Charge that one input gives up at the rising edge: the pair's gate capacitance times the fall of its
    common source, from a source follower's level with the tail off to the tail voltage while integrating."""
    length = comparator["input_pair"][1]
    resting = spec.vref / 2
    for _ in range(4):
        resting = spec.vref - tables.vt(corner, "nfet", length, vsb=min(max(resting, 0.1), 0.6))
    return pair_gate(tables, corner, comparator) * max(resting - tail_voltage, 0.0)


def decoupling_unit(tables, corner, length, gate_voltage):
    return tables.mos_capacitance(corner, gate_voltage, length) * DECOUPLING_WIDTH * length


def size(spec, tables, ladder, comparator, tail_voltages):
    """RREF from the ladder's units and the most MOS decoupling that keeps each input's time constant
    within its share of the fastest steady period, then the kick that is left."""
    periods = steady_periods(spec)
    bound = TAU_SHARE * min(periods.values())
    names = list(periods)
    unit_ohm = {name: ladder_unit(tables, name, ladder) for name in names}
    tap = {name: thevenin(ladder["units"], unit_ohm[name]) for name in names}
    reference_units = max(1, round(tap["tt"] / unit_ohm["tt"]))
    reference = {name: reference_units * unit_ohm[name] for name in names}
    resistance = {name: max(tap[name], reference[name]) for name in names}
    vref = spec.vref

    choices = []
    for length in DECOUPLING_LENGTHS:
        count = 0
        while True:
            trial = count + 1
            node = {name: trial * decoupling_unit(tables, name, length, vref) + pair_gate(tables, name, comparator)
                    for name in names}
            if max(resistance[name] * node[name] for name in names) > bound:
                break
            count = trial
        if count:
            capacitance = count * decoupling_unit(tables, "tt", length, vref)
            choices.append((-capacitance, count * length, length, count))
    if not choices:
        raise SizingError(f"clock.steady_mhz: the tap's {tap['tt'] / 1e3:.1f} kOhm alone with the input pair's gate "
                          f"exceeds {TAU_SHARE:g} of the fastest steady period, so no decoupling fits")
    _, _, length, count = min(choices)
    node = {name: count * decoupling_unit(tables, name, length, vref) + pair_gate(tables, name, comparator)
            for name in names}
    tau = {name: resistance[name] * node[name] for name in names}
    kick = {name: kick_charge(spec, tables, name, comparator, tail_voltages[name]) / node[name] for name in names}
    # a rising edge one fastest period back, recovered through RREF and the tap that differ
    mismatch = abs(reference["tt"] / tap["tt"] - 1)
    residual = {name: (x := min(periods.values()) / tau[name]) * math.exp(-x) * mismatch for name in names}
    left = {name: kick[name] * (WIRING_ASYMMETRY + residual[name]) for name in names}
    share = kick_share(spec)
    worst = max(names, key=lambda name: left[name])
    if left[worst] / spec.ladder.tap_ratio > share:
        raise SizingError(f"accuracy.systematic_mv: matched RC leaves {left[worst] * 1e3:.2f} mV of kick at the "
                          f"comparator input at {worst}, over the {share * spec.ladder.tap_ratio * 1e3:.2f} mV that "
                          f"its share allows, and neutralising capacitors are not built")
    return {
        "reference_units": reference_units,
        "decoupling": (DECOUPLING_WIDTH, length),
        "decoupling_units": count,
        "tap_ohm": tap,
        "reference_ohm": reference,
        "node_f": node,
        "tau_s": tau,
        "tau_bound_s": bound,
        "kick_v": kick,
        "kick_left_v": left,
        "kick_bound_v": share * spec.ladder.tap_ratio / WIRING_ASYMMETRY,
        "cure": "matched RC",
    }


def kick_share(spec):
    """Systematic share at VOUT that the kick may take, after the dead band"""
    return (spec.accuracy.systematic_mv * 1e-3 - DEAD_BAND / spec.ladder.tap_ratio) / 2


def ladder_unit(tables, corner, ladder):
    row = tables.resistor(corner, ladder["width"])
    return row.sheet_ohm * ladder["length"] / ladder["width"] + row.head_ohm
