import csv
import math

from athwart_sizer import paths
from athwart_sizer.simulate import SimulationError, read_text

# written by checks decision, read by the ring's sizing and held by the check
COLUMNS = ("corner", "vdd_v", "buffer", "load", "trip_fall_mv", "trip_rise_mv", "decision_ns",
           "decision_small_ns", "decision_tiny_ns", "tau_ns", "regeneration_ratio", "setup_ns")
TEXT_COLUMNS = ("corner", "buffer", "load")
# the 10 uV input may stay undecided within its high phase
OPTIONAL_COLUMNS = ("decision_tiny_ns", "regeneration_ratio")
UNDECIDED = "undecided"
SPEC_CORNERS = ("tt", "ss_cold", "ff_hot")


def read_table(path=paths.DECISION, corners=SPEC_CORNERS):
    """Figures by corner and column, refused when the file, a corner, a column or a value is missing or garbled"""
    text = read_text(path, "decision table")
    if not text.startswith("# "):
        raise SimulationError(f"decision table {path} does not name its generator on its first line")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if not line.startswith("#")]
    if not lines:
        raise SimulationError(f"decision table {path} has no header")
    names = next(csv.reader([lines[0][1]]))
    for column in COLUMNS:
        if column not in names:
            raise SimulationError(f"decision table {path} has no column {column}")
    table = {}
    for number, line in lines[1:]:
        if not line.strip():
            continue
        fields = next(csv.reader([line]))
        if len(fields) != len(names):
            raise SimulationError(f"decision table {path} line {number} has {len(fields)} fields, not {len(names)}")
        row = dict(zip(names, fields))
        corner = row["corner"]
        if not corner:
            raise SimulationError(f"decision table {path} line {number} names no corner")
        if corner in table:
            raise SimulationError(f"decision table {path} lists corner {corner} twice")
        figures = {}
        for column in COLUMNS:
            if column in TEXT_COLUMNS:
                if not row[column]:
                    raise SimulationError(f"decision table {path}, corner {corner}: {column} is empty")
                figures[column] = row[column]
                continue
            if column in OPTIONAL_COLUMNS and row[column] == UNDECIDED:
                figures[column] = None
                continue
            try:
                value = float(row[column])
            except ValueError:
                raise SimulationError(f"decision table {path}, corner {corner}: {column} is not a number: "
                                 f"{row[column]!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"decision table {path}, corner {corner}: {column} is not finite: {row[column]!r}")
            figures[column] = value
        table[corner] = figures
    for corner in corners:
        if corner not in table:
            raise SimulationError(f"decision table {path} has no corner {corner}")
    return table
