from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, paths
from athwart_sizer.cells.double_tail import RAIL_MARGIN
from athwart_sizer.checks.common import (STEPS_PER_PERIOD, CheckError, environment, load_specification, member,
                                         positive, positive_figures, run_all, sizing_document, subcircuit, within)
from athwart_sizer.checks.trip_runs import SIGNOFF_TRIPS, signoff_trips
from athwart_sizer.simulate import (RUN_TIMEOUT_S, corner_header, kit_library, measured_value, measures, run_ngspice,
                                    single_measure)

# BAND
KICK_RATIO = (0.7, 1.4)  # simulated kick at tt over predicted

# BENCH
SENSE_CELL = "sense"
SENSE_PORTS = ("VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB")
SENSE_NETS = ("VFB", "VREFC")
KICK_PREDICTED_CORNER = "tt"
KICK_JOBS = 3  # one corner each
KICK_EDGE_S = 100e-12
TRIP_SPAN_V = 8e-3  # at VOUT, each side of the ladder's estimate
KICK_EDGES = (2, 3, 4)
SETTLE_CYCLES = 4
FOLLOW_STEP_V = 5e-3  # each side of the trip point
FOLLOW_CYCLES = 3
# hold the time step to 0.25 ns, since at 1 ns the comparator decided wrongly against 4 mV
MAX_STEP_S = 0.25e-9


class NoTripPoint(CheckError):
    pass


@dataclass(frozen=True)
class SensePrediction:
    vref_v: float
    kick_mv: dict
    kick_bound_mv: float
    follow_lead_ns: float
    follow_bound_ns: float


@dataclass(frozen=True)
class SenseRow:
    corner: str
    kick_mv: float
    split_mv: float
    predicted: SensePrediction
    trip_v: float = None
    dead_band_mv: float = None
    follow_up_ns: float = None
    follow_down_ns: float = None
    no_trip: str = ""

    @property
    def predicted_kick_mv(self):
        return self.predicted.kick_mv[self.corner]

    @property
    def ratio(self):
        return self.kick_mv / self.predicted_kick_mv

    @property
    def in_band(self):
        return self.corner != KICK_PREDICTED_CORNER or within(self.ratio, KICK_RATIO)

    @property
    def kick_held(self):
        return self.kick_mv < self.predicted.kick_bound_mv

    @property
    def follow_held(self):
        if self.follow_up_ns is None or self.follow_down_ns is None:
            return False
        return max(self.follow_up_ns, self.follow_down_ns) < self.predicted.follow_bound_ns

    @property
    def passed(self):
        return not self.no_trip and self.in_band and self.kick_held and self.follow_held


def sense_prediction(document, corners, period_ns, where="sizing"):
    vref = positive(document, "vref_v", where)
    predicted = member(member(document, "prediction", where), "sense", "prediction")
    kick = positive_figures(member(predicted, "kick_mv", "prediction.sense"), corners, "prediction.sense.kick_mv")
    figures = positive_figures(predicted, ("kick_bound_mv", "follow_lead_ns", "follow_bound_ns"), "prediction.sense")
    if figures["follow_lead_ns"] >= period_ns:
        raise CheckError(f"prediction.sense.follow_lead_ns is {figures['follow_lead_ns']:g} ns, "
                         f"not shorter than the steady clock's period of {period_ns:g} ns")
    if figures["follow_bound_ns"] <= figures["follow_lead_ns"]:
        raise CheckError("prediction.sense.follow_bound_ns is not longer than follow_lead_ns")
    return SensePrediction(vref, kick, **figures)


def sense_clock(spec, clock_hz=None):
    period = 1.0 / (clock_hz or spec.steady_clock_hz)
    return {"period": period, "first_edge": period / 2, "edge": KICK_EDGE_S, "high_time": period / 2 - KICK_EDGE_S}


def edge_time(clock, index):
    return clock["first_edge"] + index * clock["period"]


def common_values(spec, corner, netlist, library, ports, vref, clock_hz=None):
    clock = sense_clock(spec, clock_hz)
    return {
        "corner": corner.name,
        "header": corner_header(corner.name),
        "library": Path(library),
        "process": corner.process,
        "temperature": corner.temperature_c,
        "vdd": spec.vin,
        "vref": vref,
        "netlist": Path(netlist).resolve(),
        "ports": ports,
        "step": clock["period"] / STEPS_PER_PERIOD,
        "max_step": MAX_STEP_S,
        **clock,
    }


def kick_values(spec, corner, netlist, library, ports, vref, clock_hz=None):
    values = common_values(spec, corner, netlist, library, ports, vref, clock_hz)
    windows = [(index, edge_time(values, index), edge_time(values, index) + values["period"] / 2)
               for index in KICK_EDGES]
    values.update({"vout": spec.vout, "windows": windows, "stop_time": windows[-1][2]})
    return values


def kick_deck(spec, corner, netlist, library, ports, vref, clock_hz=None):
    values = kick_values(spec, corner, netlist, library, ports, vref, clock_hz)
    return environment().get_template("check_kick.sp.j2").render(**values)


def largest_swing(output, name, edges=KICK_EDGES):
    """Largest move in V of name's trace over an edge's high phase, from its value at the edge"""
    before, high, low = (measures(output, f"{name}_{part}") for part in ("before", "high", "low"))
    swings = []
    for edge in edges:
        start = measured_value(before, f"{name}_before", edge)
        swings.append(max(measured_value(high, f"{name}_high", edge) - start,
                          start - measured_value(low, f"{name}_low", edge)))
    return max(swings)


def parse_kick(output):
    """Kick and input difference in V, and the ladder's estimate in V"""
    return largest_swing(output, "vfb"), largest_swing(output, "split"), single_measure(output, "estimate")


def trip_point(estimate, trip, vout):
    """Trip point in V and the dead band in V from signoff's approaches, refused as NoTripPoint when undecided or
    beyond the span about the ladder's estimate"""
    figures = trip.figures
    if figures.undecided:
        raise NoTripPoint(f"signoff's trip at the steady rate is undecided, {figures.undecided}")
    span_mv = TRIP_SPAN_V * 1e3
    for name, offset_mv in (("from below", figures.below_mv), ("from above", figures.above_mv)):
        found = vout + offset_mv / 1e3
        if found <= estimate - TRIP_SPAN_V:
            raise NoTripPoint(f"the trip {name} at {found:.4f} V lies more than {span_mv:g} mV below the ladder's "
                              f"estimate of {estimate:.4f} V")
        if found >= estimate + TRIP_SPAN_V:
            raise NoTripPoint(f"the trip {name} at {found:.4f} V lies more than {span_mv:g} mV above the ladder's "
                              f"estimate of {estimate:.4f} V")
    return vout + trip.offset_v, (figures.below_mv - figures.above_mv) / 1e3


def follow_values(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz=None):
    values = common_values(spec, corner, netlist, library, ports, vref, clock_hz)
    up_time = edge_time(values, SETTLE_CYCLES) - lead_s
    down_time = edge_time(values, 2 * SETTLE_CYCLES) - lead_s
    low, high = trip - FOLLOW_STEP_V, trip + FOLLOW_STEP_V
    values.update({
        "vout_points": [(0.0, low), (up_time, low), (up_time + KICK_EDGE_S, high),
                        (down_time, high), (down_time + KICK_EDGE_S, low)],
        "up_time": up_time,
        "down_time": down_time,
        "high_level": (1 - RAIL_MARGIN) * spec.vin,
        "stop_time": edge_time(values, 2 * SETTLE_CYCLES + FOLLOW_CYCLES),
    })
    return values


def follow_deck(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz=None):
    values = follow_values(spec, corner, netlist, library, ports, vref, trip, lead_s, clock_hz)
    return environment().get_template("check_kick_follow.sp.j2").render(**values)


def follow_time(output, name, before_name, vdd):
    """Seconds from the step to the new decision, refused when the output was not low before it"""
    before = single_measure(output, before_name)
    if before >= RAIL_MARGIN * vdd:
        raise CheckError(f"measure {before_name} is {before:.3f} V, so the output was not low before the step")
    value = single_measure(output, name)
    if value <= 0:
        raise CheckError(f"measure {name} is not a positive time: {value!r}")
    return value


def parse_follow(output, vdd):
    """Seconds to follow the upward and the downward step"""
    return (follow_time(output, "follow_up", "q_before_up", vdd),
            follow_time(output, "follow_down", "qb_before_down", vdd))


def simulate_sense_corner(spec, corner, netlist, library, ports, predicted, trip, timeout=RUN_TIMEOUT_S):
    output = run_ngspice(kick_deck(spec, corner, netlist, library, ports, predicted.vref_v), timeout,
                         prefix="check_kick_")
    kick, split, estimate = parse_kick(output)
    figures = {"corner": corner.name, "kick_mv": kick * 1e3, "split_mv": split * 1e3, "predicted": predicted}
    try:
        trip_v, dead_band = trip_point(estimate, trip, spec.vout)
    except NoTripPoint as error:
        return SenseRow(**figures, no_trip=str(error))
    lead = predicted.follow_lead_ns * 1e-9
    output = run_ngspice(follow_deck(spec, corner, netlist, library, ports, predicted.vref_v, trip_v, lead), timeout,
                         prefix="check_kick_follow_")
    follow_up, follow_down = parse_follow(output, spec.vin)
    return SenseRow(**figures, trip_v=trip_v, dead_band_mv=dead_band * 1e3, follow_up_ns=follow_up * 1e9,
                    follow_down_ns=follow_down * 1e9)


@dataclass(frozen=True)
class SenseRuns:
    spec: object
    document: dict
    predicted: SensePrediction
    ports: tuple
    chosen: list
    steady: dict
    library: str
    extra: object = None

    def run(self, simulate, jobs):
        """Rows of the corners that simulate returned and the errors of the others"""
        tasks = {corner.name: (lambda corner=corner: simulate(corner)) for corner in self.chosen}
        results = run_all(tasks, jobs)
        errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
        return [result for name, result in results.items() if name not in errors], errors


def sense_runs(spec_path, sizing, netlist, trips, corners, needed=(), extra=None):
    """What the kick and ceiling checks share before their runs, with the steady trips read from signoff's

    extra(document, names) reads a check's own figures from the sizing file before the trips are read."""
    spec = load_specification(spec_path)
    names = [corner.name for corner in spec.corners]
    for name in needed:
        if name not in names:
            raise CheckError(f"the specification has no corner {name}")
    document = sizing_document(sizing, spec_path)
    predicted = sense_prediction(document, names, 1e9 / spec.steady_clock_hz, str(sizing))
    own = extra(document, names) if extra else None
    ports = subcircuit(netlist, SENSE_CELL, SENSE_PORTS, SENSE_NETS)
    chosen = [corner for corner in spec.corners if corners is None or corner.name in corners]
    steady = steady_trips(trips, spec, predicted.vref_v, netlist, [corner.name for corner in chosen])
    return SenseRuns(spec, document, predicted, ports, chosen, steady, kit_library(), own)


def check_kick(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=paths.EXTRACTED / "sense.spice",
               trips=SIGNOFF_TRIPS, jobs=KICK_JOBS, timeout=RUN_TIMEOUT_S, corners=None):
    """Rows of the simulated corners, the errors of the others, and the prediction

    trips is signoff's folder of nominal trip runs, or SignoffTrip by corner."""
    runs = sense_runs(spec_path, sizing, netlist, trips, corners, needed=(KICK_PREDICTED_CORNER,))
    rows, errors = runs.run(lambda corner: simulate_sense_corner(runs.spec, corner, netlist, runs.library, runs.ports,
                                                                 runs.predicted, runs.steady[corner.name], timeout),
                            min(jobs, KICK_JOBS))
    return rows, errors, runs.predicted


def steady_trips(trips, spec, vref, netlist, corners):
    """SignoffTrip by corner, from signoff's folder of runs or as given"""
    if isinstance(trips, dict):
        missing = [corner for corner in corners if corner not in trips]
        if missing:
            raise CheckError(f"no steady trip at {', '.join(missing)}")
        return trips
    bench = benches.render_trip_search(spec.vout, vref, spec.steady_clock_hz)
    return signoff_trips(trips, corners, bench, spec.vin, netlist)


def kick_verdict(row):
    problems = [row.no_trip] if row.no_trip else []
    if not row.kick_held:
        problems.append("kick over its bound")
    if not row.no_trip and not row.follow_held:
        problems.append("follow over its bound")
    if not row.in_band:
        problems.append(f"kick ratio outside {KICK_RATIO[0]:g} to {KICK_RATIO[1]:g}")
    return ", ".join(problems) or "pass"


def optional(value, width, digits):
    return f"{'-':>{width}}" if value is None else f"{value:{width}.{digits}f}"


def kick_table(rows, errors=None, predicted=None):
    """Rows, then the corners that failed to simulate, then the bounds"""
    lines = [f"{'corner':10} {'kick mV':>8} {'predicted mV':>12} {'sim/pred':>8} {'VFB-VREFC mV':>12} {'trip V':>8} "
             f"{'dead band mV':>12} {'follow up ns':>12} {'follow down ns':>14}  verdict"]
    for row in rows:
        lines.append(f"{row.corner:10} {row.kick_mv:8.3f} {row.predicted_kick_mv:12.3f} {row.ratio:8.2f} "
                     f"{row.split_mv:12.3f} {optional(row.trip_v, 8, 5)} {optional(row.dead_band_mv, 12, 3)} "
                     f"{optional(row.follow_up_ns, 12, 2)} {optional(row.follow_down_ns, 14, 2)}  {kick_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} {'-':>8} {'-':>12} {'-':>8} {'-':>12} {'-':>8} {'-':>12} {'-':>12} {'-':>14}  "
                     f"FAIL, {error}")
    if predicted is not None:
        lines.append(f"Kick bound {predicted.kick_bound_mv:g} mV, and the ratio band "
                     f"{KICK_RATIO[0]:g} to {KICK_RATIO[1]:g} at {KICK_PREDICTED_CORNER} only.")
        lines.append(f"Follow bound {predicted.follow_bound_ns:g} ns from a {FOLLOW_STEP_V * 2e3:g} mV step of VOUT "
                     f"{predicted.follow_lead_ns:g} ns before a rising edge.")
    lines.append("Kick and VFB-VREFC are the largest moves over the high phase from their values at the rising edge, "
                 "with VOUT where the ladder puts VFB at VREF.")
    lines.append("Trip point and dead band from signoff's nominal trip run, the mean and the difference of the trips "
                 f"from below and from above, each within {TRIP_SPAN_V * 1e3:g} mV of the ladder's estimate.")
    return "\n".join(lines)
