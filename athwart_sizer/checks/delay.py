from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import paths
from athwart_sizer.cells import double_tail
from athwart_sizer.cells.double_tail import DELAY_MODEL_ERROR, RAIL_MARGIN, SKEW_CLOCK_CORNER, SKEWS
from athwart_sizer.checks.common import (STEPS_PER_PERIOD, CheckError, bench_inputs, environment, finite,
                                         load_specification, member, positive_figures, prediction, run_all,
                                         settling_time, within)
from athwart_sizer.estimates import SizingError
from athwart_sizer.simulate import RUN_TIMEOUT_S, measured_value, measures, run_ngspice

NETLIST = paths.netlist("main_comparator")

# BAND
DELAY_RATIO = (0.75, DELAY_MODEL_ERROR)  # simulated delay over predicted
HIGH_PHASE_SHARE = 0.5

# BENCH
CYCLES = 8
FIRST_MEASURED = 2
JOBS = 3


def delay_corners(spec):
    try:
        return double_tail.delay_corners(spec)
    except SizingError as error:
        raise CheckError(str(error)) from None


def high_phase_s(corner):
    return 0.5e-6 / corner.clock_ceiling_mhz


@dataclass(frozen=True)
class DelayRow:
    corner: str
    simulated_ns: float
    predicted_ns: float
    high_phase_ns: float

    @property
    def ratio(self):
        return self.simulated_ns / self.predicted_ns

    @property
    def in_band(self):
        return within(self.ratio, DELAY_RATIO)

    @property
    def in_high_phase(self):
        return self.simulated_ns < HIGH_PHASE_SHARE * self.high_phase_ns

    @property
    def passed(self):
        return self.in_band and self.in_high_phase


def input_above(cycle):
    """INP above INN, so Q rises"""
    return cycle % 2 == 1


def alternating_input(spec, period, first_edge, edge):
    """INP points"""
    vref, step = spec.vref, spec.decision_input
    levels = [vref + (step if input_above(cycle) else -step) for cycle in range(1, CYCLES + 1)]
    points = [(0.0, levels[0])]
    for cycle in range(2, CYCLES + 1):
        change = first_edge + (cycle - 1) * period - period / 4
        points += [(change, levels[cycle - 2]), (change + edge, levels[cycle - 1])]
    return points


def settling_outputs(cycle):
    """Output that rises, then the one that falls"""
    return ("Q", "QB") if input_above(cycle) else ("QB", "Q")


def comparator_values(spec, corner, netlist, library, period, edge):
    """Corner, clock and alternating input of a comparator bench"""
    first_edge = period / 2
    return {
        "library": Path(library),
        "process": corner.process,
        "temperature": corner.temperature_c,
        "vdd": spec.vin,
        "netlist": Path(netlist).resolve(),
        "period": period,
        "first_edge": first_edge,
        "edge": edge,
        "high_time": period / 2 - edge,
        "vref": spec.vref,
        "input_points": alternating_input(spec, period, first_edge, edge),
        "step": period / STEPS_PER_PERIOD,
        "stop_time": first_edge + CYCLES * period,
    }


def delay_values(spec, corner, netlist, library):
    period = 2 * high_phase_s(corner)
    values = comparator_values(spec, corner, netlist, library, period, period / 200)
    values.update({
        "corner": corner.name,
        "measured": [(cycle, values["first_edge"] + (cycle - 1) * period, *settling_outputs(cycle))
                     for cycle in range(FIRST_MEASURED, CYCLES + 1)],
        "half_vdd": spec.vin / 2,
        "high_level": (1 - RAIL_MARGIN) * spec.vin,
        "low_level": RAIL_MARGIN * spec.vin,
    })
    return values


def delay_deck(spec, corner, netlist, library):
    return environment().get_template("check_delay.sp.j2").render(**delay_values(spec, corner, netlist, library))


def parse_delays(output, half_vdd, period, cycles=range(FIRST_MEASURED, CYCLES + 1)):
    """Seconds to the later of Q and QB settling, by cycle"""
    levels, rising, falling = measures(output, "level"), measures(output, "rise"), measures(output, "fall")
    found = []
    for cycle in cycles:
        level = measured_value(levels, "level", cycle)
        if level >= half_vdd:
            raise CheckError(f"OUTP and OUTN were not reset at clock edge {cycle} "
                             f"(the higher is at {level:.3f} V), so no decision is made")
        found.append(max(settling_time(rising, "rise", cycle, period),
                         settling_time(falling, "fall", cycle, period)))
    return found


def greatest_delay(delays):
    if not delays:
        raise CheckError("no cycle was measured")
    return max(delays)


def simulate_corner(spec, corner, netlist, library, timeout=RUN_TIMEOUT_S):
    output = run_ngspice(delay_deck(spec, corner, netlist, library), timeout, prefix="check_delay_")
    return greatest_delay(parse_delays(output, spec.vin / 2, 2 * high_phase_s(corner)))


def simulate_delays(spec, netlist=NETLIST, jobs=JOBS, timeout=RUN_TIMEOUT_S):
    """Greatest delay in s or CheckError, by corner"""
    library = bench_inputs(netlist)
    tasks = {
        corner.name: (lambda corner=corner: simulate_corner(spec, corner, netlist, library, timeout))
        for corner in delay_corners(spec)
    }
    return run_all(tasks, min(jobs, JOBS))


def predicted_delays(predicted, corners):
    """prediction.delay_ns, by corner"""
    return positive_figures(member(predicted, "delay_ns", "prediction"), corners, "prediction.delay_ns")


def judge_delays(simulated_ns, predicted_ns, high_phase_ns):
    return [DelayRow(corner, finite(simulated, f"simulated delay at {corner}"), predicted_ns[corner],
                     high_phase_ns[corner])
            for corner, simulated in simulated_ns.items()]


def delay_verdict(row):
    problems = []
    if not row.in_band:
        problems.append(f"ratio outside {DELAY_RATIO[0]:g} to {DELAY_RATIO[1]:g}")
    if not row.in_high_phase:
        problems.append(f"not below {HIGH_PHASE_SHARE:g} of the high phase")
    return ", ".join(problems) or "pass"


def delay_table(rows, errors=None):
    """Rows, then the corners that failed to simulate"""
    lines = [f"{'corner':10} {'clock MHz':>9} {'simulated ns':>12} {'predicted ns':>12} {'sim/pred':>8} "
             f"{'high phase ns':>13}  verdict"]
    for row in rows:
        lines.append(f"{row.corner:10} {500 / row.high_phase_ns:9.3f} {row.simulated_ns:12.3f} "
                     f"{row.predicted_ns:12.3f} {row.ratio:8.2f} {row.high_phase_ns:13.3f}  {delay_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} {'-':>9} {'-':>12} {'-':>12} {'-':>8} {'-':>13}  FAIL, {error}")
    lines.append(f"Delay from CLK at 50 % to the later of Q and QB within {RAIL_MARGIN * 100:g} % of its rail.")
    lines.append(f"{' and '.join(SKEWS)} are not corners of the specification and run at the "
                 f"{SKEW_CLOCK_CORNER} ceiling clock.")
    return "\n".join(lines)


def check_delay(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=NETLIST, jobs=JOBS):
    """Rows of the simulated corners, and the errors of the others"""
    spec = load_specification(spec_path)
    corners = delay_corners(spec)
    predicted = predicted_delays(prediction(sizing, spec_path), [corner.name for corner in corners])
    high_phase_ns = {corner.name: high_phase_s(corner) * 1e9 for corner in corners}
    results = simulate_delays(spec, netlist, jobs)
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    simulated = {name: result * 1e9 for name, result in results.items() if name not in errors}
    return judge_delays(simulated, predicted, high_phase_ns), errors
