{#- Shared drive of the shape, ripple and supply benches -#}
* supply, reference currents and held outputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref_shaper vdd ibias_shaper {iref}
Iref_latch vdd ibias_latch {iref}
Vop vdd outp {vdd - vout}
Von vdd outn {vdd - vout}

* trim code, set by the shape bench's search
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0

* sampling clock
Vclkp clkp 0 sin({vclk_cm} {vclk_amp} {fs})
Vclkn clkn 0 sin({vclk_cm} {-vclk_amp} {fs})

* latch input, changed half a period before each sampling edge
* The trim search holds it at +-200 mV by setting Vhold to 1 or -1.
Vincm incm 0 {vin_cm}
Vhold hold 0 0
Vseqp seqp 0 pwl({{ drive.positive }})
Vseqn seqn 0 pwl({{ drive.negative }})
Binp inp incm v = (1 - abs(v(hold))) * v(seqp) + v(hold) * {{ bench.held_mv / 2000 }}
Binn inn incm v = (1 - abs(v(hold))) * v(seqn) - v(hold) * {{ bench.held_mv / 2000 }}

* devices under test
xlatch clkp clkn inp inn bitp bitn ibias_latch vdd vss comparator_latch
xdut clkp clkn bitp bitn outp outn ibias_shaper trim0 trim1 trim2 trim3 trim4 trim5 vdd vss sine_shaper

* bit wires from the latch to the mixer
Cwirep bitp 0 {{ bench.wire_cap }}
Cwiren bitn 0 {{ bench.wire_cap }}
