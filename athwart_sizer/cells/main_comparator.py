from athwart_sizer import placement
from athwart_sizer.cells import double_tail
from athwart_sizer.topology import device

NAME = "main_comparator"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "Q", "QB"]


# TOPOLOGY


def topology(sizes):
    """Double-tail core and a NOR set-reset latch. Q is high when INP was above INN."""
    p, n = sizes["logic_p"], sizes["logic_n"]
    return {
        "ports": PORTS,
        "instances": [
            {
                "name": "XCORE",
                "cell": double_tail.NAME,
                "pins": {port: port for port in double_tail.PORTS},
            }
        ],
        "devices": [
            # Q = NOR(OUTN, QB)
            device("MQP1", "pfet", "QM", "OUTN", "VDD", p, "latch_q"),
            device("MQP2", "pfet", "Q", "QB", "QM", p, "latch_q"),
            device("MQN1", "nfet", "Q", "OUTN", "VSS", n, "latch_q"),
            device("MQN2", "nfet", "Q", "QB", "VSS", n, "latch_q"),
            # QB = NOR(OUTP, Q)
            device("MBP1", "pfet", "QBM", "OUTP", "VDD", p, "latch_qb"),
            device("MBP2", "pfet", "QB", "Q", "QBM", p, "latch_qb"),
            device("MBN1", "nfet", "QB", "OUTP", "VSS", n, "latch_qb"),
            device("MBN2", "nfet", "QB", "Q", "VSS", n, "latch_qb"),
        ],
    }


# SIZING


def size(spec, tables, sized):
    """The set-reset latch at the logic sizes that the core's delay was sized through."""
    core = sized[double_tail.NAME]
    sizes = {"logic_p": core["sizes"]["logic_p"], "logic_n": core["sizes"]["logic_n"]}
    return sizes, {}, report(spec, core["sizes"], core["prediction"])


def report(spec, core, prediction):
    rows = [
        "## Main comparator",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Input pair, each side | {core['input_units']} x W {core['input_pair'][0]} um, L {core['input_pair'][1]} um |",
        f"| Input pair overdrive at VREF {spec.vref:.3f} V (tt) | {prediction['overdrive_v']} V |",
        f"| Preamplifier gain, equation (4) | {prediction['preamp_gain']} |",
        f"| Reset device MN5, MN6 | W {core['reset_n'][0]} um, L {core['reset_n'][1]} um |",
        f"| Latch offset before division | {prediction['latch_sigma_mv']} mV |",
        f"| Predicted offset sigma, equations (4) and (5) | {prediction['offset_sigma_mv']} mV |",
        f"| Sigma share of the accuracy budget | {spec.accuracy.comparator_sigma_mv} mV |",
        f"| Sigma limit | {spec.targets.comparator_offset_sigma_mv} mV |",
        f"| First-stage tail MT1 | W {core['tail1'][0]} um, L {core['tail1'][1]} um |",
        f"| Latch tail MT2 | W {core['tail2'][0]} um, L {core['tail2'][1]} um |",
        f"| Supply current at the steady {spec.clock.steady_mhz:g} MHz | {prediction['supply_ua_steady']} uA |",
        f"| Supply current at the tt ceiling | {prediction['supply_ua_ceiling_tt']} uA |",
        f"| Comparator share of the quiescent budget | {spec.quiescent.comparators_ua} uA |",
        "",
        f"Delay from the clock to Q and QB for a {spec.comparator.decision_input_mv:g} mV decision "
        f"(integration, equation (3) and the set-reset latch), against {double_tail.DELAY_MARGIN:g} of the high "
        f"phase of the clock ceiling. sf and fs are not corners of the specification and are held to the tt ceiling.",
        "",
        "| Corner | Delay (ns) | High phase (ns) |",
        "|---|---|---|",
    ]
    for name, value in prediction["delay_ns"].items():
        rows.append(f"| {name} | {value} | {prediction['high_phase_ns'][name]} |")
    return "\n".join(rows)


# FLOORPLAN


def floorplan(layout, cell, devices, plans, cells):
    return placement.place_rows(layout, cell, devices, plans)
