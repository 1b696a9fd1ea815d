ring_clock after extraction, ideal inputs, flags low, EN rising
* Run from a folder holding corner.spice (the kit's .lib section and .temp)
* and netlist.spice (the extracted ring_clock subcircuit).

.include corner.spice
.include netlist.spice

.param vdd = 1.2

* supplies and inputs
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 0.88
VH VH 0 0.93
VL VL 0 0.83
VUNDER UNDER 0 0
VOVER OVER 0 0
VEN EN 0 PWL(0 0 1e-08 0 1.01e-08 {vdd})

XDUT VDD VSS VREF VH VL UNDER OVER EN CLK ring_clock

.control
set num_threads=1
tran 1e-09 3e-06
* the swing over the last microsecond, which a measure cannot miss
meas tran clk_low MIN v(clk) from=2e-06 to=3e-06
meas tran clk_high MAX v(clk) from=2e-06 to=3e-06
let clk_swing = clk_high - clk_low
print clk_swing
meas tran supply AVG i(VDD) from=2e-06 to=3e-06
let supply_ua = -supply * 1e6
print supply_ua
.endc
.end
