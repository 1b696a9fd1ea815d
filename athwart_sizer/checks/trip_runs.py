import re
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, paths
from athwart_sizer.checks.common import CheckError, netlist_lines
from athwart_sizer.simulate import CORNERS, NO_BIN, echoed, read_text

SIGNOFF_TRIPS = paths.SIGNOFF_REPORT.parent / "spec" / "trip"  # one folder per corner
TRIP_FIGURES = ("trip_below_mv", "trip_above_mv", "vout_error_mv")
# the figures print to six digits
FIGURE_TOLERANCE_MV = 1e-3
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|^.*simulation\(s\) aborted.*|^.*Timestep too small.*", re.M)
STOP = re.compile(r"condition met: stop\s+when time >")
PIECE = re.compile(r"__label\d+x[a-z]\d+$", re.I)


@dataclass(frozen=True)
class TripFigures:
    below_mv: float
    above_mv: float
    error_mv: float
    undecided: str = ""


@dataclass(frozen=True)
class SignoffTrip:
    corner: str
    figures: TripFigures
    decisions: int

    @property
    def offset_v(self):
        """Mean of both approaches, in V from the nominal VOUT"""
        return (self.figures.below_mv + self.figures.above_mv) / 2e3


# FIGURES


def printed_once(output, name, where):
    if not re.search(rf"^\s*{name}\s*=", output, re.M):
        raise CheckError(f"{where} prints no {name}")
    found = echoed(output, name)
    if len(found) != 1:
        raise CheckError(f"{where} prints {name} {len(found)} times")
    return found[0]


def on_grid(value_mv, step_mv, where):
    """value_mv on the half-step grid where the search's midpoints lie, refused off it"""
    nearest = round(value_mv / (step_mv / 2)) * step_mv / 2
    if abs(nearest - value_mv) > FIGURE_TOLERANCE_MV:
        raise CheckError(f"{where} is {value_mv:g} mV, not a midpoint of bounds on the {step_mv:g} mV grid")
    return nearest


def search_figures(output, rate, where="the trip run", search=benches.TRIP_SEARCH):
    """Both approaches, the figure and the decisions of a trip search's printed output, marked undecided where a
    trip ended at the range, kept bounds more than one step apart, or the search took every decision"""
    stops = len(STOP.findall(output))
    if stops == 0 or stops % 2:
        raise CheckError(f"{where} stopped {stops} times, not twice for each decision")
    decisions = stops // 2
    if decisions > search["decisions"]:
        raise CheckError(f"{where} took {decisions} decisions, more than the search's {search['decisions']}")
    step_mv, range_mv = search["resolution"] * 1e3, search["range"] * 1e3
    below, above, error = (on_grid(printed_once(output, name, where), step_mv, f"{where} {name}")
                           for name in TRIP_FIGURES)
    farther = below if abs(below) >= abs(above) else above
    if error != farther:
        raise CheckError(f"{where} prints vout_error_mv as {error:g} mV, not the farther of {below:g} and {above:g} mV")
    for name, value in (("below", below), ("above", above)):
        if abs(abs(value) - range_mv) < FIGURE_TOLERANCE_MV:
            return TripFigures(below, above, error, f"the search at {rate} found no trip from {name} within "
                                                    f"+-{range_mv:g} mV")
        if abs(value / step_mv - round(value / step_mv)) < 0.25:
            return TripFigures(below, above, error, f"the search at {rate} left the trip from {name} at {value:g} mV "
                                                    f"between bounds more than {step_mv:g} mV apart")
    if decisions == search["decisions"]:
        return TripFigures(below, above, error, f"the search at {rate} took all {decisions} decisions, so its trips "
                                                "may lie between wider bounds")
    return TripFigures(below, above, error)


# SIGNOFF'S NOMINAL RUNS


def same_lines(text):
    return [" ".join(line.split()) for line in netlist_lines(text)]


def check_deck(deck, bench, corner, vdd, where):
    """Refuse a deck that is not the bench, at the corner without mismatch and at vdd"""
    lines = same_lines(deck)
    body = same_lines(bench)[1:]
    if body and body[-1].lower() == ".end":
        body = body[:-1]
    if not any(lines[index:index + len(body)] == body for index in range(len(lines) - len(body) + 1)):
        first = next((line for line in body if line not in lines), body[0] if body else "")
        raise CheckError(f"{where} ran another deck than the trip bench of this specification, without {first!r}")
    corners = {known.name: known for known in CORNERS}
    if corner not in corners:
        raise CheckError(f"{where}: corner {corner} has no model header")
    known = corners[corner]
    passives = "typical" if known.passives == "typ" else known.passives
    needed = [(".param MC_MM_SWITCH=", "0", "mismatch off"), (".temp ", f"{known.temp:g}", f"{known.temp:g} C"),
              (".param vdd=", f"{vdd:g}", f"VDD at {vdd:g} V")]
    for start, value, words in needed:
        found = [line for line in lines if line.startswith(start)]
        if not found or any(line != start + value for line in found):
            raise CheckError(f"{where} did not run with {words}, it has {found or 'no line ' + start.strip()!r}")
    for name in (f"corners/{known.process}.spice", f"rescap/res_{passives}__cap_{passives}.spice"):
        if not any(line.startswith(".include ") and line.endswith("/" + name) for line in lines):
            raise CheckError(f"{where} did not include the {corner} models, it has no {name}")


def subcircuit_lines(text, cell, where):
    """Lines of subcircuit cell with each piece of a labelled net named as the net

    Magic numbers the pieces of a labelled net differently from one extraction to the next, Q__label3xt1 in one
    and Q__label3xt2 in another for the same terminal."""
    lines = [" ".join(PIECE.sub("", word) for word in line.split()) for line in same_lines(text)]
    heads = [index for index, line in enumerate(lines)
             if line.lower().startswith(f".subckt {cell} ") or line.lower() == f".subckt {cell}"]
    if len(heads) != 1:
        raise CheckError(f"{where} defines subcircuit {cell} {len(heads)} times, not once")
    tail = next((index for index in range(heads[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if tail is None:
        raise CheckError(f"{where} does not end subcircuit {cell}")
    return lines[heads[0]:tail + 1]


def check_cell(cells, netlist, cell, where):
    """Refuse a cells file whose subcircuit cell differs from the netlist's"""
    ran = subcircuit_lines(read_text(cells, "signoff trip cells"), cell, f"{where} cells {Path(cells).name}")
    ours = subcircuit_lines(read_text(netlist, "netlist"), cell, f"netlist {netlist}")
    if ran != ours:
        raise CheckError(f"{where} ran another {cell} than netlist {netlist}")


def signoff_trip(folder, corner, bench, vdd, netlist, rate="the steady rate", cell="sense"):
    """Figures of signoff's nominal trip run at corner, refused unless that run finished the bench on the netlist's
    cell"""
    run = Path(folder) / corner
    where = f"signoff trip run {run}"
    check_deck(read_text(run / "run.sp", "signoff trip deck"), bench, corner, vdd, where)
    check_cell(run / "cells.spice", netlist, cell, where)
    log = read_text(run / "run.log", "signoff trip log")
    if NO_BIN in log:
        raise CheckError(f"{where} failed, a device size has no model bin")
    failed = FAILED.search(log)
    if failed:
        raise CheckError(f"{where} failed, its log says {failed.group(0).strip()!r}")
    figures = search_figures(log, rate, f"{where} log")
    return SignoffTrip(corner, figures, len(STOP.findall(log)) // 2)


def signoff_trips(folder, corners, bench, vdd, netlist):
    """SignoffTrip by corner, refused at the first run that is missing, failed or another bench's or cell's"""
    return {corner: signoff_trip(folder, corner, bench, vdd, netlist) for corner in corners}
