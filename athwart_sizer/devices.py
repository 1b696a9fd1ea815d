import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import templating

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
BUILD = ROOT / "build"
TEMPLATE = "devices_generate.tcl.j2"
MANIFEST = "devices.json"

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
MINIMUM_WIDTH = 0.42
MINIMUM_LENGTH = 0.15
GRID = 0.005
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
TERMINALS = ("d", "g", "s", "b")
MAGIC_TIMEOUT = 600


class SizingError(ValueError):
    pass


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    """One transistor of the layout: a unit of a sizing-file device."""
    name: str
    device: str
    type: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    group: str
    dummy: bool

    @property
    def cell(self):
        return device_cell(self.type, self.w, self.l)

    def net(self, terminal):
        return getattr(self, terminal)


# SIZING FILE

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
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise SizingError(f"{where}.{key}: {value} um is off the {GRID} um manufacturing grid")
    units = device.get("units", 1)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizingError(f"{where}.units: {units!r} is not a positive whole number")
    if not isinstance(device.get("group", ""), str):
        raise SizingError(f"{where}.group: not a string")
    if not isinstance(device.get("dummy", False), bool):
        raise SizingError(f"{where}.dummy: not true or false")


def units_of(cell):
    """Every unit transistor of a cell, in sizing-file order."""
    result = []
    for device in cell.get("devices", []):
        count = device.get("units", 1)
        for index in range(count):
            result.append(Unit(
                name=f"{device['name']}_{index}" if count > 1 else device["name"],
                device=device["name"],
                type=device["type"],
                d=device["d"], g=device["g"], s=device["s"], b=device["b"],
                w=float(device["w"]), l=float(device["l"]),
                group=device.get("group", device["name"]),
                dummy=bool(device.get("dummy", False)),
            ))
    return result


# DEVICE CELLS

def micron_text(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def device_cell(kind, w, l):
    return f"{kind}_w{micron_text(w)}_l{micron_text(l)}"


def distinct_devices(cells):
    found = {}
    for cell in cells.values():
        for unit in units_of(cell):
            found.setdefault(unit.cell, {"cell": unit.cell, "type": unit.type,
                                         "model": MODELS[unit.type],
                                         "w": round(unit.w, 3), "l": round(unit.l, 3)})
    return [found[name] for name in sorted(found)]


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise DeviceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def magicrc():
    path = pdk_root() / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise DeviceError(f"{path}: Magic start-up file of the kit not found (check PDK_ROOT)")
    return path


def script_text(devices, folder):
    environment = templating.environment()
    entries = [dict(device, path=str((folder / f"{device['cell']}.gds").resolve())) for device in devices]
    return environment.get_template(TEMPLATE).render(devices=entries)


def generate(devices, folder):
    """Draws each device with Magic's generator and writes folder/CELL.gds."""
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        (folder / f"{device['cell']}.gds").unlink(missing_ok=True)
    rcfile = magicrc()
    with tempfile.TemporaryDirectory(prefix="devices_") as scratch:
        script = Path(scratch) / "generate.tcl"
        script.write_text(script_text(devices, folder))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
        try:
            result = subprocess.run(command, cwd=scratch, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise DeviceError(f"magic took over {MAGIC_TIMEOUT} s") from None
        log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    missing = [device["cell"] for device in devices if not (folder / f"{device['cell']}.gds").is_file()]
    if result.returncode != 0 or missing:
        tail = "\n".join(log.splitlines()[-15:])
        raise DeviceError(f"magic exited with {result.returncode}, missing {', '.join(missing) or 'nothing'}\n{tail}")
    return [folder / f"{device['cell']}.gds" for device in devices]


def build(sizing, folder):
    cells = load_sizing(sizing)
    devices = distinct_devices(cells)
    files = generate(devices, folder)
    manifest = {"sizing": str(sizing), "devices": devices}
    (folder / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return files


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer devices",
                                     description="Draw one GDS per distinct device of the sizing file with Magic's kit generators.")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--out", type=Path, default=BUILD / "devices", help="device folder (default build/devices)")
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        files = build(options.sizing, options.out)
    except (SizingError, DeviceError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for path in files:
        print(path)
    print(f"devices: {len(files)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
