from dataclasses import dataclass
from pathlib import Path

from athwart_sizer import benches, paths, templating
from athwart_sizer.checks.common import CheckError, member, positive_figures
from athwart_sizer.checks.kick import follow_deck, kick_deck, parse_follow, parse_kick, sense_runs
from athwart_sizer.checks.trip_runs import SIGNOFF_TRIPS, TripFigures, search_figures
from athwart_sizer.simulate import SPICEINIT, corner_header, run_ngspice

CEILING_JOBS = 3  # one run per corner at a time
CEILING_TIMEOUT_S = 900
CEILING_HOLD_LIMIT = 24  # the read window must stay inside one ceiling high phase
LEVEL_SETTLE_SHARE = 0.75  # of the steady period, from a level's change to the edge that samples it
FOLLOW_LEAD_SHARE = 0.25  # of the ceiling period, as the steady lead is of the steady period


@dataclass(frozen=True)
class CeilingRow:
    corner: str
    ceiling_mhz: float
    hold: int
    steady: TripFigures
    ceiling: TripFigures
    kick_mv: float
    split_mv: float
    follow_up_ns: float
    follow_down_ns: float
    kick_bound_mv: float
    systematic_mv: float
    follow_bound_ns: float  # the sizer's, as at the steady rate

    @property
    def period_ns(self):
        return 1e3 / self.ceiling_mhz

    @property
    def lead_ns(self):
        return FOLLOW_LEAD_SHARE * self.period_ns

    @property
    def trip_shift_mv(self):
        return greatest_shift(self.steady, self.ceiling)

    @property
    def trip_held(self):
        return abs(self.trip_shift_mv) < self.systematic_mv

    @property
    def kick_held(self):
        return max(self.kick_mv, self.split_mv) < self.kick_bound_mv

    @property
    def follow_held(self):
        return max(self.follow_up_ns, self.follow_down_ns) < self.follow_bound_ns

    @property
    def passed(self):
        decided = not self.steady.undecided and not self.ceiling.undecided
        return decided and self.trip_held and self.kick_held and self.follow_held


def greatest_shift(steady, ceiling):
    """Shift in mV of the trip from below, from above or of the figure, whichever moved most, the first on a tie"""
    shifts = [ceiling.below_mv - steady.below_mv, ceiling.above_mv - steady.above_mv,
              ceiling.error_mv - steady.error_mv]
    return max(shifts, key=abs)


def ring_ceilings(document, corners, where="sizing"):
    """Ceiling clock in MHz by corner, from the sizer's ring prediction"""
    ring = member(member(document, "prediction", where), "ring_clock", "prediction")
    return positive_figures(member(ring, "ceiling_mhz", "prediction.ring_clock"), corners,
                            "prediction.ring_clock.ceiling_mhz")


def ceiling_hold(steady_hz, ceiling_hz):
    """Ceiling cycles per level of VOUT, the least count that lets a level stand before the edge that samples it
    at least as long as the trip bench gives it at the steady rate"""
    needed = LEVEL_SETTLE_SHARE / steady_hz
    for hold in range(1, CEILING_HOLD_LIMIT + 1):
        if (hold - 0.5) / ceiling_hz >= needed * (1 - 1e-9):
            return hold
    raise CheckError(f"a ceiling of {ceiling_hz / 1e6:g} MHz needs more than {CEILING_HOLD_LIMIT} cycles per level "
                     f"of VOUT to settle as at the steady {steady_hz / 1e6:g} MHz")


def replace_line(text, start, line):
    lines = text.split("\n")
    found = [index for index, old in enumerate(lines) if old.startswith(start)]
    if len(found) != 1:
        raise CheckError(f"the trip bench has {len(found)} lines beginning {start.strip()!r}, not one")
    lines[found[0]] = line
    return "\n".join(lines)


def held_trip_values(vout, vref, clock_hz, hold):
    """The trip search's values with each level held for hold ceiling cycles

    A ceiling high phase ends where the search reads each decision. VOUT steps right after that read, not a
    quarter period after the edge, since with several cycles per level the sampling edge comes after that quarter
    and would take the new level. The read that picks the next level comes just before the one that moves the
    bounds, in the same high phase."""
    values = benches.trip_search_values(vout, vref, clock_hz / hold)
    period = 1.0 / clock_hz
    first_edge, level_period = values["first_edge"], values["period"]
    values.update({
        "edge": period / 200,
        "max_step": period * benches.TRIP_MAX_STEP,
        "first_step": first_edge + level_period / 2,
        "steer_time": first_edge + (0.5 - benches.TRIP_WINDOW) * level_period,
        # odd holds align the ceiling edges with the search's first edge, even ones half a ceiling period later
        "clock_delay": first_edge + ((hold - 1) / 2 % 1) * period,
        "clock_period": period,
    })
    return values


def trip_deck(spec, corner, netlist, library, ports, vref, clock_hz, hold=None):
    """The trip search with the corner's models and the cell, as signoff runs it, or with each level held for hold
    cycles of clock_hz"""
    if hold is None:
        text = benches.render_trip_search(spec.vout, vref, clock_hz)
    else:
        values = held_trip_values(spec.vout, vref, clock_hz, hold)
        text = templating.environment(trim_blocks=True).get_template("bench_trip_search.sp.j2").render(**values)
        period, edge = values["clock_period"], values["edge"]
        text = replace_line(text, "VCLK ", f"VCLK CLK 0 PULSE(0 {{vdd}} {values['clock_delay']:.9g} {edge:.9g} "
                                           f"{edge:.9g} {period / 2 - edge:.9g} {period:.9g})")
    text = replace_line(text, "XDUT ", f"XDUT {' '.join(ports)} sense")
    title, body = text.split("\n", 1)
    return "\n".join([title, *corner_header(corner.name), f".param vdd = {spec.vin:g}",
                      f".include {Path(netlist).resolve()}", body])


def simulate_ceiling_corner(spec, corner, netlist, library, ports, predicted, ceiling_hz, steady,
                            timeout=CEILING_TIMEOUT_S):
    """Row of one corner, with steady the SignoffTrip of that corner"""
    hold = ceiling_hold(spec.steady_clock_hz, ceiling_hz)
    deck = trip_deck(spec, corner, netlist, library, ports, predicted.vref_v, ceiling_hz, hold)
    output = run_ngspice(deck, timeout, prefix="check_ceiling_trip_", init=SPICEINIT)
    ceiling = search_figures(output, "the ceiling", "the trip search at the ceiling")
    output = run_ngspice(kick_deck(spec, corner, netlist, library, ports, predicted.vref_v, ceiling_hz), timeout,
                         prefix="check_ceiling_kick_")
    kick, split = parse_kick(output)[:2]
    # place the follow steps about the steady trip where the ceiling one is undecided
    placed = steady.figures if ceiling.undecided else ceiling
    trip_v = spec.vout + (placed.below_mv + placed.above_mv) / 2e3
    output = run_ngspice(follow_deck(spec, corner, netlist, library, ports, predicted.vref_v, trip_v,
                                     FOLLOW_LEAD_SHARE / ceiling_hz, ceiling_hz), timeout,
                         prefix="check_ceiling_follow_")
    follow_up, follow_down = parse_follow(output, spec.vin)
    return CeilingRow(corner.name, ceiling_hz / 1e6, hold, steady.figures, ceiling, kick * 1e3, split * 1e3,
                      follow_up * 1e9, follow_down * 1e9, predicted.kick_bound_mv, spec.accuracy.systematic_mv,
                      predicted.follow_bound_ns)


def check_ceiling(spec_path=paths.SPEC, sizing=paths.SIZING, netlist=paths.EXTRACTED / "sense.spice",
                  trips=SIGNOFF_TRIPS, jobs=CEILING_JOBS, timeout=CEILING_TIMEOUT_S, corners=None):
    """Rows of the simulated corners and the errors of the others

    trips is signoff's folder of nominal trip runs, or SignoffTrip by corner."""
    runs = sense_runs(spec_path, sizing, netlist, trips, corners,
                      extra=lambda document, names: ring_ceilings(document, names, str(sizing)))
    return runs.run(lambda corner: simulate_ceiling_corner(runs.spec, corner, netlist, runs.library, runs.ports,
                                                           runs.predicted, runs.extra[corner.name] * 1e6,
                                                           runs.steady[corner.name], timeout),
                    min(jobs, CEILING_JOBS))


def ceiling_verdict(row):
    problems = [figures.undecided for figures in (row.steady, row.ceiling) if figures.undecided]
    if not row.trip_held:
        problems.append(f"trip moved {row.systematic_mv:g} mV or more")
    if not row.kick_held:
        problems.append("kick over its bound")
    if not row.follow_held:
        problems.append("follow over its bound")
    return ", ".join(problems) or "pass"


def ceiling_table(rows, errors=None):
    """Rows, then the corners that failed to simulate, then the bounds"""
    lines = [f"{'corner':10} {'MHz':>5} {'hold':>4} {'steady mV':>17} {'ceiling mV':>17} {'shift mV':>8} "
             f"{'kick mV':>8} {'VFB-VREFC mV':>12} {'follow ns':>13} {'bound ns':>8}  verdict"]
    for row in rows:
        steady = f"{row.steady.below_mv:8.3f} {row.steady.above_mv:8.3f}"
        ceiling = f"{row.ceiling.below_mv:8.3f} {row.ceiling.above_mv:8.3f}"
        follow = f"{row.follow_up_ns:6.2f} {row.follow_down_ns:6.2f}"
        lines.append(f"{row.corner:10} {row.ceiling_mhz:5.1f} {row.hold:4d} {steady} {ceiling} "
                     f"{row.trip_shift_mv:8.3f} {row.kick_mv:8.3f} {row.split_mv:12.3f} {follow} "
                     f"{row.follow_bound_ns:8.2f}  {ceiling_verdict(row)}")
    for corner, error in (errors or {}).items():
        lines.append(f"{corner:10} {'-':>5} {'-':>4} {'-':>17} {'-':>17} {'-':>8} {'-':>8} {'-':>12} {'-':>13} "
                     f"{'-':>8}  FAIL, {error}")
    lines.append("Trips from below and from above, in mV of VOUT from the nominal, at the steady clock from signoff's "
                 "nominal trip run and at the ceiling with each level of VOUT held for hold ceiling cycles.")
    lines.append("The shift is the largest move of either trip or of vout_error_mv, held within the systematic share.")
    lines.append("Kick and VFB-VREFC at the ceiling, held under the kick check's bound. Follow up and down, from a "
                 f"step of VOUT {FOLLOW_LEAD_SHARE:g} of the ceiling period before a rising edge.")
    return "\n".join(lines)
