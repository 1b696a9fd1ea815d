import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import paths, sizing_file, technology, templating
from athwart_sizer.spec import Corner, SpecError, load_spec

NETLIST = paths.netlist("main_comparator")

# BANDS
DELAY_RATIO = (0.75, 1.3)  # simulated delay over predicted
SUPPLY_RATIO = (0.75, 1.45)  # simulated current over predicted
SIGMA_RATIO = (0.6, 1.35)  # measured sigma over predicted
HIGH_PHASE_SHARE = 0.5

# DELAY BENCH
CYCLES = 8
FIRST_MEASURED = 2
STEPS_PER_PERIOD = 2000
RUN_TIMEOUT_S = 300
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
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")


class CheckError(Exception):
    pass


def environment():
    return templating.environment(trim_blocks=True, lstrip_blocks=True)


def read_json(path, what):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise CheckError(f"{what} {path} is missing") from None
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"{what} {path} is not UTF-8 text (byte {error.start})") from None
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


def measures(output, name):
    """Printed text of NAME_<cycle>, by cycle"""
    pattern = rf"^\s*{name}_(\d+)\s*=\s*(\S+)"
    return {int(match.group(1)): match.group(2) for match in re.finditer(pattern, output, re.MULTILINE)}


def measured_value(found, name, cycle):
    if cycle not in found:
        raise CheckError(f"measure {name}_{cycle} failed or is missing")
    try:
        value = float(found[cycle])
    except ValueError:
        raise CheckError(f"measure {name}_{cycle} is not a number: {found[cycle]!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"measure {name}_{cycle} is not finite: {found[cycle]!r}")
    return value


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


def run_ngspice(deck, timeout=RUN_TIMEOUT_S, prefix="check_delay_"):
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=folder,
                capture_output=True,
                text=True,
                timeout=timeout,
                env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
        except subprocess.TimeoutExpired:
            raise CheckError(f"ngspice did not finish within {timeout} s") from None
        except FileNotFoundError:
            raise CheckError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise CheckError(f"ngspice exited with {result.returncode}\n{tail}")
    return output


def simulate_corner(spec, corner, netlist, library, timeout=RUN_TIMEOUT_S):
    output = run_ngspice(delay_deck(spec, corner, netlist, library), timeout)
    return greatest_delay(parse_delays(output, spec.vin / 2, 2 * high_phase_s(corner)))


def bench_inputs(netlist):
    """Model library, once the netlist is found"""
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} is missing (make views)")
    try:
        return technology.model_library()
    except technology.KitError as error:
        raise CheckError(str(error)) from None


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


def single_measure(output, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise CheckError(f"measure {name} failed or is missing")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CheckError(f"measure {name} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"measure {name} is not finite: {match.group(1)!r}")
    return value


def measured_window(output, name):
    """Printed FROM and TO of NAME, in s"""
    match = re.search(rf"^\s*{name}\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise CheckError(f"measure {name} names no window")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise CheckError(f"measure {name} window is not a number: {match.group(1)!r} to {match.group(2)!r}") from None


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

    @property
    def ratio(self):
        return self.measured_mv / self.predicted_mv

    @property
    def passed(self):
        return within(self.ratio, SIGMA_RATIO)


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


def report_sigma(report):
    """Sigma in mV and sample count of the offset row"""
    report_verdict(report)
    spec = member(member(report, "checks", "report"), "spec", "report.checks")
    items = member(spec, "items", "report.checks.spec")
    if not isinstance(items, list):
        raise CheckError("report.checks.spec.items is not a list")
    rows = [item for item in items if isinstance(item, dict) and item.get("name") == SIGMA_ROW]
    if not rows:
        raise CheckError(f"report.checks.spec.items has no row {SIGMA_ROW}")
    if len(rows) > 1:
        raise CheckError(f"report.checks.spec.items has {len(rows)} rows {SIGMA_ROW}")
    where = f"report.checks.spec.items[{SIGMA_ROW}]"
    status = member(rows[0], "status", where)
    if status != "pass":
        raise CheckError(f"{where}.status is {status!r}, not 'pass'")
    text = member(rows[0], "text", where)
    if not isinstance(text, str):
        raise CheckError(f"{where}.text is not text: {text!r}")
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


def offset_table(result):
    verdict = "pass" if result.passed else f"ratio outside {SIGMA_RATIO[0]:g} to {SIGMA_RATIO[1]:g}"
    figure = f"offset sigma, {result.samples} samples"
    return "\n".join([
        f"{'figure':26} {'measured mV':>11} {'predicted mV':>12} {'meas/pred':>9}  verdict",
        f"{figure:26} {result.measured_mv:11.3f} {result.predicted_mv:12.3f} {result.ratio:9.2f}  {verdict}",
    ])


# COMMAND


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer.checks",
                                     description="Compare simulated comparator figures with the sizer's prediction.")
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
