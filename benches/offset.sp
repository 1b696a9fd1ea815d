offset of main_comparator, ramp passes that stop at their crossing
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_offset.sp.j2.

.param vcm = 0.88
.param centre = 0
.param span = 0.25
.param ramp_time = 3.7e-07

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1e-08 1e-10 1e-10 9.9e-09 2e-08)

* inputs, INP ramps across INN
VINN INN 0 {vcm}
VINP INP 0 PWL(0 {vcm + centre - span} {ramp_time} {vcm + centre + span})

XDUT VDD VSS CLK INP INN Q QB main_comparator

* Hold Q low at the operating point. The latch may rest in either state
* before the first edge, and a Q left high would stop a pass at once.
.ic v(Q)=0

* KLU, the sparse solver, more than halves the time on the RC-extracted cell and gives the same figures
.option klu

.control
set num_threads=1
set nominal_v = 0

* Each pass stops at the first point after the first edge where Q is high,
* so its last time point gives the edge that decided. The offset is taken
* halfway between that edge's input and the one before. A pass with no
* crossing runs to its end and gives the end of its range, and one whose
* first decision is high gives its start.
*
* Hold the step limit at a hundredth of a period in every pass, the wide one
* too. At a twentieth the wide pass on the schematic cell decided up to 31 mV
* away from the offset.

* WIDE, 18 decisions over +-250.0 mV, 27.027 mV each
alterparam centre = $nominal_v
alterparam span = 0.25
alterparam ramp_time = 3.7e-07
reset
delete all
stop when time > 1e-08 when v(Q) > 0.6
tran 2e-10 3.7e-07 0 2e-10
let edge_index = floor((vecmax(time) - 1e-08) / 2e-08)
let at_edge = $nominal_v - 0.25 + 0.5 * (1e-08 + edge_index * 2e-08) / 3.7e-07
let estimate = at_edge - 0.0135135
set wide_v = $&estimate

* MIDDLE, 20 decisions over +-30.0 mV, 2.927 mV each
alterparam centre = $wide_v
alterparam span = 0.03
alterparam ramp_time = 4.1e-07
reset
delete all
stop when time > 1e-08 when v(Q) > 0.6
tran 2e-10 4.1e-07 0 2e-10
let edge_index = floor((vecmax(time) - 1e-08) / 2e-08)
let at_edge = $wide_v - 0.03 + 0.06 * (1e-08 + edge_index * 2e-08) / 4.1e-07
let estimate = at_edge - 0.00146341
set middle_v = $&estimate

* FINE, 20 decisions over +-3.0 mV, 0.293 mV each
alterparam centre = $middle_v
alterparam span = 0.003
alterparam ramp_time = 4.1e-07
reset
delete all
stop when time > 1e-08 when v(Q) > 0.6
tran 2e-10 4.1e-07 0 2e-10
let edge_index = floor((vecmax(time) - 1e-08) / 2e-08)
let at_edge = $middle_v - 0.003 + 0.006 * (1e-08 + edge_index * 2e-08) / 4.1e-07
let estimate = at_edge - 0.000146341
set fine_v = $&estimate

let offset_mv = $fine_v * 1000
print offset_mv
.endc
.end
