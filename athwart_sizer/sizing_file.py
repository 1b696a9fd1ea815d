import json
import math
import re
from pathlib import Path

from athwart_sizer.technology import GRID_UM, MINIMUM_LENGTH, MINIMUM_WIDTH, MODELS

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TERMINALS = ("d", "g", "s", "b")


class SizingError(ValueError):
    pass


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None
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


def check_device(where, device):
    if not isinstance(device, dict):
        raise SizingError(f"{where}: not a table")
    if not isinstance(device.get("name"), str) or not NET.fullmatch(device["name"]):
        raise SizingError(f"{where}.name: missing or not a name")
    if device.get("type") not in MODELS:
        raise SizingError(f"{where}.type: {device.get('type')!r} is not one of {', '.join(MODELS)}")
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
