import math
from pathlib import Path

import pytest

from athwart_sizer import equations
from athwart_sizer.cells import ring_clock
from athwart_sizer.estimates import SizingError
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "specs/dldo.toml")
UNIT_UA = {"tt": 1.2, "ss_cold": 0.7, "ff_hot": 1.7}
# stage charge over VDD/2 in pC: t = Q / I
PULL_UP_Q = 0.0105
PULL_DOWN_Q = 0.003


class StageTables:
    """The kit's drive tables with a ring stage whose delays are charge over current"""

    def __init__(self, speed=1.0):
        self.kit = Tables.load(ROOT / "kit").at(SPEC.vin)
        self.speed = speed

    def __getattr__(self, name):
        return getattr(self.kit, name)

    def ring_unit_current(self, corner, vgs, vds):
        return UNIT_UA[corner]

    def ring_stage(self, corner, pull_up_ua, pull_down_ua, pull_down_units):
        return (PULL_UP_Q / (pull_up_ua * 1e-6) * 1e-3 / self.speed,
                PULL_DOWN_Q / (pull_down_ua * 1e-6) * 1e-3 / self.speed)


@pytest.fixture(autouse=True)
def no_wiring(monkeypatch):
    monkeypatch.setattr(ring_clock, "WIRING_PER_NODE_FF", 0.0)


def decision_rows(decision_ns=8.0, setup_ns=1.0, tau_ns=0.5):
    return {corner: {"decision_ns": decision_ns, "setup_ns": setup_ns, "tau_ns": tau_ns,
                     "buffer": "sky130_fd_sc_hd__buf_4", "load": "40 mux2_1 S"} for corner in UNIT_UA}


def test_clock_high_phase_is_the_node_low_time():
    delays, (high, low) = ring_clock.ring_point(StageTables(), "tt", 1.2e-6, 2.4e-6, 2)
    assert delays == pytest.approx((8.75e-9, 1.25e-9))
    assert (high, low) == pytest.approx(equations.ring_phases(8.75e-9, 1.25e-9))
    assert high == pytest.approx(6 * 8.75e-9 + 5 * 1.25e-9)


def test_evaluate_by_hand():
    sizes = {**ring_clock.first_sizes(), "reference_units": 1, "pull_down_units": 2, "tail_units": 3}
    figures = ring_clock.evaluate(SPEC, StageTables(), sizes, 100.0, "tt")
    # 1.2 uA up and 2.4 uA down: 8.75 and 1.25 ns, 11 * 10 ns a period
    assert figures["steady_mhz"] == pytest.approx(1e3 / 110)
    assert figures["duty"] == pytest.approx(58.75 / 110)
    # the whole tail at the ceiling: 4.8 uA up, 2.1875 ns
    assert figures["ceiling_mhz"] == pytest.approx(1e3 / (11 * (2.1875 + 1.25)))
    assert figures["high_ns"] == pytest.approx(6 * 2.1875 + 5 * 1.25)
    assert figures["steady_mhz"] < figures["boost_mhz"] < figures["ceiling_mhz"]
    assert figures["supply_ua"] > figures["pull_up_ua"]


def test_pair_share_rises_with_the_step_and_falls_with_temperature():
    assert ring_clock.pair_share(SPEC, "tt", 0.0) == pytest.approx(0.5)
    assert ring_clock.pair_share(SPEC, "tt", 0.08) > 0.9
    assert ring_clock.pair_share(SPEC, "ss_cold", 0.08) > ring_clock.pair_share(SPEC, "ff_hot", 0.08)


def test_choose_takes_the_most_tail_that_keeps_the_high_phase():
    tables = StageTables()
    sizes, figures, _ = ring_clock.choose(SPEC, tables, decision_rows(), 100.0, 5.0)
    need = ring_clock.decision_need(decision_rows(), "ss_cold")
    assert all(figure["high_ns"] >= need for figure in figures.values())
    more = {**sizes, "tail_units": sizes["tail_units"] + 1}
    faster = {corner: ring_clock.evaluate(SPEC, tables, more, 100.0, corner) for corner in UNIT_UA}
    assert any(figure["high_ns"] < ring_clock.decision_need(decision_rows(), corner)
               or figure["ceiling_mhz"] > SPEC.corner(corner).clock_ceiling_mhz
               for corner, figure in faster.items())


def test_choose_takes_the_steady_rate_nearest_the_target():
    _, figures, _ = ring_clock.choose(SPEC, StageTables(), decision_rows(), 100.0, 5.0)
    nearest = figures["tt"]["steady_mhz"]
    for reference in ring_clock.REFERENCE_UNITS:
        for down in ring_clock.PULL_DOWN_UNITS:
            sizes = {**ring_clock.first_sizes(), "reference_units": reference, "pull_down_units": down, "tail_units": 0}
            other = ring_clock.evaluate(SPEC, StageTables(), sizes, 100.0, "tt")
            if other["t_pu_ns"] > other["t_pd_ns"]:
                assert abs(nearest - 8) <= abs(other["steady_mhz"] - 8) + 1e-9


def test_a_decision_no_tail_can_hold_is_refused_by_name():
    with pytest.raises(SizingError, match="^comparator.decision_input_mv: no ring .* with one tail unit"):
        ring_clock.choose(SPEC, StageTables(), decision_rows(decision_ns=60.0), 100.0, 5.0)


def test_a_ring_too_slow_for_start_up_is_kept_and_reported():
    sizes, figures, bounds = ring_clock.choose(SPEC, StageTables(speed=0.3), decision_rows(decision_ns=1.0), 100.0, 5.0)
    assert ring_clock.slow_corners(figures, bounds)


@pytest.mark.parametrize("steady, field", [
    (3.99, None), (4.0, None), (12.0, None), (12.01, "quiescent.ring_and_mirror_ua"),
])
def test_out_of_bounds_just_past_each_bound(steady, field):
    figures = {"tt": {"steady_mhz": 8.0}, "ss_cold": {"steady_mhz": steady}}
    bounds = {"tt": (4e6, 12e6, 1e-6), "ss_cold": (4e6, 12e6, 1e-6)}
    found = ring_clock.out_of_bounds(SPEC, figures, bounds)
    assert (found[0] if found else None) == field
    if found:
        assert "ss_cold" in found[1]
    assert ring_clock.slow_corners(figures, bounds) == (["ss_cold"] if steady < 4.0 else [])


def test_wiring_stretches_both_edges_by_the_node_share(monkeypatch):
    monkeypatch.setattr(ring_clock, "WIRING_PER_NODE_FF", 8.0)
    tables = StageTables()
    sizes = ring_clock.first_sizes()
    own = ring_clock.node_capacitance(tables, "tt", sizes)
    stretch = ring_clock.wiring_stretch(tables, "tt", sizes)
    assert stretch == pytest.approx((own + 8e-15) / own)
    plain = ring_clock.evaluate(SPEC, tables, {**sizes, "tail_units": 3}, 100.0, "tt")
    monkeypatch.setattr(ring_clock, "WIRING_PER_NODE_FF", 0.0)
    bare = ring_clock.evaluate(SPEC, tables, {**sizes, "tail_units": 3}, 100.0, "tt")
    assert plain["t_pu_ns"] == pytest.approx(bare["t_pu_ns"] * stretch)
    assert plain["steady_mhz"] == pytest.approx(bare["steady_mhz"] / stretch)


def test_metastability_by_hand():
    rows = decision_rows(decision_ns=8.0, setup_ns=1.0, tau_ns=0.5)
    # 2 ns left is four time constants
    assert ring_clock.metastability(rows, "tt", 11.0) == pytest.approx(1e-3 * math.exp(-4))
    assert ring_clock.metastability(rows, "tt", 8.5) == pytest.approx(1e-3)


def test_ceiling_limit_meets_the_need():
    tables = StageTables()
    rows = decision_rows()
    sizes = {**ring_clock.first_sizes(), "reference_units": 1, "pull_down_units": 2}
    limit = ring_clock.ceiling_limit(tables, sizes, rows, "tt", SPEC)
    # the high phase at the limit equals the need: 6 Q/I + 5 * 1.25 ns
    need = ring_clock.decision_need(rows, "tt")
    pull_up_ns = (need - 5 * 1.25) / 6
    assert limit == pytest.approx(1e3 / (11 * (pull_up_ns + 1.25)), rel=1e-6)


def test_startup_estimate_by_hand():
    # no load: V = I f t^2 / (2 C) with one more unit a cycle
    spec = SPEC
    unit, ceiling = 100e-6, 20e6
    time = ring_clock.startup_estimate(spec, unit, ceiling)
    assert time < 2e-6
    assert math.isinf(ring_clock.startup_estimate(spec, 1e-9, ceiling))


def test_sense_refuses_a_ring_faster_than_its_decoupling_bound():
    from athwart_sizer.cells import sense
    periods = sense.steady_periods(SPEC)
    slow = {"ring_clock": {"prediction": {"ring_clock": {"steady_mhz": {
        name: 1e-6 / period * 0.99 for name, period in periods.items()}}}}}
    sense.refuse_faster_ring(SPEC, slow)
    fast = {"ring_clock": {"prediction": {"ring_clock": {"steady_mhz": {
        name: 1e-6 / period * (1.01 if name == "ff_hot" else 0.5) for name, period in periods.items()}}}}}
    with pytest.raises(SizingError, match="^clock.steady_mhz: the ring's steady rate at ff_hot"):
        sense.refuse_faster_ring(SPEC, fast)
