import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from athwart_sizer import paths, sizing_file, technology, templating
from athwart_sizer.devices import resistor_units_of
from athwart_sizer.sizing_file import TERMINALS, SizingError, is_resistor
from athwart_sizer.spec import write_atomically
from athwart_sizer.technology import MODELS, RESISTOR_TERMINALS, SYMBOLS, resistor_model, resistor_models

# SCHEMATIC GRID
PORT_X = -160
PORT_PITCH = 40
DEVICE_X = 120
DEVICE_PITCH = 280
ROW_PITCH = 200
PIN_PITCH = 20
STUB = 20
BULK_STUB = 100
RESISTORS_PER_LINE = 12


class ViewError(Exception):
    pass


# SIZING FILE

def load_sizing(path):
    try:
        cells = sizing_file.load_sizing(path)
    except SizingError as error:
        raise ViewError(str(error)) from None
    for name, cell in cells.items():
        for instance in cell.get("instances", []):
            if not instance["name"].upper().startswith("X"):
                raise ViewError(f"{path}: cells.{name}: instance {instance['name']}: "
                                "a subcircuit instance name must start with X")
    order(cells, path)
    return cells


def order(cells, path=paths.SIZING):
    """Cell names with every subcell ahead of its users."""
    done = []

    def visit(name, above):
        if name in above:
            raise ViewError(f"{path}: cell {name} contains itself")
        if name in done:
            return
        for instance in cells[name].get("instances", []):
            visit(instance["cell"], above + (name,))
        done.append(name)

    for name in cells:
        visit(name, ())
    return done


def subcells(cells):
    return {instance["cell"] for cell in cells.values() for instance in cell.get("instances", [])}


def port_kinds(cells, name):
    """ipin, opin or iopin for each port, from the terminals each port's net reaches."""
    cell = cells[name]
    reached = {port: set() for port in cell["ports"]}
    for device in cell.get("devices", []):
        if device.get("dummy"):
            continue
        for terminal, kind in terminal_kinds(device):
            if device[terminal] in reached:
                reached[device[terminal]].add(kind)
    for instance in cell.get("instances", []):
        inner = port_kinds(cells, instance["cell"])
        for pin, net in instance["pins"].items():
            if net in reached:
                reached[net].add({"iopin": "b", "ipin": "g", "opin": "ds"}[inner[pin]])
    return {port: "iopin" if "b" in kinds else "ipin" if kinds <= {"g"} else "opin" for port, kinds in reached.items()}


def terminal_kinds(device):
    """Each terminal with the port kind it gives: a gate is an input, a resistor end is passive."""
    if is_resistor(device):
        return [(terminal, "b") for terminal in RESISTOR_TERMINALS]
    return [(terminal, "b" if terminal == "b" else "g" if terminal == "g" else "ds") for terminal in TERMINALS]


# DRAWING

def symbol_pins(cells, name):
    kinds = port_kinds(cells, name)
    left = [port for port in cells[name]["ports"] if kinds[port] != "opin"]
    right = [port for port in cells[name]["ports"] if kinds[port] == "opin"]
    rows = max(len(left), len(right))
    top = -PIN_PITCH * (rows + 1) // 2 // 10 * 10
    pins = []
    for port in cells[name]["ports"]:
        on_left = kinds[port] != "opin"
        row = (left if on_left else right).index(port)
        pins.append({
            "name": port,
            "direction": {"ipin": "in", "opin": "out", "iopin": "inout"}[kinds[port]],
            "x": -150 if on_left else 150,
            "y": top + PIN_PITCH * (row + 1),
            "stub": -130 if on_left else 130,
            "text_x": -125 if on_left else 125,
            "text_flip": 0 if on_left else 1,
        })
    return {"pins": pins, "top": top, "bottom": top + PIN_PITCH * (rows + 1)}


def kit_terminals():
    """Pin points of the kit's transistor symbols, by device type and terminal."""
    terminals = {}
    for kind, model in SYMBOLS.items():
        path = kit_symbols() / f"{model}.sym"
        if not path.is_file():
            raise ViewError(f"{path}: the kit's symbol is missing")
        boxes = re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([DGSB])\b", path.read_text())
        terminals[kind] = {name.lower(): (round((float(x1) + float(x2)) / 2), round((float(y1) + float(y2)) / 2))
                           for x1, y1, x2, y2, name in boxes}
        if sorted(terminals[kind]) != sorted(TERMINALS):
            raise ViewError(f"{path}: expected pins D, G, S and B")
    return terminals


def stub(dx, dy):
    """Wire from a terminal to its label, clear of the symbol's own text."""
    if dy:
        return 0, STUB if dy > 0 else -STUB
    return (BULK_STUB, 0) if dx > 0 else (0, 0)


def drawing(cells, name):
    cell = cells[name]
    terminals = kit_terminals()
    kinds = port_kinds(cells, name)
    ports = [{"name": port, "kind": kinds[port], "x": PORT_X, "y": PORT_PITCH * index} for index, port in enumerate(cell["ports"])]
    instances, devices, labels, wires = [], [], [], []
    y = 0

    # subcells
    for instance in cell.get("instances", []):
        shape = symbol_pins(cells, instance["cell"])
        y -= shape["top"]
        instances.append({"name": instance["name"], "symbol": f"{instance['cell']}.sym", "x": DEVICE_X + 150, "y": y})
        for pin in shape["pins"]:
            labels.append({"net": instance["pins"][pin["name"]], "x": DEVICE_X + 150 + pin["x"], "y": y + pin["y"],
                           "rotation": 0, "flip": 1 if pin["x"] > 0 else 0})
        y += shape["bottom"] + ROW_PITCH // 2

    # one row per group, one instance per unit
    groups = {}
    for device in cell.get("devices", []):
        groups.setdefault(device.get("group", ""), []).append(device)
    for members in groups.values():
        y += ROW_PITCH // 2
        if any(is_resistor(device) for device in members):
            if not all(is_resistor(device) for device in members):
                raise ViewError(f"cell {name}: group {members[0].get('group', '')!r} mixes resistors and transistors")
            more_devices, more_labels, more_wires = resistor_row(members, y)
            devices += more_devices
            labels += more_labels
            wires += more_wires
            y = max(device["y"] for device in more_devices) + ROW_PITCH // 2
            continue
        column = 0
        for device in members:
            for unit in range(device["units"]):
                x = DEVICE_X + DEVICE_PITCH * column
                column += 1
                devices.append({
                    "name": device["name"] if device["units"] == 1 else f"{device['name']}_{unit + 1}",
                    "symbol": f"sky130_fd_pr/{SYMBOLS[device['type']]}.sym",
                    "model": SYMBOLS[device["type"]],
                    "w": templating.number(device["w"]),
                    "l": templating.number(device["l"]),
                    "x": x,
                    "y": y,
                    "resistor": False,
                })
                for terminal, (dx, dy) in terminals[device["type"]].items():
                    ex, ey = stub(dx, dy)
                    start, end = (x + dx, y + dy), (x + dx + ex, y + dy + ey)
                    if start != end:
                        wires.append({"start": start, "end": end})
                    labels.append({"net": device[terminal], "x": end[0], "y": end[1], "rotation": 0, "flip": int(dx > 0)})
        y += ROW_PITCH // 2
    return {"ports": ports, "instances": instances, "devices": devices, "labels": labels, "wires": wires}


def resistor_terminals(model):
    """Pin points of a kit resistor symbol, by sizing-file terminal."""
    path = kit_symbols() / f"{model}.sym"
    if not path.is_file():
        raise ViewError(f"{path}: the kit's symbol is missing")
    boxes = re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([PMB])\b", path.read_text())
    pins = {name: (round((float(x1) + float(x2)) / 2), round((float(y1) + float(y2)) / 2)) for x1, y1, x2, y2, name in boxes}
    if sorted(pins) != ["B", "M", "P"]:
        raise ViewError(f"{path}: expected pins P, M and B")
    return {"p": pins["P"], "n": pins["M"], "b": pins["B"]}


def resistor_row(members, top):
    """One kit symbol per unit resistor, in lines of RESISTORS_PER_LINE, series units named NAME_0 .. NAME_N-1."""
    devices, labels, wires = [], [], []
    units = resistor_units_of({"devices": members})
    for index, unit in enumerate(units):
        model = resistor_model(unit.type, unit.w).removeprefix("sky130_fd_pr__")
        line, column = divmod(index, RESISTORS_PER_LINE)
        x, y = DEVICE_X + DEVICE_PITCH * column, top + ROW_PITCH * line
        devices.append({"name": unit.name, "symbol": f"sky130_fd_pr/{model}.sym", "model": model,
                        "l": templating.number(unit.l), "x": x, "y": y, "resistor": True})
        for terminal, (dx, dy) in resistor_terminals(model).items():
            ex, ey = stub(dx, dy)
            start, end = (x + dx, y + dy), (x + dx + ex, y + dy + ey)
            if start != end:
                wires.append({"start": start, "end": end})
            labels.append({"net": unit.net(terminal), "x": end[0], "y": end[1], "rotation": 0, "flip": int(dx > 0)})
    return devices, labels, wires


def environment():
    templates = templating.environment()
    templates.filters["braced"] = lambda text: "{" + str(text) + "}"
    return templates


def write_views(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    templates = environment()
    written = []
    for name in order(cells):
        schematic = folder / f"{name}.sch"
        schematic.write_text(templates.get_template("schematic_cell.sch.j2").render(drawing(cells, name)))
        written.append(schematic)
        if name in subcells(cells):
            symbol = folder / f"{name}.sym"
            symbol.write_text(templates.get_template("symbol_cell.sym.j2").render(symbol_pins(cells, name)))
            written.append(symbol)
    return written


# NETLISTING

def kit_symbols():
    try:
        return technology.xschem_folder() / "sky130_fd_pr"
    except technology.KitError as error:
        raise ViewError(str(error)) from None


def rc_file():
    try:
        return technology.xschem_rc()
    except technology.KitError as error:
        raise ViewError(str(error)) from None


def netlist(name, schematics, netlists):
    """Run xschem in batch on one schematic and return the netlist path."""
    if not shutil.which("xschem"):
        raise ViewError("xschem is not on PATH")
    netlists.mkdir(parents=True, exist_ok=True)
    target = netlists / f"{name}.spice"
    target.unlink(missing_ok=True)
    # Run with a private HOME holding an empty .xschem, because xschem can exit 1 with no netlist without one
    # and a user's own library would leak into the build otherwise.
    with tempfile.TemporaryDirectory(prefix="xschem_home_") as home:
        (Path(home) / ".xschem").mkdir()
        environment = {**os.environ, "HOME": home, "XSCHEM_USER_LIBRARY_PATH": str(schematics.resolve())}
        command = xschem_command(name, schematics, netlists)
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.is_file():
        raise ViewError(f"xschem failed on {name}.sch (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    text = relative_paths(target.read_text(), netlists)
    check_netlist(name, text)
    target.write_text(text)
    return target


def xschem_command(name, schematics, netlists):
    # Keep the undo buffer in memory, because runs started together clash on the one on disk.
    # top_is_subckt writes the top cell as a real .subckt instead of a commented one.
    return ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc_file()),
            "--tcl", "set top_is_subckt 1; set undo_type memory",
            "-o", str(netlists.resolve()), "-N", f"{name}.spice", str((schematics / f"{name}.sch").resolve())]


def relative_paths(text, netlists):
    """Replace the absolute paths of xschem's sch_path and sym_path comments, which differ between machines."""
    def relative(match):
        return match[1] + os.path.relpath(match[2], netlists.resolve())
    return re.sub(r"(?m)^(\*\* s[cy][hm]_path: )(/\S*)$", relative, text)


def check_netlist(name, text):
    """Allow only the kit's transistors and subcircuits of our own, with no multiplier on the latter."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    if name not in defined:
        raise ViewError(f"netlist of {name} has no .subckt {name}")
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if not line.strip() or line[0] in "*.":
            continue
        words = [word for word in re.findall(r"(?:'[^']*'|\S)+", line) if "=" not in word]
        if line[0].upper() != "X":
            raise ViewError(f"netlist of {name} holds a non-kit element: {line}")
        if words[-1] in defined:
            if re.search(r"(?i)\bm\s*=", line):
                raise ViewError(f"netlist of {name} gives a multiplier to {words[0]}")
        elif words[-1] not in set(MODELS.values()) | resistor_models():
            raise ViewError(f"netlist of {name} holds an unknown device: {line}")


# COMMANDS

def build(sizing=paths.SIZING, out=paths.BUILD):
    cells = load_sizing(sizing)
    schematics, netlists = Path(out) / "xschem", Path(out) / "netlist"
    files = write_views(cells, schematics)
    for name in order(cells):
        files.append(netlist(name, schematics, netlists))
    return files


def commit(files, out=paths.BUILD, design=paths.DESIGN):
    copied = []
    for path in files:
        target = Path(design) / path.relative_to(out)
        target.parent.mkdir(parents=True, exist_ok=True)
        write_atomically(target, path.read_bytes().decode())
        copied.append(target)
    return copied


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer views",
                                     description="Write xschem schematics and symbols from the sizing file and netlist them with xschem.")
    parser.add_argument("--sizing", type=Path, default=paths.SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--out", type=Path, default=paths.BUILD, help="build folder (default build)")
    parser.add_argument("--commit", action="store_true", help="copy the views to design/xschem and design/netlist")
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        files = build(options.sizing, options.out)
        if options.commit:
            files = commit(files, options.out)
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for path in files:
        print(path)
    print(f"views: {len(files)} files in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
