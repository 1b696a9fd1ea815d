import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from athwart_sizer import paths
from athwart_sizer.cells import ring_clock
from athwart_sizer.simulate import CORNERS, SimulationError, model_header, run_decks
from athwart_sizer.technology import MODELS

GENERATOR = "python -m athwart_sizer characterise"


# THRESHOLD
VT_CURRENT = 100e-9  # amperes per square (W/L)

# PELGROM
PELGROM_GEOMETRIES = {
    "nfet": [(width, length) for length in (0.15, 0.5, 1.0, 2.0) for width in (1.0, 2.0, 4.0)],
    "pfet": [(width, length) for length in (0.15, 0.5, 1.0) for width in (1.0, 2.0, 4.0)],
}
PELGROM_PAIRS = 500
PELGROM_VDS = 0.05
PELGROM_STEP = 0.005
PELGROM_SWEEP = 1.8  # the pfet transconductance peaks above 1.2 V at small VDS
PELGROM_COLUMNS = ("type", "w_um", "l_um", "samples", "sigma_dvt_mv", "sigma_dbeta_pct",
                   "a_vt_mv_um", "a_beta_pct_um", "seed")

# DRIVE
DRIVE_LENGTHS = (0.15, 0.3, 0.5, 1.0)
DRIVE_WIDTH = 1.0
DRIVE_STEP = 0.001
VT_VDS = 0.1
SATURATION_VDS = 0.6
FULL_ON = 1.2
OVERDRIVE_VGS = (0.5, 0.6, 0.7, 0.8)
INPUT_COMMON_MODE = 0.88
GM_DELTA = 0.001
CAP_FREQUENCY = 1e6
DRIVE_COLUMNS = ("corner", "process", "temp_c", "type", "w_um", "l_um", "quantity",
                 "vgs_v", "vds_v", "vsb_v", "value", "unit")
UNITS = {"vt": "V", "id": "uA/um", "gm": "uS/um", "cgg": "fF/um2"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# BIAS RANGE
# |VGS| = |VDS| of the full-on current, the specification's VIN
SUPPLIES = (1.1, 1.2, 1.3)
# gate of the input pair, the specification's VREF
PAIR_COMMON_MODES = (0.7, 0.76, 0.82, 0.88, 0.94, 1.0)
PAIR_VGS = tuple(round(0.5 + 0.05 * step, 6) for step in range(9))
PAIR_STEP = 0.01
BODY_VSB = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)

# RESISTOR
RESISTOR = "sky130_fd_pr__res_xhigh_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_LENGTHS = (5.0, 10.0, 20.0, 40.0)
RESISTOR_MISMATCH_LENGTHS = (10.0, 40.0)
RESISTOR_SAMPLES = 300
RESISTOR_BIAS = 0.1
RESISTOR_SEED = 500
# Refuse a body whose resistance leaves a straight line in length by more than this
RESISTOR_LINEARITY = 1e-3
PASSIVES = ("typ", "high", "low")
RESISTOR_COLUMNS = ("corner", "process", "temperature_c", "res", "cap", "width_um", "sheet_ohm", "length_shrink_um",
                    "head_ohm", "body_pelgrom_pct_um", "head_mismatch_pct", "capacitance_af_per_um2",
                    "head_capacitance_ff", "samples", "seed")

# MOS CAPACITANCE
MOS_CAPACITANCE_WIDTH = 6.0
MOS_CAPACITANCE_LENGTHS = (2.0, 4.0, 6.0, 8.0)
MOS_CAPACITANCE_GATE = tuple(round(0.6 + 0.05 * step, 6) for step in range(11))
MOS_CAPACITANCE_COLUMNS = ("corner", "process", "temperature_c", "type", "width_um", "length_um", "gate_v",
                           "capacitance_ff_per_um2")

# RING STAGE
RING_SUPPLY = 1.2  # the specification's VIN
RING_PULL_UP_UA = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
RING_UNIT_UA = (0.5, 1.0, 2.0, 3.0)
RING_PULL_DOWN_UNITS = (1, 2, 3)
RING_PROBE = 6  # inner node whose edges are read
RING_SETTLE = 2  # cycles left out after the start
RING_CYCLES = 5  # cycles averaged
# Size each run from bounds on the node capacitance, the least for the step and the most for the stop time.
# ngspice takes steps of several edge times on these constant-current ramps unless the step is capped.
RING_NODE_LEAST_F = 10e-15
RING_NODE_MOST_F = 25e-15
RING_STEPS_PER_DELAY = 20
RING_STOP_CYCLES = RING_SETTLE + RING_CYCLES + 1
# Run a ring short of its edges once more, this many times as long, since a bias beyond what the devices
# can carry makes it slower than the node bound predicts
RING_RETRY_STRETCH = 4
RING_STAGE_COLUMNS = ("corner", "process", "temperature_c", "supply_v", "pull_down_units", "unit_ua", "pull_up_ua",
                      "pull_down_ua", "t_pu_ns", "t_pd_ns", "period_ns", "supply_ua", "pull_up_gate_v",
                      "pull_down_gate_v")
# source and drain extent that the kit symbols give ad, as, pd, ps, nrd and nrs
DIFFUSION_UM = 0.29

# RING CURRENT
RING_CURRENT_VGS = tuple(round(0.8 + 0.02 * step, 6) for step in range(9))
RING_CURRENT_VDS = (0.2, 0.4, 0.6)
RING_CURRENT_STEP = 0.001
RING_CURRENT_COLUMNS = ("corner", "process", "temperature_c", "type", "width_um", "length_um", "vgs_v", "vds_v",
                        "current_ua")


# the specification's corners
SPECIFICATION_CORNERS = tuple(corner for corner in CORNERS if corner.name in ("tt", "ss_cold", "ff_hot"))

# the runs' own class, so main stops on a failed run as on any refusal
CharacteriseError = SimulationError


class RingShortError(CharacteriseError):
    pass


def instance(name, drain, gate, source, body, kind, width, length):
    return f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} w={width:g} l={length:g} nf=1"


def wave(traces, name):
    if name not in traces:
        raise CharacteriseError(f"the raw file has no trace {name}")
    return traces[name]


# PELGROM

def pelgrom_seed(kind, width, length):
    return 1 + list(MODELS).index(kind) * 100 + PELGROM_GEOMETRIES[kind].index((width, length))


def pelgrom_deck(kind, width, length, pairs, seed):
    sign = 1 if kind == "nfet" else -1
    lines = [f"* pelgrom {kind} w={width:g} l={length:g} pairs={pairs} seed={seed}", *model_header(CORNERS[0], seed), "Vg g 0 0"]
    for index in range(2 * pairs):
        lines.append(f"Vd{index} d{index} 0 {sign * PELGROM_VDS:g}")
        lines.append(instance(index, f"d{index}", "g", "0", "0", kind, width, length))
    lines.append(".save v(g) " + " ".join(f"i(vd{index})" for index in range(2 * pairs)))
    lines.append(f".dc Vg 0 {sign * PELGROM_SWEEP:g} {sign * PELGROM_STEP:g}")
    return lines


def extrapolated_threshold(vgs, current, vds):
    """Maximum-transconductance linear extrapolation on |ID|(|VGS|) at small |VDS|, one device per row.
    Returns (threshold in V, current factor gm_max/VDS in A/V^2) per row."""
    step = vgs[1] - vgs[0]
    gm = np.gradient(current, vgs, axis=1)
    peak = np.argmax(gm[:, 1:-1], axis=1) + 1
    if np.any(peak >= len(vgs) - 2):
        raise CharacteriseError("the transconductance peaks at the end of the sweep")
    rows = np.arange(current.shape[0])
    before, at, after = gm[rows, peak - 1], gm[rows, peak], gm[rows, peak + 1]
    curvature = before - 2 * at + after
    shift = np.clip(0.5 * (before - after) / curvature, -1, 1)
    gm_max = at - 0.25 * (before - after) * shift
    low, middle, high = current[rows, peak - 1], current[rows, peak], current[rows, peak + 1]
    id_peak = middle + 0.5 * shift * (high - low) + 0.5 * shift**2 * (high - 2 * middle + low)
    vgs_peak = vgs[peak] + shift * step
    return vgs_peak - id_peak / gm_max - vds / 2, gm_max / vds


def constant_current_threshold(vgs, current, level):
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise CharacteriseError(f"the drain current never crosses {level:.3g} A within the sweep")
    index = above[0]
    low, high = math.log(current[index - 1]), math.log(current[index])
    return float(vgs[index - 1] + (math.log(level) - low) / (high - low) * (vgs[index] - vgs[index - 1]))


def pair_statistics(traces, pairs, width, length):
    """Threshold by constant current, current factor by maximum transconductance, per device pair."""
    vgs = np.abs(wave(traces, "v(g)"))
    current = np.abs(np.array([wave(traces, f"i(vd{index})") for index in range(2 * pairs)]))
    level = VT_CURRENT * width / length
    threshold = np.array([constant_current_threshold(vgs, row, level) for row in current])
    extrapolated, beta = extrapolated_threshold(vgs, current, PELGROM_VDS)
    dvt = (threshold[0::2] - threshold[1::2]) * 1e3
    dvt_extrapolated = (extrapolated[0::2] - extrapolated[1::2]) * 1e3
    dbeta = 200 * (beta[0::2] - beta[1::2]) / (beta[0::2] + beta[1::2])
    return {"sigma_dvt_mv": float(np.std(dvt, ddof=1)), "sigma_dbeta_pct": float(np.std(dbeta, ddof=1)),
            "sigma_dvt_extrapolated_mv": float(np.std(dvt_extrapolated, ddof=1)),
            "correlation": float(np.corrcoef(dvt, dbeta)[0, 1]),
            "mean_dvt_mv": float(np.mean(dvt)), "threshold_v": float(np.mean(threshold))}


def pelgrom_rows(kind, geometries, pairs, folder, jobs, seeds=None):
    seeds = seeds or {geometry: pelgrom_seed(kind, *geometry) for geometry in geometries}
    decks = [(f"pelgrom_{kind}_w{width:g}_l{length:g}", pelgrom_deck(kind, width, length, pairs, seeds[(width, length)]))
             for width, length in geometries]
    runs = run_decks(decks, folder, jobs)
    rows = []
    for (width, length), (name, _) in zip(geometries, decks):
        found = pair_statistics(runs[name], pairs, width, length)
        root_area = math.sqrt(width * length)
        rows.append({"type": kind, "w_um": width, "l_um": length, "samples": pairs,
                     "sigma_dvt_mv": found["sigma_dvt_mv"], "sigma_dbeta_pct": found["sigma_dbeta_pct"],
                     "a_vt_mv_um": found["sigma_dvt_mv"] * root_area,
                     "a_beta_pct_um": found["sigma_dbeta_pct"] * root_area,
                     "seed": seeds[(width, length)],
                     **{key: found[key] for key in found if key not in ("sigma_dvt_mv", "sigma_dbeta_pct")}})
    return rows


def pelgrom_fit(rows):
    """A for sigma = A / sqrt(WL), least squares on the relative error of each geometry."""
    inverse_root = np.array([1 / math.sqrt(row["w_um"] * row["l_um"]) for row in rows])
    fitted = {}
    for spread, coefficient in (("sigma_dvt_mv", "a_vt_mv_um"), ("sigma_dbeta_pct", "a_beta_pct_um")):
        sigma = np.array([row[spread] for row in rows])
        fitted[coefficient] = float(np.sum(inverse_root / sigma) / np.sum(inverse_root**2 / sigma**2))
    return {"type": rows[0]["type"], "w_um": "fit", "l_um": "fit", "samples": sum(row["samples"] for row in rows),
            "sigma_dvt_mv": "", "sigma_dbeta_pct": "", **fitted, "seed": ""}


def write_pelgrom(path, rows, command):
    write_table(path, rows, command, None, PELGROM_COLUMNS)


# DRIVE

def gate_sweep_deck(corner, kinds, lengths):
    """|VGS| swept with source and body grounded, at |VDS| 0.1 and 0.6 V and at each full-on supply.
    The nfet also has a threshold device at each VSB of BODY_VSB, its body below ground."""
    lines = [f"* drive gate sweep {corner.name}", *model_header(corner), "Vg gn 0 0", "Egp gp 0 gn 0 -1"]
    saved = ["v(gn)"]
    for kind in kinds:
        sign, gate = (1, "gn") if kind == "nfet" else (-1, "gp")
        for length in lengths:
            for vds in gate_sweep_vds():
                name = device_name(kind, length, vds)
                lines.append(f"Vd{name} d{name} 0 {sign * vds:g}")
                lines.append(instance(name, f"d{name}", gate, "0", "0", kind, DRIVE_WIDTH, length))
                saved.append(f"i(vd{name})")
            if kind == "nfet":
                for vsb in BODY_VSB:
                    name = body_name(length, vsb)
                    lines.append(f"Vd{name} d{name} 0 {VT_VDS:g}")
                    lines.append(f"Vb{name} b{name} 0 {-vsb:g}")
                    lines.append(instance(name, f"d{name}", gate, "0", f"b{name}", kind, DRIVE_WIDTH, length))
                    saved.append(f"i(vd{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".dc Vg 0 {max(SUPPLIES):g} {DRIVE_STEP:g}")
    return lines


def gate_sweep_vds():
    return tuple(sorted({VT_VDS, SATURATION_VDS, *SUPPLIES}))


def pair_points():
    """(common mode, |VGS|, VSB) of each input-pair bias row, the tail node above ground."""
    return [(mode, vgs, round(mode - vgs, 6)) for mode in PAIR_COMMON_MODES for vgs in PAIR_VGS if mode - vgs > 1e-6]


def tail_sweep_deck(corner, lengths):
    """The input pair's bias at each common mode: gate at the common mode, body at ground, source at the tail node
    that the swept |VGS| sets, |VDS| 0.6 V. Two devices per length and common mode, their gates 1 mV apart,
    give gm by central difference."""
    lines = [f"* drive tail sweep {corner.name}", *model_header(corner), "Vvgs vgs 0 0", f"Vofs offset 0 {SATURATION_VDS:g}"]
    saved = ["v(vgs)"]
    for mode in PAIR_COMMON_MODES:
        tag = mode_tag(mode)
        lines += [f"Vcm{tag} cm{tag} 0 {mode:g}", f"Etail{tag} tail{tag} 0 cm{tag} vgs 1",
                  f"Edrain{tag} drain{tag} tail{tag} offset 0 1",
                  f"Vlow{tag} glow{tag} 0 {mode - GM_DELTA / 2:g}", f"Vhigh{tag} ghigh{tag} 0 {mode + GM_DELTA / 2:g}"]
        for length in lengths:
            for side in ("low", "high"):
                name = pair_name(length, mode, side)
                lines.append(f"Vs{name} s{name} tail{tag} 0")
                lines.append(instance(name, f"drain{tag}", f"g{side}{tag}", f"s{name}", "0", "nfet", DRIVE_WIDTH, length))
                saved.append(f"i(vs{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".dc Vvgs {min(PAIR_VGS):g} {max(PAIR_VGS):g} {PAIR_STEP:g}")
    return lines


def cap_points(kinds):
    """(type, |VGS|, |VDS|, VSB) of each gate capacitance point."""
    points = []
    for kind in kinds:
        for vgs in OVERDRIVE_VGS:
            points.append((kind, vgs, SATURATION_VDS, 0.0))
            if kind == "nfet":
                points.append((kind, vgs, SATURATION_VDS, round(INPUT_COMMON_MODE - vgs, 6)))
        points.append((kind, FULL_ON, 0.0, 0.0))
    return points


def cap_deck(corner, kinds, lengths):
    """Small-signal gate current at 1 MHz, each device on its own DC bias."""
    lines = [f"* drive gate capacitance {corner.name}", *model_header(corner)]
    saved = []
    for index, (kind, vgs, vds, vsb) in enumerate(cap_points(kinds)):
        sign = 1 if kind == "nfet" else -1
        for length in lengths:
            name = f"c{index}l{length_tag(length)}"
            lines.append(f"Vg{name} g{name} 0 DC {sign * (vgs + vsb):g} AC 1")
            lines.append(f"Vs{name} s{name} 0 {sign * vsb:g}")
            lines.append(f"Vd{name} d{name} 0 {sign * (vds + vsb):g}")
            lines.append(instance(name, f"d{name}", f"g{name}", f"s{name}", "0", kind, DRIVE_WIDTH, length))
            saved.append(f"i(vg{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    return lines


def length_tag(value):
    return f"{value:g}".replace(".", "p")


def device_name(kind, length, vds):
    return f"{kind[0]}l{length_tag(length)}v{length_tag(vds)}"


def body_name(length, vsb):
    return f"nl{length_tag(length)}b{length_tag(vsb)}"


def mode_tag(mode):
    return f"m{length_tag(mode)}"


def pair_name(length, mode, side):
    return f"nl{length_tag(length)}{mode_tag(mode)}{side}"


def value_at(axis, values, point):
    index = int(np.argmin(np.abs(axis - point)))
    if abs(axis[index] - point) > 1e-6:
        raise CharacteriseError(f"the sweep has no point at {point:g} V")
    return float(values[index])


def drive_rows(corners, kinds, lengths, folder, jobs):
    decks = []
    for corner in corners:
        decks.append((f"drive_gate_{corner.name}", gate_sweep_deck(corner, kinds, lengths)))
        if "nfet" in kinds:
            decks.append((f"drive_tail_{corner.name}", tail_sweep_deck(corner, lengths)))
        decks.append((f"drive_cap_{corner.name}", cap_deck(corner, kinds, lengths)))
    runs = run_decks(decks, folder, jobs)
    rows = []
    for corner in corners:
        gate = runs[f"drive_gate_{corner.name}"]
        vgs = np.abs(wave(gate, "v(gn)"))
        caps = runs[f"drive_cap_{corner.name}"]
        for kind in kinds:
            for length in lengths:

                def add(quantity, bias_vgs, bias_vds, bias_vsb, value):
                    rows.append({"corner": corner.name, "process": corner.process, "temp_c": corner.temp,
                                 "type": kind, "w_um": DRIVE_WIDTH, "l_um": length, "quantity": quantity,
                                 "vgs_v": bias_vgs, "vds_v": bias_vds, "vsb_v": bias_vsb, "value": value,
                                 "unit": UNITS[quantity]})

                current = {vds: np.abs(wave(gate, f"i(vd{device_name(kind, length, vds)})"))
                           for vds in gate_sweep_vds()}
                level = VT_CURRENT * DRIVE_WIDTH / length
                add("vt", "", VT_VDS, 0.0, constant_current_threshold(vgs, current[VT_VDS], level))
                for supply in SUPPLIES:
                    add("id", supply, supply, 0.0, value_at(vgs, current[supply], supply) / DRIVE_WIDTH * 1e6)
                slope = np.gradient(current[SATURATION_VDS], vgs)
                for point in OVERDRIVE_VGS:
                    add("id", point, SATURATION_VDS, 0.0, value_at(vgs, current[SATURATION_VDS], point) / DRIVE_WIDTH * 1e6)
                    add("gm", point, SATURATION_VDS, 0.0, value_at(vgs, slope, point) / DRIVE_WIDTH * 1e6)
                if kind == "nfet":
                    for vsb in BODY_VSB:
                        body = np.abs(wave(gate, f"i(vd{body_name(length, vsb)})"))
                        add("vt", "", VT_VDS, vsb, constant_current_threshold(vgs, body, level))
                    tail = runs[f"drive_tail_{corner.name}"]
                    swept = wave(tail, "v(vgs)")
                    for mode, point, vsb in pair_points():
                        low = np.abs(wave(tail, f"i(vs{pair_name(length, mode, 'low')})"))
                        high = np.abs(wave(tail, f"i(vs{pair_name(length, mode, 'high')})"))
                        below, above = value_at(swept, low, point), value_at(swept, high, point)
                        add("id", point, SATURATION_VDS, vsb, (below + above) / 2 / DRIVE_WIDTH * 1e6)
                        add("gm", point, SATURATION_VDS, vsb, (above - below) / GM_DELTA / DRIVE_WIDTH * 1e6)
                for index, (point_kind, point_vgs, point_vds, point_vsb) in enumerate(cap_points(kinds)):
                    if point_kind == kind:
                        gate_current = wave(caps, f"i(vgc{index}l{length_tag(length)})")[0]
                        cgg = abs(gate_current.imag) / (2 * math.pi * CAP_FREQUENCY)
                        add("cgg", point_vgs, point_vds, point_vsb, cgg / (DRIVE_WIDTH * length) * 1e15)
    return rows


def write_drive(path, rows, command):
    write_table(path, rows, command, None, DRIVE_COLUMNS)


def number(value):
    if isinstance(value, float):
        return f"{value:.5g}"
    return str(value)


# RESISTOR

def resistor_model(width):
    return f"{RESISTOR}_{width:.2f}".replace(".", "p")


def resistor_name(width, length, sample=None):
    name = f"w{length_tag(width)}l{length_tag(length)}"
    return name if sample is None else f"{name}s{sample}"


def resistor_instance(name, top, bottom, width, length):
    return f"X{name} {top} {bottom} 0 {resistor_model(width)} l={length:g}"


def resistor_seed(corner):
    return RESISTOR_SEED + [entry.name for entry in CORNERS].index(corner.name) + 1


def resistor_dc_deck(title, corner, resistors, seed=None):
    """Each resistor of (name, width, length) across its own 0.1 V source, r1 and the substrate at ground."""
    lines = [f"* {title} {corner.name}", *model_header(corner, seed), "Vsweep sweep 0 0"]
    saved = []
    for name, width, length in resistors:
        lines.append(f"V{name} a{name} 0 {RESISTOR_BIAS:g}")
        lines.append(resistor_instance(name, f"a{name}", "0", width, length))
        # Probe inside the kit's subcircuit, so a kit that renames x0, t1 or t2 fails in wave()
        saved += [f"i(v{name})", f"v(x{name}.x0.t1)", f"v(x{name}.x0.t2)"]
    lines.append(".save " + " ".join(saved))
    lines.append(".dc Vsweep 0 0 1")
    return lines


def resistor_capacitance_deck(corner, widths, lengths):
    """Both ends of each resistor on one source at 1 MHz, the substrate at ground."""
    lines = [f"* resistor capacitance {corner.name}", *model_header(corner)]
    saved = []
    for width in widths:
        for length in lengths:
            name = resistor_name(width, length)
            lines.append(f"V{name} a{name} 0 DC 0 AC 1")
            lines.append(resistor_instance(name, f"a{name}", f"a{name}", width, length))
            saved.append(f"i(v{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    return lines


def resistor_parts(traces, name):
    """(body, both heads) of one resistor in ohms."""
    current = abs(float(wave(traces, f"i(v{name})")[0]))
    if current == 0:
        raise CharacteriseError(f"resistor {name} carries no current")
    across_body = float(wave(traces, f"v(x{name}.x0.t1)")[0] - wave(traces, f"v(x{name}.x0.t2)")[0])
    return across_body / current, (RESISTOR_BIAS - across_body) / current


def straight_line(lengths, values, what):
    """(slope, intercept) of values against lengths, refused when a point leaves the line."""
    slope, intercept = np.polyfit(lengths, values, 1)
    fitted = slope * np.asarray(lengths) + intercept
    departure = float(np.max(np.abs(fitted / np.asarray(values) - 1)))
    if departure > RESISTOR_LINEARITY:
        raise CharacteriseError(f"{what} leaves a straight line in length by {departure:.2%}")
    return float(slope), float(intercept)


def spread(values):
    """Standard deviation over mean."""
    return float(np.std(values, ddof=1) / np.mean(values))


def resistor_rows(corners, widths, samples, folder, jobs, seeds=None):
    seeds = seeds or {corner.name: resistor_seed(corner) for corner in corners}
    decks = []
    for corner in corners:
        nominal = [(resistor_name(width, length), width, length) for width in widths for length in RESISTOR_LENGTHS]
        mismatch_set = [(resistor_name(width, length, sample), width, length) for width in widths
                        for length in RESISTOR_MISMATCH_LENGTHS for sample in range(samples)]
        decks += [(f"resistor_nominal_{corner.name}", resistor_dc_deck("resistor nominal", corner, nominal)),
                  (f"resistor_capacitance_{corner.name}", resistor_capacitance_deck(corner, widths, RESISTOR_LENGTHS)),
                  (f"resistor_mismatch_{corner.name}",
                   resistor_dc_deck("resistor mismatch", corner, mismatch_set, seeds[corner.name]))]
    runs = run_decks(decks, folder, jobs)
    rows = []
    for corner in corners:
        nominal = runs[f"resistor_nominal_{corner.name}"]
        capacitance = runs[f"resistor_capacitance_{corner.name}"]
        mismatch = runs[f"resistor_mismatch_{corner.name}"]
        for width in widths:
            where = f"{corner.name} W {width:g} um"
            parts = [resistor_parts(nominal, resistor_name(width, length)) for length in RESISTOR_LENGTHS]
            slope, intercept = straight_line(RESISTOR_LENGTHS, [body for body, _ in parts], f"{where}: the body")
            heads = [head for _, head in parts]
            if spread(heads) > RESISTOR_LINEARITY:
                raise CharacteriseError(f"{where}: the heads change with length by {spread(heads):.2%}")
            currents = [wave(capacitance, f"i(v{resistor_name(width, length)})")[0] for length in RESISTOR_LENGTHS]
            capacitances = [abs(current.imag) / (2 * math.pi * CAP_FREQUENCY) for current in currents]
            capacitance_slope, capacitance_intercept = straight_line(RESISTOR_LENGTHS, capacitances,
                                                                     f"{where}: the capacitance")
            body_pelgrom, head_spread = [], []
            for length in RESISTOR_MISMATCH_LENGTHS:
                drawn = [resistor_parts(mismatch, resistor_name(width, length, sample)) for sample in range(samples)]
                body_pelgrom.append(spread([body for body, _ in drawn]) * math.sqrt(width * length) * 100)
                head_spread.append(spread([head for _, head in drawn]) * 100)
            rows.append({
                "corner": corner.name, "process": corner.process, "temperature_c": corner.temp,
                "res": corner.passives, "cap": corner.passives, "width_um": width,
                "sheet_ohm": slope * width, "length_shrink_um": -intercept / slope, "head_ohm": float(np.mean(heads)),
                "body_pelgrom_pct_um": root_mean_square(body_pelgrom),
                "head_mismatch_pct": root_mean_square(head_spread),
                "capacitance_af_per_um2": capacitance_slope / width * 1e18,
                "head_capacitance_ff": capacitance_intercept * 1e15,
                "samples": samples, "seed": seeds[corner.name],
                "body_pelgrom_by_length": body_pelgrom, "head_mismatch_by_length": head_spread,
            })
    return rows


def listing(values):
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def root_mean_square(values):
    return math.sqrt(sum(value**2 for value in values) / len(values))


def write_table(path, rows, command, method, columns):
    """A kit table: its generator and any method as comment lines, then the columns"""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        if method:
            handle.write(f"# {method}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([number(row[column]) for column in columns])


def write_resistor(path, rows, command):
    method = (f"bias {RESISTOR_BIAS:g} V across each resistor with r1 and the substrate at 0 V, "
              f"nominal at L {listing(RESISTOR_LENGTHS)} um, {rows[0]['samples']} mismatch samples "
              f"at L {listing(RESISTOR_MISMATCH_LENGTHS)} um, capacitance from the ac current "
              f"at {CAP_FREQUENCY / 1e6:g} MHz")
    write_table(path, rows, command, method, RESISTOR_COLUMNS)


# MOS CAPACITANCE

def mos_capacitance_name(length, gate):
    return f"l{length_tag(length)}g{length_tag(gate)}"


def mos_capacitance_deck(corner, lengths, gates):
    """Small-signal gate current at 1 MHz, drain, source and body at ground, each gate on its own DC bias."""
    lines = [f"* mos capacitance {corner.name}", *model_header(corner)]
    saved = []
    for length in lengths:
        for gate in gates:
            name = mos_capacitance_name(length, gate)
            lines.append(f"Vg{name} g{name} 0 DC {gate:g} AC 1")
            lines.append(instance(name, "0", f"g{name}", "0", "0", "nfet", MOS_CAPACITANCE_WIDTH, length))
            saved.append(f"i(vg{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
    return lines


def mos_capacitance_rows(corners, lengths, folder, jobs, gates=MOS_CAPACITANCE_GATE):
    decks = [(f"mos_capacitance_{corner.name}", mos_capacitance_deck(corner, lengths, gates)) for corner in corners]
    runs = run_decks(decks, folder, jobs)
    rows = []
    for corner in corners:
        traces = runs[f"mos_capacitance_{corner.name}"]
        for length in lengths:
            for gate in gates:
                current = wave(traces, f"i(vg{mos_capacitance_name(length, gate)})")[0]
                capacitance = abs(current.imag) / (2 * math.pi * CAP_FREQUENCY)
                rows.append({"corner": corner.name, "process": corner.process, "temperature_c": corner.temp,
                             "type": "nfet", "width_um": MOS_CAPACITANCE_WIDTH, "length_um": length, "gate_v": gate,
                             "capacitance_ff_per_um2": capacitance / (MOS_CAPACITANCE_WIDTH * length) * 1e15})
    return rows


def write_mos_capacitance(path, rows, command):
    method = (f"ac gate current at {CAP_FREQUENCY / 1e6:g} MHz over 2 pi f with drain, source and body "
              f"at 0 V, per um2 of drawn W L")
    write_table(path, rows, command, method, MOS_CAPACITANCE_COLUMNS)


# RING STAGE

def ring_instance(name, drain, gate, source, body, kind, size):
    """A device with the junctions that the schematic netlist gives it, nf 1."""
    width, length = size
    return (f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} w={width:g} l={length:g} nf=1 "
            f"ad={width * DIFFUSION_UM:g} as={width * DIFFUSION_UM:g} pd={2 * (width + DIFFUSION_UM):g} "
            f"ps={2 * (width + DIFFUSION_UM):g} nrd={DIFFUSION_UM / width:g} nrs={DIFFUSION_UM / width:g}")


def ring_sizes():
    return {"pull_up": ring_clock.PULL_UP, "inverter_p": ring_clock.INVERTER_P, "inverter_n": ring_clock.INVERTER_N,
            "current_unit": ring_clock.CURRENT_UNIT}


def ring_points():
    """(pull-up uA, unit uA, pull-down units) of the grid."""
    return [(pull_up, unit, units) for units in RING_PULL_DOWN_UNITS for unit in RING_UNIT_UA
            for pull_up in RING_PULL_UP_UA]


def ring_name(corner, pull_up, unit, units):
    return f"ring_{corner.name}_d{units}u{length_tag(unit)}p{length_tag(pull_up)}"


def ring_timing(pull_up, pull_down):
    """(largest step, stop time) in s for currents in uA."""
    swing = RING_SUPPLY / 2
    shortest = RING_NODE_LEAST_F * swing / (max(pull_up, pull_down) * 1e-6)
    period = ring_clock.STAGES * RING_NODE_MOST_F * swing * (1 / pull_up + 1 / pull_down) * 1e6
    return shortest / RING_STEPS_PER_DELAY, RING_STOP_CYCLES * period


def ring_stage_deck(corner, pull_up, unit, units, stretch=1):
    """Eleven plain current-starved stages. The pull-ups mirror an ideal current out of the PB diode, the pull-downs
    repeat the NB diode, which an ideal current feeds. The bias has its own supply, so Vring carries the ring alone."""
    sizes = ring_sizes()
    step, stop = ring_timing(pull_up, unit * units)
    stop *= stretch
    lines = [f"* ring stage {corner.name} pull-up {pull_up:g} uA, {units} x {unit:g} uA", *model_header(corner),
             f"Vring vdd 0 {RING_SUPPLY:g}", f"Vbias vbias 0 {RING_SUPPLY:g}",
             f"Ipull pb 0 {pull_up * 1e-6:g}", f"Iunit 0 nb {unit * 1e-6:g}",
             ring_instance("MPD", "pb", "pb", "vbias", "vbias", "pfet", sizes["pull_up"]),
             ring_instance("MND", "nb", "nb", "0", "0", "nfet", sizes["current_unit"])]
    for stage in range(1, ring_clock.STAGES + 1):
        inp, out = ring_clock.node(stage - 1).lower(), ring_clock.node(stage).lower()
        lines += [ring_instance(f"MPS{stage}", f"sp{stage}", "pb", "vdd", "vdd", "pfet", sizes["pull_up"]),
                  ring_instance(f"MPI{stage}", out, inp, f"sp{stage}", "vdd", "pfet", sizes["inverter_p"]),
                  ring_instance(f"MNI{stage}", out, inp, f"sn{stage}", "0", "nfet", sizes["inverter_n"])]
        lines += [ring_instance(f"MNS{stage}u{index}", f"sn{stage}", "nb", "0", "0", "nfet", sizes["current_unit"])
                  for index in range(1, units + 1)]
    # Start from alternate levels, since an odd ring's operating point sits at mid-rail and stays there
    levels = [0 if stage % 2 else RING_SUPPLY for stage in range(1, ring_clock.STAGES + 1)]
    lines.append(".ic " + " ".join(f"v({ring_clock.node(stage).lower()})={level:g}"
                                   for stage, level in enumerate(levels, 1)))
    probe, before = ring_clock.node(RING_PROBE).lower(), ring_clock.node(RING_PROBE - 1).lower()
    lines.append(f".save v({before}) v({probe}) i(vring) v(pb) v(nb)")
    lines.append(f".tran {step:.4g} {stop:.4g} 0 {step:.4g}")
    return lines


def crossings(time_points, values, level, rising):
    """Times at which values cross level in one direction, linear between points."""
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    low, high = values[index], values[index + 1]
    return time_points[index] + (level - low) / (high - low) * (time_points[index + 1] - time_points[index])


def ring_cycles(traces, what):
    """t_pu, t_pd and period in s at the probe, the ring's supply current in A and the mean PB and NB in V,
    each averaged over RING_CYCLES settled cycles."""
    time_points = wave(traces, "time")
    probe, before = ring_clock.node(RING_PROBE).lower(), ring_clock.node(RING_PROBE - 1).lower()
    output, inp = wave(traces, f"v({probe})"), wave(traces, f"v({before})")
    if not (len(time_points) == len(output) == len(inp) and np.all(np.isfinite(output)) and np.all(np.isfinite(inp))):
        raise CharacteriseError(f"{what}: the probe waveforms are not finite or not of equal length")
    level = RING_SUPPLY / 2
    rises = crossings(time_points, output, level, True)
    due = RING_SETTLE + RING_CYCLES + 1
    if len(rises) < due:
        raise RingShortError(f"{what}: the ring does not oscillate in {time_points[-1] * 1e9:.0f} ns, {len(rises)} "
                             f"rising edges at {probe} where {due} are due")
    start, end = rises[RING_SETTLE], rises[RING_SETTLE + RING_CYCLES]
    falls = crossings(time_points, output, level, False)
    input_rises, input_falls = crossings(time_points, inp, level, True), crossings(time_points, inp, level, False)

    # Pair each edge with the nearest input edge, since a strong edge driven by a slow input can cross
    # VDD/2 before its input does
    def delay(edge, causes):
        if len(causes) == 0:
            raise CharacteriseError(f"{what}: {before} has no edge to match {probe}'s at {edge * 1e9:.3f} ns")
        return edge - causes[np.argmin(np.abs(causes - edge))]

    pull_up = [delay(edge, input_falls) for edge in rises if start <= edge < end]
    pull_down = [delay(edge, input_rises) for edge in falls if start <= edge < end]
    if len(pull_up) != RING_CYCLES or len(pull_down) != RING_CYCLES:
        raise CharacteriseError(f"{what}: {len(pull_up)} rising and {len(pull_down)} falling edges at {probe} "
                                f"in {RING_CYCLES} cycles")
    window = (time_points >= start) & (time_points <= end)
    span = time_points[window]

    def mean(trace):
        return float(np.trapezoid(wave(traces, trace)[window], span) / (span[-1] - span[0]))

    return {"t_pu": float(np.mean(pull_up)), "t_pd": float(np.mean(pull_down)),
            "period": float(end - start) / RING_CYCLES, "supply": -mean("i(vring)"),
            "pull_up_gate": mean("v(pb)"), "pull_down_gate": mean("v(nb)")}


def ring_stage_rows(corners, folder, jobs, points=None):
    points = points or ring_points()
    decks = [(ring_name(corner, *point), ring_stage_deck(corner, *point)) for corner in corners for point in points]
    runs = run_decks(decks, folder, jobs)
    measured, short = {}, []
    for corner in corners:
        for point in points:
            name = ring_name(corner, *point)
            try:
                measured[name] = ring_cycles(runs[name], name)
            except RingShortError:
                short.append((corner, point))
    if short:
        decks = [(f"{ring_name(corner, *point)}_long", ring_stage_deck(corner, *point, stretch=RING_RETRY_STRETCH))
                 for corner, point in short]
        runs = run_decks(decks, folder, jobs)
        for corner, point in short:
            name = ring_name(corner, *point)
            measured[name] = ring_cycles(runs[f"{name}_long"], f"{name}_long")
    rows = []
    for corner in corners:
        for pull_up, unit, units in points:
            found = measured[ring_name(corner, pull_up, unit, units)]
            rows.append({"corner": corner.name, "process": corner.process, "temperature_c": corner.temp,
                         "supply_v": RING_SUPPLY, "pull_down_units": units, "unit_ua": unit, "pull_up_ua": pull_up,
                         "pull_down_ua": units * unit, "t_pu_ns": found["t_pu"] * 1e9, "t_pd_ns": found["t_pd"] * 1e9,
                         "period_ns": found["period"] * 1e9, "supply_ua": found["supply"] * 1e6,
                         "pull_up_gate_v": found["pull_up_gate"], "pull_down_gate_v": found["pull_down_gate"]})
    return rows


def size_text(size):
    return f"W {size[0]:g} L {size[1]:g}"


def ring_method():
    sizes = ring_sizes()
    return (f"ring_clock stage {', '.join(f'{name} {size_text(size)}' for name, size in sizes.items())}, "
            f"VDD {RING_SUPPLY:g} V, delays at N{RING_PROBE} over {RING_CYCLES} cycles after {RING_SETTLE}")


def write_ring_stage(path, rows, command):
    write_table(path, rows, command, ring_method(), RING_STAGE_COLUMNS)


# RING CURRENT

def ring_current_name(vds):
    return f"v{length_tag(vds)}"


def ring_current_deck(corner):
    """One CURRENT_UNIT nfet per VDS, source and body at ground, the gate swept."""
    lines = [f"* ring current {corner.name}", *model_header(corner), "Vgate gate 0 0"]
    saved = ["v(gate)"]
    for vds in RING_CURRENT_VDS:
        name = ring_current_name(vds)
        lines += [f"Vd{name} d{name} 0 {vds:g}",
                  ring_instance(name, f"d{name}", "gate", "0", "0", "nfet", ring_clock.CURRENT_UNIT)]
        saved.append(f"i(vd{name})")
    lines.append(".save " + " ".join(saved))
    lines.append(f".dc Vgate {min(RING_CURRENT_VGS):g} {max(RING_CURRENT_VGS):g} {RING_CURRENT_STEP:g}")
    return lines


def ring_current_rows(corners, folder, jobs):
    runs = run_decks([(f"ring_current_{corner.name}", ring_current_deck(corner)) for corner in corners], folder, jobs)
    width, length = ring_clock.CURRENT_UNIT
    rows = []
    for corner in corners:
        traces = runs[f"ring_current_{corner.name}"]
        gate = wave(traces, "v(gate)")
        for vds in RING_CURRENT_VDS:
            current = np.abs(wave(traces, f"i(vd{ring_current_name(vds)})"))
            for vgs in RING_CURRENT_VGS:
                rows.append({"corner": corner.name, "process": corner.process, "temperature_c": corner.temp,
                             "type": "nfet", "width_um": width, "length_um": length, "vgs_v": vgs, "vds_v": vds,
                             "current_ua": value_at(gate, current, vgs) * 1e6})
    return rows


def write_ring_current(path, rows, command):
    method = "ring_clock CURRENT_UNIT, source and body at 0 V, one device per VDS, gate swept in 1 mV steps"
    write_table(path, rows, command, method, RING_CURRENT_COLUMNS)


# READERS

def _table(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the table ({error.strerror or error})") from None
    lines = [(number, line) for number, line in enumerate(text.split("\n"), 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: the table is empty")
    header = next(csv.reader([lines[0][1]]))
    if tuple(header) != columns:
        raise ValueError(f"{path}: line {lines[0][0]}: header: expected {','.join(columns)}")
    rows = []
    for line_number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(columns):
            raise ValueError(f"{path}: line {line_number}: {len(fields)} fields where {len(columns)} are due")
        rows.append((line_number, dict(zip(columns, (field.strip() for field in fields)))))
    if not rows:
        raise ValueError(f"{path}: the table has a header and no rows")
    return rows


def _real(path, line, field, text, low=None, positive=False, blank=False):
    if text == "" and blank:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: line {line}: field {field}: {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0) or (low is not None and value < low):
        raise ValueError(f"{path}: line {line}: field {field}: {text!r} is out of range")
    return value


def _choice(path, line, field, text, choices):
    if text not in choices:
        raise ValueError(f"{path}: line {line}: field {field}: {text!r} is not one of {', '.join(choices)}")
    return text


def read_pelgrom(path):
    """Rows of kit/pelgrom.csv as dicts; a fit row has w_um and l_um "fit" and no sigma."""
    rows, seen = [], set()
    for line, raw in _table(path, PELGROM_COLUMNS):
        kind = _choice(path, line, "type", raw["type"], tuple(MODELS))
        fit = raw["w_um"] == "fit" or raw["l_um"] == "fit"
        if fit and (raw["w_um"], raw["l_um"]) != ("fit", "fit"):
            raise ValueError(f"{path}: line {line}: field l_um: a fit row has w_um and l_um both 'fit'")
        row = {"type": kind}
        if fit:
            row.update(w_um="fit", l_um="fit", sigma_dvt_mv=None, sigma_dbeta_pct=None, seed=None)
        else:
            row["w_um"] = _real(path, line, "w_um", raw["w_um"], positive=True)
            row["l_um"] = _real(path, line, "l_um", raw["l_um"], positive=True)
            row["sigma_dvt_mv"] = _real(path, line, "sigma_dvt_mv", raw["sigma_dvt_mv"], positive=True)
            row["sigma_dbeta_pct"] = _real(path, line, "sigma_dbeta_pct", raw["sigma_dbeta_pct"], low=0)
            row["seed"] = int(_real(path, line, "seed", raw["seed"], positive=True))
        samples = _real(path, line, "samples", raw["samples"], positive=True)
        if samples != int(samples):
            raise ValueError(f"{path}: line {line}: field samples: {raw['samples']!r} is not a count")
        row["samples"] = int(samples)
        row["a_vt_mv_um"] = _real(path, line, "a_vt_mv_um", raw["a_vt_mv_um"], positive=True)
        row["a_beta_pct_um"] = _real(path, line, "a_beta_pct_um", raw["a_beta_pct_um"], low=0)
        key = (kind, row["w_um"], row["l_um"])
        if key in seen:
            raise ValueError(f"{path}: line {line}: field w_um: {kind} {row['w_um']} x {row['l_um']} is listed twice")
        seen.add(key)
        rows.append(row)
    for kind in {row["type"] for row in rows}:
        if (kind, "fit", "fit") not in seen:
            raise ValueError(f"{path}: field w_um: {kind} has no fit row")
        if not any(row["type"] == kind and row["w_um"] != "fit" for row in rows):
            raise ValueError(f"{path}: field w_um: {kind} has a fit row and no geometry")
    return rows


def read_drive(path):
    """Rows of kit/drive.csv as dicts; bias voltages are magnitudes, vgs_v is None on a threshold row."""
    rows, seen = [], set()
    for line, raw in _table(path, DRIVE_COLUMNS):
        if not re.fullmatch(r"\w[\w.+-]*", raw["corner"]):
            raise ValueError(f"{path}: line {line}: field corner: {raw['corner']!r} is not a corner name")
        quantity = _choice(path, line, "quantity", raw["quantity"], tuple(UNITS))
        row = {
            "corner": raw["corner"],
            "process": _choice(path, line, "process", raw["process"], PROCESSES),
            "temp_c": _real(path, line, "temp_c", raw["temp_c"], low=-273.15),
            "type": _choice(path, line, "type", raw["type"], tuple(MODELS)),
            "w_um": _real(path, line, "w_um", raw["w_um"], positive=True),
            "l_um": _real(path, line, "l_um", raw["l_um"], positive=True),
            "quantity": quantity,
            "vgs_v": _real(path, line, "vgs_v", raw["vgs_v"], low=0, blank=quantity == "vt"),
            "vds_v": _real(path, line, "vds_v", raw["vds_v"], low=0),
            "vsb_v": _real(path, line, "vsb_v", raw["vsb_v"], low=0),
            "value": _real(path, line, "value", raw["value"], positive=True),
            "unit": _choice(path, line, "unit", raw["unit"], (UNITS[quantity],)),
        }
        key = tuple(row[column] for column in ("corner", "type", "w_um", "l_um", "quantity", "vgs_v", "vds_v", "vsb_v"))
        if key in seen:
            raise ValueError(f"{path}: line {line}: field quantity: {quantity} at this corner and bias is listed twice")
        seen.add(key)
        rows.append(row)
    return rows


def _corner_fields(path, line, raw):
    if not re.fullmatch(r"\w[\w.+-]*", raw["corner"]):
        raise ValueError(f"{path}: line {line}: field corner: {raw['corner']!r} is not a corner name")
    return {"corner": raw["corner"],
            "process": _choice(path, line, "process", raw["process"], PROCESSES),
            "temperature_c": _real(path, line, "temperature_c", raw["temperature_c"], low=-273.15)}


def read_resistor(path):
    """Rows of kit/resistor.csv as dicts, one per corner and width."""
    rows, seen = [], set()
    for line, raw in _table(path, RESISTOR_COLUMNS):
        row = _corner_fields(path, line, raw)
        row["res"] = _choice(path, line, "res", raw["res"], PASSIVES)
        row["cap"] = _choice(path, line, "cap", raw["cap"], PASSIVES)
        for field in ("width_um", "sheet_ohm", "head_ohm", "body_pelgrom_pct_um", "head_mismatch_pct",
                      "capacitance_af_per_um2", "head_capacitance_ff"):
            row[field] = _real(path, line, field, raw[field], positive=True)
        row["length_shrink_um"] = _real(path, line, "length_shrink_um", raw["length_shrink_um"], low=0)
        for field in ("samples", "seed"):
            count = _real(path, line, field, raw[field], positive=True)
            if count != int(count):
                raise ValueError(f"{path}: line {line}: field {field}: {raw[field]!r} is not a count")
            row[field] = int(count)
        key = (row["corner"], row["width_um"])
        if key in seen:
            raise ValueError(f"{path}: line {line}: field width_um: {row['width_um']:g} um at corner {row['corner']} "
                             f"is listed twice")
        seen.add(key)
        rows.append(row)
    return rows


def read_mos_capacitance(path):
    """Rows of kit/mos_capacitance.csv as dicts, one per corner, length and gate voltage."""
    rows, seen = [], set()
    for line, raw in _table(path, MOS_CAPACITANCE_COLUMNS):
        row = _corner_fields(path, line, raw)
        row["type"] = _choice(path, line, "type", raw["type"], tuple(MODELS))
        for field in ("width_um", "length_um", "gate_v", "capacitance_ff_per_um2"):
            row[field] = _real(path, line, field, raw[field], positive=True)
        key = (row["corner"], row["type"], row["width_um"], row["length_um"], row["gate_v"])
        if key in seen:
            raise ValueError(f"{path}: line {line}: field gate_v: {row['gate_v']:g} V at corner {row['corner']} and "
                             f"L {row['length_um']:g} um is listed twice")
        seen.add(key)
        rows.append(row)
    return rows


def _count(path, line, field, text):
    value = _real(path, line, field, text, positive=True)
    if value != int(value):
        raise ValueError(f"{path}: line {line}: field {field}: {text!r} is not a count")
    return int(value)


def read_ring_stage(path):
    """Rows of kit/ring_stage.csv as dicts, one per corner, pull-down units, unit current and pull-up current."""
    rows, seen = [], set()
    for line, raw in _table(path, RING_STAGE_COLUMNS):
        row = _corner_fields(path, line, raw)
        row["pull_down_units"] = _count(path, line, "pull_down_units", raw["pull_down_units"])
        for field in ("unit_ua", "pull_up_ua", "pull_down_ua", "period_ns", "supply_ua"):
            row[field] = _real(path, line, field, raw[field], positive=True)
        # A delay may be negative, and an ideal bias may drive PB below VSS or NB above VDD
        for field in ("t_pu_ns", "t_pd_ns", "pull_up_gate_v", "pull_down_gate_v"):
            row[field] = _real(path, line, field, raw[field])
        row["supply_v"] = _real(path, line, "supply_v", raw["supply_v"], positive=True)
        if not math.isclose(row["pull_down_ua"], row["pull_down_units"] * row["unit_ua"], rel_tol=1e-4):
            raise ValueError(f"{path}: line {line}: field pull_down_ua: {raw['pull_down_ua']!r} is not "
                             f"pull_down_units times unit_ua")
        key = (row["corner"], row["supply_v"], row["pull_down_units"], row["unit_ua"], row["pull_up_ua"])
        if key in seen:
            raise ValueError(f"{path}: line {line}: field pull_up_ua: {row['pull_up_ua']:g} uA at corner "
                             f"{row['corner']}, {row['pull_down_units']} x {row['unit_ua']:g} uA is listed twice")
        seen.add(key)
        rows.append(row)
    return rows


def read_ring_current(path):
    """Rows of kit/ring_current.csv as dicts, one per corner, VGS and VDS."""
    rows, seen = [], set()
    for line, raw in _table(path, RING_CURRENT_COLUMNS):
        row = _corner_fields(path, line, raw)
        row["type"] = _choice(path, line, "type", raw["type"], tuple(MODELS))
        for field in ("width_um", "length_um", "vgs_v", "vds_v", "current_ua"):
            row[field] = _real(path, line, field, raw[field], positive=True)
        key = (row["corner"], row["type"], row["width_um"], row["length_um"], row["vgs_v"], row["vds_v"])
        if key in seen:
            raise ValueError(f"{path}: line {line}: field vds_v: VGS {row['vgs_v']:g} V and VDS {row['vds_v']:g} V "
                             f"at corner {row['corner']} are listed twice")
        seen.add(key)
        rows.append(row)
    return rows


# MAIN

TABLES = ("pelgrom", "drive", "resistor", "mos_capacitance", "ring_stage", "ring_current")


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise the kit's devices for the sizer.")
    parser.add_argument("--out", type=Path, default=paths.KIT_TABLES, help="folder of the tables")
    parser.add_argument("--work", type=Path, default=paths.CHARACTERISE_WORK, help="folder of decks, logs and raw files")
    parser.add_argument("--pairs", type=int, default=PELGROM_PAIRS, help="device pairs per mismatch geometry")
    parser.add_argument("--samples", type=int, default=RESISTOR_SAMPLES, help="resistors per mismatch width and length")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--only", choices=TABLES, help="one table only")
    args = parser.parse_args(argv)
    if args.pairs < 2 or args.samples < 2 or args.jobs < 1:
        parser.error("--pairs and --samples need 2 or more and --jobs 1 or more")
    command = " ".join([GENERATOR, *argv])
    chosen = [args.only] if args.only else TABLES
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        if "pelgrom" in chosen:
            started = time.monotonic()
            rows = []
            for kind, geometries in PELGROM_GEOMETRIES.items():
                found = pelgrom_rows(kind, geometries, args.pairs, args.work / "pelgrom", args.jobs)
                for row in found:
                    print(f"{kind} W {row['w_um']:g} L {row['l_um']:g}: sigma dVT {row['sigma_dvt_mv']:.3f} mV "
                          f"(extrapolated {row['sigma_dvt_extrapolated_mv']:.3f}, mean {row['mean_dvt_mv']:+.3f}), "
                          f"sigma dbeta {row['sigma_dbeta_pct']:.4f} % (correlation {row['correlation']:+.2f}), "
                          f"VT {row['threshold_v']:.4f} V")
                rows += found + [pelgrom_fit(found)]
                print(f"{kind} fit: A_VT {rows[-1]['a_vt_mv_um']:.3f} mV*um, A_beta {rows[-1]['a_beta_pct_um']:.4f} %*um")
            write_pelgrom(args.out / "pelgrom.csv", rows, command)
            read_pelgrom(args.out / "pelgrom.csv")
            print(f"pelgrom: {time.monotonic() - started:.0f} s")
        if "drive" in chosen:
            started = time.monotonic()
            rows = drive_rows(CORNERS, tuple(MODELS), DRIVE_LENGTHS, args.work / "drive", args.jobs)
            write_drive(args.out / "drive.csv", rows, command)
            read_drive(args.out / "drive.csv")
            for row in rows:
                if row["quantity"] == "id" and row["vgs_v"] == row["vds_v"] in SUPPLIES:
                    print(f"{row['corner']} {row['type']} L {row['l_um']:g}: id {row['value']:.1f} uA/um "
                          f"at |VGS| = |VDS| = {row['vds_v']:g} V")
            print(f"drive: {time.monotonic() - started:.0f} s")
        if "resistor" in chosen:
            started = time.monotonic()
            rows = resistor_rows(SPECIFICATION_CORNERS, RESISTOR_WIDTHS, args.samples, args.work / "resistor",
                                 args.jobs)
            write_resistor(args.out / "resistor.csv", rows, command)
            read_resistor(args.out / "resistor.csv")
            for row in rows:
                by_length = ", ".join(f"{body:.3f} and {head:.3f} at L {length:g}" for length, body, head in
                                      zip(RESISTOR_MISMATCH_LENGTHS, row["body_pelgrom_by_length"],
                                          row["head_mismatch_by_length"]))
                print(f"{row['corner']} W {row['width_um']:g}: sheet {row['sheet_ohm']:.1f} ohm, "
                      f"heads {row['head_ohm']:.1f} ohm, body {row['body_pelgrom_pct_um']:.3f} % um, "
                      f"heads {row['head_mismatch_pct']:.3f} % ({by_length}), "
                      f"{row['capacitance_af_per_um2']:.2f} aF/um2")
            print(f"resistor: {time.monotonic() - started:.0f} s")
        if "mos_capacitance" in chosen:
            started = time.monotonic()
            rows = mos_capacitance_rows(SPECIFICATION_CORNERS, MOS_CAPACITANCE_LENGTHS, args.work / "mos_capacitance",
                                        args.jobs)
            write_mos_capacitance(args.out / "mos_capacitance.csv", rows, command)
            read_mos_capacitance(args.out / "mos_capacitance.csv")
            for corner in SPECIFICATION_CORNERS:
                for length in MOS_CAPACITANCE_LENGTHS:
                    points = sorted((row["gate_v"], row["capacitance_ff_per_um2"]) for row in rows
                                    if row["corner"] == corner.name and row["length_um"] == length)
                    density = np.interp(INPUT_COMMON_MODE, *zip(*points))
                    print(f"{corner.name} nfet L {length:g}: {density:.3f} fF/um2 at VG {INPUT_COMMON_MODE:g} V")
            print(f"mos_capacitance: {time.monotonic() - started:.0f} s")
        if "ring_stage" in chosen:
            started = time.monotonic()
            rows = ring_stage_rows(CORNERS, args.work / "ring_stage", args.jobs)
            write_ring_stage(args.out / "ring_stage.csv", rows, command)
            read_ring_stage(args.out / "ring_stage.csv")
            for row in rows:
                if row["unit_ua"] == 1.0 and row["pull_down_units"] == 2:
                    print(f"{row['corner']} pull-up {row['pull_up_ua']:g} uA, pull-down {row['pull_down_ua']:g} uA: "
                          f"t_pu {row['t_pu_ns']:.3f} ns, t_pd {row['t_pd_ns']:.3f} ns, "
                          f"{1e3 / row['period_ns']:.2f} MHz, {row['supply_ua']:.2f} uA")
            print(f"ring_stage: {time.monotonic() - started:.0f} s")
        if "ring_current" in chosen:
            started = time.monotonic()
            rows = ring_current_rows(CORNERS, args.work / "ring_current", args.jobs)
            write_ring_current(args.out / "ring_current.csv", rows, command)
            read_ring_current(args.out / "ring_current.csv")
            for row in rows:
                if math.isclose(row["vgs_v"], INPUT_COMMON_MODE):
                    print(f"{row['corner']} CURRENT_UNIT at VGS {row['vgs_v']:g} V, VDS {row['vds_v']:g} V: "
                          f"{row['current_ua']:.4f} uA")
            print(f"ring_current: {time.monotonic() - started:.0f} s")
    except (CharacteriseError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
