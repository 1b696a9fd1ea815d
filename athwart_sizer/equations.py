import argparse
import math

import sympy

# SYMBOLS

V_th, C_out, I_tail2, g_m_inv, V_DD, C_x, g_m12, g_m56, dV_in = sympy.symbols(
    "V_th C_out I_tail2 g_m_inv V_DD C_x g_m12 g_m56 dV_in", positive=True
)
V_os_preamp, V_os_latch, dV_th, dS_over_S, dR_over_R = sympy.symbols(
    "V_os_preamp V_os_latch dV_th dS_over_S dR_over_R", real=True
)
A_preamp, V_ov, A_VT, A_beta, WL = sympy.symbols("A_preamp V_ov A_VT A_beta WL", positive=True)
sigma_load, sigma_latch, sigma_target = sympy.symbols("sigma_load sigma_latch sigma_target", nonnegative=True)
R_1, R_2, R_3, R_4, V_OUT, V_REF = sympy.symbols("R_1 R_2 R_3 R_4 V_OUT V_REF", positive=True)
t_pu, t_pd = sympy.symbols("t_inv_pu t_inv_pd", positive=True)

# EQUATIONS (3), (4) AND (5)

INTEGRATION_DELAY = 2 * V_th * C_out / I_tail2
LATCH_GAIN = V_DD * I_tail2**2 * C_x / (8 * g_m12 * g_m56 * C_out * V_th**2 * dV_in)
COMPARATOR_DELAY = INTEGRATION_DELAY + C_out / g_m_inv * sympy.log(LATCH_GAIN)

OFFSET = V_os_preamp + V_os_latch / A_preamp

PREAMP_OFFSET = dV_th + V_ov / 2 * (dS_over_S + dR_over_R)

# STATISTICAL FORMS

PREAMP_OFFSET_SIGMA = sympy.sqrt(A_VT**2 / WL + (V_ov / 2) ** 2 * (A_beta**2 / WL + sigma_load**2))
OFFSET_SIGMA = sympy.sqrt(PREAMP_OFFSET_SIGMA**2 + (sigma_latch / A_preamp) ** 2)
PAIR_AREA = (A_VT**2 + (V_ov / 2) ** 2 * A_beta**2) / (
    sigma_target**2 - (V_ov / 2) ** 2 * sigma_load**2 - (sigma_latch / A_preamp) ** 2
)

# EQUATION (1)

SEGMENT_NAMES = ("R1", "R2", "R3", "R4")
LADDER_TOTAL = R_1 + R_2 + R_3 + R_4
TAP_BELOW = {"VH": R_2 + R_3 + R_4, "VFB": R_3 + R_4, "VL": R_4}
TAPS = {tap: below / LADDER_TOTAL * V_OUT for tap, below in TAP_BELOW.items()}
TAP_VOUT = {tap: V_REF * LADDER_TOTAL / below for tap, below in TAP_BELOW.items()}
TAP_RESISTANCE = {tap: (LADDER_TOTAL - below) * below / LADDER_TOTAL for tap, below in TAP_BELOW.items()}

# EQUATION (6)

RING_STAGES = 11
T_RES = 6 * t_pu + 5 * t_pd
T_QUAN = 5 * t_pu + 6 * t_pd
RING_PERIOD = T_RES + T_QUAN

# the paper's own ring, for comparison only
PAPER_RING = {"pull_up_ua": 1.3, "pull_down_ua": 1.4, "calculated_mhz": 8.13, "simulated_mhz": 8.0,
              "boost_ratio": 6.25}

EQUATIONS = {
    "comparator_delay (3)": COMPARATOR_DELAY,
    "offset (4)": OFFSET,
    "preamp_offset (5)": PREAMP_OFFSET,
    "preamp_offset_sigma": PREAMP_OFFSET_SIGMA,
    "offset_sigma": OFFSET_SIGMA,
    "pair_area": PAIR_AREA,
    **{f"ladder_{tap} (1)": form for tap, form in TAPS.items()},
    **{f"vout_at_{tap}": form for tap, form in TAP_VOUT.items()},
    **{f"tap_resistance_{tap}": form for tap, form in TAP_RESISTANCE.items()},
    "T_res (6)": T_RES,
    "T_quan (6)": T_QUAN,
    "ring_period": RING_PERIOD,
}


# CHECKS


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name}: must be finite, not {value}")
    return float(value)


def _positive(name, value):
    if _finite(name, value) <= 0:
        raise ValueError(f"{name}: must be positive, not {value}")
    return float(value)


def _non_negative(name, value):
    if _finite(name, value) < 0:
        raise ValueError(f"{name}: must not be negative, not {value}")
    return float(value)


# NUMERIC FORMS


def comparator_delay(threshold, output_capacitance, tail_current, inverter_gm, supply, node_capacitance,
                     input_gm, reset_gm, input_difference):
    """Equation (3) in SI units: t0 + t_latch for a decision on input_difference."""
    threshold = _positive("threshold", threshold)
    output_capacitance = _positive("output_capacitance", output_capacitance)
    tail_current = _positive("tail_current", tail_current)
    inverter_gm = _positive("inverter_gm", inverter_gm)
    supply = _positive("supply", supply)
    node_capacitance = _positive("node_capacitance", node_capacitance)
    input_gm = _positive("input_gm", input_gm)
    reset_gm = _positive("reset_gm", reset_gm)
    input_difference = _positive("input_difference", input_difference)

    latch_gain = supply * tail_current**2 * node_capacitance / (
        8 * input_gm * reset_gm * output_capacitance * threshold**2 * input_difference
    )
    # Refuse a gain below one, where the integration phase already leaves more
    # than VDD/2 of imbalance and equation (3) would give a negative latch time.
    if latch_gain < 1:
        raise ValueError(f"input_difference: imbalance after integration exceeds VDD/2 (gain {latch_gain:.3g})")
    return 2 * threshold * output_capacitance / tail_current + output_capacitance / inverter_gm * math.log(latch_gain)


def offset(preamp_offset, latch_offset, preamp_gain):
    """Equation (4)."""
    return _finite("preamp_offset", preamp_offset) + _finite("latch_offset", latch_offset) / _positive(
        "preamp_gain", preamp_gain
    )


def preamp_offset(threshold_mismatch, overdrive, beta_mismatch, load_mismatch):
    """Equation (5), with the mismatches of S and R as fractions."""
    return _finite("threshold_mismatch", threshold_mismatch) + _positive("overdrive", overdrive) / 2 * (
        _finite("beta_mismatch", beta_mismatch) + _finite("load_mismatch", load_mismatch)
    )


def preamp_offset_sigma(area, a_vt, a_beta, overdrive, load_sigma):
    """Sigma of equation (5) with Pelgrom terms for a pair of devices of gate area W*L each.

    Units are consistent with a_vt in mV*um, a_beta in um (fraction*um), area in um^2,
    overdrive in mV and load_sigma a fraction, giving mV.
    """
    area = _positive("area", area)
    a_vt = _positive("a_vt", a_vt)
    a_beta = _non_negative("a_beta", a_beta)
    overdrive = _positive("overdrive", overdrive)
    load_sigma = _non_negative("load_sigma", load_sigma)
    return math.sqrt(a_vt**2 / area + (overdrive / 2) ** 2 * (a_beta**2 / area + load_sigma**2))


def offset_sigma(area, a_vt, a_beta, overdrive, load_sigma, latch_sigma, preamp_gain):
    """Equation (4) in quadrature, the latch sigma divided by the preamplifier gain."""
    preamp = preamp_offset_sigma(area, a_vt, a_beta, overdrive, load_sigma)
    latch = _non_negative("latch_sigma", latch_sigma) / _positive("preamp_gain", preamp_gain)
    return math.hypot(preamp, latch)


def pair_area(target_sigma, a_vt, a_beta, overdrive, load_sigma, latch_sigma, preamp_gain):
    """W*L of each input device that gives target_sigma, the inverse of offset_sigma."""
    target_sigma = _positive("target_sigma", target_sigma)
    a_vt = _positive("a_vt", a_vt)
    a_beta = _non_negative("a_beta", a_beta)
    overdrive = _positive("overdrive", overdrive)
    load_sigma = _non_negative("load_sigma", load_sigma)
    latch = _non_negative("latch_sigma", latch_sigma) / _positive("preamp_gain", preamp_gain)

    left = target_sigma**2 - (overdrive / 2 * load_sigma) ** 2 - latch**2
    if left <= 0:
        raise ValueError("target_sigma: the load and latch terms alone reach the target")
    return (a_vt**2 + (overdrive / 2 * a_beta) ** 2) / left


def _segments(segments):
    """R1 (VOUT to VH) to R4 (VL to ground) as four positive floats."""
    if not isinstance(segments, (list, tuple)):
        raise ValueError(f"segments: must be a sequence of R1 to R4, not {segments!r}")
    names = [f"segment {name}" for name in SEGMENT_NAMES]
    if len(segments) < len(names):
        raise ValueError(f"{names[len(segments)]}: missing, the ladder has four segments")
    if len(segments) > len(names):
        raise ValueError(f"segments: {len(segments)} given, the ladder has four (R1 to R4)")
    return [_positive(name, value) for name, value in zip(names, segments)]


def _tap(tap):
    if tap not in TAP_BELOW:
        raise ValueError(f"tap: must be one of {', '.join(TAP_BELOW)}, not {tap!r}")
    return tap


def _split(segments, tap):
    """Resistance above and below a tap."""
    index = list(TAP_BELOW).index(_tap(tap)) + 1
    resistances = _segments(segments)
    return sum(resistances[:index]), sum(resistances[index:])


def ladder_taps(segments, vout):
    """Equation (1): VH, VFB and VL of segments R1 to R4 from VOUT down."""
    vout = _positive("vout", vout)
    resistances = _segments(segments)
    total = sum(resistances)
    return tuple(sum(resistances[index:]) / total * vout for index in range(1, len(resistances)))


def tap_vout(segments, tap, vref):
    """VOUT at which the named tap equals vref, the inverse of equation (1)."""
    above, below = _split(segments, tap)
    return _positive("vref", vref) * (above + below) / below


def window_edges(segments, vref):
    """VOUT at the window's lower edge (VH at vref) and upper edge (VL at vref)."""
    return tap_vout(segments, "VH", vref), tap_vout(segments, "VL", vref)


def tap_resistance(segments, tap):
    """Thevenin resistance of the named tap, the segments above and below in parallel."""
    above, below = _split(segments, tap)
    return above * below / (above + below)


def _stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise ValueError(f"stages: must be an odd whole number of at least 3, not {stages!r}")
    return stages


def ring_phases(pull_up_delay, pull_down_delay, stages=RING_STAGES):
    """Equation (6): (T_res, T_quan), the times a ring node spends low and high. An edge goes once
    round the ring in each, so T_res holds one more pull-up than pull-down and T_quan the reverse."""
    pull_up_delay = _positive("pull_up_delay", pull_up_delay)
    pull_down_delay = _positive("pull_down_delay", pull_down_delay)
    more = (_stages(stages) + 1) // 2
    return more * pull_up_delay + (more - 1) * pull_down_delay, (more - 1) * pull_up_delay + more * pull_down_delay


def ring_period(pull_up_delay, pull_down_delay, stages=RING_STAGES):
    return sum(ring_phases(pull_up_delay, pull_down_delay, stages))


def stage_delays(low_time, high_time, stages=RING_STAGES):
    """The inverse of equation (6): (t_pu, t_pd) from a node's low and high times."""
    low_time = _positive("low_time", low_time)
    high_time = _positive("high_time", high_time)
    more = (_stages(stages) + 1) // 2
    pull_up = (more * low_time - (more - 1) * high_time) / stages
    pull_down = (more * high_time - (more - 1) * low_time) / stages
    if pull_up <= 0 or pull_down <= 0:
        raise ValueError(f"high_time: a node low for {low_time:g} and high for {high_time:g} has no positive "
                         f"stage delays in a ring of {stages}")
    return pull_up, pull_down


# COMMAND


def main(argv):
    parser = argparse.ArgumentParser(prog="athwart_sizer equations", description="Print the comparator equations.")
    parser.parse_args(argv)
    for name, expression in EQUATIONS.items():
        print(f"{name} = {expression}")
    paper = PAPER_RING
    print(f"paper's ring, for comparison only: {paper['pull_up_ua']:g} uA pull-up and {paper['pull_down_ua']:g} uA "
          f"pull-down give {paper['calculated_mhz']:g} MHz by equation (6) ({paper['simulated_mhz']:g} MHz simulated), "
          f"steady to boosted 1:{paper['boost_ratio']:g}")
    return 0
