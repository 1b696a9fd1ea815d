import math

import numpy
import pytest
import sympy

from athwart_sizer import equations
from athwart_sizer.equations import (
    comparator_delay,
    ladder_taps,
    offset,
    offset_sigma,
    pair_area,
    preamp_offset,
    preamp_offset_sigma,
    tap_resistance,
    tap_vout,
    window_edges,
)


# Vth 0.5 V, Cout 10 fF, Itail2 10 uA, gm_inv 100 uS, VDD 1.2 V, Cx 10 fF, gm12 = gm56 = 50 uS, dVin 1 mV
ROUND = dict(
    threshold=0.5,
    output_capacitance=10e-15,
    tail_current=10e-6,
    inverter_gm=100e-6,
    supply=1.2,
    node_capacitance=10e-15,
    input_gm=50e-6,
    reset_gm=50e-6,
    input_difference=1e-3,
)
DELAY_SYMBOLS = dict(
    threshold=equations.V_th,
    output_capacitance=equations.C_out,
    tail_current=equations.I_tail2,
    inverter_gm=equations.g_m_inv,
    supply=equations.V_DD,
    node_capacitance=equations.C_x,
    input_gm=equations.g_m12,
    reset_gm=equations.g_m56,
    input_difference=equations.dV_in,
)
SIGMA_SYMBOLS = dict(
    area=equations.WL,
    a_vt=equations.A_VT,
    a_beta=equations.A_beta,
    overdrive=equations.V_ov,
    load_sigma=equations.sigma_load,
    latch_sigma=equations.sigma_latch,
    preamp_gain=equations.A_preamp,
)


def evaluate(expression, symbols, values):
    return float(expression.subs({symbols[name]: value for name, value in values.items()}).evalf())


# HAND CALCULATIONS


def test_comparator_delay_by_hand():
    # t0 = 2 * 0.5 * 10f / 10u = 1.0 ns
    # Cout / gm_inv = 10f / 100u = 0.1 ns
    # gain = 1.2 * (10u)^2 * 10f / (8 * 50u * 50u * 10f * 0.25 * 1m) = 1.2e-24 / 5e-26 = 24
    # t_cmp = 1.0 ns + 0.1 ns * ln 24 = 1.0 + 0.1 * 3.178054 = 1.3178054 ns
    assert comparator_delay(**ROUND) == pytest.approx(1.3178054e-9, rel=1e-7)


def test_comparator_delay_falls_with_input():
    # a tenfold input cuts the latch term by 0.1 ns * ln 10 = 0.2302585 ns
    larger = dict(ROUND, input_difference=10e-3)
    assert comparator_delay(**ROUND) - comparator_delay(**larger) == pytest.approx(0.2302585e-9, rel=1e-6)


def test_preamp_offset_by_hand():
    # 2 mV + 200 mV / 2 * (1% - 0.5%) = 2 + 0.5 = 2.5 mV
    assert preamp_offset(2.0, 200.0, 0.01, -0.005) == pytest.approx(2.5)


def test_offset_by_hand():
    # 2.5 mV + 20 mV / 8 = 5.0 mV
    assert offset(2.5, 20.0, 8.0) == pytest.approx(5.0)


def test_threshold_sigma_by_hand():
    # A_VT 5 mV*um, W*L 4 um^2 gives 5 / sqrt(4) = 2.5 mV
    assert preamp_offset_sigma(4.0, 5.0, 0.0, 200.0, 0.0) == pytest.approx(2.5)


def test_offset_sigma_by_hand():
    # threshold 5 / 2 = 2.5 mV, beta 200 / 2 * 0.01 / 2 = 0.5 mV, latch 10 / 10 = 1 mV
    # preamp sqrt(6.25 + 0.25) = 2.549510 mV, total sqrt(6.25 + 0.25 + 1) = 2.738613 mV
    assert preamp_offset_sigma(4.0, 5.0, 0.01, 200.0, 0.0) == pytest.approx(2.549510, rel=1e-6)
    assert offset_sigma(4.0, 5.0, 0.01, 200.0, 0.0, 10.0, 10.0) == pytest.approx(2.738613, rel=1e-6)


def test_pair_area_by_hand():
    # numerator 5^2 + (100 * 0.01)^2 = 26 mV^2 um^2
    # denominator 2.5^2 - (100 * 0.005)^2 - (10 / 10)^2 = 6.25 - 0.25 - 1 = 5 mV^2
    # W*L = 26 / 5 = 5.2 um^2
    area = pair_area(2.5, 5.0, 0.01, 200.0, 0.005, 10.0, 10.0)
    assert area == pytest.approx(5.2)
    assert offset_sigma(area, 5.0, 0.01, 200.0, 0.005, 10.0, 10.0) == pytest.approx(2.5)


def test_ladder_taps_of_paper():
    # Section 2: 5300, 200, 200 and 5300 Ohm at 0.55 V, total 11000 Ohm
    vh, vfb, vl = ladder_taps([5300.0, 200.0, 200.0, 5300.0], 0.55)
    assert vh == pytest.approx(0.285, rel=1e-12)
    assert vfb == pytest.approx(0.275, rel=1e-12)
    assert vl == pytest.approx(0.265, rel=1e-12)


# 8, 1, 1 and 36 units of 2400 Ohm, 46 units or 110400 Ohm in all
UNIT_LADDER = [8 * 2400.0, 2400.0, 2400.0, 36 * 2400.0]


def test_ladder_taps_by_hand():
    # VH = 38 / 46 * 1.1 = 0.9086957 V
    # VFB = 37 / 46 * 1.1 = 0.8847826 V
    # VL = 36 / 46 * 1.1 = 0.8608696 V
    vh, vfb, vl = ladder_taps(UNIT_LADDER, 1.1)
    assert vh == pytest.approx(0.9086957, rel=1e-7)
    assert vfb == pytest.approx(0.8847826, rel=1e-7)
    assert vl == pytest.approx(0.8608696, rel=1e-7)


def test_tap_vout_by_hand():
    # VFB at 0.88 V needs VOUT = 0.88 * 46 / 37 = 1.0940541 V
    # window at 0.88 V from VH = 0.88 * 46 / 38 = 1.0652632 V to VL = 0.88 * 46 / 36 = 1.1244444 V
    assert tap_vout(UNIT_LADDER, "VFB", 0.88) == pytest.approx(1.0940541, rel=1e-7)
    lower, upper = window_edges(UNIT_LADDER, 0.88)
    assert lower == pytest.approx(1.0652632, rel=1e-7)
    assert upper == pytest.approx(1.1244444, rel=1e-7)


def test_tap_vout_inverts_taps():
    vout = 1.1
    for tap, voltage in zip(("VH", "VFB", "VL"), ladder_taps(UNIT_LADDER, vout)):
        assert tap_vout(UNIT_LADDER, tap, voltage) == pytest.approx(vout, rel=1e-12)


def test_tap_resistance_by_hand():
    # VH: 8 and 38 units in parallel, 304 / 46 * 2400 = 15860.870 Ohm
    # VFB: 9 and 37 units, 333 / 46 * 2400 = 17373.913 Ohm
    # VL: 10 and 36 units, 360 / 46 * 2400 = 18782.609 Ohm
    assert tap_resistance(UNIT_LADDER, "VH") == pytest.approx(15860.870, rel=1e-7)
    assert tap_resistance(UNIT_LADDER, "VFB") == pytest.approx(17373.913, rel=1e-7)
    assert tap_resistance(UNIT_LADDER, "VL") == pytest.approx(18782.609, rel=1e-7)


# SYMBOLIC AGAINST NUMERIC


@pytest.mark.parametrize(
    "values",
    [
        ROUND,
        dict(ROUND, threshold=0.62, tail_current=37e-6, inverter_gm=210e-6, input_difference=0.4e-3),
        dict(ROUND, output_capacitance=3.3e-15, node_capacitance=22e-15, supply=1.08, input_gm=140e-6),
    ],
)
def test_comparator_delay_symbolic_equals_numeric(values):
    assert comparator_delay(**values) == pytest.approx(evaluate(equations.COMPARATOR_DELAY, DELAY_SYMBOLS, values), rel=1e-12)


@pytest.mark.parametrize(
    "values",
    [
        dict(area=4.0, a_vt=5.0, a_beta=0.01, overdrive=200.0, load_sigma=0.0, latch_sigma=10.0, preamp_gain=10.0),
        dict(area=0.7, a_vt=4.2, a_beta=0.013, overdrive=150.0, load_sigma=0.008, latch_sigma=25.0, preamp_gain=4.5),
    ],
)
def test_sigma_symbolic_equals_numeric(values):
    preamp_values = {k: values[k] for k in ("area", "a_vt", "a_beta", "overdrive", "load_sigma")}
    assert preamp_offset_sigma(**preamp_values) == pytest.approx(
        evaluate(equations.PREAMP_OFFSET_SIGMA, SIGMA_SYMBOLS, preamp_values), rel=1e-12
    )
    assert offset_sigma(**values) == pytest.approx(evaluate(equations.OFFSET_SIGMA, SIGMA_SYMBOLS, values), rel=1e-12)

    target = offset_sigma(**values)
    inverse = dict((k, v) for k, v in values.items() if k != "area")
    symbols = dict(SIGMA_SYMBOLS, target_sigma=equations.sigma_target)
    assert pair_area(target, **inverse) == pytest.approx(values["area"], rel=1e-12)
    assert pair_area(target, **inverse) == pytest.approx(
        evaluate(equations.PAIR_AREA, symbols, dict(inverse, target_sigma=target)), rel=1e-12
    )


def test_offset_and_preamp_symbolic_equal_numeric():
    values = {equations.V_os_preamp: 1.7, equations.V_os_latch: -12.0, equations.A_preamp: 6.0}
    assert offset(1.7, -12.0, 6.0) == pytest.approx(float(equations.OFFSET.subs(values)))
    values = {equations.dV_th: -1.1, equations.V_ov: 180.0, equations.dS_over_S: 0.004, equations.dR_over_R: 0.007}
    assert preamp_offset(-1.1, 180.0, 0.004, 0.007) == pytest.approx(float(equations.PREAMP_OFFSET.subs(values)))


@pytest.mark.parametrize(
    ("segments", "vout", "vref"),
    [
        ([5300.0, 200.0, 200.0, 5300.0], 0.55, 0.275),
        (UNIT_LADDER, 1.1, 0.88),
        ([17.3e3, 2.9e3, 4.1e3, 88.6e3], 1.08, 0.86),
    ],
)
def test_ladder_symbolic_equals_numeric(segments, vout, vref):
    values = dict(zip((equations.R_1, equations.R_2, equations.R_3, equations.R_4), segments))
    values.update({equations.V_OUT: vout, equations.V_REF: vref})
    for tap, voltage in zip(equations.TAPS, ladder_taps(segments, vout)):
        assert voltage == pytest.approx(float(equations.TAPS[tap].subs(values)), rel=1e-12)
        assert tap_vout(segments, tap, vref) == pytest.approx(float(equations.TAP_VOUT[tap].subs(values)), rel=1e-12)
        assert tap_resistance(segments, tap) == pytest.approx(
            float(equations.TAP_RESISTANCE[tap].subs(values)), rel=1e-12
        )


def test_ladder_inverse_solves_equation_1():
    for tap, form in equations.TAPS.items():
        solutions = sympy.solve(sympy.Eq(form, equations.V_REF), equations.V_OUT)
        assert len(solutions) == 1
        assert sympy.simplify(solutions[0] - equations.TAP_VOUT[tap]) == 0


def test_delay_splits_as_paper_writes_it():
    # ln((VDD/2) / dV0) with dV0 = 4 gm12 gm56 Cout Vth^2 dVin / (Itail2^2 Cx)
    initial_imbalance = 4 * equations.g_m12 * equations.g_m56 * equations.C_out * equations.V_th**2 * equations.dV_in / (equations.I_tail2**2 * equations.C_x)
    first_line = equations.INTEGRATION_DELAY + equations.C_out / equations.g_m_inv * sympy.log(equations.V_DD / 2 / initial_imbalance)
    assert sympy.simplify(sympy.expand_log(first_line - equations.COMPARATOR_DELAY, force=True)) == 0


def test_sigma_follows_from_equations_4_and_5():
    # independent terms add in variance, each weighted by its coefficient squared
    spreads = {
        equations.dV_th: equations.A_VT / sympy.sqrt(equations.WL),
        equations.dS_over_S: equations.A_beta / sympy.sqrt(equations.WL),
        equations.dR_over_R: equations.sigma_load,
    }
    variance = sum(sympy.diff(equations.PREAMP_OFFSET, term) ** 2 * spread**2 for term, spread in spreads.items())
    assert sympy.simplify(variance - equations.PREAMP_OFFSET_SIGMA**2) == 0

    spreads = {equations.V_os_preamp: equations.PREAMP_OFFSET_SIGMA, equations.V_os_latch: equations.sigma_latch}
    variance = sum(sympy.diff(equations.OFFSET, term) ** 2 * spread**2 for term, spread in spreads.items())
    assert sympy.simplify(variance - equations.OFFSET_SIGMA**2) == 0


def test_pair_area_solves_sigma():
    solutions = sympy.solve(sympy.Eq(equations.OFFSET_SIGMA**2, equations.sigma_target**2), equations.WL)
    assert len(solutions) == 1
    assert sympy.simplify(solutions[0] - equations.PAIR_AREA) == 0


def test_sigma_against_sampled_equation_5():
    # W*L 2 um^2, A_VT 5 mV*um, A_beta 0.01 um, overdrive 200 mV, load 0.4%
    generator = numpy.random.default_rng(20240)
    area, a_vt, a_beta, overdrive, load = 2.0, 5.0, 0.01, 200.0, 0.004
    count = 20000
    threshold = generator.normal(0, a_vt / math.sqrt(area), count)
    beta = generator.normal(0, a_beta / math.sqrt(area), count)
    resistance = generator.normal(0, load, count)
    samples = [preamp_offset(t, overdrive, b, r) for t, b, r in zip(threshold, beta, resistance)]
    # 1 / sqrt(2 * 20000) = 0.5% standard error of a sample sigma
    assert numpy.std(samples) == pytest.approx(preamp_offset_sigma(area, a_vt, a_beta, overdrive, load), rel=0.02)


# GARBLED INPUT


@pytest.mark.parametrize("name", list(ROUND))
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), float("inf"), "1", None, True])
def test_delay_rejects_garbled(name, value):
    with pytest.raises(ValueError, match=name):
        comparator_delay(**dict(ROUND, **{name: value}))


def test_delay_rejects_negative_current():
    with pytest.raises(ValueError, match="tail_current: must be positive"):
        comparator_delay(**dict(ROUND, tail_current=-10e-6))


def test_delay_rejects_imbalance_past_half_supply():
    # gain 24 at 1 mV, so 30 mV gives 0.8
    with pytest.raises(ValueError, match="input_difference"):
        comparator_delay(**dict(ROUND, input_difference=30e-3))


def test_sigma_rejects_zero_area():
    with pytest.raises(ValueError, match="area: must be positive"):
        preamp_offset_sigma(0.0, 5.0, 0.01, 200.0, 0.0)
    with pytest.raises(ValueError, match="area"):
        offset_sigma(-4.0, 5.0, 0.01, 200.0, 0.0, 10.0, 10.0)


@pytest.mark.parametrize(
    ("arguments", "name"),
    [
        ((4.0, 0.0, 0.01, 200.0, 0.0), "a_vt"),
        ((4.0, 5.0, -0.01, 200.0, 0.0), "a_beta"),
        ((4.0, 5.0, 0.01, 0.0, 0.0), "overdrive"),
        ((4.0, 5.0, 0.01, 200.0, -0.1), "load_sigma"),
        ((4.0, 5.0, 0.01, 200.0, float("nan")), "load_sigma"),
    ],
)
def test_sigma_rejects_garbled(arguments, name):
    with pytest.raises(ValueError, match=name):
        preamp_offset_sigma(*arguments)


def test_offset_rejects_garbled():
    with pytest.raises(ValueError, match="preamp_gain"):
        offset(2.5, 20.0, 0.0)
    with pytest.raises(ValueError, match="latch_offset"):
        offset(2.5, "20", 8.0)
    with pytest.raises(ValueError, match="overdrive"):
        preamp_offset(2.0, -200.0, 0.01, 0.0)
    with pytest.raises(ValueError, match="latch_sigma"):
        offset_sigma(4.0, 5.0, 0.01, 200.0, 0.0, -1.0, 10.0)


def test_pair_area_rejects_unreachable_target():
    # latch term 10 / 5 = 2 mV already equals the 2 mV target
    with pytest.raises(ValueError, match="target_sigma"):
        pair_area(2.0, 5.0, 0.01, 200.0, 0.0, 10.0, 5.0)
    with pytest.raises(ValueError, match="target_sigma"):
        pair_area(0.0, 5.0, 0.01, 200.0, 0.0, 10.0, 10.0)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("value", [0.0, -200.0, float("nan"), "200", None])
def test_ladder_rejects_garbled_segment(index, value):
    segments = list(UNIT_LADDER)
    segments[index] = value
    name = f"segment R{index + 1}"
    with pytest.raises(ValueError, match=name):
        ladder_taps(segments, 1.1)
    with pytest.raises(ValueError, match=name):
        tap_vout(segments, "VFB", 0.88)
    with pytest.raises(ValueError, match=name):
        tap_resistance(segments, "VL")


def test_ladder_rejects_negative_segment():
    with pytest.raises(ValueError, match="segment R3: must be positive"):
        ladder_taps([5300.0, 200.0, -200.0, 5300.0], 0.55)


def test_ladder_rejects_missing_segment():
    with pytest.raises(ValueError, match="segment R4: missing"):
        ladder_taps([5300.0, 200.0, 200.0], 0.55)
    with pytest.raises(ValueError, match="segment R1: missing"):
        tap_resistance([], "VFB")


@pytest.mark.parametrize("segments", [None, "5300 200 200 5300", 11000.0, [5300.0, 200.0, 200.0, 5300.0, 1.0]])
def test_ladder_rejects_garbled_segments(segments):
    with pytest.raises(ValueError, match="segments"):
        ladder_taps(segments, 0.55)


def test_ladder_rejects_garbled_voltage_and_tap():
    with pytest.raises(ValueError, match="vout"):
        ladder_taps(UNIT_LADDER, 0.0)
    with pytest.raises(ValueError, match="vref"):
        tap_vout(UNIT_LADDER, "VFB", "0.88")
    with pytest.raises(ValueError, match="tap"):
        tap_vout(UNIT_LADDER, "VMID", 0.88)
    with pytest.raises(ValueError, match="tap"):
        tap_resistance(UNIT_LADDER, None)


def test_main_prints_every_equation(capsys):
    assert equations.main([]) == 0
    printed = capsys.readouterr().out
    for name in equations.EQUATIONS:
        assert name in printed


# EQUATION (6)


def test_ring_phases_by_hand():
    # 2 ns up and 3 ns down: low 6*2 + 5*3 = 27 ns, high 5*2 + 6*3 = 28 ns
    low, high = equations.ring_phases(2e-9, 3e-9)
    assert low == pytest.approx(27e-9) and high == pytest.approx(28e-9)
    assert equations.ring_period(2e-9, 3e-9) == pytest.approx(55e-9)


def test_ring_phases_swapped_keep_the_period():
    low, high = equations.ring_phases(3e-9, 6e-9)
    swapped_low, swapped_high = equations.ring_phases(6e-9, 3e-9)
    assert low + high == pytest.approx(swapped_low + swapped_high)
    # duty moves by (5a + 6b) / (6a + 5b) with b = 2a
    assert (high / (low + high)) / (swapped_high / (low + high)) == pytest.approx(17 / 16)
    assert high / swapped_high == pytest.approx((5 * 3 + 6 * 6) / (6 * 3 + 5 * 6))


def test_ring_phases_against_sympy():
    values = {equations.t_pu: 1.7e-9, equations.t_pd: 4.1e-9}
    low, high = equations.ring_phases(1.7e-9, 4.1e-9)
    assert float(equations.T_RES.subs(values)) == pytest.approx(low)
    assert float(equations.T_QUAN.subs(values)) == pytest.approx(high)


def test_stage_delays_invert_ring_phases():
    for up, down in ((2e-9, 5e-9), (5e-9, 2e-9)):
        assert equations.stage_delays(*equations.ring_phases(up, down)) == pytest.approx((up, down))
    assert equations.stage_delays(*equations.ring_phases(1.0, 2.0, stages=5), stages=5) == pytest.approx((1.0, 2.0))


def test_stage_delays_refuse_impossible_duty():
    # a node high for twice its low time cannot come from positive delays in 11 stages
    with pytest.raises(ValueError, match="high_time"):
        equations.stage_delays(10e-9, 20e-9)


@pytest.mark.parametrize("bad", [None, "2n", float("nan"), -1e-9, 0.0, True])
def test_ring_phases_refuse_garbled_delay(bad):
    with pytest.raises(ValueError, match="pull_up_delay"):
        equations.ring_phases(bad, 1e-9)
    with pytest.raises(ValueError, match="pull_down_delay"):
        equations.ring_phases(1e-9, bad)


@pytest.mark.parametrize("stages", [10, 1, 11.0, "11", None])
def test_ring_phases_refuse_garbled_stages(stages):
    with pytest.raises(ValueError, match="stages"):
        equations.ring_phases(1e-9, 1e-9, stages=stages)


def test_main_prints_the_paper_ring_for_comparison(capsys):
    equations.main([])
    printed = capsys.readouterr().out
    assert "8.13 MHz" in printed and "1:6.25" in printed
