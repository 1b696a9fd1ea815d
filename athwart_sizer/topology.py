DOUBLE_TAIL_PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
MAIN_COMPARATOR_PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "Q", "QB"]


def device(name, kind, d, g, s, size, group, units=1, dummy=False):
    bulk = "VSS" if kind == "nfet" else "VDD"
    entry = {
        "name": name,
        "type": kind,
        "d": d,
        "g": g,
        "s": s,
        "b": bulk,
        "w": round(size[0], 3),
        "l": round(size[1], 3),
        "units": units,
        "group": group,
    }
    if dummy:
        entry["dummy"] = True
    return entry


def double_tail(sizes):
    """Preamplifier and latch stages. OUTP rises when INP is above INN."""
    pair = sizes["input_pair"]
    units = sizes["input_units"]
    return {
        "ports": DOUBLE_TAIL_PORTS,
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


def main_comparator(sizes):
    """Double-tail core and a NOR set-reset latch. Q is high when INP was above INN."""
    p, n = sizes["logic_p"], sizes["logic_n"]
    return {
        "ports": MAIN_COMPARATOR_PORTS,
        "instances": [
            {
                "name": "XCORE",
                "cell": "double_tail",
                "pins": {port: port for port in DOUBLE_TAIL_PORTS},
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


def cells(sizes):
    return {
        "double_tail": double_tail(sizes),
        "main_comparator": main_comparator(sizes),
    }
