* botsine shape bench
* {{ generator }}
{#- Two held transients, whose averages go to the variables NAME_plus and NAME_minus -#}
{%- macro held_pair(name) -%}
{%- for sign, side in ((1, 'plus'), (-1, 'minus')) %}
alter vhold dc = {{ sign }}
tran {{ bench.step }} {{ bench.held_stop }} 0 {{ bench.max_step }}
linearize
let held = i(Vop) - i(Von)
let average = mean(held[{{ bench.held_first }},{{ bench.held_last }}])
set {{ name }}_{{ side }} = "$&average"
{%- endfor %}
{%- endmacro -%}
{#- Clamp the vector code to the range and set trim0 to trim5 from it -#}
{%- macro apply_code() -%}
if code gt {{ bench.trim_full_scale }}
  let code = {{ bench.trim_full_scale }}
end
if code lt {{ -bench.trim_full_scale }}
  let code = {{ -bench.trim_full_scale }}
end
let remaining = abs(code)
{%- for bit in range(bench.trim_bits - 1) | reverse %}
let bit = floor(remaining / {{ 2 ** bit }})
let remaining = remaining - {{ 2 ** bit }} * bit
let level = bit * supply
alter vtrim{{ bit }} dc = $&level
{%- endfor %}
let level = (code gt 0) * supply
alter vtrim{{ bench.trim_bits - 1 }} dc = $&level
{%- endmacro -%}

{% include 'bench_drive.j2' %}
* read the mismatch switch, 1 in a Monte Carlo sample and 0 otherwise, and the supply for the trim levels
.csparam mismatch_sample={{ bench.switch }}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit{{ bench.options }}

* trim search: read the split with the latch input held high and low, set the code
* from it and the nominal step, read once more and move by a step where that helps
{{ held_pair('read') }}
let split = ($read_plus + $read_minus) / 2
let code = floor(0.5 - split / {{ bench.trim_unit }})
{{ apply_code() }}
set first_code = "$&code"
{{ held_pair('check') }}
let residual = ($check_plus + $check_minus) / 2
let code = $first_code
if residual gt {{ bench.trim_half }}
  let code = code - 1
end
if residual lt -{{ bench.trim_half }}
  let code = code + 1
end
{{ apply_code() }}
echo held_plus = $read_plus > trim.txt
echo held_minus = $read_minus >> trim.txt
echo check_plus = $check_plus >> trim.txt
echo check_minus = $check_minus >> trim.txt
echo first_code = $first_code >> trim.txt
echo trim_code = $&code >> trim.txt
echo unit_current = {{ bench.trim_unit }} >> trim.txt

* measured run
alter vhold dc = 0
if mismatch_sample > 0
  set shape_periods = {{ bench.sample_periods }}
  tran {{ bench.step }} {{ bench.sample_stop }} 0 {{ bench.max_step }}
else
  set shape_periods = {{ bench.periods }}
  tran {{ bench.step }} {{ bench.stop }} 0 {{ bench.max_step }}
end
linearize
let i_outp = i(Vop)
let i_outn = i(Von)
let v_bit = v(bitp) - v(bitn)
let v_clk = v(clkp) - v(clkn)
let v_in = v(inp) - v(inn)
let i_vdd = i(Vdd)
wrdata shape.dat i_outp i_outn v_bit v_clk v_in i_vdd
* record the window for botsine.measure
echo "settle periods" > shape_window.dat
echo "{{ bench.settle }} $shape_periods" >> shape_window.dat
.endc

.end
