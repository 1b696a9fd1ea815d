import argparse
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


def reference_voltage(document, sizing):
    """VREF that the sizer wrote, the VFB tap at the set point"""
    value = document.get("vref_v") if isinstance(document, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
        raise sizing_file.SizingError(f"{sizing}: vref_v is missing or not a voltage ({value!r}), run make size")
    return float(value)


def write_benches(spec, vref, folder=paths.BUILT_BENCHES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {"offset.sp": render_offset(vref, spec.clock_ceiling_hz["tt"], spec.vin)}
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
        vref = reference_voltage(document, args.sizing)
    except (SpecError, sizing_file.SizingError) as error:
        print(f"athwart_sizer benches: {error}", file=sys.stderr)
        return 1
    written = write_benches(spec, vref)
    if args.commit:
        paths.BENCHES.mkdir(exist_ok=True)
        for path in written:
            write_atomically(paths.BENCHES / path.name, path.read_bytes().decode())
    return 0
