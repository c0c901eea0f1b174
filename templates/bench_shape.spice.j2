* botsine shape bench
* {{ generator }}

{% include 'bench_drive.j2' %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* trim search, latch input held high then low
alterparam hold = 1
reset
tran {{ bench.step }} {{ bench.held_stop }} 0 {{ bench.max_step }}
let held = i(Vop) - i(Von)
meas tran held_plus avg held from={{ bench.held_start }} to={{ bench.held_stop }}
set trim_plus = "$&held_plus"
alterparam hold = -1
reset
tran {{ bench.step }} {{ bench.held_stop }} 0 {{ bench.max_step }}
let held = i(Vop) - i(Von)
meas tran held_minus avg held from={{ bench.held_start }} to={{ bench.held_stop }}
set trim_minus = "$&held_minus"
echo held_plus = $trim_plus > trim.txt
echo held_minus = $trim_minus >> trim.txt

* measured run
alterparam hold = 0
reset
tran {{ bench.step }} {{ bench.stop }} 0 {{ bench.max_step }}
linearize
let i_outp = i(Vop)
let i_outn = i(Von)
let v_bit = v(bitp) - v(bitn)
let v_clk = v(clkp) - v(clkn)
let v_in = v(inp) - v(inn)
let i_vdd = i(Vdd)
wrdata shape.dat i_outp i_outn v_bit v_clk v_in i_vdd
.endc

.end
