import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from athwart_sizer import paths, sizing_file, templating
from athwart_sizer.simulate import SimulationError, kit_library, measured_value, read_text
from athwart_sizer.spec import SpecError, load_spec

STEPS_PER_PERIOD = 2000  # in every bench
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")  # of a signoff report
# the runs' own class, so a run that fails fails its check
CheckError = SimulationError


# READERS


def environment():
    return templating.environment(trim_blocks=True, lstrip_blocks=True)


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


def positive(table, key, where):
    value = finite(member(table, key, where), f"{where}.{key}")
    if value <= 0:
        raise CheckError(f"{where}.{key} is not positive: {value!r}")
    return value


def positive_figures(table, keys, where):
    return {key: positive(table, key, where) for key in keys}


def within(ratio, band):
    # open, so a ratio on a limit fails
    return band[0] < ratio < band[1]


# SPECIFICATION AND SIZING


def load_specification(spec_path):
    try:
        return load_spec(spec_path)
    except SpecError as error:
        raise CheckError(str(error)) from None


def sizing_document(sizing, spec):
    try:
        return sizing_file.check_specification(sizing, spec)
    except sizing_file.SizingError as error:
        raise CheckError(str(error)) from None


def prediction(path=paths.SIZING, spec=None):
    """prediction of the sizing file, read once, refused when written from another specification than spec"""
    document = sizing_file.read_document(path) if spec is None else sizing_file.check_specification(path, spec)
    return member(document, "prediction", str(path))


# RUNS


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


def settling_time(found, name, cycle, period):
    value = measured_value(found, name, cycle)
    if value <= 0:
        raise CheckError(f"measure {name}_{cycle} is not a positive delay: {value!r}")
    # refuse a crossing found in a later cycle
    if value >= period:
        raise CheckError(f"measure {name}_{cycle} is {value:.4g} s, past the next clock edge, "
                         f"so the output did not settle in cycle {cycle}")
    return value


# SIGNOFF REPORT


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
