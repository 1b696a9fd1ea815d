* Behavioural sense whose trips at VOUT from below and from above are set
* apart on purpose. The test's header gives trip_nominal_v,
* trip_from_below_mv and trip_from_above_mv.

.subckt sense VDD VSS CLK VOUT VREF Q QB
* next decision, against the trip of the side that Q last reported
BNEXT NEXT VSS V = v(VOUT, VSS) > trip_nominal_v + 1e-3 * (v(HELD, VSS) > 0.5 * v(VDD, VSS) ? trip_from_above_mv : trip_from_below_mv) ? v(VDD, VSS) : 0

* master follows NEXT while CLK is low, slave takes it while CLK is high,
* each leaking to VSS so that the operating point has a solution
BMASTER VSS MASTER I = v(CLK, VSS) < 0.5 * v(VDD, VSS) ? (v(NEXT, VSS) - v(MASTER, VSS)) * 1e-3 : 0
CMASTER MASTER VSS 1p
RMASTER MASTER VSS 1e12
BSLAVE VSS HELD I = v(CLK, VSS) > 0.5 * v(VDD, VSS) ? (v(MASTER, VSS) - v(HELD, VSS)) * 1e-3 : 0
CSLAVE HELD VSS 1p
RSLAVE HELD VSS 1e12

BQ Q VSS V = v(HELD, VSS)
BQB QB VSS V = v(VDD, VSS) - v(HELD, VSS)
.ends
