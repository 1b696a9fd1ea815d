import math

from athwart_sizer import equations
from athwart_sizer.estimates import SizingError

NAME = "ladder"
PORTS = ["VOUT", "VH", "VFB", "VL", "VSS"]
SEGMENTS = ("R1", "R2", "R3", "R4")
TAPS = ("VOUT", "VH", "VFB", "VL", "VSS")

# COUNT SEARCH
MIDDLE_UNITS = (1, 2, 3)  # units of VH-VFB and of VFB-VL
MAX_UNITS = 200
RATIO_TOLERANCE = 0.5e-3  # volts of VREF
WINDOW_TOLERANCE = 0.15  # share of the half-width
THEVENIN_TOLERANCE = 0.005  # RREF from whole units against the VFB tap

# UNIT RESISTOR
LENGTH_GRID = 0.01
MIN_LENGTH = 1.0
MAX_LENGTH = 40.0
DUMMIES = 2


def counts(spec):
    """Unit counts of R1 to R4 with the tap ratio within a fraction of a millivolt of VREF and both window
    half-widths at VOUT near the target. Preferred are a VFB tap whose Thevenin resistance is a whole number
    of units, so that RREF matches it, then the fewest units, then the window nearest the target."""
    target = spec.ladder.tap_ratio
    half_width = spec.ladder.window_half_width_mv * 1e-3
    best = None
    for middle in MIDDLE_UNITS:
        for total in range(2 * middle + 2, MAX_UNITS + 1):
            bottom = round(target * total) - middle
            top = total - bottom - 2 * middle
            if bottom < 1 or top < 1:
                continue
            found = (top, middle, middle, bottom)
            if abs(ratio_of(found) - target) * spec.vout > RATIO_TOLERANCE:
                continue
            low, high = window_edges(found, spec.vout)
            miss = max(abs(spec.vout - low - half_width), abs(high - spec.vout - half_width)) / half_width
            if miss > WINDOW_TOLERANCE:
                continue
            key = (thevenin_miss(found) > THEVENIN_TOLERANCE, total, miss)
            if best is None or key < best[0]:
                best = (key, found)
    if best is None:
        raise SizingError(f"ladder.window_half_width_mv: no ladder of up to {MAX_UNITS} equal units gives a tap "
                          f"ratio of {target:g} and window edges within {WINDOW_TOLERANCE:.0%} of "
                          f"{spec.ladder.window_half_width_mv:g} mV")
    return best[1]


def thevenin_units(units):
    return equations.tap_resistance(units, "VFB")


def reference_units(units):
    return max(1, round(thevenin_units(units)))


def thevenin_miss(units):
    return abs(reference_units(units) / thevenin_units(units) - 1)


def ratio_of(units):
    return equations.ladder_taps(units, 1.0)[1]


def window_edges(units, vout):
    """VOUT at which VH and VL reach the VREF that VFB gives at vout: the window's low and high edges."""
    vref = ratio_of(units) * vout
    high_tap, _, low_tap = equations.ladder_taps(units, 1.0)
    return vref / high_tap, vref / low_tap


def body_resistance(row, width, length):
    return row["sheet_ohm"] * (length - row["length_shrink_um"]) / width


def unit_resistance(tables, corner, width, length):
    row = tables.resistor(corner, width)
    return body_resistance(row, width, length) + row["head_ohm"]


def unit_sigma(tables, corner, width, length):
    """Relative sigma of one unit: body Pelgrom and head mismatch"""
    row = tables.resistor(corner, width)
    body = body_resistance(row, width, length)
    total = body + row["head_ohm"]
    body_sigma = row["body_pelgrom_pct_um"] / 100 / math.sqrt(width * length)
    head_sigma = row["head_mismatch_pct"] / 100
    return math.hypot(body / total * body_sigma, row["head_ohm"] / total * head_sigma)


def vout_sigma(spec, tables, units, width, length, corner="tt"):
    """Trip sigma at VOUT from the ladder alone: the ratio's spread with independent units"""
    above = units[0] + units[1]
    below = units[2] + units[3]
    total = above + below
    return spec.vout * unit_sigma(tables, corner, width, length) * math.sqrt(above / (below * total))


def corners(spec):
    return [corner.name for corner in spec.corners]


def choose_unit(spec, tables, units):
    """The kit width of least area whose unit, at the length that keeps the ladder current inside its
    share at every corner, also holds the ladder's sigma share at VOUT"""
    total = sum(units)
    least_unit = spec.vout / (spec.quiescent.ladder_ua * 1e-6 * total)
    share = spec.accuracy.ladder_sigma_mv * 1e-3
    choices = []
    for width in tables.resistor_widths():
        rows = [tables.resistor(name, width) for name in corners(spec)]
        length = max((least_unit - row["head_ohm"]) * width / row["sheet_ohm"] + row["length_shrink_um"]
                     for row in rows)
        length = max(MIN_LENGTH, math.ceil(round(length / LENGTH_GRID, 6)) * LENGTH_GRID)
        while vout_sigma(spec, tables, units, width, length) > share and length < MAX_LENGTH:
            length = round(length + LENGTH_GRID, 3)
        if vout_sigma(spec, tables, units, width, length) <= share:
            choices.append((width * length, width, round(length, 3)))
    if not choices:
        raise SizingError(f"accuracy.ladder_sigma_mv: no res_xhigh_po width of the kit holds {share * 1e3:g} mV "
                          f"at VOUT with {total} units up to L {MAX_LENGTH:g} um")
    _, width, length = min(choices)
    return width, length


def size(spec, tables, sized):
    units = counts(spec)
    width, length = choose_unit(spec, tables, units)
    names = corners(spec)
    unit_ohm = {name: unit_resistance(tables, name, width, length) for name in names}
    current = {name: spec.vout / (sum(units) * unit_ohm[name]) for name in names}
    taps = equations.ladder_taps(units, spec.vout)
    low, high = window_edges(units, spec.vout)
    sizes = {"units": list(units), "width": width, "length": length, "vref_v": round(taps[1], 6)}
    prediction = {
        "ladder": {
            "units": list(units),
            "taps_v": {name: round(value, 6) for name, value in zip(TAPS[1:4], taps)},
            "unit_ohm": {name: round(value, 1) for name, value in unit_ohm.items()},
            "current_ua": {name: round(value * 1e6, 3) for name, value in current.items()},
            "sigma_vout_mv": round(vout_sigma(spec, tables, units, width, length) * 1e3, 3),
            "window_v": [round(low, 5), round(high, 5)],
        },
    }
    return sizes, prediction, report(spec, sizes, prediction["ladder"])


def report(spec, sizes, figures):
    units = sizes["units"]
    rows = [
        "## Ladder",
        "",
        f"Four segments of equal res_xhigh_po units, W {sizes['width']} um and L {sizes['length']} um, with "
        f"{DUMMIES // 2} dummy at each end. VREF is the VFB tap at VOUT {spec.vout:g} V, equation (1).",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Units R1 (VOUT-VH), R2 (VH-VFB), R3 (VFB-VL), R4 (VL-VSS) | {', '.join(str(count) for count in units)} |",
        f"| Tap ratio VFB/VOUT | {ratio_of(units):.5f} (specification {spec.ladder.tap_ratio:g}) |",
        f"| VREF | {sizes['vref_v']:.4f} V |",
        f"| Taps VH, VFB, VL at VOUT {spec.vout:g} V | "
        + ", ".join(f"{value:.4f}" for value in figures["taps_v"].values()) + " V |",
        f"| Ladder sigma at VOUT | {figures['sigma_vout_mv']} mV (share {spec.accuracy.ladder_sigma_mv:g} mV) |",
        "",
        "Window edges are the VOUT at which VH or VL meets VREF, from equation (1) with each corner's "
        "resistances. Every segment is made of the same unit, so the edges move only with mismatch.",
        "",
        "| Corner | Unit (Ohm) | Total (kOhm) | Current at VOUT (uA) | Window low edge (V) | Window high edge (V) |",
        "|---|---|---|---|---|---|",
    ]
    for name, value in figures["unit_ohm"].items():
        low, high = equations.window_edges([count * value for count in units], sizes["vref_v"])
        rows.append(f"| {name} | {value} | {value * sum(units) / 1e3:.1f} | {figures['current_ua'][name]} | "
                    f"{low:.4f} | {high:.4f} |")
    rows += ["", f"The ladder's share of the quiescent budget is {spec.quiescent.ladder_ua:g} uA."]
    return "\n".join(rows)


def topology(ladder):
    width, length = ladder["width"], ladder["length"]
    devices = []
    for index, (segment, count) in enumerate(zip(SEGMENTS, ladder["units"])):
        devices.append({"name": segment, "type": "res_xhigh_po", "p": TAPS[index], "n": TAPS[index + 1], "b": "VSS",
                        "w": width, "l": length, "series": count, "group": "ladder"})
    devices.append({"name": "RD", "type": "res_xhigh_po", "p": "VSS", "n": "VSS", "b": "VSS", "w": width,
                    "l": length, "units": DUMMIES, "group": "dummy", "dummy": True})
    return {"ports": PORTS, "devices": devices}
