trip of sense at VOUT, one transient that brackets the trips from below and from above
* Written by python -m athwart_sizer benches from athwart_sizer/templates/bench_trip_search.sp.j2.

.param vout = 1.1
.param vref = 0.88

* supplies and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 3.125e-08 6.25e-10 6.25e-10 6.1875e-08 1.25e-07)

* reference and output, VOUT levels set by the search
VREF VREF 0 {vref}
VOUT VOUT 0 PWL(0 {vout} 4.15625e-06 {vout})

XDUT VDD VSS CLK VOUT VREF Q QB sense

* Integrate by gear, since the trapezoidal rule rings in the latch at large
* steps and moved the trip by up to 18 mV at VOUT.
* KLU, the sparse solver, runs the RC-extracted cell about three times faster
.option method=gear klu

.control
set num_threads=1

* Hold reltol at 0.0001 for every decision. At 3e-4 the comparator decided
* against inputs of 4 mV at VOUT, and at 1e-3 the extracted cell's trips
* moved by up to 4 mV, too far for a cheaper bracketing run to pay.
option reltol=0.0001

* VOUT STEPS
* one step a quarter period after each rising edge, corners as time and value
let entry = vector(130)
let corner = floor(entry / 2)
let is_value = entry - 2 * corner
let step_index = floor((corner - 1) / 2)
let corner_time = (corner gt 0) * (6.25e-08 + step_index * 1.25e-07 + 6.25e-10 * (corner - 1 - 2 * step_index))
let pwl = (1 - is_value) * corner_time + is_value * 1.1
alter @vout[pwl] = pwl

* SEARCH
* Levels and bounds are offsets from 1.1 V, on a 0.25 mV grid. A decision
* after a low one tests the trip from below and one after a high one the
* trip from above, and each moves a bound of the trip it tests. The two
* trips, and that of the first decision, which follows none, are taken to
* lie within 2 mV of each other, so the first decision bounds both
* trips and each trip bounds the other.
let cycle = 0
let steering = 1
stop when time > 6.125e-08
tran 2.5e-10 4.15625e-06 0 2.5e-08
let level = 0
let previous = -1
let below_lower = -0.25
let below_upper = 0.25
let above_lower = -0.25
let above_upper = 0.25
let searching = 1
while searching
  let points = length(time)
  let supply = v(VDD)[points - 1]
  let high = (v(Q)[points - 1] gt 0.9 * supply) * (v(QB)[points - 1] lt 0.1 * supply)
  let low = (v(Q)[points - 1] lt 0.1 * supply) * (v(QB)[points - 1] gt 0.9 * supply)
  * bounds as the last window read left them
  let kept_previous = previous
  let kept_below_lower = below_lower
  let kept_below_upper = below_upper
  let kept_above_lower = above_lower
  let kept_above_upper = above_upper

  * DECISION
  * neither high nor low counts as the previous decision
  if previous lt 0
    if high
      let below_upper = below_upper + (level + 0.002 - below_upper) * (level + 0.002 lt below_upper)
      let above_upper = above_upper + (level + 0.002 - above_upper) * (level + 0.002 lt above_upper)
      let previous = 1
    else
      let below_lower = below_lower + (level - 0.002 - below_lower) * (level - 0.002 gt below_lower)
      let above_lower = above_lower + (level - 0.002 - above_lower) * (level - 0.002 gt above_lower)
      let previous = 0
    end
  else
    if previous
      if low
        let above_lower = level
        let previous = 0
      else
        let above_upper = level
      end
    else
      if high
        let below_upper = level
        let previous = 1
      else
        let below_lower = level
      end
    end
  end

  * no crossing within the range
  if (previous eq 0) * (level gt 0.249875)
    let below_lower = 0.25
    let below_upper = 0.25
    let above_lower = 0.25
    let above_upper = 0.25
  end
  if (previous eq 1) * (level lt -0.249875)
    let below_lower = -0.25
    let below_upper = -0.25
    let above_lower = -0.25
    let above_upper = -0.25
  end

  * each trip within 2 mV of the other
  let above_lower = above_lower + (below_lower - 0.002 - above_lower) * (below_lower - 0.002 gt above_lower)
  let above_upper = above_upper + (below_upper + 0.002 - above_upper) * (below_upper + 0.002 lt above_upper)
  let below_lower = below_lower + (above_lower - 0.002 - below_lower) * (above_lower - 0.002 gt below_lower)
  let below_upper = below_upper + (above_upper + 0.002 - below_upper) * (above_upper + 0.002 lt below_upper)
  let below_found = below_upper - below_lower lt 0.000375
  let above_found = above_upper - above_lower lt 0.000375

  if steering
    * NEXT LEVEL
    * Pick it from the latch at the step, as the registers' window comes too
    * late for a new level to settle, and keep only the decision that the
    * window reads. Halve the bounds of the trip that the next decision
    * tests, but probe no further than 4 mV from 1.1 V, or 0.5 mV from
    * the other trip once its bounds are the narrower, nor past twice the
    * nearer bound. Once the trip to test is found, go to its bound on the
    * side that turns the decision.
    let lower = previous * above_lower + (1 - previous) * below_lower
    let upper = previous * above_upper + (1 - previous) * below_upper
    let found = previous * above_found + (1 - previous) * below_found
    let other_lower = previous * below_lower + (1 - previous) * above_lower
    let other_upper = previous * below_upper + (1 - previous) * above_upper
    let beside = other_upper - other_lower lt upper - lower
    let centre = beside * (other_lower + other_upper) / 2
    let probe = 0.004 + (0.0005 - 0.004) * beside
    let middle = (lower + upper) / 2
    let offset = middle - centre
    let nearer = abs(lower - centre) + (abs(upper - centre) - abs(lower - centre)) * (abs(upper - centre) lt abs(lower - centre))
    let reach = probe + (2 * nearer - probe) * (2 * nearer gt probe) * ((lower - centre) * (upper - centre) gt 0)
    let guided = centre + offset + (reach - offset) * (offset gt reach) + (-reach - offset) * (offset lt -reach)
    let next = middle + (guided - middle) * (guided gt lower) * (guided lt upper)
    let snapped = floor(next / 0.00025 + 0.5) * 0.00025
    let next = next + (snapped - next) * (snapped gt lower) * (snapped lt upper)
    let next = next + (previous * lower + (1 - previous) * upper - next) * found
    * only the window read moves the bounds
    let previous = kept_previous
    let below_lower = kept_below_lower
    let below_upper = kept_below_upper
    let above_lower = kept_above_lower
    let above_upper = kept_above_upper
    let pwl = (1 - is_value) * corner_time + is_value * (1.1 + level + (next - level) * (corner ge 2 * cycle + 2))
    alter @vout[pwl] = pwl
    let steering = 0
    let until = 9.25e-08 + cycle * 1.25e-07
  else
    * at most 32 decisions
    let searching = (below_found * above_found eq 0) * (cycle lt 31)
    let level = next
    let cycle = cycle + 1
    let steering = 1
    let until = 6.125e-08 + cycle * 1.25e-07
  end
  if searching
    delete all
    stop when time > $&until
    resume
  end
end

* FIGURES
* the approach that lies farther from the nominal VOUT, the one from below on a tie
let trip_below_mv = (below_lower + below_upper) / 2 * 1000
let trip_above_mv = (above_lower + above_upper) / 2 * 1000
let farther = abs(trip_below_mv) lt abs(trip_above_mv)
let vout_error_mv = trip_below_mv * (1 - farther) + trip_above_mv * farther
print trip_below_mv
print trip_above_mv
print vout_error_mv
.endc
.end
