import json
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
GENERATOR = "tests/cases/ring_checks_cases.py"
sys.path.insert(0, str(CASES.parents[1]))

from athwart_sizer.cells import ring_clock  # noqa: E402

PORTS = "VDD VSS VREF VH VL UNDER OVER EN CLK"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

# IDEAL-CURRENT RINGS
# (name, pull-up current, pull-down current) in uA, the stronger side twice the weaker
RINGS = (("pull_down_strong", 1.0, 2.0), ("pull_up_strong", 2.0, 1.0))

# PULSE STAND-IN
# CLK and the probed nodes as ideal pulses of known timing, in ns
STAND_IN_PERIOD = 100.0
STAND_IN_HIGH = 55.0
STAND_IN_PULL_UP = 6.0
STAND_IN_PULL_DOWN = 4.0
STAND_IN_EDGE = 0.2


def header():
    return [f"* Written by {GENERATOR}, do not edit."]


def device(name, drain, gate, source, body, model, size):
    width, length = size
    return f"X{name} {drain} {gate} {source} {body} {model} W={width:g} L={length:g}"


def node(stage):
    return ring_clock.node(stage)


def ring(pull_up_ua, pull_down_ua):
    """The unit stages of ring_clock with the starving devices mirrored from ideal currents"""
    lines = header() + [f".subckt ring_clock {PORTS}"]
    lines += [
        f"IPU PB VSS {pull_up_ua:g}u",
        device("MPD", "PB", "PB", "VDD", "VDD", PFET, ring_clock.PULL_UP),
        f"IPD VDD NB {pull_down_ua:g}u",
        device("MND", "NB", "NB", "VSS", "VSS", NFET, ring_clock.CURRENT_UNIT),
    ]
    for stage in range(1, ring_clock.STAGES + 1):
        inp, out = node(stage - 1), node(stage)
        lines += [
            device(f"MPS{stage}", f"SP{stage}", "PB", "VDD", "VDD", PFET, ring_clock.PULL_UP),
            device(f"MPI{stage}", out, inp, f"SP{stage}", "VDD", PFET, ring_clock.INVERTER_P),
            device(f"MNS{stage}", f"SN{stage}", "NB", "VSS", "VSS", NFET, ring_clock.CURRENT_UNIT),
        ]
        if stage == 1:
            lines += [
                device("MPEN", out, "EN", "VDD", "VDD", PFET, ring_clock.ENABLE_P),
                device("MNI1", out, inp, "SE", "VSS", NFET, ring_clock.INVERTER_N),
                device("MNEN", "SE", "EN", "SN1", "VSS", NFET, ring_clock.ENABLE_N),
            ]
        else:
            lines.append(device(f"MNI{stage}", out, inp, f"SN{stage}", "VSS", NFET, ring_clock.INVERTER_N))
    nets = [node(ring_clock.STAGES), "B1", "B2", "CLK"]
    for index, (p_width, n_width) in enumerate(ring_clock.BUFFER, start=1):
        lines += [
            device(f"MBP{index}", nets[index], nets[index - 1], "VDD", "VDD", PFET, (p_width, 0.15)),
            device(f"MBN{index}", nets[index], nets[index - 1], "VSS", "VSS", NFET, (n_width, 0.15)),
        ]
    return "\n".join(lines + [".ends"]) + "\n"


def pulse(name, net, delay, high):
    edge = STAND_IN_EDGE
    return (f"V{name} {net} VSS PULSE(0 1.2 {delay:g}n {edge:g}n {edge:g}n {high - edge:g}n "
            f"{STAND_IN_PERIOD:g}n)")


def stand_in():
    """CLK, N5 and N6 as pulses whose period, high phase and N5 to N6 delays are known"""
    n6_high = STAND_IN_PERIOD / 2 + STAND_IN_PULL_DOWN - STAND_IN_PULL_UP
    lines = header() + [f".subckt ring_clock {PORTS}"]
    lines += [
        pulse("CLK", "CLK", 10, STAND_IN_HIGH),
        pulse("N5", "N5", 10, STAND_IN_PERIOD / 2),
        # N6 falls t_pd after N5 rises and rises t_pu after N5 falls
        pulse("N6", "N6", 10 + STAND_IN_PERIOD / 2 + STAND_IN_PULL_UP, n6_high),
        "RN5 N5 VSS 1meg",
        "RN6 N6 VSS 1meg",
        "RCLK CLK VSS 1meg",
        "RLOAD VDD VSS 1meg",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def stopped():
    """EN never reaches the ring, so every node stays at its level"""
    lines = header() + [f".subckt ring_clock {PORTS}"]
    lines += ["RN5 N5 VDD 1meg", "RN6 N6 VSS 1meg", "RCLK CLK VSS 1meg", ".ends"]
    return "\n".join(lines) + "\n"


def write(folder):
    folder = Path(folder)
    for name, pull_up, pull_down in RINGS:
        (folder / f"ring_checks_{name}.spice").write_text(ring(pull_up, pull_down))
    (folder / "ring_checks_stand_in.spice").write_text(stand_in())
    (folder / "ring_checks_stopped.spice").write_text(stopped())


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else CASES)
