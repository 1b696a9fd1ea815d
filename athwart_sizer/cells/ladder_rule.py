import math

from athwart_sizer import equations
from athwart_sizer.sizing_errors import SizingError

NAME = "ladder"
PORTS = ["VOUT", "VH", "VFB", "VL", "VSS"]
SEGMENTS = ("R1", "R2", "R3", "R4")
TAPS = ("VOUT", "VH", "VFB", "VL", "VSS")

# COUNT SEARCH
MIDDLE_UNITS = (1, 2, 3)  # units of VH-VFB and of VFB-VL
MAX_UNITS = 200
RATIO_TOLERANCE = 0.5e-3  # volts of VREF
WINDOW_TOLERANCE = 0.2  # share of the half-width

# UNIT RESISTOR
LENGTH_GRID = 0.01
MIN_LENGTH = 1.0
MAX_LENGTH = 40.0
DUMMIES = 2


def counts(spec):
    """Unit counts of R1 to R4: the tap ratio within a fraction of a millivolt of VREF, then the window
    half-widths at VOUT nearest the target, then the fewest units."""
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
            key = (round(miss, 2), total)
            if best is None or key < best[0]:
                best = (key, found)
    if best is None:
        raise SizingError(f"ladder.window_half_width_mv: no ladder of up to {MAX_UNITS} equal units gives a tap "
                          f"ratio of {target:g} and window edges within {WINDOW_TOLERANCE:.0%} of "
                          f"{spec.ladder.window_half_width_mv:g} mV")
    return best[1]


def ratio_of(units):
    return equations.ladder_taps(units, 1.0)[1]


def window_edges(units, vout):
    """VOUT at which VH and VL reach the VREF that VFB gives at vout: the window's low and high edges."""
    vref = ratio_of(units) * vout
    high_tap, _, low_tap = equations.ladder_taps(units, 1.0)
    return vref / high_tap, vref / low_tap


def unit_resistance(tables, corner, width, length):
    row = tables.resistor(corner, width)
    return row.sheet_ohm * length / width + row.head_ohm


def unit_sigma(tables, corner, width, length):
    """Relative sigma of one unit: body Pelgrom and head mismatch"""
    row = tables.resistor(corner, width)
    body = row.sheet_ohm * length / width
    total = body + row.head_ohm
    body_sigma = row.body_pelgrom_pct_um / 100 / math.sqrt(width * length)
    head_sigma = row.head_mismatch_pct / 100
    return math.hypot(body / total * body_sigma, row.head_ohm / total * head_sigma)


def vout_sigma(spec, tables, units, width, length, corner="tt"):
    """Trip sigma at VOUT from the ladder alone: the ratio's spread with independent units"""
    above = units[0] + units[1]
    below = units[2] + units[3]
    total = above + below
    return spec.vout * unit_sigma(tables, corner, width, length) * math.sqrt(above / (below * total))


def corners(spec):
    return [corner.name for corner in spec.corners]


def size(spec, tables):
    units = counts(spec)
    total = sum(units)
    least_unit = spec.vout / (spec.quiescent.ladder_ua * 1e-6 * total)
    share = spec.accuracy.ladder_sigma_mv * 1e-3
    choices = []
    for width in tables.resistor_widths():
        # shortest length that keeps the current inside its share at every corner
        length = max((least_unit - tables.resistor(name, width).head_ohm) * width / tables.resistor(name, width).sheet_ohm
                      for name in corners(spec))
        length = max(MIN_LENGTH, math.ceil(round(length / LENGTH_GRID, 6)) * LENGTH_GRID)
        while vout_sigma(spec, tables, units, width, length) > share and length < MAX_LENGTH:
            length = round(length + LENGTH_GRID, 3)
        if vout_sigma(spec, tables, units, width, length) <= share:
            choices.append((width * length, width, round(length, 3)))
    if not choices:
        raise SizingError(f"accuracy.ladder_sigma_mv: no res_xhigh_po width of the kit holds {share * 1e3:g} mV "
                          f"at VOUT with {total} units up to L {MAX_LENGTH:g} um")
    _, width, length = min(choices)
    return {"units": units, "width": width, "length": length}


def topology(ladder):
    width, length = ladder["width"], ladder["length"]
    devices = []
    for index, (segment, count) in enumerate(zip(SEGMENTS, ladder["units"])):
        devices.append({"name": segment, "type": "res_xhigh_po", "p": TAPS[index], "n": TAPS[index + 1], "b": "VSS",
                        "w": width, "l": length, "series": count, "group": "ladder"})
    devices.append({"name": "RD", "type": "res_xhigh_po", "p": "VSS", "n": "VSS", "b": "VSS", "w": width,
                    "l": length, "units": DUMMIES, "group": "dummy", "dummy": True})
    return {"ports": PORTS, "devices": devices}
