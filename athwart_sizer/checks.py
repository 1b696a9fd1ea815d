import argparse
import csv
import json
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, paths, sizing_file, templating
from athwart_sizer.simulate import (RUN_TIMEOUT_S, SPICEINIT, SimulationError, corner_header, kit_library,
                                    measured_value, measured_window, measures, number_text, run_ngspice,
                                    single_measure)
from athwart_sizer.spec import Corner, SpecError, load_spec

NETLIST = paths.netlist("main_comparator")

# BANDS
DELAY_RATIO = (0.75, 1.3)  # simulated delay over predicted
SUPPLY_RATIO = (0.75, 1.45)  # simulated current over predicted
SIGMA_RATIO = (0.6, 1.35)  # measured sigma over predicted
# upper end twice the lower, so a factor of 2 moves every passing ratio out
TRIP_SIGMA_RATIO = (0.7, 1.4)  # measured trip sigma over predicted
KICK_RATIO = (0.7, 1.4)  # simulated kick at tt over predicted
HIGH_PHASE_SHARE = 0.5

# DELAY BENCH
CYCLES = 8
FIRST_MEASURED = 2
STEPS_PER_PERIOD = 2000
JOBS = 3
RAIL_MARGIN = 0.1  # of VDD, Q and QB settled

# SKEWS
# not corners of the specification, so they run at the tt ceiling clock
SKEWS = ("sf", "fs")
SKEW_TEMPERATURE_C = 27.0
SKEW_CLOCK_CORNER = "tt"

# SUPPLY BENCH
SKIPPED_CYCLES = 2
SUPPLY_CORNER = "tt"
SUPPLY_JOBS = 2
WINDOW_TOLERANCE = 1e-3
# keep one edge time at both clocks, since a slower edge adds crowbar charge
SUPPLY_EDGE_S = 100e-12

# SIGNOFF REPORT
SIGMA_ROW = "comparator_offset_sigma"
SIGMA_SAMPLES = 40
TRIP_ROW = "vout_accuracy_mc"
TRIP_SAMPLES = 40
VALUES = Path("spec") / "values.csv"  # beside report.json
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")

# LADDER
LADDER_CELL = "ladder"
LADDER_PORTS = ("VOUT", "VH", "VFB", "VL", "VSS")
TAPS = ("VH", "VFB", "VL")
TAP_TOLERANCE_MV = 1.0
LADDER_CORNER = "tt"

# KICK AND FOLLOW BENCH
SENSE_CELL = "sense"
SENSE_PORTS = ("VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB")
SENSE_NETS = ("VFB", "VREFC")
KICK_PREDICTED_CORNER = "tt"
KICK_JOBS = 3  # one run per corner
KICK_EDGE_S = 100e-12
SEARCH_SPAN_V = 8e-3  # at VOUT, each side of the ladder's estimate
SEARCH_STEPS = 8  # each way
DECISION_READ = 0.9  # of a period after the edge
KICK_EDGES = (2, 3, 4)
SETTLE_CYCLES = 4
FOLLOW_STEP_V = 5e-3  # each side of the trip point
FOLLOW_CYCLES = 3
# hold the time step to 0.25 ns, since at 1 ns the comparator decided wrongly against 4 mV
MAX_STEP_S = 0.25e-9


# the runs' own class, so a run that fails fails its check
CheckError = SimulationError


def environment():
    return templating.environment(trim_blocks=True, lstrip_blocks=True)


def read_text(path, what):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise CheckError(f"{what} {path} is missing") from None
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"{what} {path} is not UTF-8 text (byte {error.start})") from None


def read_json(path, what):
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{what} {path} is not valid JSON ({error})") from None


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} is not a finite number: {value!r}")
    return float(value)


def member(data, key, where):
    if not isinstance(data, dict):
        raise CheckError(f"{where} is not a table")
    if key not in data:
        raise CheckError(f"{where}.{key} is missing")
    return data[key]


def prediction(path=paths.SIZING, spec=None):
    """prediction of the sizing file, read once, refused when written from another specification than spec"""
    document = sizing_file.read_document(path) if spec is None else sizing_file.check_specification(path, spec)
    return member(document, "prediction", str(path))


def within(ratio, band):
    # open, so a ratio on a limit fails
    return band[0] < ratio < band[1]


# DELAY


def delay_corners(spec):
    """Specification's corners, then the skews"""
    try:
        ceiling = spec.corner(SKEW_CLOCK_CORNER).clock_ceiling_mhz
    except KeyError:
        raise CheckError(f"the specification has no corner {SKEW_CLOCK_CORNER}") from None
    names = {corner.name for corner in spec.corners}
    skews = tuple(Corner(name, name, SKEW_TEMPERATURE_C, ceiling) for name in SKEWS if name not in names)
    return tuple(spec.corners) + skews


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


def delay_values(spec, corner, netlist, library):
    period = 2 * high_phase_s(corner)
    first_edge = period / 2
    edge = period / 200
    vref = spec.vref
    points = alternating_input(spec, period, first_edge, edge)
    return {
        "corner": corner.name,
        "library": Path(library),
        "process": corner.process,
        "temperature": corner.temperature_c,
        "vdd": spec.vin,
        "netlist": Path(netlist).resolve(),
        "period": period,
        "first_edge": first_edge,
        "edge": edge,
        "high_time": period / 2 - edge,
        "vref": vref,
        "input_points": points,
        "measured": [(cycle, first_edge + (cycle - 1) * period, *settling_outputs(cycle))
                     for cycle in range(FIRST_MEASURED, CYCLES + 1)],
        "step": period / STEPS_PER_PERIOD,
        "stop_time": first_edge + CYCLES * period,
        "half_vdd": spec.vin / 2,
        "high_level": (1 - RAIL_MARGIN) * spec.vin,
        "low_level": RAIL_MARGIN * spec.vin,
    }


def delay_deck(spec, corner, netlist, library):
    return environment().get_template("check_delay.sp.j2").render(**delay_values(spec, corner, netlist, library))


def settling_time(found, name, cycle, period):
    value = measured_value(found, name, cycle)
    if value <= 0:
        raise CheckError(f"measure {name}_{cycle} is not a positive delay: {value!r}")
    # refuse a crossing found in a later cycle
    if value >= period:
        raise CheckError(f"measure {name}_{cycle} is {value:.4g} s, past the next clock edge, "
                         f"so the output did not settle in cycle {cycle}")
    return value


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


def bench_inputs(netlist):
    """Model library, once the netlist is found"""
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} is missing (make views)")
    return kit_library()


def run_all(tasks, jobs):
    """Result or CheckError of each named task"""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except CheckError as error:
                results[name] = error
    return results


def simulate_delays(spec, netlist=NETLIST, jobs=JOBS, timeout=RUN_TIMEOUT_S):
    """Greatest delay in s or CheckError, by corner"""
    library = bench_inputs(netlist)
    tasks = {
        corner.name: (lambda corner=corner: simulate_corner(spec, corner, netlist, library, timeout))
        for corner in delay_corners(spec)
    }
    return run_all(tasks, min(jobs, JOBS))


def positive_figures(table, keys, where):
    values = {}
    for key in keys:
        path = f"{where}.{key}"
        values[key] = finite(member(table, key, where), path)
        if values[key] <= 0:
            raise CheckError(f"{path} is not positive: {values[key]!r}")
    return values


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
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        raise CheckError(str(error)) from None
    corners = delay_corners(spec)
    predicted = predicted_delays(prediction(sizing, spec_path), [corner.name for corner in corners])
    high_phase_ns = {corner.name: high_phase_s(corner) * 1e9 for corner in corners}
    results = simulate_delays(spec, netlist, jobs)
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    simulated = {name: result * 1e9 for name, result in results.items() if name not in errors}
    return judge_delays(simulated, predicted, high_phase_ns), errors


# SUPPLY CURRENT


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
    corner = spec.corner(SUPPLY_CORNER)
    period = 1.0 / clock_hz
    first_edge = period / 2
    edge = SUPPLY_EDGE_S
    stop_time = first_edge + CYCLES * period
    return {
        "clock_hz": clock_hz,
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
        "window": (first_edge + SKIPPED_CYCLES * period, stop_time),
        "step": period / STEPS_PER_PERIOD,
        "stop_time": stop_time,
    }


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
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        raise CheckError(str(error)) from None
    try:
        clocks = supply_clocks(spec)
    except KeyError:
        raise CheckError(f"the specification has no corner {SUPPLY_CORNER}") from None
    predicted = predicted_supplies(prediction(sizing, spec_path), list(clocks))
    results = simulate_supplies(spec, netlist, jobs, timeout)
    errors = {figure: result for figure, result in results.items() if isinstance(result, CheckError)}
    simulated = {figure: result * 1e6 for figure, result in results.items() if figure not in errors}
    return judge_supplies(simulated, predicted, clocks), errors, clocks


# OFFSET SIGMA


@dataclass(frozen=True)
class SigmaResult:
    measured_mv: float
    predicted_mv: float
    samples: int
    band: tuple = SIGMA_RATIO

    @property
    def ratio(self):
        return self.measured_mv / self.predicted_mv

    @property
    def passed(self):
        return within(self.ratio, self.band)


def report_verdict(report):
    verdict = member(report, "verdict", "report")
    if verdict not in VERDICTS:
        raise CheckError(f"report.verdict is {verdict!r}, not one of {', '.join(VERDICTS)}, "
                         "so signoff did not judge the block")
    return verdict


def text_sigma(text, where):
    """Leading mV figure of the row's text, and half its last printed digit"""
    match = re.match(r"\s*(-?\d+(?:\.(\d+))?) mV\b", text)
    if not match:
        raise CheckError(f"{where}.text begins with no figure in mV: {text!r}")
    return float(match.group(1)), 0.5 * 10.0 ** -len(match.group(2) or "")


def passed_row(report, name):
    """Spec check, text and place of the row name, refused unless judged and passed"""
    report_verdict(report)
    spec = member(member(report, "checks", "report"), "spec", "report.checks")
    items = member(spec, "items", "report.checks.spec")
    if not isinstance(items, list):
        raise CheckError("report.checks.spec.items is not a list")
    rows = [item for item in items if isinstance(item, dict) and item.get("name") == name]
    if not rows:
        raise CheckError(f"report.checks.spec.items has no row {name}")
    if len(rows) > 1:
        raise CheckError(f"report.checks.spec.items has {len(rows)} rows {name}")
    where = f"report.checks.spec.items[{name}]"
    status = member(rows[0], "status", where)
    if status != "pass":
        raise CheckError(f"{where}.status is {status!r}, not 'pass'")
    text = member(rows[0], "text", where)
    if not isinstance(text, str):
        raise CheckError(f"{where}.text is not text: {text!r}")
    return spec, text, where


def report_sigma(report):
    """Sigma in mV and sample count of the offset row"""
    spec, text, where = passed_row(report, SIGMA_ROW)
    match = re.search(r"\bsigma of (\d+) samples\b", text)
    if not match:
        raise CheckError(f"{where}.text names no sigma over samples: {text!r}")
    samples = int(match.group(1))
    if samples != SIGMA_SAMPLES:
        raise CheckError(f"{where} covers {samples} samples, not {SIGMA_SAMPLES}")
    written, tolerance = text_sigma(text, where)
    figures = member(spec, "figures", "report.checks.spec")
    figure = member(figures, f"spec.{SIGMA_ROW}", "report.checks.spec.figures")
    figure_where = f"report.checks.spec.figures.spec.{SIGMA_ROW}"
    sigma = finite(member(figure, "value", figure_where), f"{figure_where}.value")
    if sigma <= 0:
        raise CheckError(f"{figure_where}.value is not a positive sigma: {sigma!r}")
    # allow the rounding of the printed figure, and a little for binary fractions
    if abs(sigma - written) > tolerance * (1 + 1e-6):
        raise CheckError(f"{where}.text gives {written:g} mV but {figure_where}.value is {sigma!r}")
    return sigma, samples


def check_offset(report=paths.SIGNOFF_REPORT, sizing=paths.SIZING):
    measured, samples = report_sigma(read_json(report, "signoff report"))
    predicted = finite(member(prediction(sizing), "offset_sigma_mv", "prediction"), "prediction.offset_sigma_mv")
    if predicted <= 0:
        raise CheckError(f"prediction.offset_sigma_mv is not positive: {predicted!r}")
    return SigmaResult(measured, predicted, samples)


def sigma_table(result, name):
    verdict = "pass" if result.passed else f"ratio outside {result.band[0]:g} to {result.band[1]:g}"
    figure = f"{name} sigma, {result.samples} samples"
    return "\n".join([
        f"{'figure':26} {'measured mV':>11} {'predicted mV':>12} {'meas/pred':>9}  verdict",
        f"{figure:26} {result.measured_mv:11.3f} {result.predicted_mv:12.3f} {result.ratio:9.2f}  {verdict}",
    ])


def offset_table(result):
    return sigma_table(result, "offset")


# NETLIST PORTS


def read_netlist(netlist):
    return read_text(netlist, "netlist")


def netlist_lines(text):
    """Lines with their continuations joined, comments dropped"""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuit(netlist, cell, ports, nets=()):
    """Port order of cell in the netlist, refused unless it has exactly ports and holds nets"""
    lines = netlist_lines(read_netlist(netlist))
    heads = [index for index, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == cell]
    if not heads:
        raise CheckError(f"netlist {netlist} defines no subcircuit {cell}")
    if len(heads) > 1:
        raise CheckError(f"netlist {netlist} defines subcircuit {cell} {len(heads)} times")
    found = [word for word in lines[heads[0]].split()[2:] if "=" not in word]
    upper = [port.upper() for port in found]
    for port in ports:
        if port not in upper:
            raise CheckError(f"subcircuit {cell} in {netlist} has no port {port}")
    for port in found:
        if port.upper() not in ports:
            raise CheckError(f"subcircuit {cell} in {netlist} has a port {port} that the check does not drive")
    if len(set(upper)) != len(upper):
        raise CheckError(f"subcircuit {cell} in {netlist} lists a port twice")
    body = set()
    for line in lines[heads[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            break
        body.update(word.upper() for word in line.split()[1:] if "=" not in word)
    for net in nets:
        if net not in body:
            raise CheckError(f"subcircuit {cell} in {netlist} has no net {net}")
    return [port.upper() for port in found]


def sizing_document(sizing, spec):
    try:
        return sizing_file.check_specification(sizing, spec)
    except sizing_file.SizingError as error:
        raise CheckError(str(error)) from None


def positive(table, key, where):
    value = finite(member(table, key, where), f"{where}.{key}")
    if value <= 0:
        raise CheckError(f"{where}.{key} is not positive: {value!r}")
    return value


def load_specification(spec_path):
    try:
        return load_spec(spec_path)
    except SpecError as error:
        raise CheckError(str(error)) from None


# LADDER TAPS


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


# TRIP SIGMA


def read_values(path, row):
    """Values of row in signoff's values.csv, by place"""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise CheckError(f"signoff values {path} are missing") from None
    except OSError as error:
        raise CheckError(f"signoff values {path} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise CheckError(f"signoff values {path} are not UTF-8 text (byte {error.start})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CheckError(f"signoff values {path} do not begin with row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise CheckError(f"signoff values {path} line {number} has {len(line)} fields, not 5")
        if line[0] != row:
            continue
        where = f"signoff values {path} line {number}"
        if line[3] != "mV":
            raise CheckError(f"{where} is in {line[3]!r}, not mV")
        if line[1] in values:
            raise CheckError(f"{where} repeats {line[1]!r}")
        values[line[1]] = number_text(line[2], f"{where} value")
    return values


def report_trip_values(report, values_path):
    """The trip row's sample values in mV, held against the row's text and figure"""
    spec, text, where = passed_row(report, TRIP_ROW)
    match = re.search(r";\s*(\d+) values from (\S+) to (\S+?)(?:,|$)", text)
    if not match:
        raise CheckError(f"{where}.text names no values over samples: {text!r}")
    count = int(match.group(1))
    if count != TRIP_SAMPLES:
        raise CheckError(f"{where} covers {count} samples, not {TRIP_SAMPLES}")
    least = number_text(match.group(2), f"{where}.text least value")
    greatest = number_text(match.group(3), f"{where}.text greatest value")
    figure_where = f"report.checks.spec.figures.spec.{TRIP_ROW}"
    figure = member(member(spec, "figures", "report.checks.spec"), f"spec.{TRIP_ROW}", "report.checks.spec.figures")
    worst = finite(member(figure, "value", figure_where), f"{figure_where}.value")
    values = list(read_values(values_path, TRIP_ROW).values())
    if len(values) != count:
        raise CheckError(f"signoff values {values_path} hold {len(values)} values of {TRIP_ROW}, "
                         f"but {where}.text counts {count}")
    # the text prints five significant digits
    for name, found, written in (("least", min(values), least), ("greatest", max(values), greatest)):
        if float(f"{found:.5g}") != written:
            raise CheckError(f"{where}.text gives {written:g} mV as the {name} value, "
                             f"but {values_path} holds {found:.7g} mV")
    if not any(math.isclose(value, worst, rel_tol=1e-9, abs_tol=1e-12) for value in values):
        raise CheckError(f"{figure_where}.value {worst!r} is not among the values in {values_path}")
    return values


def check_trip(report=paths.SIGNOFF_REPORT, sizing=paths.SIZING):
    report = Path(report)
    values = report_trip_values(read_json(report, "signoff report"), report.parent / VALUES)
    predicted = positive(prediction(sizing), "trip_sigma_mv", "prediction")
    return SigmaResult(statistics.stdev(values), predicted, len(values), TRIP_SIGMA_RATIO)


def trip_table(result):
    return sigma_table(result, "trip")


# KICK AND FOLLOW


class NoTripPoint(CheckError):
    pass


@dataclass(frozen=True)
class SensePrediction:
    vref_v: float
    kick_mv: dict
    kick_bound_mv: float
    follow_lead_ns: float
    follow_bound_ns: float


@dataclass(frozen=True)
class SenseRow:
    corner: str
    kick_mv: float
    split_mv: float
    predicted: SensePrediction
    trip_v: float = None
    dead_band_mv: float = None
    follow_up_ns: float = None
    follow_down_ns: float = None
    no_trip: str = ""

    @property
    def predicted_kick_mv(self):
        return self.predicted.kick_mv[self.corner]

    @property
    def ratio(self):
        return self.kick_mv / self.predicted_kick_mv

    @property
    def in_band(self):
        return self.corner != KICK_PREDICTED_CORNER or within(self.ratio, KICK_RATIO)

    @property
    def kick_held(self):
        return self.kick_mv < self.predicted.kick_bound_mv

    @property
    def follow_held(self):
        if self.follow_up_ns is None or self.follow_down_ns is None:
            return False
        return max(self.follow_up_ns, self.follow_down_ns) < self.predicted.follow_bound_ns

    @property
    def passed(self):
        return not self.no_trip and self.in_band and self.kick_held and self.follow_held


def sense_prediction(document, corners, period_ns, where="sizing"):
    vref = positive(document, "vref_v", where)
    predicted = member(member(document, "prediction", where), "sense", "prediction")
    kick = positive_figures(member(predicted, "kick_mv", "prediction.sense"), corners, "prediction.sense.kick_mv")
    figures = positive_figures(predicted, ("kick_bound_mv", "follow_lead_ns", "follow_bound_ns"), "prediction.sense")
    if figures["follow_lead_ns"] >= period_ns:
        raise CheckError(f"prediction.sense.follow_lead_ns is {figures['follow_lead_ns']:g} ns, "
                         f"not shorter than the steady clock's period of {period_ns:g} ns")
    if figures["follow_bound_ns"] <= figures["follow_lead_ns"]:
        raise CheckError("prediction.sense.follow_bound_ns is not longer than follow_lead_ns")
    return SensePrediction(vref, kick, **figures)


def sense_clock(spec, clock_hz=None):
    period = 1.0 / (clock_hz or spec.steady_clock_hz)
    return {"period": period, "first_edge": period / 2, "edge": KICK_EDGE_S, "high_time": period / 2 - KICK_EDGE_S}


def edge_time(clock, index):
    return clock["first_edge"] + index * clock["period"]


def staircase(levels, clock):
    """PWL points holding levels[i] over clock edge i, each changed half a period before its edge"""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = edge_time(clock, index) - clock["period"] / 2
        points += [(change, levels[index - 1]), (change + KICK_EDGE_S, levels[index])]
    return points


def search_offsets():
    """VOUT about the estimate at each searching edge, up then down"""
    step = 2 * SEARCH_SPAN_V / SEARCH_STEPS
    up = [-SEARCH_SPAN_V + index * step for index in range(SEARCH_STEPS + 1)]
    return up, [-offset for offset in up]


def first_search_edge():
    return KICK_EDGES[-1] + 1


def common_values(spec, corner, netlist, library, ports, vref, clock_hz=None):
    clock = sense_clock(spec, clock_hz)
    return {
        "corner": corner.name,
        "header": corner_header(corner.name),
        "library": Path(library),
        "process": corner.process,
        "temperature": corner.temperature_c,
        "vdd": spec.vin,
        "vref": vref,
        "netlist": Path(netlist).resolve(),
        "ports": ports,
        "step": clock["period"] / STEPS_PER_PERIOD,
        "max_step": MAX_STEP_S,
        **clock,
    }


def search_values(spec, corner, netlist, library, ports, vref, clock_hz=None):
    values = common_values(spec, corner, netlist, library, ports, vref, clock_hz)
    up, down = search_offsets()
    start = first_search_edge()
    offsets = [0.0] * start + up + down
    values.update({
        "vout": spec.vout,
        "stair_points": staircase(offsets, values),
        "windows": [(index, edge_time(values, index), edge_time(values, index) + values["period"] / 2)
                    for index in KICK_EDGES],
        "decisions": [(index, edge_time(values, start + index) + DECISION_READ * values["period"])
                      for index in range(len(up) + len(down))],
        "stop_time": edge_time(values, len(offsets)),
    })
    return values


def search_deck(spec, corner, netlist, library, ports, vref, clock_hz=None):
    values = search_values(spec, corner, netlist, library, ports, vref, clock_hz)
    return environment().get_template("check_kick_search.sp.j2").render(**values)


def largest_swing(output, name, edges=KICK_EDGES):
    """Largest move in V of name's trace over an edge's high phase, from its value at the edge"""
    before, high, low = (measures(output, f"{name}_{part}") for part in ("before", "high", "low"))
    swings = []
    for edge in edges:
        start = measured_value(before, f"{name}_before", edge)
        swings.append(max(measured_value(high, f"{name}_high", edge) - start,
                          start - measured_value(low, f"{name}_low", edge)))
    return max(swings)


def parse_search(output, vdd):
    """Kick and input difference in V, the ladder's estimate in V, and whether Q was high after each
    searching edge on the way up and on the way down"""
    kick, split = largest_swing(output, "vfb"), largest_swing(output, "split")
    estimate = single_measure(output, "estimate")
    found = measures(output, "decision")
    up, down = search_offsets()
    decided = [measured_value(found, "decision", index) > vdd / 2 for index in range(len(up) + len(down))]
    return kick, split, estimate, decided[:len(up)], decided[len(up):]


def trip_point(estimate, rising, falling):
    """Trip point in V and the dead band in V, from the decisions on the way up and on the way down"""
    up, down = search_offsets()
    span_mv = SEARCH_SPAN_V * 1e3
    if rising[0]:
        raise NoTripPoint(f"Q was high at {estimate + up[0]:.4f} V on the way up, "
                          f"so the trip point lies more than {span_mv:g} mV below the ladder's estimate")
    if not rising[-1]:
        raise NoTripPoint(f"Q was still low at {estimate + up[-1]:.4f} V on the way up, "
                          f"so the trip point lies more than {span_mv:g} mV above the ladder's estimate")
    if not falling[0]:
        raise NoTripPoint(f"Q was low at {estimate + down[0]:.4f} V at the top of the search")
    if falling[-1]:
        raise NoTripPoint(f"Q was still high at {estimate + down[-1]:.4f} V on the way down, "
                          f"so the trip point lies more than {span_mv:g} mV below the ladder's estimate")
    first_high = max(index for index, high in enumerate(rising) if not high) + 1
    first_low = max(index for index, high in enumerate(falling) if high) + 1
    rising_trip = estimate + (up[first_high - 1] + up[first_high]) / 2
    falling_trip = estimate + (down[first_low - 1] + down[first_low]) / 2
    return (rising_trip + falling_trip) / 2, rising_trip - falling_trip


def follow_values(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz=None):
    values = common_values(spec, corner, netlist, library, ports, vref, clock_hz)
    up_time = edge_time(values, SETTLE_CYCLES) - lead_s
    down_time = edge_time(values, 2 * SETTLE_CYCLES) - lead_s
    low, high = trip - FOLLOW_STEP_V, trip + FOLLOW_STEP_V
    values.update({
        "vout_points": [(0.0, low), (up_time, low), (up_time + KICK_EDGE_S, high),
                        (down_time, high), (down_time + KICK_EDGE_S, low)],
        "up_time": up_time,
        "down_time": down_time,
        "high_level": (1 - RAIL_MARGIN) * spec.vin,
        "stop_time": edge_time(values, 2 * SETTLE_CYCLES + FOLLOW_CYCLES),
    })
    return values


def follow_deck(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz=None):
    values = follow_values(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz)
    return environment().get_template("check_kick_follow.sp.j2").render(**values)


def follow_time(output, name, before_name, vdd):
    """Seconds from the step to the new decision, refused when the output was not low before it"""
    before = single_measure(output, before_name)
    if before >= RAIL_MARGIN * vdd:
        raise CheckError(f"measure {before_name} is {before:.3f} V, so the output was not low before the step")
    value = single_measure(output, name)
    if value <= 0:
        raise CheckError(f"measure {name} is not a positive time: {value!r}")
    return value


def parse_follow(output, vdd):
    """Seconds to follow the upward and the downward step"""
    return (follow_time(output, "follow_up", "q_before_up", vdd),
            follow_time(output, "follow_down", "qb_before_down", vdd))


def simulate_sense_corner(spec, corner, netlist, library, ports, predicted, timeout=RUN_TIMEOUT_S):
    output = run_ngspice(search_deck(spec, corner, netlist, library, ports, predicted.vref_v), timeout,
                         prefix="check_kick_search_")
    kick, split, estimate, rising, falling = parse_search(output, spec.vin)
    figures = {"corner": corner.name, "kick_mv": kick * 1e3, "split_mv": split * 1e3, "predicted": predicted}
    try:
        trip, dead_band = trip_point(estimate, rising, falling)
    except NoTripPoint as error:
        return SenseRow(**figures, no_trip=str(error))
    lead = predicted.follow_lead_ns * 1e-9
    output = run_ngspice(follow_deck(spec, corner, netlist, library, ports, predicted.vref_v, trip, lead), timeout,
                         prefix="check_kick_follow_")
    follow_up, follow_down = parse_follow(output, spec.vin)
    return SenseRow(**figures, trip_v=trip, dead_band_mv=dead_band * 1e3, follow_up_ns=follow_up * 1e9,
                    follow_down_ns=follow_down * 1e9)


def check_kick(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=paths.EXTRACTED / "sense.spice", jobs=KICK_JOBS,
               timeout=RUN_TIMEOUT_S, corners=None):
    """Rows of the simulated corners, the errors of the others, and the prediction"""
    spec = load_specification(spec_path)
    names = [corner.name for corner in spec.corners]
    if KICK_PREDICTED_CORNER not in names:
        raise CheckError(f"the specification has no corner {KICK_PREDICTED_CORNER}")
    predicted = sense_prediction(sizing_document(sizing, spec_path), names, 1e9 / spec.steady_clock_hz, str(sizing))
    ports = subcircuit(netlist, SENSE_CELL, SENSE_PORTS, SENSE_NETS)
    library = kit_library()
    tasks = {
        corner.name: (lambda corner=corner: simulate_sense_corner(spec, corner, netlist, library, ports, predicted,
                                                                  timeout))
        for corner in spec.corners if corners is None or corner.name in corners
    }
    results = run_all(tasks, min(jobs, KICK_JOBS))
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    rows = [result for name, result in results.items() if name not in errors]
    return rows, errors, predicted


def kick_verdict(row):
    problems = [row.no_trip] if row.no_trip else []
    if not row.kick_held:
        problems.append("kick over its bound")
    if not row.no_trip and not row.follow_held:
        problems.append("follow over its bound")
    if not row.in_band:
        problems.append(f"kick ratio outside {KICK_RATIO[0]:g} to {KICK_RATIO[1]:g}")
    return ", ".join(problems) or "pass"


def optional(value, width, digits):
    return f"{'-':>{width}}" if value is None else f"{value:{width}.{digits}f}"


def kick_table(rows, errors=None, predicted=None):
    """Rows, then the corners that failed to simulate, then the bounds"""
    lines = [f"{'corner':10} {'kick mV':>8} {'predicted mV':>12} {'sim/pred':>8} {'VFB-VREFC mV':>12} {'trip V':>8} "
             f"{'dead band mV':>12} {'follow up ns':>12} {'follow down ns':>14}  verdict"]
    for row in rows:
        lines.append(f"{row.corner:10} {row.kick_mv:8.3f} {row.predicted_kick_mv:12.3f} {row.ratio:8.2f} "
                     f"{row.split_mv:12.3f} {optional(row.trip_v, 8, 5)} {optional(row.dead_band_mv, 12, 3)} "
                     f"{optional(row.follow_up_ns, 12, 2)} {optional(row.follow_down_ns, 14, 2)}  {kick_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} {'-':>8} {'-':>12} {'-':>8} {'-':>12} {'-':>8} {'-':>12} {'-':>12} {'-':>14}  "
                     f"FAIL, {error}")
    if predicted is not None:
        lines.append(f"Kick bound {predicted.kick_bound_mv:g} mV, and the ratio band "
                     f"{KICK_RATIO[0]:g} to {KICK_RATIO[1]:g} at {KICK_PREDICTED_CORNER} only.")
        lines.append(f"Follow bound {predicted.follow_bound_ns:g} ns from a {FOLLOW_STEP_V * 2e3:g} mV step of VOUT "
                     f"{predicted.follow_lead_ns:g} ns before a rising edge.")
    lines.append("Kick and VFB-VREFC are the largest moves over the high phase from their values at the rising edge, "
                 "with VOUT where the ladder puts VFB at VREF.")
    lines.append(f"Trip point from a search both ways in steps of {2e3 * SEARCH_SPAN_V / SEARCH_STEPS:g} mV of VOUT.")
    return "\n".join(lines)


# TRIP AND KICK AT THE CEILING
CEILING_JOBS = 3  # one per corner
CEILING_TIMEOUT_S = 900
CEILING_HOLD_LIMIT = 24  # the read window must stay inside one ceiling high phase
LEVEL_SETTLE_SHARE = 0.75  # of the steady period, from a level's change to the edge that samples it
FOLLOW_LEAD_SHARE = 0.25  # of the ceiling period, as the steady lead is of the steady period
TRIP_FIGURES = ("trip_below_mv", "trip_above_mv", "vout_error_mv")
TRIP_SPANS_MV = {name: span * 1e3 for name, _, _, span, _, _ in benches.TRIP_PASSES}


@dataclass(frozen=True)
class TripFigures:
    below_mv: float
    above_mv: float
    error_mv: float
    undecided: str = ""


@dataclass(frozen=True)
class CeilingRow:
    corner: str
    ceiling_mhz: float
    hold: int
    steady: TripFigures
    ceiling: TripFigures
    kick_mv: float
    split_mv: float
    follow_up_ns: float
    follow_down_ns: float
    kick_bound_mv: float
    systematic_mv: float
    follow_bound_ns: float  # the sizer's, as at the steady rate

    @property
    def period_ns(self):
        return 1e3 / self.ceiling_mhz

    @property
    def lead_ns(self):
        return FOLLOW_LEAD_SHARE * self.period_ns

    @property
    def trip_shift_mv(self):
        return greatest_shift(self.steady, self.ceiling)

    @property
    def trip_held(self):
        return abs(self.trip_shift_mv) < self.systematic_mv

    @property
    def kick_held(self):
        return max(self.kick_mv, self.split_mv) < self.kick_bound_mv

    @property
    def follow_held(self):
        return max(self.follow_up_ns, self.follow_down_ns) < self.follow_bound_ns

    @property
    def passed(self):
        decided = not self.steady.undecided and not self.ceiling.undecided
        return decided and self.trip_held and self.kick_held and self.follow_held


def greatest_shift(steady, ceiling):
    """Shift in mV of the trip from below, from above or of the figure, whichever moved most, the first on a tie"""
    shifts = [ceiling.below_mv - steady.below_mv, ceiling.above_mv - steady.above_mv,
              ceiling.error_mv - steady.error_mv]
    return max(shifts, key=abs)


def ring_ceilings(document, corners, where="sizing"):
    """Ceiling clock in MHz by corner, from the sizer's ring prediction"""
    ring = member(member(document, "prediction", where), "ring_clock", "prediction")
    return positive_figures(member(ring, "ceiling_mhz", "prediction.ring_clock"), corners,
                            "prediction.ring_clock.ceiling_mhz")


def ceiling_hold(steady_hz, ceiling_hz):
    """Ceiling cycles per level of VOUT, the least count that lets a level stand before the edge that samples it
    at least as long as the trip bench gives it at the steady rate"""
    needed = LEVEL_SETTLE_SHARE / steady_hz
    for hold in range(1, CEILING_HOLD_LIMIT + 1):
        if (hold - 0.5) / ceiling_hz >= needed * (1 - 1e-9):
            return hold
    raise CheckError(f"a ceiling of {ceiling_hz / 1e6:g} MHz needs more than {CEILING_HOLD_LIMIT} cycles per level "
                     f"of VOUT to settle as at the steady {steady_hz / 1e6:g} MHz")


def replace_line(text, start, line):
    lines = text.split("\n")
    found = [index for index, old in enumerate(lines) if old.startswith(start)]
    if len(found) != 1:
        raise CheckError(f"the trip bench has {len(found)} lines beginning {start.strip()!r}, not one")
    lines[found[0]] = line
    return "\n".join(lines)


def held_trip_values(vout, vref, clock_hz, hold):
    """The trip bench's values with each level held for hold ceiling cycles

    A ceiling high phase ends where the bench reads each decision. VOUT changes right after that read, not a
    quarter period after the edge, since with several cycles per level the sampling edge comes after that quarter
    and would take the new level."""
    level_hz = clock_hz / hold
    values = benches.trip_values(vout, vref, level_hz, max_step_periods=benches.TRIP_MAX_STEP / hold)
    period = 1.0 / clock_hz
    edge = period / 200
    level_period = values["period"]
    values["changes"] = [{"start": values["first_edge"] + index * level_period + level_period / 2,
                          "end": values["first_edge"] + index * level_period + level_period / 2 + edge}
                         for index in range(len(values["changes"]))]
    # odd holds align the ceiling edges with the bench's first edge, even ones half a ceiling period later
    values["clock_delay"] = values["first_edge"] + ((hold - 1) / 2 % 1) * period
    values["clock_period"], values["clock_edge"] = period, edge
    return values


def trip_deck(spec, corner, netlist, library, ports, vref, clock_hz, hold=None):
    """The trip bench with the corner's models and the cell, as signoff runs it, or with each level held for hold
    cycles of clock_hz"""
    if hold is None:
        text = benches.render_trip(spec.vout, vref, clock_hz)
    else:
        values = held_trip_values(spec.vout, vref, clock_hz, hold)
        text = templating.environment(trim_blocks=True).get_template("bench_trip.sp.j2").render(**values)
        period, edge = values["clock_period"], values["clock_edge"]
        text = replace_line(text, "VCLK ", f"VCLK CLK 0 PULSE(0 {{vdd}} {values['clock_delay']:.9g} {edge:.9g} "
                                           f"{edge:.9g} {period / 2 - edge:.9g} {period:.9g})")
    text = replace_line(text, "XDUT ", f"XDUT {' '.join(ports)} sense")
    text = replace_line(text, ".endc", "let middle_mv = $middle_v * 1000\nprint middle_mv\n.endc")
    title, body = text.split("\n", 1)
    return "\n".join([title, *corner_header(corner.name), f".param vdd = {spec.vin:g}",
                      f".include {Path(netlist).resolve()}", body])


def parse_trip(output, rate):
    """Both approaches and the figure, marked undecided where a fine pass printed an end of its range"""
    below, above, error, middle = (single_measure(output, name) for name in (*TRIP_FIGURES, "middle_mv"))
    farther = below if abs(below) >= abs(above) else above
    if error != farther:
        raise CheckError(f"vout_error_mv is {error:g} mV, not the farther of {below:g} and {above:g} mV")
    for name, found, centre in (("below", below, middle), ("above", above, below)):
        span = TRIP_SPANS_MV[name]
        if abs(found - centre) >= span * (1 - 1e-6):
            return TripFigures(below, above, error, f"the {name} pass at {rate} printed {found:.3f} mV, an end of "
                                                    f"its +-{span:g} mV about {centre:.3f} mV")
    return TripFigures(below, above, error)


def simulate_ceiling_corner(spec, corner, netlist, library, ports, predicted, ceiling_hz, timeout=CEILING_TIMEOUT_S):
    def trip(clock_hz, hold, rate):
        deck = trip_deck(spec, corner, netlist, library, ports, predicted.vref_v, clock_hz, hold)
        return parse_trip(run_ngspice(deck, timeout, prefix="check_ceiling_trip_", init=SPICEINIT), rate)

    hold = ceiling_hold(spec.steady_clock_hz, ceiling_hz)
    steady = trip(spec.steady_clock_hz, None, "the steady rate")
    ceiling = trip(ceiling_hz, hold, "the ceiling")
    output = run_ngspice(search_deck(spec, corner, netlist, library, ports, predicted.vref_v, ceiling_hz), timeout,
                         prefix="check_ceiling_kick_")
    kick, split = parse_search(output, spec.vin)[:2]
    # place the follow steps about the steady trip where the ceiling one is undecided
    placed = steady if ceiling.undecided else ceiling
    trip_v = spec.vout + (placed.below_mv + placed.above_mv) / 2e3
    output = run_ngspice(follow_deck(spec, corner, netlist, library, ports, predicted.vref_v, trip_v,
                                     FOLLOW_LEAD_SHARE / ceiling_hz, ceiling_hz), timeout,
                         prefix="check_ceiling_follow_")
    follow_up, follow_down = parse_follow(output, spec.vin)
    return CeilingRow(corner.name, ceiling_hz / 1e6, hold, steady, ceiling, kick * 1e3, split * 1e3,
                      follow_up * 1e9, follow_down * 1e9, predicted.kick_bound_mv, spec.accuracy.systematic_mv,
                      predicted.follow_bound_ns)


def check_ceiling(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=paths.EXTRACTED / "sense.spice",
                  jobs=CEILING_JOBS, timeout=CEILING_TIMEOUT_S, corners=None):
    """Rows of the simulated corners and the errors of the others"""
    spec = load_specification(spec_path)
    names = [corner.name for corner in spec.corners]
    document = sizing_document(sizing, spec_path)
    predicted = sense_prediction(document, names, 1e9 / spec.steady_clock_hz, str(sizing))
    ceilings = ring_ceilings(document, names, str(sizing))
    ports = subcircuit(netlist, SENSE_CELL, SENSE_PORTS, SENSE_NETS)
    library = kit_library()
    tasks = {
        corner.name: (lambda corner=corner: simulate_ceiling_corner(spec, corner, netlist, library, ports, predicted,
                                                                    ceilings[corner.name] * 1e6, timeout))
        for corner in spec.corners if corners is None or corner.name in corners
    }
    results = run_all(tasks, min(jobs, CEILING_JOBS))
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    return [result for name, result in results.items() if name not in errors], errors


def ceiling_verdict(row):
    problems = [figures.undecided for figures in (row.steady, row.ceiling) if figures.undecided]
    if not row.trip_held:
        problems.append(f"trip moved {row.systematic_mv:g} mV or more")
    if not row.kick_held:
        problems.append("kick over its bound")
    if not row.follow_held:
        problems.append("follow over its bound")
    return ", ".join(problems) or "pass"


def ceiling_table(rows, errors=None):
    """Rows, then the corners that failed to simulate, then the bounds"""
    lines = [f"{'corner':10} {'MHz':>5} {'hold':>4} {'steady mV':>17} {'ceiling mV':>17} {'shift mV':>8} "
             f"{'kick mV':>8} {'VFB-VREFC mV':>12} {'follow ns':>13} {'bound ns':>8}  verdict"]
    for row in rows:
        steady = f"{row.steady.below_mv:8.3f} {row.steady.above_mv:8.3f}"
        ceiling = f"{row.ceiling.below_mv:8.3f} {row.ceiling.above_mv:8.3f}"
        follow = f"{row.follow_up_ns:6.2f} {row.follow_down_ns:6.2f}"
        lines.append(f"{row.corner:10} {row.ceiling_mhz:5.1f} {row.hold:4d} {steady} {ceiling} "
                     f"{row.trip_shift_mv:8.3f} {row.kick_mv:8.3f} {row.split_mv:12.3f} {follow} "
                     f"{row.follow_bound_ns:8.2f}  {ceiling_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} {'-':>5} {'-':>4} {'-':>17} {'-':>17} {'-':>8} {'-':>8} {'-':>12} {'-':>13} "
                     f"{'-':>8}  FAIL, {error}")
    lines.append("Trips from below and from above, in mV of VOUT from the nominal, at the steady clock and at the "
                 "ceiling with each level of VOUT held for hold ceiling cycles.")
    lines.append("The shift is the largest move of either trip or of vout_error_mv, held within the systematic share.")
    lines.append("Kick and VFB-VREFC at the ceiling, held under the kick check's bound. Follow up and down, from a "
                 f"step of VOUT {FOLLOW_LEAD_SHARE:g} of the ceiling period before a rising edge.")
    return "\n".join(lines)


# COMMAND


def main(argv):
    if argv and argv[0] == "decision":
        from athwart_sizer import decision
        return decision.main(argv[1:])
    from athwart_sizer import ring_checks

    parser = argparse.ArgumentParser(prog="python -m athwart_sizer.checks",
                                     description="Compare simulated comparator and sense figures with the sizer's "
                                                 "prediction.")
    commands = parser.add_subparsers(dest="command", required=True)
    delay = commands.add_parser("delay", help="decision delay per corner against prediction.delay_ns")
    delay.add_argument("--spec", type=Path, default=paths.SPEC)
    delay.add_argument("--sizing", type=Path, default=paths.SIZING)
    delay.add_argument("--netlist", type=Path, default=NETLIST)
    delay.add_argument("--jobs", type=int, default=JOBS, help="parallel ngspice runs, at most 3")
    offset = commands.add_parser("offset", help="signoff's offset sigma against prediction.offset_sigma_mv")
    offset.add_argument("report", nargs="?", type=Path, default=paths.SIGNOFF_REPORT)
    offset.add_argument("--sizing", type=Path, default=paths.SIZING)
    supply = commands.add_parser("supply", help="tt supply current at the steady clock and the tt ceiling "
                                                "against prediction.supply_ua_*")
    supply.add_argument("--spec", type=Path, default=paths.SPEC)
    supply.add_argument("--sizing", type=Path, default=paths.SIZING)
    supply.add_argument("--netlist", type=Path, default=NETLIST)
    supply.add_argument("--jobs", type=int, default=SUPPLY_JOBS, help="parallel ngspice runs, at most 2")
    ladder = commands.add_parser("ladder", help="tt tap voltages at the specification's VOUT "
                                                "against prediction.ladder.taps_v")
    ladder.add_argument("--spec", type=Path, default=paths.SPEC)
    ladder.add_argument("--sizing", type=Path, default=paths.SIZING)
    ladder.add_argument("--netlist", type=Path, default=paths.EXTRACTED / "ladder.spice")
    trip = commands.add_parser("trip", help="signoff's trip point sigma against prediction.trip_sigma_mv")
    trip.add_argument("report", nargs="?", type=Path, default=paths.SIGNOFF_REPORT)
    trip.add_argument("--sizing", type=Path, default=paths.SIZING)
    kick = commands.add_parser("kick", help="kick on VFB and time to follow a step of VOUT per corner "
                                            "against prediction.sense")
    kick.add_argument("--spec", type=Path, default=paths.SPEC)
    kick.add_argument("--sizing", type=Path, default=paths.SIZING)
    kick.add_argument("--netlist", type=Path, default=paths.EXTRACTED / "sense.spice")
    kick.add_argument("--jobs", type=int, default=KICK_JOBS, help=f"parallel ngspice runs, at most {KICK_JOBS}")
    ceiling = commands.add_parser("ceiling", help="trip shift, kick and follow per corner with CLK at "
                                                  "prediction.ring_clock.ceiling_mhz")
    ceiling.add_argument("--spec", type=Path, default=paths.SPEC)
    ceiling.add_argument("--sizing", type=Path, default=paths.SIZING)
    ceiling.add_argument("--netlist", type=Path, default=paths.EXTRACTED / "sense.spice")
    ceiling.add_argument("--jobs", type=int, default=CEILING_JOBS, help=f"parallel corners, at most {CEILING_JOBS}")
    ring_commands = {
        "ring": "ring rates, CLK high phase and stage delays per corner against prediction.ring_clock and the "
                "decision table",
        "ring-startup": "steady ring rate per corner against the least that the sizer's first estimate of start-up "
                        "allows",
    }
    for name, words in ring_commands.items():
        ring = commands.add_parser(name, help=words)
        ring.add_argument("--spec", type=Path, default=paths.SPEC)
        ring.add_argument("--sizing", type=Path, default=paths.SIZING)
        ring.add_argument("--netlist", type=Path, default=ring_checks.NETLIST)
        ring.add_argument("--decisions", type=Path, default=ring_checks.DECISION,
                          help="the comparator's decision table")
        ring.add_argument("--jobs", type=int, default=ring_checks.JOBS,
                          help=f"parallel ngspice runs, at most {ring_checks.JOBS}")
    options = parser.parse_args(argv)

    try:
        if options.command == "delay":
            rows, errors = check_delay(options.spec, options.sizing, options.netlist, options.jobs)
            print(delay_table(rows, errors))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "supply":
            rows, errors, clocks = check_supply(options.spec, options.sizing, options.netlist, options.jobs)
            print(supply_table(rows, errors, clocks))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ladder":
            rows = check_ladder(options.spec, options.sizing, options.netlist)
            print(ladder_table(rows))
            passed = all(row.passed for row in rows)
        elif options.command == "trip":
            result = check_trip(options.report, options.sizing)
            print(trip_table(result))
            passed = result.passed
        elif options.command == "ring":
            rows, errors = ring_checks.check_ring(options.spec, options.sizing, options.netlist, options.decisions,
                                                  options.jobs)
            print(ring_checks.ring_table(rows, errors))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ring-startup":
            rows, errors = ring_checks.check_ring(options.spec, options.sizing, options.netlist, options.decisions,
                                                  options.jobs)
            print(ring_checks.startup_table(rows, errors))
            passed = not errors and all(row.oscillates and row.startup_held for row in rows)
        elif options.command == "kick":
            rows, errors, predicted = check_kick(options.spec, options.sizing, options.netlist, options.jobs)
            print(kick_table(rows, errors, predicted))
            passed = not errors and all(row.passed for row in rows)
        elif options.command == "ceiling":
            rows, errors = check_ceiling(options.spec, options.sizing, options.netlist, options.jobs)
            print(ceiling_table(rows, errors))
            passed = not errors and bool(rows) and all(row.passed for row in rows)
        else:
            result = check_offset(options.report, options.sizing)
            print(offset_table(result))
            passed = result.passed
    except (CheckError, sizing_file.SizingError) as error:
        print(f"checks {options.command}: {error}", file=sys.stderr)
        return 1
    print(f"checks {options.command}: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
