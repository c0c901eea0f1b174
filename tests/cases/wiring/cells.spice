* wiring reader test cells
* sine_shaper, extracted by Magic
.subckt sine_shaper clkp clkn bitp bitn outp outn ibias vdd vss
X0 xmix_n1__a_10_20t0 clkdp__label0xt0 vss__label10xt0 vss__label10xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 vdd__label9xt0 clkdp__label0xt1 vss__label10xt2 sky130_fd_pr__res_high_po_0p69 l=7.35
X2 outp__label6xt0 bitp__label4xt0 xmix_n1 vss__label10xt3 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
Rw0 clkdp__label0xt0 clkdp__label0xn0 12.5
Rw1 clkdp__label0xt1 clkdp__label0xn0 30.1
Rw2 bitp__label4xt0 bitp 8.2
Cw0 clkdp__label0xn0 vss__label10xn0 1.5e-15
Cw1 clkdp__label0xt1 bitp__label4xn0 2.25e-15
Cw2 xmix_n1__a_10_20t0 clkdp__label0xt0 7.5e-16
Cw3 xmix_n1 vss__label10xn0 4e-15
.ends sine_shaper
