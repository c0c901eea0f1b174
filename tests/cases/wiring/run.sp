* wiring reader test deck
.include cells.spice
Vdd vdd 0 1.8
Vss vss 0 0
Vclkp clkp 0 1.3
Vclkn clkn 0 1.3
xdut clkp clkn bitp bitn outp outn ibias vdd vss sine_shaper
Cwirep bitp 0 20f
.control
tran 1n 10n
.endc
.end
