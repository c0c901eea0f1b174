* botsine ripple bench
* {{ generator }}

{% include 'bench_drive.j2' %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit{{ bench.options }}
tran {{ bench.step }} {{ bench.stop }} 0 {{ bench.max_step }}
linearize
let i_outp = i(Vop)
let i_outn = i(Von)
let v_bit = v(bitp) - v(bitn)
let v_clk = v(clkp) - v(clkn)
let v_in = v(inp) - v(inn)
let i_vdd = i(Vdd)
wrdata ripple.dat i_outp i_outn v_bit v_clk v_in i_vdd
.endc

.end
