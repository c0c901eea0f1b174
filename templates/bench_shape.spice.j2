* botsine shape bench
* {{ generator }}

{% include 'bench_drive.j2' %}
* read the mismatch switch, 1 in a Monte Carlo sample and 0 otherwise
.csparam mismatch_sample={{ bench.switch }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit{{ bench.options }}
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
