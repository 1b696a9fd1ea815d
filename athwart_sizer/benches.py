import argparse
import math
import sys
from pathlib import Path

from athwart_sizer import paths, sizing_file
from athwart_sizer.templating import environment

# OFFSET SEARCH
# (span in volts, decisions): the fine span covers the wide pass's step with margin
OFFSET_PASSES = ((0.25, 32), (0.01, 32))


def offset_values(vcm, clock_hz, vdd):
    period = 1.0 / clock_hz
    passes = [
        {"span": span, "cycles": cycles, "stop_time": period / 2 + cycles * period}
        for span, cycles in OFFSET_PASSES
    ]
    return {
        "vcm": vcm,
        "passes": passes,
        "period": period,
        "first_edge": period / 2,
        "settle": period / 2,
        "edge": period / 200,
        "high_time": period / 2 - period / 200,
        "step": period / 100,
        "half_vdd": vdd / 2,
    }


def render_offset(vcm, clock_hz, vdd):
    template = environment().get_template("bench_offset.sp.j2")
    return template.render(**offset_values(vcm, clock_hz, vdd))


# TRIP SEARCH
# (name, pass it centres on, direction, span in volts, decisions, reltol)
TRIP_PASSES = (
    ("wide", "nominal", 1, 0.25, 14, 1e-3),
    ("middle", "wide", 1, 0.026, 11, 1e-4),
    ("below", "middle", 1, 0.0031, 14, 1e-4),
    ("above", "below", -1, 0.002, 9, 1e-4),
)
TRIP_RAIL_MARGIN = 0.1
TRIP_WINDOW = 0.02
TRIP_MAX_STEP = 0.2


def check_trip_passes(passes):
    """Each pass centres on the nominal VOUT or an earlier pass, and below and above are among them."""
    names = ["nominal"]
    for name, centre, *_ in passes:
        if centre not in names:
            raise ValueError(f"trip pass {name} centres on {centre}, which is not an earlier pass")
        names.append(name)
    for needed in ("below", "above"):
        if needed not in names:
            raise ValueError(f"the trip passes have no {needed} pass")


def trip_values(vout, vref, clock_hz, passes=TRIP_PASSES, max_step_periods=TRIP_MAX_STEP):
    check_trip_passes(passes)
    period = 1.0 / clock_hz
    first_edge = period / 4
    edge = period / 200
    planned = [
        {"name": name, "centre": centre, "direction": direction, "span": span, "decisions": decisions,
         "tolerance": tolerance, "step": 2 * span / (decisions - 1),
         "stop_time": first_edge + (decisions - 1) * period + period / 2}
        for name, centre, direction, span, decisions, tolerance in passes
    ]
    levels = max(item["decisions"] for item in planned)
    changes = [{"start": first_edge + index * period + period / 4,
                "end": first_edge + index * period + period / 4 + edge} for index in range(levels - 1)]
    return {
        "vout": vout,
        "vref": vref,
        "passes": planned,
        "changes": changes,
        "period": period,
        "first_edge": first_edge,
        "edge": edge,
        "high_time": period / 2 - edge,
        "step": period / 500,
        "max_step": period * max_step_periods,
        "window_start": 0.5 - TRIP_WINDOW,
        "window_end": 0.5,
        "rail_margin": TRIP_RAIL_MARGIN,
    }


def render_trip(vout, vref, clock_hz, **choices):
    template = environment(trim_blocks=True).get_template("bench_trip.sp.j2")
    return template.render(**trip_values(vout, vref, clock_hz, **choices))


def sense_reference(document, where):
    """The sizing file's vref_v, which the trip bench applies to VREF."""
    value = document.get("vref_v") if isinstance(document, dict) else None
    if value is None:
        raise sizing_file.SizingError(f"{where}: vref_v: missing, the benches need it, run make size")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise sizing_file.SizingError(f"{where}: vref_v: {value!r} is not a positive voltage")
    return float(value)


def holds_sense(document):
    return isinstance(document, dict) and isinstance(document.get("cells"), dict) and "sense" in document["cells"]


def write_benches(spec, document, where=paths.SIZING, folder=paths.BUILT_BENCHES):
    vref = sense_reference(document, where)
    decks = {"offset.sp": render_offset(vref, spec.clock_ceiling_hz["tt"], spec.vin)}
    if holds_sense(document):
        decks["trip.sp"] = render_trip(spec.vout, vref, spec.steady_clock_hz)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "trip.sp" not in decks:
        (folder / "trip.sp").unlink(missing_ok=True)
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
