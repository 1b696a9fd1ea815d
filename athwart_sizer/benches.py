import argparse
import math
import sys
from pathlib import Path

from athwart_sizer import paths, sizing_file
from athwart_sizer.templating import environment

# OFFSET SEARCH
# (name, pass it centres on, span in volts, decisions)
OFFSET_PASSES = (
    ("wide", "nominal", 0.25, 18),
    ("middle", "wide", 0.03, 20),
    ("fine", "middle", 0.003, 20),
)


def ramp_step(span, decisions):
    """Input change between decisions, the ramp running half a period past the last edge"""
    return 2 * span / (decisions + 0.5)


def check_offset_passes(passes):
    """Each pass centres on the pass before it and spans at least that pass's step either side."""
    if not passes:
        raise ValueError("the offset search has no pass")
    before = "nominal"
    step = None
    for name, centre, span, decisions in passes:
        if centre != before:
            raise ValueError(f"offset pass {name} centres on {centre}, not on the pass before it ({before})")
        if step is not None and span < step:
            raise ValueError(f"offset pass {name} spans +-{span * 1e3:g} mV, less than the {step * 1e3:g} mV step of {before}")
        before = name
        step = ramp_step(span, decisions)


def offset_values(vcm, clock_hz, vdd, passes=OFFSET_PASSES):
    check_offset_passes(passes)
    period = 1.0 / clock_hz
    planned = [
        {"name": name, "centre": centre, "span": span, "decisions": decisions,
         "stop_time": period / 2 + decisions * period, "level_step": ramp_step(span, decisions)}
        for name, centre, span, decisions in passes
    ]
    return {
        "vcm": vcm,
        "passes": planned,
        "period": period,
        "first_edge": period / 2,
        "edge": period / 200,
        "high_time": period / 2 - period / 200,
        "step": period / 100,
        "half_vdd": vdd / 2,
    }


def render_offset(vcm, clock_hz, vdd, **choices):
    template = environment(trim_blocks=True).get_template("bench_offset.sp.j2")
    return template.render(**offset_values(vcm, clock_hz, vdd, **choices))


# TRIP SEARCH
# benches/trip.sp; offsets at VOUT in volts, levels on a grid of the resolution
TRIP_RAIL_MARGIN = 0.1
TRIP_WINDOW = 0.02
TRIP_MAX_STEP = 0.2
TRIP_SEARCH = {
    "range": 0.25,
    "resolution": 0.25e-3,
    # how far the comparator's memory of its last decision may move the trip
    "memory": 2e-3,
    "probe": 4e-3,
    # about the other trip once its bounds are the narrower
    "near_probe": 0.5e-3,
    "decisions": 32,
}
TRIP_TOLERANCE = 1e-4
# in periods after each rising edge
TRIP_STEP_PHASE = 0.25
TRIP_STEER_PHASE = 0.24


def trip_bisections(span, resolution):
    return math.ceil(math.log2(span / resolution) - 1e-9)


def check_trip_search(search):
    """Every offset a whole number of grid steps, and room to bisect both trips over the range."""
    resolution = search["resolution"]
    if not resolution > 0:
        raise ValueError(f"trip search resolution {resolution} is not positive")
    for name in ("range", "memory", "probe", "near_probe"):
        steps = search[name] / resolution
        if steps < 1 or abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"trip search {name} {search[name]} is not a whole number of {resolution} V steps")
    needed = 2 * trip_bisections(2 * search["range"], resolution) + 2
    if search["decisions"] < needed:
        raise ValueError(f"trip search decisions {search['decisions']} are fewer than the {needed} that the range needs")


def trip_search_values(vout, vref, clock_hz, **choices):
    search = {**TRIP_SEARCH, **choices}
    check_trip_search(search)
    period = 1.0 / clock_hz
    first_edge = period / 4
    edge = period / 200
    return {
        **search,
        "vout": vout,
        "vref": vref,
        "period": period,
        "first_edge": first_edge,
        "edge": edge,
        "high_time": period / 2 - edge,
        "first_step": first_edge + TRIP_STEP_PHASE * period,
        "steer_time": first_edge + TRIP_STEER_PHASE * period,
        "window_time": first_edge + (0.5 - TRIP_WINDOW / 2) * period,
        "stop_time": first_edge + (search["decisions"] + 1) * period,
        "step": period / 500,
        "max_step": period * TRIP_MAX_STEP,
        "tolerance": TRIP_TOLERANCE,
        "rail_margin": TRIP_RAIL_MARGIN,
    }


def render_trip_search(vout, vref, clock_hz, **choices):
    template = environment(trim_blocks=True).get_template("bench_trip_search.sp.j2")
    return template.render(**trip_search_values(vout, vref, clock_hz, **choices))


# RING CASES
# (name, figure, about, VH and VL about VREF in volts or None for 0 V, UNDER, OVER)
RING_CASES = (
    ("steady", "steady_mhz", "VH and VL 24 mV either side of VREF, flags low", 0.024, -0.024, 0, 0),
    ("undershoot", "boost_mhz", "VH 100 mV below VREF, UNDER high", -0.1, -0.124, 1, 0),
    ("overshoot", "boost_over_mhz", "VL 100 mV above VREF, OVER high", 0.124, 0.1, 0, 1),
    ("ceiling", "ceiling_mhz", "VOUT at 0 V, so VH and VL at 0 V, UNDER high", None, None, 1, 0),
)
RING_FIGURES = ("steady_mhz", "boost_mhz", "boost_over_mhz", "ceiling_mhz", "high_ns", "steady_high_ns", "duty",
                "supply_ua", "t_pu_ns", "t_pd_ns")
RING_PORTS = ("VDD", "VSS", "VREF", "VH", "VL", "UNDER", "OVER", "EN", "CLK")
# windows in periods of the specification's steady clock
RING_SETTLE_PERIODS = 2
RING_STEADY_PERIODS = 10
RING_BOOSTED_PERIODS = 5
RING_ENABLE_S = 5e-9
RING_EDGE_S = 100e-12
RING_STEP_S = 50e-12
RING_MAX_STEP_S = 1e-9
RING_THRESHOLD = 0.5  # of VDD
# inner stage whose delays are read, neither N1 (the NAND) nor N11 (the buffer's input)
RING_PROBE_STAGE = 6
# 40 dfrtn_1 CLK_N pins, the comparator's clock devices and wiring, until the
# sizing file states the load as prediction.ring_clock.clk_load_ff
RING_CLK_LOAD_F = 150e-15
NEVER_S = 1.0


def ring_load(document):
    """CLK load in farads and where it came from"""
    predicted = document.get("prediction", {}).get("ring_clock", {}) if isinstance(document, dict) else {}
    value = predicted.get("clk_load_ff") if isinstance(predicted, dict) else None
    if value is None:
        return RING_CLK_LOAD_F, "a stated capacitor, since the sizing file states no load"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise sizing_file.SizingError(f"prediction.ring_clock.clk_load_ff: {value!r} is not a positive capacitance")
    return value * 1e-15, "prediction.ring_clock.clk_load_ff of the sizing file"


def ring_values(vref, clock_hz, load, load_source, header=(), netlist=None, ports=RING_PORTS):
    period = 1.0 / clock_hz
    settle = RING_ENABLE_S + RING_SETTLE_PERIODS * period
    cases = []
    for name, figure, about, high, low, under, over in RING_CASES:
        periods = RING_STEADY_PERIODS if name == "steady" else RING_BOOSTED_PERIODS
        cases.append({
            "name": name, "figure": figure, "about": about,
            "high": 0.0 if high is None else vref + high, "low": 0.0 if low is None else vref + low,
            "under": under, "over": over, "start": settle, "stop": settle + periods * period,
        })
    return {
        "vref": vref,
        "steady_margin": RING_CASES[0][3],
        "cases": cases,
        "figures": RING_FIGURES,
        "enable": RING_ENABLE_S,
        "edge": RING_EDGE_S,
        "step": RING_STEP_S,
        "max_step": RING_MAX_STEP_S,
        "threshold": RING_THRESHOLD,
        "probe_input": f"N{RING_PROBE_STAGE - 1}",
        "probe_output": f"N{RING_PROBE_STAGE}",
        "load": load,
        "load_source": load_source,
        "never": NEVER_S,
        "header": list(header),
        "netlist": netlist,
        "ports": list(ports),
    }


def render_ring(vref, clock_hz, load, load_source, **choices):
    template = environment(trim_blocks=True, lstrip_blocks=True).get_template("bench_ring.sp.j2")
    return template.render(**ring_values(vref, clock_hz, load, load_source, **choices))


def sense_reference(document, where):
    """The sizing file's vref_v, which the trip bench applies to VREF."""
    value = document.get("vref_v") if isinstance(document, dict) else None
    if value is None:
        raise sizing_file.SizingError(f"{where}: vref_v: missing, the benches need it, run make size")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise sizing_file.SizingError(f"{where}: vref_v: {value!r} is not a positive voltage")
    return float(value)


def holds_cell(document, cell):
    return isinstance(document, dict) and isinstance(document.get("cells"), dict) and cell in document["cells"]


def holds_sense(document):
    return holds_cell(document, "sense")


def write_benches(spec, document, where=paths.SIZING, folder=paths.BUILT_BENCHES):
    vref = sense_reference(document, where)
    decks = {"offset.sp": render_offset(vref, spec.clock_ceiling_hz["tt"], spec.vin)}
    if holds_sense(document):
        decks["trip.sp"] = render_trip_search(spec.vout, vref, spec.steady_clock_hz)
    if holds_cell(document, "ring_clock"):
        decks["ring.sp"] = render_ring(vref, spec.steady_clock_hz, *ring_load(document))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("trip.sp", "ring.sp"):
        if name not in decks:
            (folder / name).unlink(missing_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
    return [folder / name for name in decks]


def main(argv):
    from athwart_sizer.spec import SpecError, load_spec, write_atomically

    parser = argparse.ArgumentParser(prog="athwart_sizer benches")
    parser.add_argument("spec", nargs="?", default=paths.SPEC)
    parser.add_argument("--sizing", type=Path, default=paths.SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--commit", action="store_true", help="copy the built benches to benches/")
    args = parser.parse_args(argv)
    try:
        spec = load_spec(args.spec)
        document = sizing_file.check_specification(args.sizing, args.spec)
        written = write_benches(spec, document, args.sizing)
    except (SpecError, sizing_file.SizingError) as error:
        print(f"athwart_sizer benches: {error}", file=sys.stderr)
        return 1
    if args.commit:
        paths.BENCHES.mkdir(exist_ok=True)
        for path in written:
            write_atomically(paths.BENCHES / path.name, path.read_bytes().decode())
    return 0
