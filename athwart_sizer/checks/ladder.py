from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import paths
from athwart_sizer.checks.common import (CheckError, environment, finite, load_specification, member, positive,
                                         sizing_document, subcircuit)
from athwart_sizer.simulate import RUN_TIMEOUT_S, kit_library, run_ngspice, single_measure

LADDER_CELL = "ladder"
LADDER_PORTS = ("VOUT", "VH", "VFB", "VL", "VSS")
TAPS = ("VH", "VFB", "VL")
TAP_TOLERANCE_MV = 1.0
LADDER_CORNER = "tt"


@dataclass(frozen=True)
class TapRow:
    tap: str
    simulated_v: float
    predicted_v: float

    @property
    def error_mv(self):
        return (self.simulated_v - self.predicted_v) * 1e3

    @property
    def passed(self):
        return abs(self.error_mv) < TAP_TOLERANCE_MV


def predicted_taps(predicted):
    ladder = member(predicted, "ladder", "prediction")
    return {tap: positive(member(ladder, "taps_v", "prediction.ladder"), tap, "prediction.ladder.taps_v")
            for tap in TAPS}


def ladder_deck(spec, corner, netlist, library, ports):
    return environment().get_template("check_ladder.sp.j2").render(
        corner=corner.name,
        library=Path(library),
        process=corner.process,
        temperature=corner.temperature_c,
        netlist=Path(netlist).resolve(),
        vout=spec.vout,
        ports=ports,
        taps=[tap.lower() for tap in TAPS],
    )


def parse_taps(output):
    """Tap voltages in V, by tap"""
    return {tap: single_measure(output, f"tap_{tap.lower()}") for tap in TAPS}


def judge_taps(simulated, predicted):
    return [TapRow(tap, finite(simulated[tap], f"simulated {tap}"), predicted[tap]) for tap in TAPS]


def check_ladder(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=paths.EXTRACTED / "ladder.spice",
                 timeout=RUN_TIMEOUT_S):
    spec = load_specification(spec_path)
    predicted = predicted_taps(member(sizing_document(sizing, spec_path), "prediction", str(sizing)))
    ports = subcircuit(netlist, LADDER_CELL, LADDER_PORTS)
    try:
        corner = spec.corner(LADDER_CORNER)
    except KeyError:
        raise CheckError(f"the specification has no corner {LADDER_CORNER}") from None
    deck = ladder_deck(spec, corner, netlist, kit_library(), ports)
    output = run_ngspice(deck, timeout, prefix="check_ladder_")
    return judge_taps(parse_taps(output), predicted)


def ladder_table(rows):
    lines = [f"{'tap':5} {'simulated V':>11} {'predicted V':>11} {'error mV':>8}  verdict"]
    for row in rows:
        verdict = "pass" if row.passed else f"off by {TAP_TOLERANCE_MV:g} mV or more"
        lines.append(f"{row.tap:5} {row.simulated_v:11.5f} {row.predicted_v:11.5f} {row.error_mv:8.3f}  {verdict}")
    return "\n".join(lines)
