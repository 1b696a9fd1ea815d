from athwart_sizer import placement
from athwart_sizer.topology import device

NAME = "ring_clock"
PORTS = ["VDD", "VSS", "VREF", "VH", "VL", "UNDER", "OVER", "EN", "CLK"]
STAGES = 11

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
    return {"ports": PORTS, "devices": devices}


# SIZING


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


def size(spec, tables, sized):
    return first_sizes(), {}, None


# FLOORPLAN


def floorplan(layout, cell, devices, plans, cells):
    return placement.place_rows(layout, cell, devices, plans)
