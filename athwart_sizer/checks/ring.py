import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, equations, paths, sizing_file
from athwart_sizer.checks.common import (CheckError, finite, load_specification, member, read_text, run_all,
                                         sizing_document, subcircuit, within)
from athwart_sizer.simulate import RUN_TIMEOUT_S, corner_header, run_ngspice, single_measure

RING_CELL = "ring_clock"
NETLIST = paths.EXTRACTED / "ring_clock.spice"
DECISION = paths.DECISION
CORNERS = ("tt", "ss_cold", "ff_hot")
JOBS = 3

# BANDS
# measured over equation (6), each excluding a factor of 2 either way
PERIOD_RATIO = (0.75, 1.3)
DUTY_RATIO = (0.9, 1.1)
# measured stage delay over its prediction, narrowed further at each corner by the swap rule of StageDelay
STAGE_RATIO = (0.8, 1.25)

PER_CORNER = ("t_pu_ns", "t_pd_ns", "steady_min_mhz", "steady_max_mhz", "ceiling_max_mhz")
DECISION_COLUMNS = ("corner", "decision_ns", "setup_ns")


# PREDICTION


@dataclass(frozen=True)
class RingPrediction:
    t_pu_ns: float
    t_pd_ns: float
    steady_min_mhz: float
    steady_max_mhz: float
    ceiling_max_mhz: float

    @property
    def phases_ns(self):
        """(T_res, T_quan) of equation (6), so CLK's high phase and then its low phase"""
        return equations.ring_phases(self.t_pu_ns, self.t_pd_ns)

    @property
    def period_ns(self):
        return equations.ring_period(self.t_pu_ns, self.t_pd_ns)

    @property
    def duty(self):
        return self.phases_ns[0] / self.period_ns


def ring_prediction(document, corners, where="sizing"):
    """RingPrediction by corner from prediction.ring_clock"""
    predicted = member(member(document, "prediction", where), "ring_clock", "prediction")
    found = {}
    for corner in corners:
        figures = {}
        for key in PER_CORNER:
            path = f"prediction.ring_clock.{key}"
            value = finite(member(member(predicted, key, "prediction.ring_clock"), corner, path),
                           f"{path}.{corner}")
            if value <= 0:
                raise CheckError(f"{path}.{corner} is not positive: {value!r}")
            figures[key] = value
        if figures["steady_min_mhz"] >= figures["steady_max_mhz"]:
            raise CheckError(f"prediction.ring_clock at {corner}: steady_min_mhz is not below steady_max_mhz")
        found[corner] = RingPrediction(**figures)
    return found


# DECISION TABLE


@dataclass(frozen=True)
class Decision:
    decision_ns: float
    setup_ns: float

    @property
    def needed_ns(self):
        return self.decision_ns + self.setup_ns


def read_decisions(path, corners):
    """decision_ns and setup_ns by corner from the comparator's decision table"""
    text = read_text(path, "decision table")
    rows = list(csv.DictReader(io.StringIO("\n".join(line for line in text.splitlines()
                                                      if not line.startswith("#")))))
    if not rows:
        raise CheckError(f"decision table {path} holds no rows")
    for column in DECISION_COLUMNS:
        if column not in rows[0]:
            raise CheckError(f"decision table {path} has no column {column}")
    found = {}
    for row in rows:
        if row["corner"] in found:
            raise CheckError(f"decision table {path} lists corner {row['corner']} twice")
        values = []
        for column in DECISION_COLUMNS[1:]:
            try:
                value = float(row[column])
            except (TypeError, ValueError):
                raise CheckError(f"decision table {path}: {column} at {row['corner']} is not a number: "
                                 f"{row[column]!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise CheckError(f"decision table {path}: {column} at {row['corner']} is not a positive time: "
                                 f"{row[column]!r}")
            values.append(value)
        found[row["corner"]] = Decision(*values)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CheckError(f"decision table {path} has no row for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


# MEASUREMENT


@dataclass(frozen=True)
class StageDelay:
    """One direction's measured stage delay against its own prediction and the other direction's"""
    measured_ns: float
    predicted_ns: float
    other_ns: float

    @property
    def ratio(self):
        return self.measured_ns / self.predicted_ns

    @property
    def nearer_than_swap(self):
        # a tie fails, since equal predictions cannot show a swap
        return abs(math.log(self.ratio)) < abs(math.log(self.measured_ns / self.other_ns))

    @property
    def passed(self):
        return self.measured_ns > 0 and within(self.ratio, STAGE_RATIO) and self.nearer_than_swap


@dataclass(frozen=True)
class RingRow:
    corner: str
    figures: dict
    predicted: RingPrediction
    decision: Decision

    @property
    def oscillates(self):
        return all(self.figures[name] > 0 for name in ("steady_mhz", "ceiling_mhz", "t_pu_ns", "t_pd_ns"))

    @property
    def steady_held(self):
        return 0 < self.figures["steady_mhz"] <= self.predicted.steady_max_mhz

    @property
    def startup_held(self):
        # the sizer's first estimate of start-up, held apart as a listed miss
        return self.figures["steady_mhz"] >= self.predicted.steady_min_mhz

    @property
    def ceiling_held(self):
        return 0 < self.figures["ceiling_mhz"] <= self.predicted.ceiling_max_mhz

    @property
    def high_phase_held(self):
        return self.figures["high_ns"] >= self.decision.needed_ns

    @property
    def period_ratio(self):
        if self.figures["steady_mhz"] <= 0:
            return math.inf
        return 1e3 / self.figures["steady_mhz"] / self.predicted.period_ns

    @property
    def duty_ratio(self):
        return self.figures["duty"] / self.predicted.duty

    @property
    def pull_up(self):
        return StageDelay(self.figures["t_pu_ns"], self.predicted.t_pu_ns, self.predicted.t_pd_ns)

    @property
    def pull_down(self):
        return StageDelay(self.figures["t_pd_ns"], self.predicted.t_pd_ns, self.predicted.t_pu_ns)

    @property
    def equation_held(self):
        return within(self.period_ratio, PERIOD_RATIO) and within(self.duty_ratio, DUTY_RATIO)

    @property
    def stages_held(self):
        return self.oscillates and self.pull_up.passed and self.pull_down.passed

    @property
    def passed(self):
        return (self.oscillates and self.steady_held and self.ceiling_held and self.high_phase_held
                and self.equation_held and self.stages_held)


def parse_ring(output):
    """Every figure of the ring deck, by name"""
    figures = {name: single_measure(output, name) for name in benches.RING_FIGURES}
    for name, value in figures.items():
        if value < 0:
            raise CheckError(f"measure {name} is negative: {value!r}")
    return figures


def ring_deck(spec, corner, netlist, ports, vref, load, load_source):
    header = [*corner_header(corner.name), f".param vdd = {spec.vin:g}"]
    return benches.render_ring(vref, spec.steady_clock_hz, load, load_source, header=header,
                               netlist=Path(netlist).resolve(), ports=ports)


def simulate_ring_corner(spec, corner, netlist, ports, vref, load, timeout=RUN_TIMEOUT_S):
    deck = ring_deck(spec, corner, netlist, ports, vref, *load)
    return parse_ring(run_ngspice(deck, timeout, prefix="check_ring_"))


def check_ring(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=NETLIST, decisions=DECISION, jobs=JOBS,
               timeout=RUN_TIMEOUT_S, corners=CORNERS):
    """Rows of the simulated corners and the errors of the others"""
    spec = load_specification(spec_path)
    known = {corner.name: corner for corner in spec.corners}
    for name in corners:
        if name not in known:
            raise CheckError(f"the specification has no corner {name}")
    document = sizing_document(sizing, spec_path)
    try:
        vref = benches.sense_reference(document, str(sizing))
        load = benches.ring_load(document)
    except sizing_file.SizingError as error:
        raise CheckError(str(error)) from None
    predicted = ring_prediction(document, corners, str(sizing))
    needed = read_decisions(decisions, corners)
    probes = (f"N{benches.RING_PROBE_STAGE - 1}", f"N{benches.RING_PROBE_STAGE}")
    ports = subcircuit(netlist, RING_CELL, benches.RING_PORTS, probes)
    tasks = {name: (lambda corner=known[name]: simulate_ring_corner(spec, corner, netlist, ports, vref, load,
                                                                    timeout))
             for name in corners}
    results = run_all(tasks, min(jobs, JOBS))
    errors = {name: result for name, result in results.items() if isinstance(result, CheckError)}
    rows = [RingRow(name, result, predicted[name], needed[name]) for name, result in results.items()
            if name not in errors]
    return rows, errors


# TABLE


def ring_verdict(row):
    if not row.oscillates:
        return "the ring does not oscillate in every case"
    problems = []
    if not row.steady_held:
        problems.append("steady rate over its bound")
    if not row.ceiling_held:
        problems.append("ceiling over its bound")
    if not row.high_phase_held:
        problems.append("high phase shorter than decision and setup")
    if not within(row.period_ratio, PERIOD_RATIO):
        problems.append(f"period ratio outside {PERIOD_RATIO[0]:g} to {PERIOD_RATIO[1]:g}")
    if not within(row.duty_ratio, DUTY_RATIO):
        problems.append(f"duty ratio outside {DUTY_RATIO[0]:g} to {DUTY_RATIO[1]:g}")
    for name, delay in (("pull-up", row.pull_up), ("pull-down", row.pull_down)):
        if not within(delay.ratio, STAGE_RATIO):
            problems.append(f"{name} delay ratio outside {STAGE_RATIO[0]:g} to {STAGE_RATIO[1]:g}")
        elif not delay.nearer_than_swap:
            problems.append(f"{name} delay no nearer its prediction than a swap")
    return ", ".join(problems) or "pass"


def startup_table(rows, errors=None):
    """The steady rate against the least that the sizer's first estimate of start-up allows, by corner"""
    lines = [f"{'corner':8} {'steady MHz':>10} {'least MHz':>9}  verdict"]
    for row in rows:
        verdict = "pass" if row.oscillates and row.startup_held else "steady rate under the start-up estimate's least"
        lines.append(f"{row.corner:8} {row.figures['steady_mhz']:10.3f} {row.predicted.steady_min_mhz:9.2f}  {verdict}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:8} {'-':>10} {'-':>9}  FAIL, {error}")
    return "\n".join(lines)


def ring_table(rows, errors=None):
    lines = [f"{'corner':8} {'steady MHz':>10} {'bounds MHz':>13} {'ceiling MHz':>11} {'bound':>6} "
             f"{'high ns':>7} {'needed':>6} {'period':>6} {'duty':>5} {'t_pu ns':>13} {'t_pd ns':>13}  verdict"]
    for row in rows:
        figures, predicted = row.figures, row.predicted
        lines.append(
            f"{row.corner:8} {figures['steady_mhz']:10.3f} "
            f"{predicted.steady_min_mhz:6.2f}-{predicted.steady_max_mhz:<6.2f} {figures['ceiling_mhz']:11.3f} "
            f"{predicted.ceiling_max_mhz:6.2f} {figures['high_ns']:7.2f} {row.decision.needed_ns:6.2f} "
            f"{row.period_ratio:6.3f} {row.duty_ratio:5.3f} "
            f"{figures['t_pu_ns']:6.3f}/{predicted.t_pu_ns:<6.3f} {figures['t_pd_ns']:6.3f}/{predicted.t_pd_ns:<6.3f}"
            f"  {ring_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:8} FAIL, {error}")
    lines.append("Period and duty are the measured steady figures over equation (6) from the predicted t_pu and "
                 "t_pd. The stage delays are measured over predicted, at the inner stage "
                 f"N{benches.RING_PROBE_STAGE - 1} to N{benches.RING_PROBE_STAGE}.")
    lines.append(f"Bands {PERIOD_RATIO[0]:g} to {PERIOD_RATIO[1]:g} for the period, {DUTY_RATIO[0]:g} to "
                 f"{DUTY_RATIO[1]:g} for the duty and {STAGE_RATIO[0]:g} to {STAGE_RATIO[1]:g} for each stage delay, "
                 "which must also lie nearer its own prediction than the other direction's.")
    return "\n".join(lines)
