from pathlib import Path

# Every default is relative to the project's root, which is the working
# folder, as for make and signoff. A path given on the command line is taken
# as written.

# SOURCES
SPECS = Path("specs")
SPEC = SPECS / "dldo.toml"
KIT_TABLES = Path("kit")
DESIGN = Path("design")
SIZING = DESIGN / "sizing.json"
SIZING_REPORT = DESIGN / "sizing_report.md"
DECISION = DESIGN / "decision.csv"
BENCHES = Path("benches")

# BUILT FILES
BUILD = Path("build")
BUILT_BENCHES = BUILD / "benches"
BUILT_NETLISTS = BUILD / "netlist"
BUILT_SCHEMATICS = BUILD / "xschem"
DEVICES = BUILD / "devices"
GDS = BUILD / "gds"
CHARACTERISE_WORK = BUILD / "characterise"
SIGNOFF_REPORT = BUILD / "signoff" / "dldo" / "report.json"
EXTRACTED = BUILD / "extracted"


def netlist(cell, folder=BUILT_NETLISTS):
    return Path(folder) / f"{cell}.spice"
