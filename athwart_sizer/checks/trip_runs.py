import re
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, paths
from athwart_sizer.checks.common import CheckError, netlist_lines
from athwart_sizer.simulate import CORNERS, NO_BIN, echoed, number_text, read_text, single_measure

SIGNOFF_TRIPS = paths.SIGNOFF_REPORT.parent / "spec" / "trip"  # one folder per corner
TRIP_FIGURES = ("trip_below_mv", "trip_above_mv", "vout_error_mv")
# the node table prints VOUT to six digits, 10 uV
START_TOLERANCE_MV = 0.05
# the figures print to six digits
FIGURE_TOLERANCE_MV = 1e-3
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|^.*simulation\(s\) aborted.*|^.*Timestep too small.*", re.M)
INITIAL_TABLE = "Initial Transient Solution"


@dataclass(frozen=True)
class TripFigures:
    below_mv: float
    above_mv: float
    error_mv: float
    undecided: str = ""


@dataclass(frozen=True)
class TripPass:
    name: str
    centre: str
    direction: int
    span_mv: float
    decisions: int

    def levels(self):
        """Levels a pass can print: its start, halfway past each step, and its end"""
        return [0.0] + [index + 0.5 for index in range(self.decisions - 2)] + [self.decisions - 1.0]

    def value(self, centre_mv, level):
        return centre_mv + self.direction * self.span_mv * (2 * level / (self.decisions - 1) - 1)

    def start(self, centre_mv):
        return self.value(centre_mv, 0.0)

    def snapped(self, centre_mv, found_mv, tolerance_mv, where):
        """The printable value nearest found_mv, refused when none lies within tolerance_mv"""
        nearest = min((self.value(centre_mv, level) for level in self.levels()), key=lambda value: abs(value - found_mv))
        if abs(nearest - found_mv) > tolerance_mv:
            raise CheckError(f"{where} is {found_mv:.4f} mV, which the {self.name} pass about {centre_mv:.4f} mV "
                             "cannot print")
        return nearest


PASSES = tuple(TripPass(name, centre, direction, span * 1e3, decisions)
               for name, centre, direction, span, decisions, _ in benches.TRIP_PASSES)
SPANS_MV = {trip_pass.name: trip_pass.span_mv for trip_pass in PASSES}


# FIGURES


def trip_figures(below, above, error, middle, rate):
    """Both approaches and the figure, marked undecided where a fine pass printed an end of its range"""
    farther = below if abs(below) >= abs(above) else above
    if error != farther:
        raise CheckError(f"vout_error_mv is {error:g} mV, not the farther of {below:g} and {above:g} mV")
    for name, found, centre in (("below", below, middle), ("above", above, below)):
        span = SPANS_MV[name]
        if abs(found - centre) >= span * (1 - 1e-6):
            return TripFigures(below, above, error, f"the {name} pass at {rate} printed {found:.3f} mV, an end of "
                                                    f"its +-{span:g} mV about {centre:.3f} mV")
    return TripFigures(below, above, error)


def parse_trip(output, rate):
    """Figures of a trip run that prints middle_mv after the bench's own figures"""
    return trip_figures(*(single_measure(output, name) for name in (*TRIP_FIGURES, "middle_mv")), rate)


# SIGNOFF'S NOMINAL RUNS


@dataclass(frozen=True)
class SignoffTrip:
    corner: str
    figures: TripFigures
    results_mv: dict  # what each pass printed, from the nominal VOUT

    @property
    def offset_v(self):
        """Mean of both approaches, in V from the nominal VOUT"""
        return (self.figures.below_mv + self.figures.above_mv) / 2e3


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
    lines = same_lines(text)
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


def pass_starts(log, count, where):
    """VOUT in mV at the start of each pass, from the node table ngspice prints before each transient"""
    tables = log.split(INITIAL_TABLE)[1:]
    if len(tables) != count:
        raise CheckError(f"{where} log holds {len(tables)} initial transient solutions, not {count}")
    starts = []
    for index, table in enumerate(tables, start=1):
        match = re.search(r"^vout\s+(\S+)\s*$", table, re.M)
        if not match:
            raise CheckError(f"{where} log gives no VOUT at the start of pass {index}")
        starts.append(number_text(match.group(1), f"{where} log, VOUT at the start of pass {index},") * 1e3)
    return starts


def signoff_trip(folder, corner, bench, vdd, vout, netlist, rate="the steady rate", cell="sense", passes=PASSES):
    """Figures and pass results of signoff's nominal trip run at corner, refused unless that run finished the
    bench on the netlist's cell"""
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
    printed = {}
    for name in TRIP_FIGURES:
        if not re.search(rf"^\s*{name}\s*=", log, re.M):
            raise CheckError(f"{where} log prints no {name}")
        found = echoed(log, name)
        if len(found) != 1:
            raise CheckError(f"{where} log prints {name} {len(found)} times")
        printed[name] = found[0]
    starts = [start - vout * 1e3 for start in pass_starts(log, len(passes), where)]
    results = {"nominal": 0.0}
    for trip_pass, start in zip(passes, starts):
        centre = results[trip_pass.centre]
        if abs(start - trip_pass.start(centre)) > START_TOLERANCE_MV:
            raise CheckError(f"{where} log starts the {trip_pass.name} pass {start:.4f} mV from the nominal VOUT, "
                             f"not {trip_pass.start(centre):.4f} mV")
        values = []
        follower = next((later for later in passes if later.centre == trip_pass.name), None)
        if follower is not None:
            found = starts[passes.index(follower)] - follower.start(0.0)
            values.append(trip_pass.snapped(centre, found, START_TOLERANCE_MV,
                                            f"{where} log, the {trip_pass.name} pass result"))
        if f"trip_{trip_pass.name}_mv" in printed:
            values.append(trip_pass.snapped(centre, printed[f"trip_{trip_pass.name}_mv"], FIGURE_TOLERANCE_MV,
                                            f"{where} log, trip_{trip_pass.name}_mv"))
        if not values:
            raise CheckError(f"{where}: nothing in the log gives the result of the {trip_pass.name} pass")
        if len(values) == 2 and values[0] != values[1]:
            raise CheckError(f"{where} log prints trip_{trip_pass.name}_mv as {values[1]:.4f} mV, but the next pass "
                             f"starts from {values[0]:.4f} mV")
        results[trip_pass.name] = values[0]
    below, above = results["below"], results["above"]
    farther = below if abs(below) >= abs(above) else above
    if abs(printed["vout_error_mv"] - farther) > FIGURE_TOLERANCE_MV:
        raise CheckError(f"{where} log prints vout_error_mv as {printed['vout_error_mv']:g} mV, not the farther of "
                         f"{below:g} and {above:g} mV")
    del results["nominal"]
    return SignoffTrip(corner, trip_figures(below, above, farther, results["middle"], rate), results)


def signoff_trips(folder, corners, bench, vdd, vout, netlist):
    """SignoffTrip by corner, refused at the first run that is missing, failed or another bench's or cell's"""
    return {corner: signoff_trip(folder, corner, bench, vdd, vout, netlist) for corner in corners}
