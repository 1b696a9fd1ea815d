import math

from athwart_sizer import equations
from athwart_sizer.cells import double_tail, ladder as ladder_cell, main_comparator
from athwart_sizer.estimates import SizingError

NAME = "sense"
PORTS = ["VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB"]
LABELS = ["VH", "VFB", "VL", "VREFC"]

# DECOUPLING
DECOUPLING_WIDTH = 6.0
DECOUPLING_LENGTHS = (8.0, 6.0, 4.0, 2.0)
TAU_SHARE = 0.25  # of the steady clock period at each corner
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


def settled_charge(spec, tables, corner, comparator):
    """Charge that one input gives up over a decision. At its end FN, FP and the common source are all at
    ground, so the pair's channel is inverted at the full VREF."""
    length = comparator["input_pair"][1]
    return pair_gate(tables, corner, comparator) * max(spec.vref - tables.vt(corner, "nfet", length), 0.0)


def decision_charge(spec, tables, corner, comparator, tail_voltage):
    """The part already drawn while the pair integrates: the common source falls from a source follower's
    level with the tail off to the tail voltage."""
    length = comparator["input_pair"][1]
    resting = spec.vref / 2
    for _ in range(4):
        resting = spec.vref - tables.vt(corner, "nfet", length, vsb=min(max(resting, 0.1), 0.6))
    return pair_gate(tables, corner, comparator) * max(resting - tail_voltage, 0.0)


def decoupling_unit(tables, corner, length, gate_voltage):
    return tables.mos_capacitance(corner, gate_voltage, length) * DECOUPLING_WIDTH * length


def size_inputs(spec, tables, ladder, comparator, tail_voltages):
    """RREF from the ladder's units, and the most MOS decoupling that keeps each input's time constant
    within its share of the steady period at every corner. The fastest corner binds. Then the kick."""
    periods = steady_periods(spec)
    names = list(periods)
    unit_ohm = {name: ladder_unit(tables, name, ladder) for name in names}
    tap = {name: thevenin(ladder["units"], unit_ohm[name]) for name in names}
    reference_units = ladder_cell.reference_units(ladder["units"])
    reference = {name: reference_units * unit_ohm[name] for name in names}
    resistance = {name: max(tap[name], reference[name]) for name in names}
    vref = spec.vref

    def nodes(length, count):
        return {name: count * decoupling_unit(tables, name, length, vref) + pair_gate(tables, name, comparator)
                for name in names}

    choices = []
    for length in DECOUPLING_LENGTHS:
        count = 0
        while all(resistance[name] * node <= TAU_SHARE * periods[name]
                  for name, node in nodes(length, count + 1).items()):
            count += 1
        if count:
            choices.append((-nodes(length, count)["tt"], count * length, length, count))
    if not choices:
        raise SizingError(f"clock.steady_mhz: the tap's {tap['tt'] / 1e3:.1f} kOhm with the input pair's gate alone "
                          f"exceeds {TAU_SHARE:g} of the steady period, so no decoupling fits")
    _, _, length, count = min(choices)
    node = nodes(length, count)
    tau = {name: resistance[name] * node[name] for name in names}
    settled = {name: settled_charge(spec, tables, name, comparator) for name in names}
    early = {name: decision_charge(spec, tables, name, comparator, tail_voltages[name]) for name in names}
    kick = {name: settled[name] / node[name] for name in names}
    fraction = {name: early[name] / settled[name] for name in names}
    # each edge's charge comes back through RREF and the tap, whose difference leaves an average offset
    drop = {name: settled[name] / periods[name] * abs(tap[name] - reference[name]) for name in names}
    left = {name: kick[name] * fraction[name] * WIRING_ASYMMETRY + drop[name] for name in names}
    share = kick_share(spec) * spec.ladder.tap_ratio
    worst = max(names, key=lambda name: left[name])
    if left[worst] > share:
        raise SizingError(f"accuracy.systematic_mv: matched RC leaves {left[worst] * 1e3:.2f} mV of kick at the "
                          f"comparator input at {worst}, over the {share * 1e3:.2f} mV that its share allows, "
                          f"and neutralising capacitors are not built")
    return {
        "reference_units": reference_units,
        "decoupling": (DECOUPLING_WIDTH, length),
        "decoupling_units": count,
        "tap_ohm": tap,
        "reference_ohm": reference,
        "node_f": node,
        "tau_s": tau,
        "tau_bound_s": {name: TAU_SHARE * periods[name] for name in names},
        "kick_v": kick,
        "decision_fraction": fraction,
        "kick_left_v": left,
        "kick_bound_v": min(kick_bound(spec, tables, name, share, fraction[name]) for name in names),
        "cure": "matched RC",
    }


def kick_bound(spec, tables, corner, share, fraction):
    """The largest kick whose part at the decision keeps the difference left within its share and the pair
    in strong inversion"""
    headroom = spec.vref - double_tail.strong_inversion_floor(tables, corner)
    return min(share / WIRING_ASYMMETRY, headroom) / fraction


def kick_share(spec):
    """Systematic share at VOUT that the kick may take, after the dead band"""
    return (spec.accuracy.systematic_mv * 1e-3 - DEAD_BAND / spec.ladder.tap_ratio) / 2


def ladder_unit(tables, corner, ladder):
    return ladder_cell.unit_resistance(tables, corner, ladder["width"], ladder["length"])


# SIZING


def size(spec, tables, sized):
    ladder = sized[ladder_cell.NAME]["sizes"]
    comparator = sized[double_tail.NAME]["sizes"]
    tails = {corner.name: double_tail.tail_point(spec, tables, corner.name, comparator)[0] for corner in spec.corners}
    inputs = size_inputs(spec, tables, ladder, comparator, tails)
    period = 1.0 / spec.steady_clock_hz
    comparator_sigma = sized[double_tail.NAME]["prediction"]["offset_sigma_mv"] / spec.ladder.tap_ratio
    ladder_sigma = sized[ladder_cell.NAME]["prediction"]["ladder"]["sigma_vout_mv"]
    trip_sigma = math.hypot(comparator_sigma, ladder_sigma)
    sizes = {"ladder": ladder, "reference_units": inputs["reference_units"], "decoupling": inputs["decoupling"],
             "decoupling_units": inputs["decoupling_units"]}
    milli = {name: round(value * 1e3, 3) for name, value in inputs["kick_v"].items()}
    prediction = {
        "trip_sigma_mv": round(trip_sigma, 3),
        "sense": {
            "tap_kohm": {name: round(value / 1e3, 2) for name, value in inputs["tap_ohm"].items()},
            "reference_kohm": {name: round(value / 1e3, 2) for name, value in inputs["reference_ohm"].items()},
            "input_pf": {name: round(value * 1e12, 3) for name, value in inputs["node_f"].items()},
            "tau_ns": {name: round(value * 1e9, 2) for name, value in inputs["tau_s"].items()},
            "tau_bound_ns": {name: round(value * 1e9, 2) for name, value in inputs["tau_bound_s"].items()},
            "decision_fraction": {name: round(value, 3) for name, value in inputs["decision_fraction"].items()},
            "kick_mv": milli,
            "kick_left_mv": {name: round(value * 1e3, 3) for name, value in inputs["kick_left_v"].items()},
            "kick_bound_mv": round(inputs["kick_bound_v"] * 1e3, 1),
            # the step lands a quarter period before an edge, and the decision must follow within its high phase
            "follow_lead_ns": round(period / 4 * 1e9, 2),
            "follow_bound_ns": round(3 * period / 4 * 1e9, 2),
            "cure": inputs["cure"],
        },
    }
    return sizes, prediction, report(spec, sized, sizes, prediction)


def budget(spec, sized, prediction):
    """Accuracy at VOUT: three sigma of the trip, the dead band, the kick left and half the ripple"""
    ratio = spec.ladder.tap_ratio
    rows = [
        ("Trip, 3 sigma (comparator and ladder)", 3 * prediction["trip_sigma_mv"]),
        ("Dead band towards the last decision", DEAD_BAND * 1e3 / ratio),
        ("Kick left at the worst corner", max(prediction["sense"]["kick_left_mv"].values()) / ratio),
        ("Half the ripple at the lightest load (share)", spec.accuracy.half_ripple_mv),
    ]
    return rows


def report(spec, sized, sizes, prediction):
    figures = prediction["sense"]
    ratio = spec.ladder.tap_ratio
    width, length = sizes["decoupling"]
    ladder = sizes["ladder"]
    lines = [
        "## Sense",
        "",
        f"VREF reaches the comparator's INN through RREF, {sizes['reference_units']} ladder units in series, "
        f"close to the VFB tap's Thevenin resistance. Both inputs carry {sizes['decoupling_units']} nfet_01v8 "
        f"MOS capacitors of W {width} um and L {length} um, so the input pair's kick is common-mode to first "
        f"order. The decoupling is the most that keeps each input's time constant within {TAU_SHARE:g} of the "
        f"steady period at every corner, taking the steady clock at each corner in proportion to its ceiling "
        f"until the ring sets it. The fastest corner binds. Matched RC meets both this bound and the kick's "
        f"share, so no neutralising capacitor is used.",
        "",
        "| Corner | Tap (kOhm) | RREF (kOhm) | Input (pF) | Tau (ns) | Bound (ns) | Kick (mV) | At the decision | Kick left (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in figures["tau_ns"]:
        lines.append(f"| {name} | {figures['tap_kohm'][name]} | {figures['reference_kohm'][name]} | "
                     f"{figures['input_pf'][name]} | {figures['tau_ns'][name]} | {figures['tau_bound_ns'][name]} | "
                     f"{figures['kick_mv'][name]} | {figures['decision_fraction'][name]} | "
                     f"{figures['kick_left_mv'][name]} |")
    lines += [
        "",
        f"The kick is the charge that the pair's gate takes over a whole decision (its channel inverted at the "
        f"full VREF) over the input capacitance, as the tap sees it against an ideal VREF. Only the share drawn "
        f"while the pair integrates (the common source falling to the tail voltage) reaches the decision. The "
        f"kick left is that share times {WIRING_ASYMMETRY:.0%}, for the difference of the two inputs' wiring and "
        f"the ladder's own capacitance, plus the average offset that each edge's charge leaves through RREF and "
        f"the tap where they differ. The own check holds the kick on the extracted cell under "
        f"{figures['kick_bound_mv']} mV, the most that keeps the part at the decision within the kick's share "
        f"and the input pair in strong inversion, and a "
        f"step of 10 mV at VOUT must be followed within {figures['follow_bound_ns']} ns when it lands "
        f"{figures['follow_lead_ns']} ns before a rising edge.",
        "",
        "| Accuracy at VOUT | mV |",
        "|---|---|",
    ]
    rows = budget(spec, sized, prediction)
    for label, value in rows:
        lines.append(f"| {label} | {value:.2f} |")
    used = sum(value for _, value in rows)
    lines += [
        f"| Sum | {used:.2f} |",
        f"| Remaining of the {spec.targets.vout_accuracy_mc_mv:g} mV limit | {spec.targets.vout_accuracy_mc_mv - used:.2f} |",
        "",
        f"Predicted trip sigma at VOUT: {prediction['trip_sigma_mv']} mV, the comparator's "
        f"{sized[double_tail.NAME]['prediction']['offset_sigma_mv']} mV divided by the tap ratio {ratio:g} with the "
        f"ladder's {sized[ladder_cell.NAME]['prediction']['ladder']['sigma_vout_mv']} mV.",
    ]
    return "\n".join(lines)


# TOPOLOGY


def topology(sizes):
    ladder = sizes["ladder"]
    width, length = sizes["decoupling"]
    count = sizes["decoupling_units"]
    return {
        "ports": PORTS,
        "labels": LABELS,
        "instances": [
            {"name": "XLAD", "cell": ladder_cell.NAME, "pins": {port: port for port in ladder_cell.PORTS}},
            {"name": "XCMP", "cell": main_comparator.NAME,
             "pins": {"VDD": "VDD", "VSS": "VSS", "CLK": "CLK", "INP": "VFB", "INN": "VREFC", "Q": "Q", "QB": "QB"}},
        ],
        "devices": [
            {"name": "RREF", "type": "res_xhigh_po", "p": "VREF", "n": "VREFC", "b": "VSS", "w": ladder["width"],
             "l": ladder["length"], "series": sizes["reference_units"], "group": "reference"},
            {"name": "MCF", "type": "nfet", "d": "VSS", "g": "VFB", "s": "VSS", "b": "VSS", "w": width, "l": length,
             "units": count, "group": "decoupling"},
            {"name": "MCR", "type": "nfet", "d": "VSS", "g": "VREFC", "s": "VSS", "b": "VSS", "w": width, "l": length,
             "units": count, "group": "decoupling"},
        ],
    }
