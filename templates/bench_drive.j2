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
* The trim search holds it at +-200 mV by hold = 1 or -1.
.param hold=0
Vincm incm 0 {vin_cm}
Vseqp seqp 0 pwl({{ drive.positive }})
Vseqn seqn 0 pwl({{ drive.negative }})
Binp inp incm v = (1 - abs(hold)) * v(seqp) + hold * {{ bench.held_mv / 2000 }}
Binn inn incm v = (1 - abs(hold)) * v(seqn) - hold * {{ bench.held_mv / 2000 }}

* devices under test
xlatch clkp clkn inp inn bitp bitn ibias_latch vdd vss comparator_latch
xdut clkp clkn bitp bitn outp outn ibias_shaper trim0 trim1 trim2 trim3 trim4 trim5 vdd vss sine_shaper

* bit wires from the latch to the mixer
Cwirep bitp 0 {{ bench.wire_cap }}
Cwiren bitn 0 {{ bench.wire_cap }}
