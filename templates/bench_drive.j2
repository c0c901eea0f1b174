{#- Shared drive of the shape, ripple and supply benches -#}
* supply, reference currents and held outputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref_shaper vdd ibias_shaper {iref}
Iref_latch vdd ibias_latch {iref}
Vop vdd outp {vdd - vout}
Von vdd outn {vdd - vout}

* trim code, set by the shape bench's search
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0
Vtrim0 trim0 0 {trim0 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim4 trim4 0 {trim4 * vdd}
Vtrim5 trim5 0 {trim5 * vdd}

* sampling clock
Vclkp clkp 0 sin({vclk_cm} {vclk_amp} {fs})
Vclkn clkn 0 sin({vclk_cm} {-vclk_amp} {fs})

* latch input, changed half a period before each sampling edge
Vincm incm 0 {vin_cm}
Vinp inp incm pwl({{ drive.positive }})
Vinn inn incm pwl({{ drive.negative }})

* devices under test
xlatch clkp clkn inp inn bitp bitn ibias_latch vdd vss comparator_latch
xdut clkp clkn bitp bitn outp outn ibias_shaper trim0 trim1 trim2 trim3 trim4 trim5 vdd vss sine_shaper

* bit wires from the latch to the mixer
Cwirep bitp 0 {{ bench.wire_cap }}
Cwiren bitn 0 {{ bench.wire_cap }}
