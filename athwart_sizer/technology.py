import os
from pathlib import Path

KIT = "sky130A"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
SYMBOLS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}

# RESISTORS
# the body width picks the kit's subcircuit, and l is its parameter
RESISTORS = {"res_xhigh_po": "sky130_fd_pr__res_xhigh_po"}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RESISTOR_MINIMUM_LENGTH = 0.5
RESISTOR_TERMINALS = ("p", "n", "b")

# MINIMUM SIZES AND GRID, um
MINIMUM_WIDTH = 0.42
MINIMUM_LENGTH = 0.15
GRID_UM = 0.005

# LAYOUT DATABASE, nm
DBU_UM = 0.001
GRID = round(GRID_UM / DBU_UM)

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NPC = (95, 20)
URPM = (79, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)


class KitError(RuntimeError):
    pass


def resistor_model(kind, w):
    """Kit subcircuit of a resistor body of width w um."""
    suffix = RESISTOR_WIDTHS.get(round(float(w), 3))
    if kind not in RESISTORS or suffix is None:
        raise KitError(f"no kit resistor {kind} of width {w} um")
    return f"{RESISTORS[kind]}_{suffix}"


def resistor_models():
    return {f"{model}_{suffix}" for model in RESISTORS.values() for suffix in RESISTOR_WIDTHS.values()}


def on_grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", KIT)


def kit_file(*parts, what):
    path = kit_folder().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"{path}: the kit's {what} is missing (check PDK_ROOT and PDK)")
    return path


def model_library():
    return kit_file("libs.tech", "combined", "sky130.lib.spice", what="model library")


def xschem_folder():
    return kit_folder() / "libs.tech" / "xschem"


def xschem_rc():
    return kit_file("libs.tech", "xschem", "xschemrc", what="xschemrc")


def magic_rc():
    return kit_file("libs.tech", "magic", f"{os.environ.get('PDK', KIT)}.magicrc", what="Magic start-up file")
