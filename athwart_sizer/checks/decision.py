import argparse
import csv
import io
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import crossings, paths, simulate, sizing_file, technology
from athwart_sizer.cells.double_tail import RAIL_MARGIN
from athwart_sizer.checks.common import (CheckError, bench_inputs, environment, load_specification, member, positive,
                                         read_text, run_all, settling_time, within)
from athwart_sizer.decision_table import COLUMNS, SPEC_CORNERS, UNDECIDED, read_table
from athwart_sizer.simulate import RUN_TIMEOUT_S, echoed, measured_value, measures, model_header, run_ngspice

TABLE = paths.DECISION
NETLIST = paths.EXTRACTED / "main_comparator.spice"
CROSSINGS = Path("signoff/crossings.toml")
COMMAND = "python -m athwart_sizer checks decision --write"

# LOAD
BUFFERS = ("buf_2", "buf_4", "buf_6", "buf_8", "clkbuf_4")
BUFFER = "buf_8"
SELECT_PINS = 40
# one met2 trunk past 40 bit slices of 13.34 um at about 0.18 fF/um, and 40 short stubs
WIRING_F = 120e-15
CELLS = ("mux2_1", "dfrtn_1", *BUFFERS)

# CLOCK
EDGE_S = 100e-12
TRIP_HIGH_S = 25e-9
# the low phase is the half period at the ceiling of the specification corner of the same process
CEILING_CORNER = {"ss": "ss_cold", "ff": "ff_hot"}
DEFAULT_CEILING_CORNER = "tt"
STEPS_PER_NS = 10

# INPUTS
SETTING_V = 5e-3
TRIP_SPAN_V = 2e-3
TRIP_ITERATIONS = 12
LARGE_V = 1e-3
SMALL_V = 1e-4
TINY_V = 1e-5
INPUTS_V = (LARGE_V, SMALL_V, TINY_V)
# the measuring high phase in ceiling half periods, longer for the smaller inputs
HIGH_SHARES = {LARGE_V: 2.0, SMALL_V: 6.0, TINY_V: 12.0}
# the half period of an earlier probe at ss -40 C
PROBE_DELAY_S = 8.6e-9

# SETUP
SETUP_RESET_END_S = 1e-9
SETUP_FIRST_FALL_S = 1.5e-9
SETUP_FIRST_RISE_S = 3e-9
SETUP_CHANGE_S = 4e-9
SETUP_SEARCH_S = 8e-9
SETUP_SETTLE_S = 8e-9
SETUP_ITERATIONS = 8
SETUP_RESOLUTION_S = 50e-12
SETUP_MAX_STEP_S = 20e-12
DIRECTIONS = ("rising", "falling")
# the check searches about the committed setup, wider than its tolerance, to the same resolution
SETUP_MARGIN_S = 0.25e-9
SETUP_BRACKET_ITERATIONS = 4

# BANDS
REGENERATION_RATIO = (0.8, 1.25)  # step from 0.1 mV to 10 uV over step from 1 mV to 0.1 mV
TABLE_RATIO = (0.9, 1.1)  # measured over committed
# a setup bisected to 31 ps may move by one step between runs
SETUP_TOLERANCE_NS = 0.05

# RUNS
JOBS = 3
# the check leaves out the 10 uV input, the longest run
CHECK_INPUTS_V = (LARGE_V, SMALL_V)
INPUT_NAMES = {LARGE_V: "large", SMALL_V: "small", TINY_V: "tiny"}


def load_text(pins=SELECT_PINS, wiring_f=WIRING_F):
    return f"{pins} mux2_1 S pins and {wiring_f * 1e15:g} fF wiring"


@dataclass(frozen=True)
class BenchCorner:
    name: str
    process: str
    temperature_c: float
    vdd: float
    passives: str
    low_phase_s: float

    @property
    def model_corner(self):
        return simulate.Corner(self.name, self.process, self.temperature_c, self.passives)


@dataclass(frozen=True)
class Row:
    corner: str
    vdd_v: float
    buffer: str
    load: str
    trip_fall_mv: float
    trip_rise_mv: float
    decision_ns: float
    decision_small_ns: float
    decision_tiny_ns: float | None
    setup_ns: float

    @property
    def tau_ns(self):
        return (self.decision_small_ns - self.decision_ns) / math.log(LARGE_V / SMALL_V)

    @property
    def regeneration_ratio(self):
        if self.decision_tiny_ns is None:
            return None
        return (self.decision_tiny_ns - self.decision_small_ns) / (self.decision_small_ns - self.decision_ns)

    @property
    def regenerates(self):
        ratio = self.regeneration_ratio
        return ratio is not None and within(ratio, REGENERATION_RATIO)

    def values(self):
        return {column: getattr(self, column) for column in COLUMNS}


# CORNERS


def low_phase_s(spec, name):
    try:
        return 0.5e-6 / spec.corner(name).clock_ceiling_mhz
    except KeyError:
        raise CheckError(f"the specification has no corner {name}") from None


def specification_corners(spec, names=SPEC_CORNERS):
    kit = {corner.name: corner for corner in simulate.CORNERS}
    corners = []
    for name in names:
        if name not in kit:
            raise CheckError(f"corner {name}: no model header of that name")
        model = kit[name]
        corners.append(BenchCorner(name, model.process, model.temp, spec.vin, model.passives, low_phase_s(spec, name)))
    return corners


def crossing_corners(spec, configuration=CROSSINGS):
    try:
        found = crossings.read_corners(configuration)
    except crossings.CrossingError as error:
        raise CheckError(str(error)) from None
    corners = []
    for corner in found:
        passives = "typ" if corner.passives == "typical" else corner.passives
        if passives not in ("typ", "low", "high"):
            raise CheckError(f"crossing {corner.name}: passives {corner.passives!r} are not one corner")
        ceiling = CEILING_CORNER.get(corner.process, DEFAULT_CEILING_CORNER)
        corners.append(BenchCorner(corner.name, corner.process, corner.temperature, corner.vdd, passives,
                                   low_phase_s(spec, ceiling)))
    return corners


# KIT CELLS


def cell_library():
    return technology.kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice",
                               what="sky130_fd_sc_hd spice netlist")


def cell_text(library, cells=CELLS):
    """Subcircuits of the named hd cells, so ngspice parses only those"""
    text = read_text(library, "cell netlist")
    found = []
    for cell in cells:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{re.escape(cell)} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise CheckError(f"cell netlist {library} defines no sky130_fd_sc_hd__{cell}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


# CLOCK AND INPUTS


def clock(corner, high_s):
    period = high_s + corner.low_phase_s
    return {"period": period, "first_edge": corner.low_phase_s, "edge": EDGE_S, "high_time": high_s - EDGE_S}


def edge_time(timing, cycle):
    return timing["first_edge"] + (cycle - 1) * timing["period"]


def steps(timing, corner, levels):
    """PWL points holding each cycle's level from the middle of the low phase before its edge"""
    points = [(0.0, levels[0])]
    for cycle in range(2, len(levels) + 1):
        change = edge_time(timing, cycle) - corner.low_phase_s / 2
        points += [(change, levels[cycle - 2]), (change + EDGE_S, levels[cycle - 1])]
    return points


def common_values(spec, corner, netlist, high_s):
    timing = clock(corner, high_s)
    return {
        "corner": corner.name,
        "header": model_header(corner.model_corner),
        "netlist": Path(netlist).resolve(),
        "vdd": corner.vdd,
        "vref": spec.vref,
        "half_vdd": corner.vdd / 2,
        **timing,
    }


def measure_high_s(corner, step_v):
    if step_v not in HIGH_SHARES:
        raise CheckError(f"no measuring high phase for an input of {step_v:g} V")
    return HIGH_SHARES[step_v] * corner.low_phase_s


# TRIP POINT


def trip_values(spec, corner, netlist):
    values = common_values(spec, corner, netlist, TRIP_HIGH_S)
    read = 0.95 * TRIP_HIGH_S
    values.update({
        "input_points": steps(values, corner, [spec.vref + SETTING_V, "$&fall_level", spec.vref - SETTING_V,
                                               "$&rise_level"]),
        "setting_high_read": edge_time(values, 1) + read,
        "setting_low_read": edge_time(values, 3) + read,
        "fall_read": edge_time(values, 2) + read,
        "rise_read": edge_time(values, 4) + read,
        "span": TRIP_SPAN_V,
        "iterations": TRIP_ITERATIONS,
        "step": 1e-9 / STEPS_PER_NS,
        "stop_time": edge_time(values, 5),
    })
    return values


def trip_deck(spec, corner, netlist):
    return environment().get_template("decision_trip.sp.j2").render(**trip_values(spec, corner, netlist))


def parse_trip(output, vdd, iterations=TRIP_ITERATIONS, span=TRIP_SPAN_V):
    """Trips after a high and after a low decision, in V from INN"""
    highs, lows = echoed(output, "setting_high"), echoed(output, "setting_low")
    if len(highs) != iterations or len(lows) != iterations:
        raise CheckError(f"the trip search ran {min(len(highs), len(lows))} of {iterations} passes")
    if min(highs) <= (1 - RAIL_MARGIN) * vdd:
        raise CheckError(f"Q was at {min(highs):.3f} V after the upward setting step, so the history is not set")
    if max(lows) >= RAIL_MARGIN * vdd:
        raise CheckError(f"Q was at {max(lows):.3f} V after the downward setting step, so the history is not set")
    trips = []
    resolution = 2 * span / 2 ** iterations
    for name in ("trip_fall", "trip_rise"):
        value = echoed(output, name)[-1]
        if abs(value) >= span - resolution:
            raise CheckError(f"{name} is at the end of the search, so the trip lies beyond {span * 1e3:g} mV of INN")
        trips.append(value)
    return tuple(trips)


def simulate_trip(spec, corner, netlist, timeout=RUN_TIMEOUT_S):
    output = run_ngspice(trip_deck(spec, corner, netlist), timeout, prefix="decision_trip_")
    return parse_trip(output, corner.vdd)


# DECISION TIME


def decision_run(spec, corner, trips, step_v):
    """Clock, input and reads of one input, falling first, then rising"""
    if step_v not in INPUT_NAMES:
        raise CheckError(f"no decision run for an input of {step_v:g} V")
    timing = clock(corner, measure_high_s(corner, step_v))
    trip_fall, trip_rise = trips
    levels = [spec.vref + level for level in (SETTING_V, trip_fall - step_v, -SETTING_V, trip_rise + step_v)]
    return {
        "name": INPUT_NAMES[step_v],
        "step_v": step_v,
        "high_s": measure_high_s(corner, step_v),
        "pulse": [0.0, corner.vdd, timing["first_edge"], timing["edge"], timing["edge"], timing["high_time"],
                  timing["period"]],
        "input_points": steps(timing, corner, levels),
        # cycle, edge, the select that rises, the one that falls
        "measured": [(2, edge_time(timing, 2), "SELECTQB", "SELECTQ"),
                     (4, edge_time(timing, 4), "SELECTQ", "SELECTQB")],
        "stop_time": edge_time(timing, 5),
    }


def decision_values(spec, corner, netlist, cells, buffer, trips, inputs):
    values = common_values(spec, corner, netlist, measure_high_s(corner, inputs[0]))
    values.update({
        "cells": Path(cells).resolve(),
        "buffer": buffer,
        "pins": SELECT_PINS,
        "wiring": WIRING_F,
        "runs": [decision_run(spec, corner, trips, step_v) for step_v in inputs],
        "probe_delay": PROBE_DELAY_S,
        "high_level": (1 - RAIL_MARGIN) * corner.vdd,
        "low_level": RAIL_MARGIN * corner.vdd,
        "step": 1e-9 / STEPS_PER_NS,
    })
    return values


def decision_deck(spec, corner, netlist, cells, buffer, trips, inputs):
    values = decision_values(spec, corner, netlist, cells, buffer, trips, inputs)
    return environment().get_template("decision_time.sp.j2").render(**values)


@dataclass(frozen=True)
class Decision:
    seconds: float
    outputs: tuple  # OUTP and OUTN at the probe delay, falling then rising decision


def parse_decision(output, vdd, high_s, cycles=(2, 4), name=""):
    """Later of both selects settling, worst of both decisions, of the input whose reads begin with name"""
    prefix = f"{name}_" if name else ""
    levels, rising, falling = (measures(output, f"{prefix}{part}") for part in ("level", "rise", "fall"))
    positive, negative = measures(output, f"{prefix}outp"), measures(output, f"{prefix}outn")
    times, outputs = [], []
    for cycle in cycles:
        level = measured_value(levels, f"{prefix}level", cycle)
        if level >= vdd / 2:
            raise CheckError(f"OUTP and OUTN were not reset at clock edge {cycle} (the higher is at {level:.3f} V)")
        later = max(settling_time(rising, f"{prefix}rise", cycle, high_s),
                    settling_time(falling, f"{prefix}fall", cycle, high_s))
        times.append(later)
        outputs.append((measured_value(positive, f"{prefix}outp", cycle),
                        measured_value(negative, f"{prefix}outn", cycle)))
    return Decision(max(times), tuple(outputs))


def simulate_decisions(spec, corner, netlist, cells, buffer, trips, inputs, timeout=RUN_TIMEOUT_S):
    """Decision or CheckError by input, from one run that loads the cells once"""
    deck = decision_deck(spec, corner, netlist, cells, buffer, trips, inputs)
    output = run_ngspice(deck, timeout * len(inputs), prefix="decision_time_")
    results = {}
    for step_v in inputs:
        try:
            results[step_v] = parse_decision(output, corner.vdd, measure_high_s(corner, step_v),
                                             name=INPUT_NAMES[step_v])
        except CheckError as error:
            results[step_v] = error
    return results


# REGISTER SETUP


def setup_search(corner, direction, committed_s=None):
    """One select direction's search, about the committed setup where one is given"""
    if direction not in DIRECTIONS:
        raise CheckError(f"select direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    old, new = (0.0, corner.vdd) if direction == "rising" else (corner.vdd, 0.0)
    return {
        "direction": direction,
        "drive": [0.0, old, SETUP_CHANGE_S, old, SETUP_CHANGE_S + EDGE_S, new],
        "settled_level": (1 - RAIL_MARGIN) * corner.vdd if direction == "rising" else RAIL_MARGIN * corner.vdd,
        "bracket": committed_s,
        "iterations": SETUP_ITERATIONS if committed_s is None else SETUP_BRACKET_ITERATIONS,
    }


def setup_values(corner, cells, buffer, direction, committed_s=None, directions=None):
    """Values of the setup deck, searching direction, or each of directions in turn in one run"""
    searches = [setup_search(corner, name, committed_s) for name in (directions or (direction,))]
    late = SETUP_CHANGE_S + SETUP_SEARCH_S
    return {
        "corner": corner.name,
        "header": model_header(corner.model_corner),
        "cells": Path(cells).resolve(),
        "buffer": buffer,
        "searches": searches,
        "vdd": corner.vdd,
        "half_vdd": corner.vdd / 2,
        "edge": EDGE_S,
        "pins": SELECT_PINS,
        "wiring": WIRING_F,
        "change": SETUP_CHANGE_S,
        "reset_end": SETUP_RESET_END_S,
        "first_fall": SETUP_FIRST_FALL_S,
        "first_rise": SETUP_FIRST_RISE_S,
        "first_read": SETUP_CHANGE_S,
        "early": SETUP_CHANGE_S,
        "late": late,
        "settle": SETUP_SETTLE_S,
        "margin": SETUP_MARGIN_S,
        "select_stop": SETUP_CHANGE_S + SETUP_SEARCH_S,
        # after every run's end, so no edge is taken until a search sets one
        "never": late + SETUP_SETTLE_S + SETUP_SEARCH_S,
        "step": SETUP_MAX_STEP_S,
        "max_step": SETUP_MAX_STEP_S,
    }


def setup_deck(corner, cells, buffer, directions=DIRECTIONS, committed_s=None):
    return environment().get_template("decision_setup.sp.j2").render(
        **setup_values(corner, cells, buffer, directions[0], committed_s, directions))


ATTEMPT = re.compile(r"^attempt = (\S+) settled = (\S+) old = (\S+) state = (\S+)\s*$", re.M)


def attempts(output):
    found = []
    for match in ATTEMPT.finditer(output):
        try:
            values = tuple(float(text) for text in match.groups())
        except ValueError:
            raise CheckError(f"setup attempt is not a number: {match.group(0)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"setup attempt is not finite: {match.group(0)!r}")
        found.append(values)
    return found


def parse_setup(output, vdd, direction, iterations=SETUP_ITERATIONS, bracketed=False):
    """Seconds from the select settled to the clock edge at 50 % of the earliest edge that takes the new value

    A bracketed search starts about the committed setup, and gives None when its early end already takes the new
    value, so that this direction's setup lies under the bracket."""
    found = attempts(output)
    if not bracketed and len(found) != iterations + 2:
        raise CheckError(f"the setup search ran {len(found)} of {iterations + 2} attempts")
    if bracketed and len(found) < 2:
        raise CheckError(f"the setup search ran {len(found)} attempts, not even both ends")
    new_high = direction == "rising"

    def taken(state):
        return state > (1 - RAIL_MARGIN) * vdd if new_high else state < RAIL_MARGIN * vdd

    def held(state):
        return state < RAIL_MARGIN * vdd if new_high else state > (1 - RAIL_MARGIN) * vdd

    for take, settled, old, state in found:
        if not held(old):
            raise CheckError(f"the flop held {old:.3f} V before the select moved, not the old value")
    if bracketed:
        margin_ns = SETUP_MARGIN_S * 1e9
        if not taken(found[1][3]):
            raise CheckError(f"an edge at {found[1][0] * 1e9:.3f} ns did not take the new value, so the {direction} "
                             f"setup is more than {margin_ns:g} ns over the committed one")
        if taken(found[0][3]):
            if len(found) != 2:
                raise CheckError(f"the setup search ran {len(found)} attempts after its early end took the new value")
            return None
        if len(found) != iterations + 2:
            raise CheckError(f"the setup search ran {len(found)} of {iterations + 2} attempts")
    else:
        if taken(found[0][3]):
            raise CheckError(f"an edge at {found[0][0] * 1e9:.3f} ns, before the select moved, took the new value")
        if not taken(found[1][3]):
            raise CheckError(f"an edge at {found[1][0] * 1e9:.3f} ns did not take the new value, "
                             f"so the setup is over {SETUP_SEARCH_S * 1e9:g} ns")
    early = echoed(output, "early")[-1]
    late = echoed(output, "late")[-1]
    if late - early > SETUP_RESOLUTION_S:
        raise CheckError(f"the setup search ended {(late - early) * 1e12:.0f} ps wide")
    settled = found[0][1]
    return late + EDGE_S / 2 - settled


def setup_sections(output, directions=DIRECTIONS):
    """Printed text of each direction's search, from its heading to the next"""
    heads = [(match.start(), match.group(1)) for match in re.finditer(r"^search = (\S+)\s*$", output, re.M)]
    names = [name for _, name in heads]
    if names != list(directions):
        raise CheckError(f"the setup run searched {', '.join(names) or 'nothing'}, not {', '.join(directions)}")
    ends = [start for start, _ in heads[1:]] + [len(output)]
    return {name: output[start:end] for (start, name), end in zip(heads, ends)}


def worst_setup(output, vdd, committed_s=None, directions=DIRECTIONS):
    """The worse setup of both select directions in s, each searched about committed_s where given"""
    bracketed = committed_s is not None
    iterations = SETUP_BRACKET_ITERATIONS if bracketed else SETUP_ITERATIONS
    sections = setup_sections(output, directions)
    found = {direction: parse_setup(sections[direction], vdd, direction, iterations, bracketed)
             for direction in directions}
    decided = [value for value in found.values() if value is not None]
    if not decided:
        raise CheckError(f"every setup lies more than {SETUP_MARGIN_S * 1e9:g} ns under the committed "
                         f"{committed_s * 1e9:.3f} ns")
    return max(decided)


def simulate_setup(corner, cells, buffer, committed_s=None, timeout=RUN_TIMEOUT_S):
    """Worse setup of both directions in s, from one run that loads the cells once"""
    output = run_ngspice(setup_deck(corner, cells, buffer, DIRECTIONS, committed_s), timeout * len(DIRECTIONS),
                         prefix="decision_setup_")
    return worst_setup(output, corner.vdd, committed_s)


# CORNER


def measure_decisions(spec, corner, netlist, cells, buffer=BUFFER, timeout=RUN_TIMEOUT_S, inputs=INPUTS_V):
    """Trips, then Decision or CheckError by input"""
    trips = simulate_trip(spec, corner, netlist, timeout)
    return trips, simulate_decisions(spec, corner, netlist, cells, buffer, trips, inputs, timeout)


def corner_row(corner, buffer, trips, decisions, setup_s, inputs=INPUTS_V):
    """Row of one corner, the OUTP and OUTN probe of each decided input, and why the 10 uV input is undecided"""
    undecided = decisions.get(TINY_V) if isinstance(decisions.get(TINY_V), CheckError) else None
    for step_v, result in decisions.items():
        if isinstance(result, CheckError) and step_v != TINY_V:
            raise result
    tiny = decisions[TINY_V].seconds * 1e9 if TINY_V in decisions and undecided is None else None
    row = Row(corner.name, corner.vdd, buffer, load_text(), trips[0] * 1e3, trips[1] * 1e3,
              decisions[LARGE_V].seconds * 1e9, decisions[SMALL_V].seconds * 1e9, tiny, setup_s * 1e9)
    probes = {step_v: decisions[step_v].outputs for step_v in inputs if not isinstance(decisions[step_v], CheckError)}
    return row, probes, undecided


def with_cells(task):
    """Run task with the hd cells written to a folder of its own"""
    with tempfile.TemporaryDirectory(prefix="decision_cells_") as folder:
        cells = Path(folder) / "cells.spice"
        try:
            cells.write_text(cell_text(cell_library()))
        except technology.KitError as error:
            raise CheckError(str(error)) from None
        return task(cells)


def measure_corners(spec, corners, netlist=NETLIST, buffer=BUFFER, jobs=JOBS, timeout=RUN_TIMEOUT_S,
                    inputs=INPUTS_V, committed_setup_s=None):
    """Row, probes and undecided run, or CheckError, by corner

    committed_setup_s gives by corner the setup in s that the search starts about, or the full search runs."""
    bench_inputs(netlist)
    committed = committed_setup_s or {}

    def run(cells):
        # the decision runs first, since they take longest
        tasks = {(corner.name, "decisions"): (lambda corner=corner: measure_decisions(spec, corner, netlist, cells,
                                                                                      buffer, timeout, inputs))
                 for corner in corners}
        tasks.update({(corner.name, "setup"): (lambda corner=corner: simulate_setup(corner, cells, buffer,
                                                                                    committed.get(corner.name),
                                                                                    timeout))
                      for corner in corners})
        results = run_all(tasks, jobs)
        rows = {}
        for corner in corners:
            decided, setup = results[(corner.name, "decisions")], results[(corner.name, "setup")]
            failed = [result for result in (decided, setup) if isinstance(result, CheckError)]
            if failed:
                rows[corner.name] = failed[0]
                continue
            try:
                rows[corner.name] = corner_row(corner, buffer, *decided, setup, inputs)
            except CheckError as error:
                rows[corner.name] = error
        return rows

    return with_cells(run)


# TABLE


def format_value(value):
    if value is None:
        return UNDECIDED
    return value if isinstance(value, str) else f"{value:.4g}"


def table_text(rows, command=COMMAND):
    buffer = io.StringIO()
    buffer.write(f"# {command}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([format_value(value) for value in row.values().values()])
    return buffer.getvalue()


def write_table(path, rows, command=COMMAND):
    Path(path).write_text(table_text(rows, command))


# CHECK


def high_phases(sizing, spec_path, corners):
    """prediction.ring_clock.high_ns, by corner"""
    try:
        document = sizing_file.check_specification(sizing, spec_path)
    except sizing_file.SizingError as error:
        raise CheckError(str(error)) from None
    predicted = member(document, "prediction", str(sizing))
    ring = member(predicted, "ring_clock", "prediction")
    high = member(ring, "high_ns", "prediction.ring_clock")
    return {corner: positive(high, corner, "prediction.ring_clock.high_ns") for corner in corners}


@dataclass(frozen=True)
class CheckRow:
    measured: Row
    committed: dict
    high_ns: float

    def ratio(self, column):
        return getattr(self.measured, column) / self.committed[column]

    @property
    def matches(self):
        for column in ("decision_ns", "decision_small_ns", "tau_ns"):
            if not within(self.ratio(column), TABLE_RATIO):
                return False
        return abs(self.measured.setup_ns - self.committed["setup_ns"]) < SETUP_TOLERANCE_NS

    @property
    def budget_ns(self):
        return self.measured.decision_ns + self.measured.setup_ns

    @property
    def fits(self):
        return self.budget_ns < self.high_ns

    @property
    def passed(self):
        return self.matches and self.fits


def judge(rows, table, high_ns):
    return [CheckRow(row, table[row.corner], high_ns[row.corner]) for row in rows]


def check_decision(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=NETLIST, table_path=TABLE, jobs=JOBS,
                   timeout=RUN_TIMEOUT_S):
    """Rows of the measured corners, and the errors of the others"""
    spec = load_specification(spec_path)
    table = read_table(table_path)
    high_ns = high_phases(sizing, spec_path, SPEC_CORNERS)
    committed = {corner: figures["setup_ns"] * 1e-9 for corner, figures in table.items()}
    results = measure_corners(spec, specification_corners(spec), netlist, jobs=jobs, timeout=timeout,
                              inputs=CHECK_INPUTS_V, committed_setup_s=committed)
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    rows = [result[0] for name, result in results.items() if name not in errors]
    return judge(rows, table, high_ns), errors


def verdict(row):
    problems = []
    if not row.matches:
        problems.append("off the committed table")
    if not row.fits:
        problems.append("decision and setup over the high phase")
    return ", ".join(problems) or "pass"


def check_table(rows, errors=None):
    lines = [f"{'corner':10} {'decision ns':>11} {'table ns':>9} {'small ns':>9} {'table ns':>9} {'tau ns':>7} "
             f"{'setup ns':>8} {'table ns':>9} {'sum ns':>7} {'high ns':>8}  verdict"]
    for row in rows:
        measured, committed = row.measured, row.committed
        lines.append(f"{measured.corner:10} {measured.decision_ns:11.3f} {committed['decision_ns']:9.3f} "
                     f"{measured.decision_small_ns:9.3f} {committed['decision_small_ns']:9.3f} "
                     f"{measured.tau_ns:7.3f} {measured.setup_ns:8.3f} {committed['setup_ns']:9.3f} "
                     f"{row.budget_ns:7.3f} {row.high_ns:8.3f}  {verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} FAIL, {error}")
    lines.append(f"Decision ratio band {TABLE_RATIO[0]:g} to {TABLE_RATIO[1]:g} of the committed table, "
                 f"setup within {SETUP_TOLERANCE_NS:g} ns of it.")
    return "\n".join(lines)


def measured_table(rows, probes, undecided=None):
    lines = [f"{'corner':15} {'trip mV':>15} {'1 mV ns':>8} {'0.1 mV ns':>9} {'10 uV ns':>8} {'tau ns':>7} "
             f"{'regen':>6} {'setup ns':>8}  OUTP/OUTN at {PROBE_DELAY_S * 1e9:g} ns, 0.1 mV"]
    for row in rows:
        falling, rising = probes[row.corner][SMALL_V]
        lines.append(f"{row.corner:15} {row.trip_fall_mv:7.3f}/{row.trip_rise_mv:7.3f} {row.decision_ns:8.3f} "
                     f"{row.decision_small_ns:9.3f} {optional(row.decision_tiny_ns, 8, 3)} {row.tau_ns:7.3f} "
                     f"{optional(row.regeneration_ratio, 6, 2)} {row.setup_ns:8.3f}  "
                     f"{falling[0]:.2f}/{falling[1]:.2f} falling, {rising[0]:.2f}/{rising[1]:.2f} rising")
    for corner, error in (undecided or {}).items():
        lines.append(f"{corner:15} 10 uV undecided, {error}")
    return "\n".join(lines)


def optional(value, width, digits):
    return f"{UNDECIDED:>{width}}" if value is None else f"{value:{width}.{digits}f}"


def write(spec_path=paths.SPEC, netlist=NETLIST, table_path=TABLE, configuration=CROSSINGS, jobs=JOBS,
          with_crossings=True, timeout=RUN_TIMEOUT_S):
    spec = load_specification(spec_path)
    corners = specification_corners(spec)
    if with_crossings:
        corners += crossing_corners(spec, configuration)
    results = measure_corners(spec, corners, netlist, jobs=jobs, timeout=timeout)
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    found = [results[corner.name] for corner in corners if corner.name not in errors]
    rows = [row for row, _, _ in found]
    missing = [name for name in SPEC_CORNERS if name in errors]
    if not missing:
        command = COMMAND if with_crossings else f"{COMMAND} --no-crossings"
        write_table(table_path, rows, command)
    probes = {row.corner: probe for row, probe, _ in found}
    undecided = {row.corner: error for row, _, error in found if error is not None}
    return rows, probes, undecided, errors, missing


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer checks decision",
                                     description="Decision time of the buffered main comparator and the register "
                                                 "setup, against the committed table and the ring's high phase.")
    parser.add_argument("--spec", type=Path, default=paths.SPEC)
    parser.add_argument("--sizing", type=Path, default=paths.SIZING)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--crossings", type=Path, default=CROSSINGS)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel corners, at most {JOBS}")
    parser.add_argument("--write", action="store_true", help="measure every corner and write the table")
    parser.add_argument("--no-crossings", action="store_true", help="with --write, the specification's corners only")
    options = parser.parse_args(argv)
    jobs = max(1, min(options.jobs, JOBS))
    try:
        if options.write:
            rows, probes, undecided, errors, missing = write(options.spec, options.netlist, options.table,
                                                             options.crossings, jobs, not options.no_crossings)
            print(measured_table(rows, probes, undecided))
            for corner, error in errors.items():
                print(f"{corner:15} FAIL, {error}")
            if missing:
                print(f"checks decision: {options.table} not written, no figures at {', '.join(missing)}",
                      file=sys.stderr)
            passed = not errors and all(row.regenerates for row in rows)
        else:
            rows, errors = check_decision(options.spec, options.sizing, options.netlist, options.table, jobs)
            print(check_table(rows, errors))
            passed = not errors and all(row.passed for row in rows)
    except CheckError as error:
        print(f"checks decision: {error}", file=sys.stderr)
        return 1
    print(f"checks decision: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1
