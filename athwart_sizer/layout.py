import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from athwart_sizer import paths, placement
from athwart_sizer.cells import BY_NAME
from athwart_sizer.devices import MANIFEST, all_units, resistor_units_of
from athwart_sizer.placement import LayoutError, classify, classify_resistor
from athwart_sizer.sizing_file import SizingError, load_sizing
from athwart_sizer.technology import DBU_UM


def load_devices(layout, folder, cells):
    manifest = folder / MANIFEST
    if not manifest.is_file():
        raise LayoutError(f"{manifest}: not found, run python -m athwart_sizer devices first")
    try:
        listed = {entry["cell"] for entry in json.loads(manifest.read_text())["devices"]}
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise LayoutError(f"{manifest}: unreadable ({error}), run python -m athwart_sizer devices again") from None
    devices = {}
    needed = sorted({unit.cell for cell in cells.values() for unit in all_units(cell)})
    resistors = {unit.cell for cell in cells.values() for unit in resistor_units_of(cell)}
    stale = [name for name in needed if name not in listed]
    if stale:
        raise LayoutError(f"{manifest}: no {', '.join(stale)}, run python -m athwart_sizer devices again")
    for name in needed:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path}: device GDS not found, run python -m athwart_sizer devices first")
        before = {cell.name for cell in layout.each_cell()}
        try:
            layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0].split(", in file:")[0]
            raise LayoutError(f"{path}: not a readable GDS ({reason}), "
                              "run python -m athwart_sizer devices again") from None
        cell = layout.cell(name)
        if cell is None or name in before:
            raise LayoutError(f"{path}: holds no cell named {name}")
        devices[name] = classify_resistor(layout, cell) if name in resistors else classify(layout, cell)
    return devices


def row_floorplan(layout, cell, devices, plans, cells):
    return placement.place_rows(layout, cell, devices, plans)


def build_cell(layout, name, cells, devices, plans):
    """Subcells first, then the cell's own floorplan, or the row placer for a cell that no cell module draws."""
    if name in plans:
        return plans[name]
    for instance in cells[name].get("instances", []):
        build_cell(layout, instance["cell"], cells, devices, plans)
    module = BY_NAME.get(name)
    floorplan = module.floorplan if module else row_floorplan
    plans[name] = floorplan(layout, dict(cells[name], name=name), devices, plans, cells)
    return plans[name]


def build(sizing, devices_folder, out_folder, names=None):
    cells = load_sizing(sizing)
    names = names or list(cells)
    for name in names:
        if name not in cells:
            raise LayoutError(f"{sizing}: no cell {name}")
    layout = db.Layout()
    layout.dbu = DBU_UM
    devices = load_devices(layout, devices_folder, cells)
    plans = {}
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        plan = build_cell(layout, name, cells, devices, plans)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = name
        options.select_cell(plan.cell.cell_index())
        path = out_folder / f"{name}.gds"
        layout.write(str(path), options)
        written.append((path, plan))
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer layout",
                                     description="Place and route the cells of the sizing file with klayout.db.")
    parser.add_argument("--sizing", type=Path, default=paths.SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--devices", type=Path, default=paths.DEVICES, help="device folder (default build/devices)")
    parser.add_argument("--out", type=Path, default=paths.GDS, help="GDS folder (default build/gds)")
    parser.add_argument("cells", nargs="*", help="cells to write (default every cell of the sizing file)")
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        written = build(options.sizing, options.devices, options.out, options.cells or None)
    except (SizingError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for path, plan in written:
        print(f"{path}  {plan.devices} devices  {plan.area_um2:.1f} um2")
    print(f"layout: {len(written)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
