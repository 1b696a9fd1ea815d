import contextlib
import fcntl
import hashlib
import json
import math
import re
from pathlib import Path

from athwart_sizer.technology import (GRID_UM, MINIMUM_LENGTH, MINIMUM_WIDTH, MODELS, RESISTOR_MINIMUM_LENGTH,
                                      RESISTOR_TERMINALS, RESISTOR_WIDTHS, RESISTORS)

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TERMINALS = ("d", "g", "s", "b")


class SizingError(ValueError):
    pass


# SIZING AND REPORT PAIR

DIGEST = re.compile(r"[0-9a-f]{64}")
SIZING_ROW = re.compile(r"(?m)^\| Sizing file \| [^|]+ \| ([0-9a-f]{64}) \|$")
LOCK = ".sizing.lock"


def digest(data):
    return hashlib.sha256(data).hexdigest()


def specification_record(path):
    """Path relative to the project's root where it lies inside, and sha256 of the bytes."""
    path = Path(path)
    data = path.read_bytes()
    if path.is_absolute():
        with contextlib.suppress(ValueError):
            path = path.relative_to(Path.cwd())
    return {"path": path.as_posix(), "sha256": digest(data)}


def report_files(specification, sizing_path, sizing_text):
    return "\n".join([
        "## Files",
        "",
        "| File | Path | sha256 |",
        "|---|---|---|",
        f"| Specification | {specification['path']} | {specification['sha256']} |",
        f"| Sizing file | {Path(sizing_path).as_posix()} | {digest(sizing_text.encode())} |",
    ]) + "\n"


@contextlib.contextmanager
def locked(folder):
    """The sizer's lock on folder, held for a whole size step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / LOCK, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def read_document(path):
    """The sizing file's table, refused when it is the sizer's and its report describes another."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = path.read_bytes()
        document = json.loads(data)
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None
    # generated_by marks a sizer's file, which names its report and specification; hand-written test cases have none
    if isinstance(document, dict) and "generated_by" in document:
        check_record(path, document)
        check_report(path, document, digest(data))
    return document


def check_record(path, document):
    record = document.get("specification")
    if not (isinstance(record, dict) and isinstance(record.get("path"), str)
            and isinstance(record.get("sha256"), str) and DIGEST.fullmatch(record["sha256"])):
        raise SizingError(f"{path}: specification: missing or without path and sha256, run make size")
    if not isinstance(document.get("report"), str) or not document["report"]:
        raise SizingError(f"{path}: report: missing, run make size")


def check_report(path, document, sizing_digest):
    report = path.parent / document["report"]
    try:
        text = report.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: its report {report} is missing, run make size") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: its report {report} cannot be read ({error}), run make size") from None
    found = SIZING_ROW.findall(text)
    if len(found) != 1:
        raise SizingError(f"{report}: no single sizing file row with a sha256, run make size")
    if found[0] != sizing_digest:
        raise SizingError(f"{report} describes another sizing file than {path} "
                          f"(sha256 {found[0][:12]}, not {sizing_digest[:12]}), run make size")


def check_specification(sizing, spec):
    """The sizing document, refused when a sizer wrote it from another specification than spec."""
    document = read_document(sizing)
    if not isinstance(document, dict) or "generated_by" not in document:
        return document
    record = document["specification"]
    try:
        found = digest(Path(spec).read_bytes())
    except OSError as error:
        raise SizingError(f"{spec}: cannot be read ({error.strerror})") from None
    if found != record["sha256"]:
        raise SizingError(f"{sizing} was written from {record['path']} (sha256 {record['sha256'][:12]}), "
                          f"not from {spec} (sha256 {found[:12]}), run make size SPEC={spec}")
    return document


# CELLS

def load_sizing(path):
    data = read_document(path)
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise SizingError(f"{path}: no \"cells\" table")
    for name, cell in cells.items():
        check_cell(f"{path}: cells.{name}", cell, cells)
    return cells


def check_cell(where, cell, cells):
    if not isinstance(cell, dict):
        raise SizingError(f"{where}: not a table")
    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports:
        raise SizingError(f"{where}.ports: missing or empty")
    for port in ports:
        if not isinstance(port, str) or not NET.fullmatch(port):
            raise SizingError(f"{where}.ports: {port!r} is not a net name")
    if len(set(ports)) != len(ports):
        raise SizingError(f"{where}.ports: a port is listed twice")
    devices = cell.get("devices", [])
    instances = cell.get("instances", [])
    if not isinstance(devices, list):
        raise SizingError(f"{where}.devices: not a list")
    if not isinstance(instances, list):
        raise SizingError(f"{where}.instances: not a list")
    if not devices and not instances:
        raise SizingError(f"{where}: no devices and no instances")
    names = set()
    for index, device in enumerate(devices):
        check_device(f"{where}.devices[{index}]", device)
        if device["name"] in names:
            raise SizingError(f"{where}.devices[{index}].name: {device['name']} is used twice")
        names.add(device["name"])
    for index, instance in enumerate(instances):
        label = f"{where}.instances[{index}]"
        if not isinstance(instance, dict):
            raise SizingError(f"{label}: not a table")
        if not isinstance(instance.get("name"), str) or not NET.fullmatch(instance["name"]):
            raise SizingError(f"{label}.name: missing or not a name")
        child = instance.get("cell")
        if child not in cells:
            raise SizingError(f"{label}.cell: {child!r} is not a cell of the sizing file")
        pins = instance.get("pins")
        if not isinstance(pins, dict):
            raise SizingError(f"{label}.pins: missing or not a table")
        child_ports = cells[child].get("ports") or []
        if sorted(pins) != sorted(child_ports):
            raise SizingError(f"{label}.pins: must map exactly the ports of {child}")
        for pin, net in pins.items():
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise SizingError(f"{label}.pins.{pin}: {net!r} is not a net name")
    check_series_nets(where, cell)


def check_device(where, device):
    if not isinstance(device, dict):
        raise SizingError(f"{where}: not a table")
    if not isinstance(device.get("name"), str) or not NET.fullmatch(device["name"]):
        raise SizingError(f"{where}.name: missing or not a name")
    if device.get("type") in RESISTORS:
        check_resistor(where, device)
        return
    if device.get("type") not in MODELS:
        raise SizingError(f"{where}.type: {device.get('type')!r} is not one of {', '.join([*MODELS, *RESISTORS])}")
    for terminal in TERMINALS:
        net = device.get(terminal)
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise SizingError(f"{where}.{terminal}: {net!r} is not a net name")
    for key, minimum in (("w", MINIMUM_WIDTH), ("l", MINIMUM_LENGTH)):
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{where}.{key}: {value!r} is not a number")
        if value < minimum - 1e-9:
            raise SizingError(f"{where}.{key}: {value} um is under the kit minimum of {minimum} um")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise SizingError(f"{where}.{key}: {value} um is off the {GRID_UM} um manufacturing grid")
    units = device.get("units", 1)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizingError(f"{where}.units: {units!r} is not a positive whole number")
    if not isinstance(device.get("group", ""), str):
        raise SizingError(f"{where}.group: not a string")
    if not isinstance(device.get("dummy", False), bool):
        raise SizingError(f"{where}.dummy: not true or false")


def is_resistor(device):
    return device.get("type") in RESISTORS


def series_nets(device):
    """Nets of a resistor from p to n through its series units: p, NAME_1 .. NAME_N-1, n."""
    count = device.get("series", 1)
    return [device["p"], *(f"{device['name']}_{index}" for index in range(1, count)), device["n"]]


def check_series_nets(where, cell):
    """Inner nets of series resistors are their own: no port and no other device uses them."""
    used = set(cell["ports"])
    for device in cell.get("devices", []):
        terminals = RESISTOR_TERMINALS if is_resistor(device) else TERMINALS
        used.update(device[terminal] for terminal in terminals)
    for instance in cell.get("instances", []):
        used.update(instance["pins"].values())
    for index, device in enumerate(cell.get("devices", [])):
        if is_resistor(device):
            for net in series_nets(device)[1:-1]:
                if net in used:
                    raise SizingError(f"{where}.devices[{index}].series: inner net {net} is used elsewhere in the cell")


def check_resistor(where, device):
    """A resistor entry: p, n and b nets, a kit body width, and series or parallel units."""
    for terminal in RESISTOR_TERMINALS:
        net = device.get(terminal)
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise SizingError(f"{where}.{terminal}: {net!r} is not a net name")
    for key in ("w", "l"):
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{where}.{key}: {value!r} is not a number")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise SizingError(f"{where}.{key}: {value} um is off the {GRID_UM} um manufacturing grid")
    if round(device["w"], 3) not in RESISTOR_WIDTHS:
        widths = ", ".join(str(width) for width in RESISTOR_WIDTHS)
        raise SizingError(f"{where}.w: {device['w']} um is not a kit body width ({widths} um)")
    if device["l"] < RESISTOR_MINIMUM_LENGTH - 1e-9:
        raise SizingError(f"{where}.l: {device['l']} um is under the kit minimum of {RESISTOR_MINIMUM_LENGTH} um")
    for key in ("series", "units"):
        count = device.get(key, 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizingError(f"{where}.{key}: {count!r} is not a positive whole number")
    if device.get("series", 1) > 1 and device.get("units", 1) > 1:
        raise SizingError(f"{where}.series: a resistor has series units or parallel units, not both")
    if not isinstance(device.get("group", ""), str):
        raise SizingError(f"{where}.group: not a string")
    if not isinstance(device.get("dummy", False), bool):
        raise SizingError(f"{where}.dummy: not true or false")
    if device.get("dummy") and not device["p"] == device["n"] == device["b"]:
        raise SizingError(f"{where}.dummy: a dummy resistor has p, n and b on one net")
