import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import paths, technology, templating
from athwart_sizer.sizing_file import SizingError, is_resistor, load_sizing, series_nets
from athwart_sizer.technology import MODELS, RESISTORS, resistor_model

TEMPLATE = "devices_generate.tcl.j2"
MANIFEST = "devices.json"

MAGIC_TIMEOUT = 600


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


def units_of(cell):
    """Every unit transistor of a cell, in sizing-file order."""
    result = []
    for device in cell.get("devices", []):
        if is_resistor(device):
            continue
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


@dataclass(frozen=True)
class ResistorUnit:
    """One unit resistor of the layout, from p to n over body b."""
    name: str
    device: str
    type: str
    p: str
    n: str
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


def resistor_units_of(cell):
    """Every unit resistor of a cell: NAME_0 .. NAME_N-1 of a series or parallel entry."""
    result = []
    for device in cell.get("devices", []):
        if not is_resistor(device):
            continue
        nets = series_nets(device)
        count = device.get("series", 1) * device.get("units", 1)
        for index in range(count):
            link = index if device.get("series", 1) > 1 else 0
            result.append(ResistorUnit(
                name=f"{device['name']}_{index}" if count > 1 else device["name"],
                device=device["name"],
                type=device["type"],
                p=nets[link], n=nets[link + 1], b=device["b"],
                w=float(device["w"]), l=float(device["l"]),
                group=device.get("group", device["name"]),
                dummy=bool(device.get("dummy", False)),
            ))
    return result


def all_units(cell):
    return units_of(cell) + resistor_units_of(cell)


# DEVICE CELLS

def micron_text(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def device_cell(kind, w, l):
    return f"{kind}_w{micron_text(w)}_l{micron_text(l)}"


def distinct_devices(cells):
    found = {}
    for cell in cells.values():
        for unit in all_units(cell):
            model = resistor_model(unit.type, unit.w) if isinstance(unit, ResistorUnit) else MODELS[unit.type]
            found.setdefault(unit.cell, {"cell": unit.cell, "type": unit.type, "model": model,
                                         "w": round(unit.w, 3), "l": round(unit.l, 3)})
    return [found[name] for name in sorted(found)]


def magicrc():
    try:
        return technology.magic_rc()
    except technology.KitError as error:
        raise DeviceError(str(error)) from None


def script_text(devices, folder):
    environment = templating.environment()
    entries = [dict(device, path=str((folder / f"{device['cell']}.gds").resolve()), resistor=device["type"] in RESISTORS)
               for device in devices]
    return environment.get_template(TEMPLATE).render(devices=entries)


def generate(devices, folder):
    """Draws each device with Magic's generator and writes folder/CELL.gds."""
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")
    rcfile = magicrc()
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        (folder / f"{device['cell']}.gds").unlink(missing_ok=True)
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
    parser.add_argument("--sizing", type=Path, default=paths.SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--out", type=Path, default=paths.DEVICES, help="device folder (default build/devices)")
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
