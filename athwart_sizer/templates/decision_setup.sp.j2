setup of dfrtn_1 behind mux2_1 through {{ buffer }} at {{ corner }}, select {{ searches | map(attribute="direction") | join(" then ") }}
* Written by python -m athwart_sizer checks decision from athwart_sizer/templates/decision_setup.sp.j2.

{% for line in header %}
{{ line }}
{% endfor %}
.include {{ cells }}

* supplies
VDD VDD 0 {{ vdd | number }}
VSS VSS 0 0

* select, the old value until the first clock edge is taken, then the new one
VDRIVE DRIVE 0 PWL({{ searches[0].drive | map("number") | join(" ") }})
XBUFFER DRIVE VSS VSS VDD VDD SELECT sky130_fd_sc_hd__{{ buffer }}
CWIRE SELECT 0 {{ wiring | number }}
{% for index in range(pins) %}
XMUX{{ index }} VSS VDD SELECT VSS VSS VDD VDD MUX{{ index }} sky130_fd_sc_hd__mux2_1
{% endfor %}

* clock, one falling edge that takes the old value, then the one under test at v(TAKE)
VRESET RESET_B 0 PWL(0 0 {{ reset_end | number }} 0 {{ (reset_end + edge) | number }} {{ vdd | number }})
VFIRST FIRST 0 PWL(0 {{ vdd | number }} {{ first_fall | number }} {{ vdd | number }} {{ (first_fall + edge) | number }} 0 {{ first_rise | number }} 0 {{ (first_rise + edge) | number }} {{ vdd | number }})
VTAKE TAKE 0 DC {{ never | number }}
BCLOCK CLOCK 0 V=v(FIRST)*(1-min(max((time-v(TAKE))/{{ edge | number }}, 0), 1))
XFLOP CLOCK MUX0 RESET_B VSS VSS VDD VDD STATE sky130_fd_sc_hd__dfrtn_1

{% macro attempt(search, name) %}
  setplot const
  alter vtake dc = $&{{ name }}
  tran {{ step | number }} $&stop_time 0 {{ max_step | number }}
  meas tran settled WHEN v(SELECT)={{ search.settled_level | number }} {{ "RISE" if search.direction == "rising" else "FALL" }}=1
  meas tran taken_old FIND v(STATE) AT={{ first_read | number }}
  meas tran state FIND v(STATE) AT=$&const.stop_time
  set state = $&state
  echo "attempt = $&const.{{ name }} settled = $&settled old = $&taken_old state = $state"
  setplot const
{% endmacro %}
.control
set num_threads=1
set norefvalue
* keep each search in the const plot, since each tran makes its own
{% for search in searches %}

* SELECT {{ search.direction | upper }}
echo "search = {{ search.direction }}"
setplot const
{% if not loop.first %}
alter @vdrive[pwl] = [ {{ search.drive | map("number") | join(" ") }} ]
alter vtake dc = {{ never | number }}
{% endif %}
{% if search.bracket is none %}
* both ends first, then bisect the edge between one that loses the new value and one that takes it
let early = {{ early | number }}
let late = {{ late | number }}
let stop_time = {{ (late + settle) | number }}
{% else %}
* the select's settling first, with no edge taken, then the ends about the committed setup
stop when v(SELECT) {{ ">" if search.direction == "rising" else "<" }} {{ search.settled_level | number }}
tran {{ step | number }} {{ select_stop | number }} 0 {{ max_step | number }}
meas tran settled WHEN v(SELECT)={{ search.settled_level | number }} {{ "RISE" if search.direction == "rising" else "FALL" }}=1
set select_settled = $&settled
delete all
setplot const
let early = $select_settled + {{ (search.bracket - edge / 2 - margin) | number }}
let late = $select_settled + {{ (search.bracket - edge / 2 + margin) | number }}
let stop_time = late + {{ settle | number }}
destroy all
{% endif %}
{{ attempt(search, "early") }}  set early_state = $state
  destroy all
{{ attempt(search, "late") }}  destroy all
* an early end that takes the new value leaves nothing to bisect
if $early_state {{ "<" if search.direction == "rising" else ">" }} {{ half_vdd | number }}
  repeat {{ search.iterations }}
    setplot const
    let take = (early + late) / 2
  {{ attempt(search, "take") }}    if $state {{ ">" if search.direction == "rising" else "<" }} {{ half_vdd | number }}
      let late = take
    else
      let early = take
    end
    destroy all
  end
end
setplot const
echo "early = $&early"
echo "late = $&late"
{% endfor %}
.endc
.end
