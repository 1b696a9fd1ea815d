# Symmetric limits (+-) are given by their half-width.

kit = "sky130"

[supply]
vin_v = 1.2
vout_v = 1.1

[load]
min_ma = 2.0
max_ma = 2.0

[output]
capacitance_pf = 100  # on-chip MOS capacitance, part of the block

# TARGETS

[targets]
vout_accuracy_mv = 20
vout_accuracy_mc_mv = 20
quiescent_current_ua = 80
ripple_mv = 30
startup_time_us = 5
step_recovery_us = 10
comparator_offset_sigma_mv = 4
comparator_offset_spread_mv = 12
undershoot_mv = 300
powerdown_current_na = 100
area_um2 = 30000

# BUDGETS

[accuracy]
comparator_sigma_mv = 2.0  # at the comparator input
ladder_sigma_mv = 1.0      # at VOUT
half_ripple_mv = 5.0       # at the lightest load
systematic_mv = 3.0

[quiescent]
ladder_ua = 10
comparators_ua = 15
ring_and_mirror_ua = 5
registers_and_logic_ua = 20
margin_ua = 10

# ARCHITECTURE

[ladder]
tap_ratio = 0.8  # VREF over VOUT, the comparator's input common mode
window_half_width_mv = 30  # at VOUT, each side of the set point

[clock]
steady_mhz = 8

[comparator]
decision_input_mv = 1.0

# CORNERS

# The ceiling holds the comparator to the boosted clock's spread over
# corners until the ring clock sets its own.
[[corner]]
name = "tt"
process = "tt"
temperature_c = 27
clock_ceiling_mhz = 50

[[corner]]
name = "ss_cold"
process = "ss"
temperature_c = -40
clock_ceiling_mhz = 29

[[corner]]
name = "ff_hot"
process = "ff"
temperature_c = 85
clock_ceiling_mhz = 70
