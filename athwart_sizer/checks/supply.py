from dataclasses import dataclass

from athwart_sizer import paths
from athwart_sizer.checks.common import (CheckError, bench_inputs, environment, finite, load_specification,
                                         positive_figures, prediction, run_all, within)
from athwart_sizer.checks.delay import NETLIST, comparator_values
from athwart_sizer.simulate import RUN_TIMEOUT_S, measured_window, run_ngspice, single_measure

# BAND
SUPPLY_RATIO = (0.75, 1.45)  # simulated current over predicted

# BENCH
SKIPPED_CYCLES = 2
SUPPLY_CORNER = "tt"
SUPPLY_JOBS = 2
WINDOW_TOLERANCE = 1e-3
# keep one edge time at both clocks, since a slower edge adds crowbar charge
SUPPLY_EDGE_S = 100e-12


@dataclass(frozen=True)
class SupplyRow:
    figure: str
    clock_hz: float
    simulated_ua: float
    predicted_ua: float

    @property
    def ratio(self):
        return self.simulated_ua / self.predicted_ua

    @property
    def passed(self):
        return within(self.ratio, SUPPLY_RATIO)


def supply_clocks(spec):
    """Clock in Hz, by figure"""
    return {
        "supply_ua_steady": spec.steady_clock_hz,
        f"supply_ua_ceiling_{SUPPLY_CORNER}": spec.clock_ceiling_hz[SUPPLY_CORNER],
    }


def supply_values(spec, clock_hz, netlist, library):
    period = 1.0 / clock_hz
    values = comparator_values(spec, spec.corner(SUPPLY_CORNER), netlist, library, period, SUPPLY_EDGE_S)
    values.update({
        "clock_hz": clock_hz,
        "window": (values["first_edge"] + SKIPPED_CYCLES * period, values["stop_time"]),
    })
    return values


def supply_deck(spec, clock_hz, netlist, library):
    return environment().get_template("check_supply.sp.j2").render(**supply_values(spec, clock_hz, netlist, library))


def parse_supply(output, window):
    """Average VDD current over the window, in A"""
    supply = single_measure(output, "supply")
    # check the window, since ngspice silently clips one past the end of the run
    start, end = measured_window(output, "supply")
    tolerance = WINDOW_TOLERANCE * (window[1] - window[0])
    if abs(start - window[0]) > tolerance or abs(end - window[1]) > tolerance:
        raise CheckError(f"measure supply averaged from {start:.6g} to {end:.6g} s, "
                         f"not over the whole periods from {window[0]:.6g} to {window[1]:.6g} s")
    if supply <= 0:
        raise CheckError(f"measure supply is not a current drawn from VDD: {supply!r}")
    return supply


def simulate_supply_run(spec, clock_hz, netlist, library, timeout=RUN_TIMEOUT_S):
    window = supply_values(spec, clock_hz, netlist, library)["window"]
    output = run_ngspice(supply_deck(spec, clock_hz, netlist, library), timeout, prefix="check_supply_")
    return parse_supply(output, window)


def simulate_supplies(spec, netlist=NETLIST, jobs=SUPPLY_JOBS, timeout=RUN_TIMEOUT_S):
    """Average VDD current in A or CheckError, by figure"""
    library = bench_inputs(netlist)
    tasks = {
        figure: (lambda clock_hz=clock_hz: simulate_supply_run(spec, clock_hz, netlist, library, timeout))
        for figure, clock_hz in supply_clocks(spec).items()
    }
    return run_all(tasks, min(jobs, SUPPLY_JOBS))


def predicted_supplies(predicted, figures):
    return positive_figures(predicted, figures, "prediction")


def judge_supplies(simulated_ua, predicted_ua, clocks_hz):
    return [SupplyRow(figure, clocks_hz[figure], finite(simulated, f"simulated {figure}"), predicted_ua[figure])
            for figure, simulated in simulated_ua.items()]


def supply_verdict(row):
    return "pass" if row.passed else f"ratio outside {SUPPLY_RATIO[0]:g} to {SUPPLY_RATIO[1]:g}"


def supply_table(rows, errors=None, clocks_hz=None):
    """Rows, then the figures that failed to simulate"""
    lines = [f"{'figure':20} {'clock MHz':>9} {'simulated uA':>12} {'predicted uA':>12} {'sim/pred':>8}  verdict"]
    for row in rows:
        lines.append(f"{row.figure:20} {row.clock_hz * 1e-6:9.3f} {row.simulated_ua:12.3f} {row.predicted_ua:12.3f} "
                     f"{row.ratio:8.2f}  {supply_verdict(row)}")
    for figure, error in (errors or {}).items():
        clock = f"{clocks_hz[figure] * 1e-6:9.3f}" if clocks_hz and figure in clocks_hz else f"{'-':>9}"
        lines.append(f"{figure:20} {clock} {'-':>12} {'-':>12} {'-':>8}  FAIL, {error}")
    return "\n".join(lines)


def check_supply(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=NETLIST, jobs=SUPPLY_JOBS, timeout=RUN_TIMEOUT_S):
    """Rows of the simulated figures, the errors of the others, and the clocks"""
    spec = load_specification(spec_path)
    try:
        clocks = supply_clocks(spec)
    except KeyError:
        raise CheckError(f"the specification has no corner {SUPPLY_CORNER}") from None
    predicted = predicted_supplies(prediction(sizing, spec_path), list(clocks))
    results = simulate_supplies(spec, netlist, jobs, timeout)
    errors = {figure: result for figure, result in results.items() if isinstance(result, CheckError)}
    simulated = {figure: result * 1e6 for figure, result in results.items() if figure not in errors}
    return judge_supplies(simulated, predicted, clocks), errors, clocks
