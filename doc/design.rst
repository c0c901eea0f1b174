Design of the SKY130 cells
==========================

The DAC pulse is shaped by the modified double-balanced Gilbert cell of
"Sine-Shaping Mixer for Continuous-Time Sigma-Delta ADCs" (Ashry and
Aboushady), Section III.B. A degenerated lower pair M1/M2 splits the tail
current into I1 = Idc(1 + s(t)) and I2 = Idc(1 - s(t)), where s(t) is the
delayed clock CLKD. The switching pair M3/M4 steers I1 to one output by the
bit b(t), and M5/M6, whose gates sit on the DC bias VB, split I2 evenly
between both outputs. The differential output is then I1·b(t), a raised
cosine per bit, and the common-mode output is Idc. The comparator latch
makes b(t) and the delay buffer makes CLKD, both from the same sampling
clock, so that the bit transitions fall on the envelope minima (Section
III.A of the same paper).

The sizes are in ``sizes/sky130.toml``, and ``make cells`` renders them
through ``templates/sky130.spice.j2`` into ``cells/sky130/``. Every cell takes
its bias from the 20 uA reference on ``ibias``, mirrored by unit devices.
Resistor values below are the kit's model equation at tt and 27 °C (body
325 Ω/sq over l + 0.247 um, one head of 345.8 Ω·um over w + 0.156 um).

The sizes in use are the hand cut. Its structure and starting values come
from the hand calculation below. The values were then moved by simulation
sweeps of the shape bench at ss, tt and ff, first on the schematic and last
on the netlist that signoff extracts from the layout. The early sweeps ran
from scratch scripts that are not part of the project, and the figures quoted
from them below are not reproduced here. The last step, which
set M3/M4, M5/M6, the latch's output stage and the last buffer load, came
from ``python3 -m botsine.sweep`` on the extracted layout, and its tables are
kept in ``runs/sweeps/`` with their command lines (see Shape fidelity). The
optimiser that replaces the sweeps is an open item. A second cut, sized by
``botsine size --first-cut`` from the gm/ID, mismatch and resistor tables and
the model, is in ``sizes/first_cut/``. It is not in use, because it is worse
at every corner, as the last section shows.

Comparator latch
----------------

A two-stage resistively loaded preamplifier drives a master-slave CML latch.
The master tracks while the clock is low and regenerates while it is high,
when the slave is transparent, so the bit changes a fixed delay after the
rising clock crossing. The latch's delay grows as its input overdrive falls,
and the preamplifier is there to make the master see a large input at every
overdrive from 10 mV to 200 mV (design-review fault R7).

.. list-table::
   :header-rows: 1

   * - stage
     - devices (W/L um)
     - tail
     - load
     - role
   * - preamplifier 1
     - 16/0.5, 4 fingers
     - 200 uA
     - 3.04 kΩ (1.41 x 12)
     - the large input pair sets the offset
   * - preamplifier 2
     - 8/0.15
     - 200 uA
     - 3.04 kΩ
     - gain, about 12 for both stages
   * - master
     - 8/0.15 pair, 4/0.15 cross pair
     - 300 uA
     - 1.20 kΩ (1.41 x 4)
     - 0.36 V swing
   * - slave
     - 8/0.15 pair and cross pair
     - 900 uA
     - 624 Ω (1.41 x 1.5)
     - 0.56 V swing into the mixer and 20 fF of wire per bit net

Each preamplifier stage gains gm·R at most, where R·I is its load drop of
0.3 V, so a stage gives gm/ID·0.3 V, about 4.5 at best. In a run of the latch
alone with one stage, the master reached 80 mV at 10 mV of overdrive, and the
latch's delay spread by 72 ps at tt between 10 mV and 200 mV. That run came
from a scratch script outside the project and is not reproduced here. The
second stage was added on its figures, and the delay spread of the two-stage
latch is not measured yet, because the latch-delay bench is an open item. The
first stage's pair is long, because its threshold mismatch is the latch's
input offset, and 10 mV is the smallest overdrive that the benches apply.

Delay buffer
------------

The latch changes b(t) at t_cq after the rising clock crossing, and the
envelope minimum of the mixer lies a quarter period after a zero crossing of
CLKD. With the wiring that the top cell uses, the two meet when

    t_buf = t_cq + Ts/4  (mod Ts/2)

so the buffer must delay the clock by about t_cq + 250 ps, near 110° at
1 GHz. One RC pole gives less than 90°, so the buffer has two stages. Both
are NMOS pairs with ``res_high_po`` loads, like the latch, and each stage's
load and the gate and MOS capacitance on its output set a pole below fs.
Because the latch's delay is also an RC delay of the same resistor type, both
move the same way over the corners.

.. list-table::
   :header-rows: 1

   * - stage
     - pair (W/L um)
     - tail
     - load
     - degeneration
     - load capacitor
   * - 1
     - 4/0.15
     - 2 x 100 uA
     - 4.29 kΩ (0.69 x 8)
     - 5.70 kΩ (0.69 x 11)
     - NMOS 3/1
   * - 2
     - 4/0.15
     - 2 x 120 uA
     - 3.99 kΩ (0.69 x 7.35)
     - 996 Ω (0.69 x 1)
     - NMOS 2.4/1

The first stage is degenerated so that it stays close to linear for the
clock's 0.6 V differential amplitude (100 uA x 5.70 kΩ = 0.57 V). A longer
resistor (0.69 x 16 um, 0.81 V) kept CLKD freer of harmonics but left the
depth short at tt, and the extracted sweeps of Sizing on the extraction set
both degenerations. The second stage runs close to full steering. Its swing is
then set by its tail current and load, 120 uA x 3.99 kΩ, which follows the
mixer's own Idc·R over the corners, while its output pole rounds the wave.
CLKD sits at VDD less that load drop, 1.32 V at tt. The second stage's
capacitor stands in for part of the CLKD wiring that the layout no longer
has (see Drawn capacitance in place of wiring). The extraction still adds
about 32 fF of wiring to each CLKD net and 14 fF to each first-stage output
(``runs/wiring_sky130.csv``).

Mixer
-----

.. list-table::
   :header-rows: 1

   * - devices
     - W/L um
     - current
     - note
   * - half tails XMTA, XMTB
     - 15 units of 8/1
     - 300 uA each
     - Idc = 300 uA
   * - degeneration XRS
     - 1.41 x 1.05
     - 
     - 520 Ω
   * - M1, M2
     - 32/0.15, 8 fingers
     - 0 to 600 uA
     - low Vgs for headroom
   * - M3, M4
     - 16/0.35, 4 fingers
     - 0 to 600 uA
     - see Shape fidelity
   * - M5, M6
     - 16/0.5, 4 fingers
     - 0 to 300 uA each
     - 
   * - VB
     - 1 unit into 1.43 kΩ
     - 20 uA
     - VB = VDD - 29 mV, the latch's settled high level

The degenerated pair steers the whole tail to one side at a differential
input of about Idc·R + (Vgs(2·Idc) - Vth) = 0.16 V + 0.15 V, so CLKD needs
about 0.15 V on each side for a modulation depth of one. The resistor's
length (1.05 um) came from the extracted sweeps of Sizing on the extraction. The
shortest that the kit's generator draws clean is 0.6 um, which the renderer
enforces from ``kits/sky130.toml``.

The mirror devices (the bias diode, the VB unit and every tail) take their
sources from one wide vss strap. With the tails' sources on the guard ring
instead, as in the layout before commit b0160ed, ``signoff sim`` of the
extracted layout gave Idc of 243 uA at tt against 293 uA on the schematic,
because 300 uA per half tail through a thin track degenerates the mirror.
These are figures of that older layout and sizing, from a run that the
project does not keep.

Headroom (design-review fault R4). Two bounds hold the lower pair and its
tails in saturation over a CLKD cycle:

* CLKD crest ≤ V(bit, high) - Vgs(M3 at 2·Idc) + Vth(M1),
* CLKD trough ≥ Vgs(M1) + Vdsat(tail).

At ss (1.62 V, 85 °C) on the schematic the second bound holds (trough
0.723 V against at least 0.582 V). The first is broken by 183 mV (crest
1.454 V against 1.271 V), and M1 and M2 run in triode when they carry the
whole tail (M1 at Vds 0.068 V against Vdsat 0.190 V, M2 at 0.092 V against
0.172 V). The test ``test_mixer_saturates_at_crest_and_trough`` computes both
bounds from DC operating points at ss on the schematic and is listed as a
known miss. The figures are those that it printed at commit ae71e5b
(``python -m pytest -q -s tests/test_headroom.py``), and its runs use
signoff's model lines. CLKD's common mode follows VDD through the buffer's
load drop, while the trough bound does not follow VDD, so the window at ss is
narrower than CLKD's swing.
The last sizing step was tuned on the extracted netlist, whose wiring
capacitance shrinks CLKD's swing, so the schematic swings wider than the
extracted layout.

M5/M6 and the common-mode ripple. A constant mismatch ε in the M5/M6 split
adds ε·Idc/2 to I1·b(t), which shows one for one in the pulse-area mismatch
(design-review fault R2). ``python3 -m botsine.studies.split_mismatch sky130``
draws 30 pairs of each size in the table at tt (ngspice seed 1), biased at
100 uA in each device and drawn in 4 um fingers, and gives their σ(ΔI/I). Its record
is ``runs/studies/split_mismatch_sky130.csv``, made at commit 681f39a. The
spread falls with L. At a fixed current a wider device runs at a higher gm/ID,
which from L = 0.5 um up cancels most of the gain of its larger area. For
16/0.5 um the study reads gm/ID = 11.6 and 2.08 %, where the 1000-pair
mismatch table of commit 0aedc60 (A_vt = 5.19 mV·um at L = 0.5 um) predicts
11.6 × 5.19 mV·um / √8 um = 2.13 %. Every size is drawn on the same seed, so
the rows share their draws, and each carries the spread of a 30-sample σ
(about ±25 % at 95 %). An earlier table from a scratch script outside the project read about
half of each of these figures, and it is no longer used.

.. list-table::
   :header-rows: 1

   * - W/L um
     - σ(ΔI/I)
   * - 8/0.15, 16/0.15, 64/0.15
     - 8.2 %, 6.6 %, 4.0 %
   * - 16/0.35
     - 3.0 %
   * - 8/0.5, 16/0.5, 32/0.5
     - 2.2 %, 2.1 %, 1.9 %
   * - 4/1, 8/1, 16/1
     - 1.06 %, 1.04 %, 1.03 %

At 100 uA no size in the table reaches a 3σ of 2 %. The least, 3.1 % at
L = 1 um, calls for a longer device still, although over a CLKD period M5 runs
at a lower mean gm/ID than here (see The model). The gate capacitance of M5/M6
loads the node that carries I2, though, and the common-mode ripple at fs is
the difference between the delays of the I1 and I2 paths. In the quad sweep
on the schematic (``sky130_quad1.csv`` in ``runs/sweeps/``, at commit
2717197), M5/M6 at L = 0.5 um beside M3/M4 at L = 0.25 um gave 7.4 % to 17.1 %
ripple over the corners and at L = 1 um 28.5 % to 46.9 %, against the
specification's 5 %. An early sweep, not reproduced here, drew M3/M4 at the
same length and twice the width of M5/M6, so that both nodes had the same
time constant, and at L = 1 um it lost its headroom at 600 uA. The sizes in
use (M3/M4 16/0.35 um, M5/M6 16/0.5 um) come from the extracted sweeps of
Shape fidelity, which meet the ripple row and leave the mismatch row open.
The conflict is recorded as an open finding in :doc:`design_review`.

Trim DAC
--------

The split of M5/M6 is trimmed by ``trim_dac``, a small current DAC inside
``sine_shaper`` that sinks a static current from ``outp`` or ``outn``. A
current δ moves the pulse-area figure by 2δ/Idc, so one unit current Iu gives
a step of 2·Iu/Idc. The code is sign and magnitude:

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - ``trim5``
     - sign, high sinks from ``outp`` and low sinks from ``outn``
   * - ``trim0`` to ``trim4``
     - magnitude, ``trimK`` high adds 2^K units
   * - ``outp``, ``outn``
     - the only outputs, shared with the mixer

A reference device XMR on ``ibias`` beside the mixer's bias diode feeds a
PMOS mirror whose diode has four fingers and whose output has one. The output
current runs into a diode of 16 units, and the bit devices XMU0 to XMU4 (1,
2, 4, 8 and 16 units of the same geometry) mirror it. Each bit has a small
switch from its units to a common node t, and the sign pair joins t to an
output. XSA takes ``outp`` when ``trim5`` is high. XSB is diode-connected on
``outn`` and carries the current when XSA is off. With ``trim5`` high, t sits
at VDD less Vgs(XSA), so Vgs(XSB) is 0.5 V lower than Vgs(XSA) (the held
output is 0.5 V below VDD at every corner) and XSB stays off. No separate
reference voltage is needed.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L um
     - current at tt
   * - reference XMR
     - 17.6/2, 4 fingers
     - 27.4 uA
   * - PMOS mirror XMPD, XMPO
     - fingers of 4/4, 4 on the diode and 1 on the output
     - 27.4 uA and 6.8 uA
   * - diode XMD and bits XMU0 to XMU4
     - units of 2/4, 16 and 1 to 16 units
     - 0.427 uA a unit
   * - bit switches XS0 to XS4
     - 1/0.5
     - up to 6.8 uA
   * - sign pair XSA, XSB
     - 2/0.5
     - up to 13.4 uA

Sizing. The step must stay within 0.272 % to 0.300 % of Idc at every corner,
so Iu is between 0.41 and 0.45 uA at Idc = 300 uA. Then 31 steps cover at least
8.4 %, four times the σ of the untrimmed figure at ff. Iu is
I(XMR)/(4 × 16), so XMR must carry about 27 uA. XMR's own mismatch is a gain
error of the trim, because the mixer's bias diode sets Idc and the trim
together. A copy of the mixer's 8/1 um unit would give
σ(ΔVth) = 4.85 mV·um / √8 um = 1.71 mV, about 2.1 % at a similar gm/ID. A 17.6/2 um
device gives 4.71 mV·um / √35.2 um = 0.79 mV and 0.96 % at its gm/ID of 12.1.
Its current is set by simulation, not by its W/L, because the kit's models
are binned by finger width and length. The width of 17.6 um centres the step
in its window. The units are 2/4 um, so that the 25 units of code 25 against
the 16 of the diode give gm/ID × (4.71 mV·um / √8 um) × √(1/16 + 1/25) =
17.7 × 1.67 mV × 0.32 = 0.95 %. The A_vt used here is the table's value at
L = 2 um, because the table stops there. No PMOS mismatch table exists, and at
the NMOS A_vt the 4/4 um fingers at gm/ID 4.3 add 0.57 %. Together these give
1.47 % at tt against the 2 % that the calibration tolerates (half a step at
code 25). The switches and the sign pair are small, because XSA's drain and
XSB's gate and drain load the outputs.

The 12-unit diode of the first plan was tried with 4/2 um units and a 16/2 um
reference. ``python3 -m botsine.trim sky130`` on those sizes, which were not
committed, gave a step of 0.36 % to 0.40 %, because the reference carries
about a third more than 20 uA, and the two signs differed by 5 %. The
difference is channel-length modulation of the units. Their drains sit about
0.4 V lower with ``trim5`` low, where t follows the held output through XSB,
than with ``trim5`` high. The diode count went to 16 for the larger
reference, and the units to L = 4 um, which roughly halves the difference.

The operating points and the gain error come from ``python3 -m botsine.trim
sky130 --samples 30`` at commit 91035cd, and the ss and ff samples from the
same command with ``--corner ss`` and ``--corner ff`` at commit 1abed3b. Idc
is half the output sum at code 0, read from an operating point of the whole
``sine_shaper`` with the clock at its common mode. The margin is
\|Vds\| − \|Vdsat\| of the least saturated of XMD, XMU0 to XMU4 and XMPO at
code +31 or −31. The gain error is the change of the current at code 25 over
Idc, in 30 mismatch samples (seeds 1 to 30).

.. list-table::
   :header-rows: 1

   * - corner
     - Idc uA
     - Iu uA
     - step % (+31 / −31)
     - off side, share of a step
     - least margin V
     - σ of the gain error
   * - ss
     - 287.5
     - 0.406
     - 0.2860 / 0.2783
     - 2.0e-3
     - 0.145 (XMU4 at −31)
     - 1.16 %
   * - tt
     - 294.0
     - 0.427
     - 0.2940 / 0.2865
     - 2.9e-4
     - 0.317 (XMU4 at −31)
     - 1.35 %
   * - ff
     - 296.9
     - 0.432
     - 0.2953 / 0.2865
     - 2.3e-5
     - 0.492 (XMU4 at −31)
     - 1.57 %

``test_full_scale_sinks_31_units_from_the_signed_side`` holds the array at
tt. At commit 1abed3b (``python -m pytest -q -s tests/test_trim.py``) code +31
sank 31.36 units from ``outp`` and code −31 30.56 units from ``outn``, a unit
being the diode's current over 16, and code 0 left 2.4e-5 of a unit in the
sign pair with ``trim5`` high and 1.7e-5 with it low. At code 0 the
extracted ``shape`` run at tt (``signoff sim signoff/botsine_sky130.toml
shape --corner tt --samples 0`` at commit a1c8054) gave a shape error of
3.858 % of peak, an envelope phase of 4.72° and depth 0.910, against 3.853 %,
4.64° and 0.910 in the parity record without the trim. The code search of
the ``shape`` bench and the trimmed bands are described in the section The
trim search.

The trim makes the extracted runs slower, because the extracted
``sine_shaper`` grew from 122 to 199 devices and from 581 to about 920 nodes.
The CPU times are in the section Benches and run time.

Layout. ``trim_dac`` is a third child of ``sine_shaper``, right of the mixer
in its own p-tap guard ring, and shares the pin slots of the other two cells.
``outp`` and ``outn`` cross the 2 um gap from the mixer, and ``ibias`` and
``vdd`` now cross the whole mixer in its pin area. The bit nets stop at the
mixer's right edge, where they are labelled, and the trim carries none of
CLKD, n1, n2 or the bit nets. ``trim0`` to ``trim5`` are labelled at the right
edge of the top cell. The 47 units lie in seven rows with a dummy on ``vss`` at
each row end. The middle row is a palindrome with XMU0 at its centre, and every
other row is the reverse of its mirror row, so the centroid of the diode and
of every bit lies at the array centre. The channels between the array's rows
are padded to the same depth, so that the rows lie at an even pitch. The PMOS
mirror is drawn with the kit generator's n-tap guard, with metal1 on the
guard's right side only, where no stub crosses it. XMPO sits between the two
halves of XMPD, and the three cells overlap by one guard side, so they share
one n-well and its tap on ``vdd``. With the trim, ``sine_shaper`` is
122.9 × 93.6 um to the guard ring's outer edge.

Results
-------

The table gives the figures of the design at commit a0f85cb, from CI's run
on two cores (``CI=true HOME=$(mktemp -d) bash .ci/run`` on a fresh clone,
which ended in SIGNOFF OPEN). That run is ``signoff run
signoff/botsine_sky130.toml``. It simulates ``sine_shaper`` from its RC
extraction and the latch from its schematic, and reports these as the rows'
schematic items because the latch has no layout yet. "Schematic" is the
parity record of commit 7658fe6 for the shape, phase, ripple and offset, and
three runs of the supply bench on the schematic at commit 7d722da, before
the trim. The mismatch row gives mean ± 3σ of 30 samples, trimmed by the
shape bench's search.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - signoff run (OPEN), extracted sine_shaper, ss / tt / ff
     - schematic ss / tt / ff
   * - shape_error (% of peak)
     - ≤ 3
     - 3.92 / 3.89 / 3.75
     - 11.44 / 11.39 / 12.65
   * - envelope_phase (°)
     - ≤ 20
     - 3.02 / 4.66 / 2.60
     - 25.4 / 21.2 / 23.9
   * - cm_ripple (% of Idc)
     - ≤ 5
     - 3.90 / 2.94 / 1.60
     - 3.02 / 2.37 / 1.62
   * - pulse_area_mismatch (%)
     - -2 to 2
     - -0.80..0.48 / -0.65..0.39 / -0.74..0.51
     - met (signoff's schematic item), figures not kept
   * - pulse_area_offset (%)
     - -2 to 2
     - 0.026 / 0.036 / 0.026
     - -0.008 / -0.016 / -0.027
   * - supply_current (mA)
     - ≤ 3
     - 2.46 / 2.63 / 2.65
     - 2.45 / 2.60 / 2.61, before the trim
   * - area (um²)
     - ≤ 12,000
     - 11556
     -

Before the trim, at commit 7d722da, the same run gave 3.89 / 3.85 / 3.82 %
for the shape, 2.94 / 4.64 / 2.67° for the phase, 3.96 / 3.01 / 1.69 % for
the ripple, −4.73..4.39 / −5.21..4.91 / −6.36..5.99 % for the untrimmed
mismatch band, 0.026 / 0.036 / 0.025 % for the offset, 2.43 / 2.60 /
2.62 mA and 5466 um². The trim cell more than doubled the area, its
reference adds 0.03 mA, and the shape at ss and tt is 0.04 % of peak worse.

At commit a0a387f, before CLKD took the short route, the same run gave
3.65 / 3.87 / 4.03 % for the shape, 6.81 / 8.61 / 3.68° for the phase,
2.98 / 3.01 / 1.72 % for the ripple, -7.65..7.04 % at ff for the mismatch
band, and 5987 um². The schematic then read 13.13 / 12.63 / 13.97 % and
30.9 / 23.8 / 27.0°.

The last sizing steps were made on the extracted netlist, whose wiring adds
about 32 fF to each CLKD net (52 fF before the short route). The schematic
therefore drives the lower pair past full steering (depth 1.18 to 1.19) and
misses the phase row that the layout meets, as well as the shape row. The rows that are not met stand in
``signoff/pending`` with their reasons, and CI's signoff run prints them
again with each row.

Agreement of the two views
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row must hold on the schematic as well as after extraction, and the
parity record shows how far the two views agree. You make it with
``python3 -m botsine.parity sky130`` after ``make build``. The command runs
``signoff sim signoff/botsine_sky130.toml BENCH --corner C --samples 0``
with and without ``--schematic`` for the shape and ripple benches at ss, tt
and ff, and writes ``runs/parity_sky130.csv``. Each row holds one figure at
one corner on both views, the difference (extracted minus schematic), and,
where the figure has a bound, whether the size of the difference is within
it.

.. list-table::
   :header-rows: 1

   * - record row
     - signoff sim figure
     - bound on the difference
   * - shape_error
     - ``shape.rms_error_pct``
     - 0.5 % of peak
   * - envelope_phase
     - ``shape.phase_error_deg``
     - 3°
   * - depth
     - ``shape.depth``
     - 0.03
   * - cm_ripple
     - ``ripple.cm_ripple_pct``
     - 1 % of Idc
   * - envelope_h2_pct, envelope_h3_pct, area_mismatch_pct
     - the same names in ``shape``
     - none, printed only

The command prints the table and the worst difference of each bounded
figure, and exits with 1 when a bound is missed, after it has written the
record. A failed run exits with 2 and writes no record. Note that signoff sim
also exits with 1 when a row of the bench is missed, so that exit is taken
only together with a missed row that signoff printed. A missing or garbled
figure, a run that simulated the other view of ``sine_shaper``, and
SIGNOFF ERROR each fail the command.

Before it runs, the command refuses committed cells or benches that are not
rendered from today's sizes and template, and draws the layout afresh. The
record's header names the commit and a SHA-256 of the files that set the
design (``sizes/sky130.toml``, ``templates/sky130.spice.j2``,
``kits/sky130.toml`` and every ``botsine/layout/*.py``). When any of them
changes, ``test_committed_record_holds_its_bounds`` fails until you make the
record again. signoff sim empties and locks ``build/signoff/CONFIG.sim.BENCH/``
at its start, so the six runs of one bench follow each other and the two
benches run side by side. The twelve runs take about 2.5 minutes, most of it
in the three extracted shape runs of about 48 s each.

``python3 -m botsine.parity sky130 --long`` runs the shape bench over 512
periods at tt on both views and writes ``runs/parity_long_sky130.csv``, with
the 64-period figures of the short record beside each row. It needs a short
record of today's design. It runs through a copy of the configuration,
``build/parity/botsine_sky130_long.toml``, whose shape bench takes the deck
of ``render_bench(kit, "shape", periods=512)`` and measures it with
``python3 -m botsine.measure shape --periods 512``. Without ``--periods``,
the measurement reads only the first 64 periods of a longer run. The
extracted long run takes about 5 minutes.

At commit d075b42, whose design is main's at ddf92f1, the record
(``python3 -m botsine.parity sky130``) gave:

.. list-table::
   :header-rows: 1

   * - row
     - schematic ss / tt / ff
     - extracted ss / tt / ff
     - worst difference
     - bound
   * - shape_error (% of peak)
     - 13.134 / 12.627 / 13.968
     - 3.6485 / 3.8679 / 4.0267
     - -9.94 at ff
     - 0.5, missed
   * - envelope_phase (°)
     - 30.87 / 23.839 / 26.992
     - 6.8076 / 8.6098 / 3.6826
     - -24.06 at ss
     - 3, missed
   * - depth
     - 1.2114 / 1.197 / 1.204
     - 0.91177 / 0.91687 / 0.99926
     - -0.300 at ss
     - 0.03, missed
   * - cm_ripple (% of Idc)
     - 3.3777 / 3.0065 / 2.3141
     - 2.9839 / 3.0093 / 1.7224
     - -0.59 at ff
     - 1, holds
   * - envelope_h2_pct
     - 11.761 / 9.7703 / 5.9507
     - 7.9672 / 10.978 / 9.1445
     - +3.19 at ff
     -
   * - envelope_h3_pct
     - 19.373 / 20.028 / 24.16
     - 5.1862 / 4.4557 / 8.6409
     - -15.57 at tt
     -
   * - area_mismatch_pct
     - 0.031858 / 0.0069612 / -0.0050999
     - 0.0442 / 0.061701 / 0.068167
     - +0.073 at ff
     -

The long form at commit 4b6cc45 (``python3 -m botsine.parity sky130
--long``), same design, gave at tt:

.. list-table::
   :header-rows: 1

   * - row
     - schematic, 512 / 64 periods
     - extracted, 512 / 64 periods
     - difference, 512 / 64 periods
   * - shape_error (% of peak)
     - 12.639 / 12.627
     - 4.0237 / 3.8679
     - -8.62 / -8.76
   * - envelope_phase (°)
     - 24.167 / 23.839
     - 8.6773 / 8.6098
     - -15.49 / -15.23
   * - depth
     - 1.1972 / 1.197
     - 0.91647 / 0.91687
     - -0.281 / -0.280
   * - envelope_h2_pct
     - 9.7626 / 9.7703
     - 11.029 / 10.978
     - +1.27 / +1.21
   * - envelope_h3_pct
     - 20.032 / 20.028
     - 4.4531 / 4.4557
     - -15.58 / -15.57
   * - area_mismatch_pct
     - -0.00060759 / 0.0069612
     - 0.10517 / 0.061701
     - +0.106 / +0.055

Three of the four bounded figures miss at every corner. The record does not
separate the causes. The paragraph above puts them down to the wiring that
extraction adds to each CLKD net, which the schematic lacks. Over 512 periods
the extracted shape_error at tt is 0.16 % of peak above the 64-period figure.

After CLKD took the short route and the cells took their junction areas
(see Drawn capacitance in place of wiring), the record of the design of
commit bef281f (``python3 -m botsine.parity sky130``, committed at
b715f72, and made again with the same figures at commit c1c6d39 once a
comment of the layout writer had changed) gives:

.. list-table::
   :header-rows: 1

   * - row
     - schematic ss / tt / ff
     - extracted ss / tt / ff
     - worst difference
     - bound
   * - shape_error (% of peak)
     - 11.549 / 11.514 / 12.803
     - 3.8891 / 3.8525 / 3.8171
     - -8.99 at ff
     - 0.5, missed
   * - envelope_phase (°)
     - 25.401 / 21.327 / 23.983
     - 2.9353 / 4.6374 / 2.6727
     - -22.47 at ss
     - 3, missed
   * - depth
     - 1.1844 / 1.1819 / 1.1936
     - 0.89771 / 0.91044 / 0.99388
     - -0.287 at ss
     - 0.03, missed
   * - cm_ripple (% of Idc)
     - 3.0055 / 2.3586 / 1.6106
     - 3.9588 / 3.0097 / 1.6852
     - +0.95 at ss
     - 1, holds
   * - envelope_h2_pct
     - 13.851 / 13.304 / 9.0348
     - 6.0636 / 9.725 / 7.756
     - -7.79 at ss
     -
   * - envelope_h3_pct
     - 16.274 / 16.837 / 21.486
     - 5.9974 / 5.1347 / 9.3729
     - -12.11 at ff
     -
   * - area_mismatch_pct
     - -0.0084 / -0.0165 / -0.0262
     - 0.0255 / 0.0362 / 0.0247
     - +0.053 at tt
     -

The long form (``python3 -m botsine.parity sky130 --long``, same design)
gives at tt 11.526 % on the schematic and 3.9989 % extracted over 512
periods, against 11.514 % and 3.8525 % over 64, so the short sequence
reads 0.15 % of peak below the long one after extraction. The phase reads
21.646° and 4.6883° over 512 periods, and the depth 1.182 and 0.91034.

The device capacitance now agrees between the views on every sensitive net
within 0.2 fF (outp and outn aside, where extraction counts only one column
of each neutralising finger), so the difference left is the wiring. The
depth gap of 0.20 to 0.29 follows from the 32 fF on each CLKD net at ωRC
near 2.5, where the swing falls almost as fast as the node's capacitance
grows. The row ``botsine:parity:sky130`` and the two records' tests stay
listed in ``signoff/pending``. The attempts and their analysis are in Drawn
capacitance in place of wiring.

With the trim drawn and the benches on KLU, the record was made again at
commit 7658fe6 and the long form at commit 223abf8. Every bounded
difference moved by 0.09 or less in its unit: shape_error −7.51 / −7.50 /
−8.90 % of peak, envelope_phase −22.39 / −16.51 / −21.28°, depth −0.288 /
−0.272 / −0.201 and cm_ripple +0.89 / +0.56 / −0.02 % of Idc at ss / tt /
ff. Over 512 periods at tt the extracted shape_error is 4.033 % against
3.887 % over 64.

Shape fidelity
--------------

The shape bench also prints, without a row, the figures that say why a shape
error arises: ``depth`` (m fitted to ``|I_diff|`` over the periods whose bit
equals both neighbours'), ``envelope_h2_pct`` and ``envelope_h3_pct`` (the
envelope's harmonics against its fundamental), ``located_minimum_deg`` (the
midpoint of the 25 %-of-peak crossings of b·I_diff, averaged over both
polarities, after the rising clock crossing) and ``steer_deg`` (the longest
time in a period with ``|v_bit|`` below 80 % of its settled swing).
``phase_error_deg`` takes, at every transition, the further of the fitted
and the located minimum. Note that ``depth`` reads low once m passes 1,
because ``|I_diff|`` folds the part below zero back up (a planted m = 1.2 reads
1.10).

At commit a0a387f, after extraction (``signoff run``) and on the schematic
(``signoff sim ... shape --schematic --samples 0``):

.. list-table::
   :header-rows: 1

   * - figure
     - extracted ss / tt / ff
     - schematic ss / tt / ff
   * - depth
     - 0.912 / 0.917 / 0.999
     - 1.211 / 1.197 / 1.204
   * - envelope_h2_pct
     - 8.0 / 11.0 / 9.1
     - 11.8 / 9.8 / 6.0
   * - envelope_h3_pct
     - 5.19 / 4.46 / 8.64
     - 19.4 / 20.0 / 24.2
   * - steer_deg
     - 89.2 / 80.9 / 67.0
     - 70.4 / 56.3 / 46.6

Neutralising devices
~~~~~~~~~~~~~~~~~~~~

Each bit edge couples into the held outputs through the gate-drain overlap
of M3/M4, and M5/M6 on VB cannot cancel it as a Gilbert cell's second quad
does. XM7 (gate on bitn, drain and source on outp) and XM8 (gate on bitp,
drain and source on outn), each of M3's size, carry the opposite charge.
They are drawn at both ends of the quad rows, so that every quad device's
centroid stays on the quad centre. The shape bench at tt gave (``signoff sim
signoff/botsine_sky130.toml shape --corner tt --samples 0``, commit e45554c
without them and 3d43c9e with them, both measured by the post script of
3d43c9e):

.. list-table::
   :header-rows: 1

   * - netlist
     - XM7/XM8
     - rms_error_pct
     - phase_error_deg
     - area_mismatch_pct
   * - extracted
     - without
     - 7.17
     - 8.12
     - 1.06
   * - extracted
     - with
     - 6.43
     - 3.68
     - 0.96
   * - schematic
     - without
     - 12.05
     - 23.4
     - -0.48
   * - schematic
     - with
     - 11.56
     - 27.7
     - -0.19

The ripple at tt fell from 2.41 % to 2.19 % with them.

The offset that extraction added
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the shields of commit 2717197, extraction moved the pulse-area offset
by about +1.5 % (2.5 % at ss, over the specification's 2 %).
``python3 -m botsine.parasitics sky130`` runs the extracted shape deck that
``signoff sim`` leaves, with groups of parasitic elements removed. At commit
b447937 and tt it gave:

.. list-table::
   :header-rows: 1

   * - variant
     - area_mismatch_pct
   * - extracted
     - 1.065
   * - no capacitors
     - -0.349
   * - no coupling capacitors
     - -0.340
   * - wire resistors shorted
     - 0.729
   * - no capacitors on the bit nets
     - 0.139
   * - no capacitors on clkdp/clkdn
     - -0.334
   * - no capacitors on outp/outn
     - 1.091

The coupling capacitances of the extraction were one-sided: bitn to outp
5.47 fF against bitp to outn 0.05 fF, and bitp to clkdn 5.48 fF against bitn
to clkdp 0.01 fF. The shared metal2 pin tracks ran clkdn, bitp, bitn, outp,
so each bit edge kicked one CLKD net and one output. The layout now puts a
grounded vss track between the bit pair and the CLKD pair and another between
the bit pair and the outputs, in the shared tracks and beside the vertical
bit routes inside the mixer. After that change (commit 2717197) the bit to
CLKD couplings are below 0.05 fF, and the offset after extraction fell from
2.32, 0.96 and 0.77 % to -0.24, -0.19 and -0.12 % at ss, tt and ff. The area
grew from 5763 to 5948 um².

Wiring on the sensitive nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m botsine.wiring sky130`` splits the capacitance of each sensitive
net into the devices on it, the bench's own capacitors and the wiring that
extraction adds, and writes the table to ``runs/wiring_sky130.csv``. It reads
the two shape decks that ``signoff sim`` leaves at the corner (``--corner``,
tt by default), which you make with::

   signoff sim signoff/botsine_sky130.toml shape --corner tt --samples 0
   signoff sim signoff/botsine_sky130.toml shape --corner tt --samples 0 \
       --schematic --out build/signoff/botsine_sky130.sim.shape.schematic

The device capacitance comes from an operating point of a copy of each deck,
in which ``op`` replaces the transient. A MOS terminal counts its intrinsic
capacitance and the overlap and junction capacitors that join it to other
nets, that is cgg + cgso + cgdo + cgbo at the gate, cdd + cgdo + capbd at the
drain and css + cgso + capbs at the source. A device with drain and source on
one net (XM7, XM8) adds cds + csd. BSIM4 reports the intrinsic terms with
drain and source swapped when vds is negative, and extraction names many
fingers that way round, so the table swaps them back. A poly resistor adds
the p2ps capacitor at each end, and the latch's devices count on the bit
nets. The wiring is the sum of the extracted ``Cw`` capacitors that touch any
piece of the net, with couplings to other nets counted in full. The bench's
20 fF stand-ins for the bit wires have a column of their own, and the share is
the wiring over the extracted total of devices, bench and wiring.

Note that the schematic's MOS lines carry no junction areas, so the schematic
column leaves out the junctions that the extracted column holds. The
operating point is the bench's at the start of the transient, with both clock
phases at their common mode and the bits as the latch first decided them,
which is why bitn's devices read more than bitp's. The op sums agree with an
AC run of single devices within 1 %, except at the source of a device in
strong inversion, where they read 2.4 % high (listed in ``signoff/pending``).

At commit f3c427c (``python3 -m botsine.wiring sky130``, on the design of
commit ddf92f1), in fF:

.. list-table::
   :header-rows: 1

   * - net
     - schematic devices
     - extracted devices
     - bench
     - wiring
     - wiring share
   * - clkdp
     - 48.6
     - 49.7
     - 0
     - 52.1
     - 51 %
   * - clkdn
     - 48.5
     - 49.7
     - 0
     - 50.8
     - 51 %
   * - xmix_n1
     - 46.3
     - 67.2
     - 0
     - 44.2
     - 40 %
   * - xmix_n2
     - 74.8
     - 95.6
     - 0
     - 40.2
     - 30 %
   * - xmix_vb
     - 232.2
     - 234.3
     - 0
     - 30.5
     - 12 %
   * - bitp
     - 47.8
     - 47.9
     - 20
     - 35.4
     - 34 %
   * - bitn
     - 71.5
     - 71.6
     - 20
     - 35.2
     - 28 %
   * - xbuf_s0p
     - 30.9
     - 32.1
     - 0
     - 12.3
     - 28 %
   * - xbuf_s0n
     - 30.9
     - 32.1
     - 0
     - 12.7
     - 28 %
   * - outp
     - 27.6
     - 41.8
     - 0
     - 49.5
     - 54 %
   * - outn
     - 23.7
     - 37.9
     - 0
     - 43.0
     - 53 %

The wiring is 28 % to 54 % of the capacitance on every net but VB (12 %),
and about half on CLKD and the outputs. The layout change that follows aims
at a sixth at most on CLKD, n1, n2 and the bit nets.

Drawn capacitance in place of wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout now keeps CLKD short and balanced, and the capacitance that the
old CLKD wiring gave is drawn as a MOS capacitor of the last buffer stage.

* CLKD takes no pin slot. Each cell runs its CLKD track straight out of the
  side that faces the other cell, and two metal3 jogs in the gap join them.
  Before, CLKD ran along the top pin tracks across both cells and down a spine
  on each side.
* Every other pin track runs only from its spine to the edge where the net
  leaves the cell, and each spine sits on that side.
* The mixer's tails are drawn as two rows of 7 and 8 fingers, which makes the
  mixer 34 um wide instead of 56 um and shortens every channel track.
* CLKD and the bit nets are fenced by vss, as spines and, in every channel,
  as tracks beside the pair. Both CLKD halves run over the same span in each
  channel of the buffer.
* The cells of ``sine_shaper`` carry ad, as, pd and ps for the source and
  drain columns that the layout draws (each column one finger wide and
  0.29 um long, ``diffusion_um`` in the kit file). The latch's cells carry
  none until the latch is drawn.
* The last buffer stage's capacitor is 2.4/1 um instead of 1/1 um.

The short route took CLKD's wiring from 52 fF to 27 fF, but it left the two
halves unequal (one ran across the buffer, the other did not), and the
ripple at ss rose from 2.98 % to 4.94 % of Idc. With the extracted ripple
deck at ss and groups of parasitics removed, the coupling capacitors alone
accounted for it (2.05 % without them), and clkdp carried 2.6 fF more to vss
and 0.7 fF more to clkn than clkdn did. Equal spans brought the ripple to
4.51 %, and the fences in the channels to 3.97 %, at the cost of 5 fF more
wiring on each CLKD net. Those runs are the sweeps and probes of the
commits named below, made in a copy of the deck that ``signoff sim`` leaves,
and only the sweeps are kept.

At commit b715f72 (``python3 -m botsine.wiring sky130``, design of commit
bef281f) the wiring table reads, in fF:

.. list-table::
   :header-rows: 1

   * - net
     - devices, schematic / extracted
     - wiring, before / after
     - wiring share, before / after
   * - clkdp, clkdn
     - 61.0 / 61.0
     - 52.1, 50.8 / 32.8, 31.2
     - 51 %, 51 % / 35 %, 34 %
   * - xmix_n1, xmix_n2
     - 67.1, 95.5 / 67.3, 95.6
     - 44.2, 40.2 / 40.8, 36.8
     - 40 %, 30 % / 38 %, 28 %
   * - bitp, bitn
     - 47.8, 71.5 / 47.9, 71.6
     - 35.4, 35.2 / 24.7, 23.4
     - 34 %, 28 % / 27 %, 20 %
   * - xbuf_s0p, xbuf_s0n
     - 32.1 / 32.1
     - 12.3, 12.7 / 14.8, 13.5
     - 28 % / 32 %, 30 %
   * - outp, outn
     - 46.3, 42.3 / 41.8, 37.8
     - 49.5, 43.0 / 35.6, 32.3
     - 54 %, 53 % / 46 %, 46 %

No sensitive net is within a sixth yet
(``test_wiring_stays_within_a_sixth_of_the_net`` is a listed miss). The bit
nets' couplings to the outputs stay balanced within 0.08 fF (bitn to outp
1.06 fF, bitp to outn 0.98 fF) and to CLKD below 0.01 fF, read from the same
extraction. n1 and n2 keep most of their wiring, because their tracks still
run from the quad and the lower pair to spines at the cell's side.

The capacitor was then chosen with ``python3 -m botsine.sweep sky130
--extracted`` on the fenced route (``sky130_ext22.csv`` and
``sky130_ext23.csv`` in ``runs/sweeps/``, at commit f67eca6). A larger
capacitor lowers the depth at ss and tt and raises the error there, while ff,
whose depth passes 1, improves. 2.4/1 um gives the least worst corner:

.. list-table::
   :header-rows: 1

   * - CLKD capacitor (um)
     - rms_error_pct ss / tt / ff
     - depth ss / tt / ff
     - cm_ripple_pct ss
   * - 1/1
     - 3.42 / 3.50 / 5.15
     - 0.953 / 0.970 / 1.043
     - 3.87
   * - 2/1
     - 3.62 / 3.61 / 4.12
     - 0.913 / 0.927 / 1.008
     - 4.03
   * - 2.2/1
     - 3.74 / 3.71 / 3.96
     - 0.905 / 0.919 / 1.001
     -
   * - 2.4/1
     - 3.89 / 3.85 / 3.82
     - 0.898 / 0.910 / 0.994
     -
   * - 2.6/1
     - 4.06 / 4.02 / 3.70
     - 0.890 / 0.902 / 0.987
     -

Three attempts tried to bring CLKD's wiring within a sixth of the node, which
with 27 fF to 32 fF of wiring needs about 135 fF of devices on the node, so a
capacitor of about 90 fF (4/3 um). Each is a sweep in ``runs/sweeps/`` with its
command and commit.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - rms_error_pct ss / tt / ff
     - what limits it
   * - 1, ``sky130_ext16.csv`` to ``sky130_ext18.csv`` (tt)
     - capacitor 4/2 or 4/3 um, last stage 8 to 12 units, its load
       0.69 x 4.9 to 8.5 um, its degeneration 0.6 or 1 um, the first stage's
       8 or 11 um
     - 4.44 at best at tt
     - the depth stays at 0.67 to 0.93 unless the last stage's I·R grows,
       and then envelope_h2_pct reaches 18 % to 38 %
   * - 2, ``sky130_ext19.csv``
     - capacitor 4/3 um, last stage 12 or 13 units on 0.69 x 6.5 or 7 um
     - 14.5 / 5.33 / 3.70 at best
     - at ss CLKD's common mode falls with the larger I·R and the lower
       pair's tails leave saturation (depth 1.16, envelope_h2_pct 33 %)
   * - 3, ``sky130_ext20.csv``
     - capacitor 4/2.75 or 4/3 um, last stage 10 units on 0.69 x 4.6 or
       5.2 um, its pair 8 or 12 um wide in two fingers, degeneration 0.6 um
     - 4.49 / 5.15 / 3.86 at best
     - the depth at tt (0.86) falls below that at ss (0.95), so no gain of
       the first stage serves both

With 135 fF on the node, ωRC of the last stage rises from about 2.5 to 4,
and its output swings as I·R/√(1 + (ωRC)²). The swing then needs a larger
I·R, which is also CLKD's drop below VDD, and at ss that drop takes the
lower pair's tails out of saturation. Holding ωRC with a lower R and a larger
current keeps the drop, but the last stage then steers less of its tail for
the same drive, and its gain falls as √I. A drawn capacitor of that size
therefore needs the depth loop of the plan (design-review fault R17), which
holds CLKD's amplitude whatever the node's capacitance. A fourth probe drew
M1/M2 as 4 fingers of 8 um to halve their gate heads and CLKD's track
(``sky130_ext24.csv``): 4.14 / 4.33 / 4.28 % with the 2.4/1 um capacitor.

The offset of CLKD in operation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The split below showed the envelope's mean 3 % under Idc at every corner
after extraction, against 0.7 % on the schematic at tt (the split of ``signoff
sim ... shape --corner tt --schematic`` with the sizes of commit ddaf015), so
I1 carried less than I2 on average. Probes of the extracted tt deck at commit
ddaf015, run outside the project by adding ``wrdata`` lines to the deck that
``signoff sim`` leaves, and not reproduced here, found CLKD 1.1 mV off balance
at the operating point and 6.5 mV off (clkdp low) as a mean over the
transient, where the schematic read 0.0 mV. With every
extracted capacitance on the buffer's inner nets removed, 1.7 mV was left,
and a current of 1.6 uA fed into clkdp by an ideal source in the same probe
brought the envelope's mean to 0.982 and rms_error_pct at tt from 4.35 % to
4.09 %. The buffer had placed each stage's two halves side by side, stage 1
on the left and stage 2 on the right, so the two halves of a stage met
different neighbours. In the same extracted netlist, src1a carried 26.1 fF
of wiring capacitance against 19.4 fF on src1b, and clkdp had 9.4 fF to the
bias net that clkdn did not.

The resistor and pair rows are now mirrored about the cell's centre line,
with the first half of every stage on the left (commit 04ba1c3), a change of
the layout that rests on these probes. The same probe, also outside the
project, then read 2.7 mV. The shape bench gave 3.48, 3.95 and 4.22 % at ss,
tt and ff (the first point of ``sky130_ext12.csv``, at that commit) against
3.88, 4.35 and 4.29 % before (the split's run at commit ddaf015), and the
ripple fell from 3.78, 3.28 and 1.72 % (Results at commit 96d600f, the same
circuit) to 2.93, 2.90 and 1.55 %. The degeneration
resistors still sit one on each side of the centre line, which may account
for part of what is left.

Parts of the shape error
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m botsine.decompose sky130`` runs ``signoff sim`` of the shape
bench at each corner and splits its ``rms_error_pct`` into three parts. The
envelope is fitted to b(t)·I_diff over the whole window, on the reference's
own phase, as a mean and three harmonics. The first part is the fitted mean
and fundamental against the ideal Idc(1 + sin), which holds the depth. The
second is the envelope's 2nd and 3rd harmonics. The rest is what no
envelope explains, such as partial steering, bit feedthrough and the
settling of n1 and n2 after each switch. The three are orthogonal over whole
periods, so they add in quadrature. ``tests/test_decompose.py`` holds each
part against a hand calculation on a synthetic waveform. A depth of 0.9 or
1.1 gives 0.1/(2√2) = 3.54 % in the first part alone, and I1 raised by 4 % of
Idc gives an envelope mean of 1.04 and 2 % in the first part. A 2nd harmonic
of 5 % of the fundamental gives 1.77 % in the second. A 4th harmonic of 4 %
gives 0.04/(2√2) = 1.41 % in the rest. An offset of 4 % of Idc in I_diff
that no bit carries gives 2 % in the rest, with bits in threes so that the
fit takes none of it. The split is taken on the reference's own fitted
delay, so the phase of the envelope's fundamental shows as that delay and in
``phase_error_deg``, not as a part of the split. Note that the envelope's
fundamental here is fitted over every period, so it differs from ``depth``,
which is fitted to ``|I_diff|`` over the steady periods. At commit ddaf015,
before the buffer's rows were mirrored, with ``make cells benches layout``
first:

.. list-table::
   :header-rows: 1

   * - figure, % of peak unless given
     - ss
     - tt
     - ff
   * - rms_error_pct
     - 3.88
     - 4.35
     - 4.29
   * - mean and depth
     - 2.26
     - 2.82
     - 1.66
   * - envelope harmonics
     - 2.23
     - 2.35
     - 3.50
   * - rest
     - 2.22
     - 2.33
     - 1.84
   * - envelope mean, fundamental, h2 and h3 (of Idc)
     - 0.966, 0.957, 0.047, 0.042
     - 0.970, 0.933, 0.058, 0.033
     - 0.967, 0.998, 0.065, 0.074
   * - common-mode output current at 2 fs (% of Idc)
     - 6.48
     - 8.26
     - 8.63

The three parts are of similar size at ss and tt, and the harmonics lead at
ff, so no single repair meets the row. With the mean and depth part removed and the others
unchanged, 3.15, 3.31 and 3.95 % would be left at ss, tt and ff. The
envelope's mean is 3 % below Idc at every corner, so part of I1 never
reaches b·I_diff (see The offset of CLKD in operation). The
rest is largest within 30° of the envelope minimum, where the bits switch
(2.6 to 4.2 % of peak there), and again 60° to 90° after it. An ideal mixer's
common-mode current is Idc at every instant, but here it carries 6.5 % to
8.6 % of Idc at 2 fs, comparable to the envelope's own 2nd harmonic. Its
source is not isolated yet.

At commit a0a387f, with the buffer's rows mirrored and the sizes of attempt
11 (Sizing on the extraction), the same command gives 3.65, 3.87 and 4.03 %
at ss, tt and ff. The parts are then 2.19, 2.20 and 1.16 % for the mean and
depth, 1.71, 2.05 and 3.34 % for the harmonics, and 2.36, 2.42 and 1.92 %
for the rest, with the envelope's mean at 0.983, 0.984 and 0.979 of Idc.
ff is the worst corner, where the envelope's 3rd harmonic (0.071 of Idc) is
the largest single part, and a tracked depth alone would leave 2.91, 3.17
and 3.85 %.

Sizing on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m botsine.sweep sky130 --extracted`` builds each point's cells and
layout in a copy of the project and reads ``signoff sim``'s figures of it.
Its tables, each headed by its command line and commit, are in
``runs/sweeps/``. The attempts at the shape row, worst corner first:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - rms_error_pct ss / tt / ff
     - limiting part
   * - 1, commit 3d43c9e
     - neutralising devices on the hand cut
     - 5.29 / 6.43 / 4.98
     - depth 0.83 at tt, steer_deg 96 at tt
   * - 2, ``sky130_ext2.csv``
     - M3/M4 at L = 0.25 um, last buffer load and latch output stage swept
     - 3.89 / 4.74 / 3.68 at best
     - depth 0.87 at tt; more buffer current clips at ss (13.7 %)
   * - 3, ``sky130_ext3.csv``
     - M3/M4 width, latch output current and load swept
     - 4.02 / 4.39 / 3.86 at best
     - ripple 8.7 / 7.4 / 6.7 % with M3/M4 at L = 0.25 um
       (``sky130_ext4.csv``)
   * - 4, commit e16adea
     - M3/M4 16/0.35 um, M5/M6 16/0.5 um, latch output 45 units on
       1.41 x 1.8 um, last buffer load 0.69 x 10.3 um
     - 4.35 / 4.76 / 4.62
     - depth 0.90 at tt, steer_deg 71 to 95, envelope_h2_pct 12 to 14
   * - 5, ``sky130_ext6.csv``
     - lower pair degeneration wider or M1/M2 wider
     - 5.27 % at the worst corner at best
     - a smaller steering voltage lifts the depth to 1 but bends the pair
       (5.9 % at tt with depth 1.01)
   * - 6, commit 96d600f (``sky130_ext7.csv``, ``sky130_ext8.csv``)
     - degeneration 1.41 x 0.75 um, last buffer stage 6 units on
       0.69 x 7.35 um, latch output load 1.41 x 1.5 um
     - 3.88 / 4.35 / 4.28
     - depth 0.90 at tt, steer_deg 67 to 89, envelope_h3_pct 8.5 at ff
   * - 7, ``sky130_ext9.csv``
     - more gain in the first buffer stage (its degeneration 0.69 x 14 to
       0.69 x 8 um, its load 0.69 x 8 or 9 um), which lifts the depth
       without moving CLKD's common mode
     - 3.80 / 4.10 / 4.45 at best (degeneration 14 um, load 8 um)
     - ff passes depth 1 first (1.00 there against 0.92 at tt), and its
       envelope_h3_pct rises to 8.8 to 9.9
   * - 8, ``sky130_ext10.csv``
     - last buffer stage more linear (its degeneration 0.69 x 1.5 or
       0.69 x 3 um), with the first stage's degeneration at 16 or 11 um
     - 4.32 / 4.34 / 4.07 at best (1.5 and 11 um)
     - with the 3 um degeneration, envelope_h2_pct falls to 6.6 to 8.6 and
       envelope_h3_pct at ff to 5.5, but the depth falls to 0.74 to 0.92
   * - 9, ``sky130_ext11.csv``
     - the more linear last stage of attempt 8 with the first stage's gain
       raised to restore the depth (its degeneration 0.69 x 6 or 4 um, its
       load 0.69 x 9 or 10.5 um)
     - 4.56 / 3.89 / 4.51 at best (3 um, 6 um and 9 um)
     - the first stage's own distortion brings envelope_h2_pct back to 11
       to 13 at tt, the depth spreads from 0.88 at ss to 1.03 at ff, and
       phase_error_deg at tt reaches 16 to 25°
   * - 10, commit 04ba1c3
     - the buffer's resistor and pair rows mirrored about the cell's centre
       line (see The offset of CLKD in operation)
     - 3.48 / 3.95 / 4.22 (first point of ``sky130_ext12.csv``)
     - envelope_h3_pct 8.5 at ff, depth 0.92 at tt
   * - 11, commit a0a387f (``sky130_ext12.csv``, ``sky130_ext13.csv``)
     - on the mirrored buffer, lower pair degeneration 1.41 x 1.05 um, first
       buffer stage's degeneration 0.69 x 11 um, last stage's 0.69 x 1 um
     - 3.65 / 3.87 / 4.03
     - envelope_h3_pct 8.6 at ff, depth 0.92 at tt, steer_deg 67 to 89
   * - 12, ``sky130_ext14.csv``
     - faster bits from the latch's output stage (its clock pair 8 or 16 um
       wide, its load 1.41 x 1.2 or 1.5 um, 45 or 55 units)
     - 3.99 / 4.08 / 3.87 at best besides the sizes of commit a0a387f
     - steer_deg falls by up to 10° (82, 71 and 57 at ss, tt and ff with the
       wider clock pair and the shorter load), but the error does not fall
       with it at every corner. The shorter load also gives a smaller bit
       swing (I·R), and 55 units cost 0.18 to 0.20 mA of supply
   * - 13, ``sky130_ext15.csv``
     - the latch's shorter load (1.41 x 1.2 or 1.35 um) with more gain in the
       first buffer stage (its degeneration 0.69 x 10 or 9 um) and the lower
       pair's degeneration at 1.05 or 0.9 um
     - 3.89 / 3.88 / 4.07 at best
     - ss and tt reach 3.45 % and 3.66 % at best, below the sizes of commit
       a0a387f, but ff's depth passes 1 first (1.005 to 1.036) and ff reads
       4.07 % or more

The study of the mixer alone with ideal drives in the botsine architecture,
section Depth and fidelity (an exact sine CLKD at depth 1 per corner, ideal
30 ps bit edges on the minima, neutralising devices) reached 3.34 % at ss,
2.97 % at tt and 2.90 % at ff. That study was run outside this project and is
not reproduced here. The 0.5 to 1.4 points above that floor are the drives'
part if the mixer here reaches the same floor, and two faults of the drives
are left:

* The depth does not track. The open-loop buffer gave 0.93, 0.90 and 0.98 at
  ss, tt and ff at commit 96d600f, and gives 0.91, 0.92 and 1.00 at commit
  a0a387f. Its last stage runs near full steering with a pole below fs,
  so its swing goes as I/(ωC) rather than as I·R (design-review fault R10),
  and CLKD's common mode falls with the load drop. More current in that
  stage lifts tt towards 1 but pushes ss past 1, where the headroom bound
  clips the envelope (13.7 % in attempt 2, 10.0 % with 7 units in
  ``sky130_ext7.csv``). The replica that closes the depth
  is not built. A DC replica loop starts settled, because the transient
  starts from the operating point, but it sets an amplitude only for a stage
  that steers fully, whose clipped wave needs the poles that bring back the
  R·C dependence. A loop on a peak detector of CLKD has neither fault, and
  must settle within the benches' 8 settling periods or start settled.
  More gain in the first stage (attempt 7) lifts the depth without moving
  CLKD's common mode, but it also widens the spread over the corners, from
  0.08 to 0.11, and to 0.15 to 0.17 with the more linear last stage of
  attempt 9. The nearest setting to the 0.95 to 1.05 band (first-stage
  degeneration 0.69 x 11 um, load 0.69 x 9 um, point 4 of
  ``sky130_ext9.csv``) gives 0.948, 0.969 and 1.044, with 5.35 % at ff. A
  tracked depth removes at most the mean and depth part of the split above,
  so on its own it leaves 3.15 % to 3.95 % at commit ddaf015 and 2.91 % to
  3.85 % at commit a0a387f.
* The bits are slow. steer_deg is 67 to 89°, against about 30 ps edges (11°)
  that the floor assumed. Each bit net carries the gates of M3 and M8 (or M4
  and M7), 20 fF of wire and the latch's own drains, behind a 624 Ω load. A
  lower load or more current speeds it, at the cost of supply current
  (2.60 mA of the 3 mA at tt) and of a smaller swing, which M3/M4 need to
  steer fully.

Headroom still fails at ss on the schematic, where the CLKD crest is 1.454 V
against a bound of 1.271 V (``test_mixer_saturates_at_crest_and_trough``,
listed as a miss). The row stays open, and the analysis above is the record
of the attempts so far.

Matching
~~~~~~~~

``python3 -m botsine.contributions sky130`` puts a 3 mV offset in series with
one gate of each matched pair, reads the change of ``area_mismatch_pct`` on
the schematic at tt, and multiplies it by the pair's σ(ΔVth) from the
Pelgrom table. It then runs 30 mismatch samples for the total. At commit
0c3c302, on the 1000-pair mismatch table (``python3 -m botsine.contributions
sky130 --workers 4``):

.. list-table::
   :header-rows: 1

   * - pair
     - W/L um
     - σ(ΔVth) mV
     - % per mV
     - σ of area_mismatch_pct, %
   * - M5/M6
     - 16/0.5
     - 1.83
     - 0.793
     - 1.45
   * - latch slave pair
     - 8/0.15
     - 6.29
     - 0.018
     - 0.111
   * - M3/M4
     - 16/0.35
     - 2.31
     - 0.044
     - 0.102
   * - latch slave cross pair
     - 8/0.15
     - 6.29
     - 0.002
     - 0.011
   * - buffer last pair
     - 4/0.15
     - 8.89
     - 0.0004
     - 0.003
   * - M1/M2, M7/M8, latch clock pair
     -
     -
     - below 0.001
     - below 0.003

The pairs together predict σ = 1.46 %, and the 30 samples gave 1.71 %
(mean 0.45 %, mean ± 3σ from -4.69 to 5.59 %). The ratio of 1.17 lies inside
the 95 % interval of a 30-sample σ (0.80 to 1.34), so the two agree within
the spread of 30 samples, but the injected offsets leave about
√(1.71² − 1.46²) ≈ 0.9 % σ unexplained. The 200-pair table of commit
96d600f over-predicted σ(ΔVth) by 10 % and gave 1.61 % for M5/M6 and 1.62 %
for the pairs together, which hid that gap. With the hand cut's slower bits
(commit 3d43c9e) M3/M4 gave 0.32 % and the latch's slave pair 0.24 %, so the
faster edges cut the switching instant's part. M5/M6 alone now decide the
row. Their part scales as (gm/ID)·A_vt/√(WL), which in strong inversion
falls as 1/L and hardly with W, so a 3σ of 2 % needs M5/M6 longer than
1 um. The quad sweep
(``sky130_quad1.csv``, schematic) gave 18 % to 81 % ripple for any M5/M6 at
L = 1 or 2 um, because their gate capacitance slows the node that carries
I2. No capacitance was placed on n1 to match it (design-review fault R11).
The conflict between the mismatch and ripple rows stays listed with these
figures.

Attempts before the trim
~~~~~~~~~~~~~~~~~~~~~~~~

Sizing alone does not bring the pulse-area row within ±2 %. A study outside
the project, on the schematic with the project's latch and buffer and 65 fF on
each CLKD line in place of the wiring, tried the sizing routes at ss, tt and
ff. Its scripts are not part of the project, and its figures are not
reproduced here:

.. list-table::
   :header-rows: 1

   * - route
     - σ of the split, ss / tt / ff, %
     - cm_ripple, %
     - shape_error, %
   * - as built, M5/M6 16/0.5 um
     - 1.59 / 1.80 / 2.15
     - 3.5 / 3.3 / 2.4
     - 3.81 / 3.77 / 3.98
   * - M5/M6 32/1 um with M3/M4 64/1 um
     - 0.87 / 0.94 / 1.10
     - 11 to 14
     - 9 to 10
   * - M5/M6 256/0.5 um, VB at VDD
     - 1.00 / 1.15 / 1.37
     - 33 to 35
     - 3.9 to 6.2
   * - M5/M6 64/0.5 um, VB at VDD, 526 Ω (5.73/8 um) in each source, 100 fF
       on n1
     - 0.55 / 0.63 / 0.73
     - 2.8 to 3.7
     - 4.7 to 4.9

The last route's 30-sample band was −2.48 % to +2.31 % at tt and −3.19 % to
+2.93 % at ff, with M2 only about 50 mV inside saturation at ss. The
degeneration is bound by headroom, because σ ≈ σ(ΔVt)/(ID/gm + I·Rs) and the
denominator stays near 0.2 V with M2 saturated at ss.

The project re-checks the first route, the design as built, with its own
held-bit read of each sample's split (see the next section). On the
extraction at commit 5d24d1b the split's σ is 1.47 / 1.65 / 2.00 % at ss /
tt / ff, a little below the study's, and the untrimmed band is −4.73 to
4.39 %, −5.21 to 4.91 % and −6.36 to 5.99 %.

The remainder after the split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim nulls only the static split of M5/M6. Whatever moves the switching
instant (M3/M4, the latch's output stage and the edge rate) stays, so the
remainder was measured before the trim was drawn. The shape bench reads each
sample's split as the trim search does: two transients of four periods with
the latch input held at +200 mV and −200 mV, I_outp − I_outn averaged over
the last two periods of each. With the bit held high I_diff is I1 plus the
split, and with it held low it is −I1 plus the split, so half the sum of the
two averages is the split and half the difference is I1. The split moves the
area figure by 2·split/I1, which the bench prints as ``split_pct``. A test
holds ``split_pct`` to the area figure of a synthetic waveform with a known
offset.

``python3 -m botsine.studies.remainder sky130`` runs ``signoff sim`` of the
shape bench with 30 mismatch samples at each corner and takes each sample's
``split_pct`` from its ``area_mismatch_pct``. The record is
``runs/studies/remainder_sky130.csv``. Its tt and ff runs were made at commit
5d24d1b with ``--corners tt,ff --cores 3``, its ss runs by the same module
and bench at commit f378f2f, and the record was written from those runs with
``--reuse`` at commit 4756b6c. After extraction:

.. list-table::
   :header-rows: 1

   * - corner
     - untrimmed band, %
     - σ, %
     - σ of the split, %
     - remainder, mean, %
     - σ of the remainder, %
   * - ss
     - −4.73 to 4.39
     - 1.52
     - 1.47
     - −0.10
     - 0.19
   * - tt
     - −5.21 to 4.91
     - 1.69
     - 1.65
     - −0.08
     - 0.15
   * - ff
     - −6.36 to 5.99
     - 2.06
     - 2.00
     - −0.10
     - 0.16

The remainder is far below the 0.6 % σ that the row allows it, at every
corner, so M3/M4, the latch's output stage and the edge rate were left as
they are. The plan's estimate of about 0.6 % σ at tt came from the difference
of two 30-sample figures, which hid the size of the remainder. With the
trim's rounding (a step of 0.28 % gives 0.08 % σ) the trimmed band is
expected near −0.1 % ± 3·√(0.19² + 0.08²) = −0.72 to 0.52 % at ss.

``python3 -m botsine.contributions sky130 --corner C --workers 2`` (commit
ef7a252, schematic) now also gives each pair's share of the remainder:

.. list-table::
   :header-rows: 1

   * - pair
     - σ of the remainder at ss / tt / ff, %
   * - M3/M4
     - 0.061 / 0.050 / 0.049
   * - latch slave pair
     - 0.031 / 0.024 / 0.030
   * - latch slave cross pair
     - 0.020 / 0.012 / 0.006
   * - M5/M6
     - 0.007 / 0.011 / 0.016
   * - every other pair
     - below 0.004
   * - the pairs together
     - 0.072 / 0.058 / 0.060
   * - 30 samples on the schematic
     - 0.122 / 0.091 / 0.119

The rest of the remainder on the schematic comes from the read itself. The
latch's bias settles with a time constant of about 3.5 ns after the operating
point, so its low output level and with it the off device's share of I1 are
still moving in the fourth period. In a probe at commit 174732f, with the held
transients made twelve periods long in a copy of ``botsine/benches.py`` that
was not committed, the split read at tt and ff differed from the four-period
read by σ 0.04 % and 0.07 %, and the remainder's σ fell to 0.08 % at both
corners. The plan allows at most four periods a transient, to keep the
search within 30 % of a sample's run, so the four-period read stays.

The trim search
~~~~~~~~~~~~~~~

The ``shape`` bench finds the trim code as a power-up calibration would, at
the corner's own temperature and supply, before its measured run. The
control section holds the latch input at +200 mV and then at −200 mV for
four periods each and averages I_outp − I_outn over the last two periods of
each. Half the sum of the two averages is the split, and the code is the
split over the nominal step, rounded and turned in sign, so that the trim
takes the split back. The nominal step is ``search_unit_ua`` in the
``[trim]`` section of ``sizes/sky130.toml``, 0.427 uA, the unit current at tt
from ``python3 -m botsine.trim sky130``. One more pair of held transients
reads what is left at that code. Where more than half a step is left, the
code moves by one step towards zero residual, and the measured run follows.
The deck sets the held input and the code with ``alter`` on the sources
``Vhold`` and ``Vtrim0`` to ``Vtrim5``. An earlier form with ``alterparam``
and ``reset`` re-read the extracted netlist before every transient and
needed gmin stepping for each operating point, which doubled the CPU time of
a sample.

The search writes ``trim.txt`` in the run folder, and ``botsine.measure
shape`` prints from it ``split_pct`` (the untrimmed split as a share of the
area figure), ``trim_check_pct`` (what the checking pair read at the first
code) and ``trim_code``. The post script fails the run when the record is
missing or garbled, when a held pair does not straddle zero, when the code
moved by more than one step, and when the code is at either end of the range
(±31), where the split may lie beyond it.

``test_code_nulls_the_split_of_m5_and_m6_by_hand`` holds the search to a hand
calculation on sample 9 at tt on the schematic. At commit 9c39dbc an
operating point of that sample with the bit held high gave
I(M5) − I(M6) = 6.43 uA, so the hand calculation gives round(−6.43 / 0.427) = −15.
The bench's held pair read a split of 6.51 uA and set −15 first, and its
checking pair moved the code to −16.

.. list-table:: Trimmed pulse-area band after extraction, 30 samples
   :header-rows: 1

   * - corner
     - untrimmed band, design before the trim, %
     - trimmed band, mean ± 3σ, %
     - trimmed σ, %
     - σ of the split that the search read, %
     - codes
   * - ss
     - −4.73 to 4.39
     - −0.81 to 0.48
     - 0.215
     - 1.48
     - −9 to +10
   * - tt
     - −5.21 to 4.91
     - −0.65 to 0.39
     - 0.172
     - 1.66
     - −10 to +11
   * - ff
     - −6.36 to 5.99
     - −0.67 to 0.43
     - 0.183
     - 1.93
     - −13 to +13

The band holds at the specification's ss, tt and ff corners, and fails at ff
transistors with 85 °C and 1.62 V, where the latch's swing under mismatch
differs between the bit states.

The untrimmed bands are those of the remainder record (commit 5d24d1b). The
trimmed ones come from ``signoff sim signoff/botsine_sky130.toml shape
--corner C --samples 30 -j 4`` at commit 9c39dbc, with KLU at its default
ABSTOL. With ABSTOL 1e-10, CI's run at commit a0f85cb gave −0.80 to 0.48 %,
−0.65 to 0.39 % and −0.74 to 0.51 % with the same code ranges. The trim adds devices to
the netlist, so a sample of the same seed draws other mismatch values in the
two designs, and the samples are not compared one by one. The trimmed σ of
0.17 % to 0.22 % lies near the √(remainder² + rounding²) ≈ 0.17 % to 0.21 %
that the remainder record predicts. The largest code is 13 of 31, so the
range is less than half used.

A calibration at room temperature does not carry to the cold corner.
``python3 -m botsine.studies.trim_drift sky130 --samples 10 --cores 4`` at
commit 53acdc9 (``runs/studies/trim_drift_sky130.csv``) finds each sample's
code at the ss or ff process with 27 °C, 1.8 V and the typical levels, then
runs signoff's own deck of that sample at the corner's conditions with the
code fixed in place of the search. Where the two codes agree, the figures
agree to 1e-6 %, which checks the fixed-code deck against the search.

.. list-table:: Drift from a 27 °C calibration, 10 extracted samples
   :header-rows: 1

   * - corner
     - codes at the corner
     - codes at 27 °C
     - band with the corner's code, %
     - band with the 27 °C code, %
     - drift, mean and σ, %
   * - ss
     - −9 to +3
     - −10 to +3
     - −0.86 to 0.56
     - −1.12 to 0.78
     - −0.02, 0.17
   * - ff
     - −13 to +4
     - −24 to +10
     - −0.50 to 0.28
     - −7.19 to 5.53
     - −0.72, 2.21

At ss the 27 °C code is the corner's own or one step off. At ff the split
that the search reads at 27 °C is up to 5.5 % larger than at −40 °C (sample
2: 5.64 % against 0.19 %). The cause was not traced. A larger leak of the
held bit's off device of M3/M4 at 27 °C, where its threshold is lower, would
enter the read in this way. The code must therefore be found at the
operating temperature, as the bench does, or found again when the
temperature moves. The record holds
10 samples, not 30, to keep the study within about half an hour on four
cores.


Tables, model and first cut
---------------------------

``make tables KIT=sky130`` (``python3 -m botsine.gmid``) characterises a kit
with its own models and writes three tables under ``data/``, each with a first
line that names its generator. Every run of the project carries the ngspice
settings and the model lines that signoff writes for its own runs, taken from
the kit file, so the tables and signoff see the same models.

.. list-table::
   :header-rows: 1

   * - table
     - contents
   * - ``data/gmid/KIT.csv``
     - nmos and pmos of four 2 um fingers at every swept length, at ss, tt and
       ff, with Vgs from 0 to VDD in 25 mV steps and Vds at VDD/2: drain
       current, gm/ID, ID/W, fT, gds/ID, Vth and Vdsat. gm and Cgg come from
       a 10 MHz AC analysis of each point, the rest from the operating point.
   * - ``data/mismatch/KIT.csv``
     - 1000 nmos pairs of the same size at each swept length, at tt with the
       kit's mismatch models, in ten decks of 100 pairs on seeds 1 to 10.
       Each pair is read at two gate voltages, near gm/ID = 16 and 6, which
       separates ΔVth from Δβ/β, and the table holds their σ, their
       correlation and the Pelgrom coefficients.
   * - ``data/resistor/KIT.csv``
     - the load resistor type at each drawn width and corner, as ohms per um
       of length and the end term of a straight-line fit over 1 to 16 um.

The Pelgrom coefficients of 8 um wide pairs, A_vt in mV·um and A_β in %·um,
from ``python3 -m botsine.gmid KIT`` at commit ee0fe1f:

.. list-table::
   :header-rows: 1

   * - SKY130 L (um)
     - A_vt
     - A_β
     - SG13G2 L (um)
     - A_vt
     - A_β
   * - 0.15
     - 6.89
     - 0.04
     - 0.13
     - 6.69
     - 1.19
   * - 0.25
     - 5.84
     - 0.04
     - 0.25
     - 5.60
     - 1.17
   * - 0.5
     - 5.19
     - 0.02
     - 0.5
     - 5.32
     - 1.18
   * - 1
     - 4.85
     - 0.06
     - 1
     - 5.27
     - 1.04
   * - 2
     - 4.71
     - 0.08
     - 2
     - 5.26
     - 0.94

SKY130's mismatch models vary the threshold alone, so its A_β is the fit's
residue, and its ΔVth and Δβ/β come out correlated near ±1. The kits' model
files set the σ of a single device's threshold to 3.356 mV·um/√(WL) on SKY130,
times length and width factors of the model, and 3.9 mV·um/√(WL) on SG13G2.
For a pair at 8/0.5 um that gives σ(ΔVth) = 2.68 mV and 2.76 mV. The
tables read 2.59 mV and 2.66 mV, inside the 95 % interval of a 1000-pair
sample σ (0.956 to 1.044 of the true one).

Until commit ae71e5b the tables drew 200 pairs on seed 1. On SKY130 that
draw read 2.85 mV at 8/0.5 um, 6 % above the kit's figure. That is within
the 0.902 to 1.098 interval of 200 pairs, but together with the width
factor below it put the predictions at 12/0.5 um about 8 % high. Every
length uses the same seeds, so the error was the same at every length and
the A_vt column stayed smooth. The pairs are drawn in decks of 100 because
the run time of one ngspice deck grows far faster than its pair count. A
deck on a seed that another deck used repeats its draws even at another
size, so a check must draw on seeds that the table does not use.

The prediction σ(ΔI/I) = √((gm/ID·A_vt)² + A_β²)/√(WL) leaves out two
small terms. SG13G2's ΔVth and Δβ/β are correlated by +0.13 at L = 0.5 um,
which by the table's own σ and correlation puts the prediction 2.9 % high at
gm/ID = 10. SKY130's width factor
makes a 12 um pair 1.5 % better matched than the 1/√(WL) scaling from 8 um.

Three tests in ``tests/test_gmid.py`` hold the tables against second
simulations, gm and Cgg with their figures at commit 718f3cb and the pairs
at commit ee0fe1f:

* gm at L = 0.5 um equals the current difference of two DC operating points
  1 mV apart: 0.97548 mS against 0.97548 mS on SKY130 at Vgs = 0.9 V, and
  1.52557 mS against 1.52559 mS on SG13G2 at Vgs = 0.6 V.
* Cgg, read from the table as gm/(2π·fT), equals the gate current of a
  transient ramp of 1 mV per ns: 26.416 fF against 26.416 fF (SKY130 nmos),
  16.590 fF against 16.590 fF (SKY130 pmos), 35.086 fF against 35.108 fF
  (SG13G2 nmos) and 35.340 fF against 35.351 fF (SG13G2 pmos).
* 400 fresh pairs of a size that the table does not hold (12/0.5 um, six
  fingers, four decks on seeds 1001 to 1004, gm/ID = 10) give σ(ΔI/I) of
  2.052 % on SKY130 against 2.130 % predicted (ratio 0.963), and 2.362 %
  on SG13G2 against 2.222 % (ratio 1.063). The band is the 95 % interval of
  the ratio of two sample σ, 400 fresh pairs against the table's 1000, from
  the F distribution (0.920 to 1.084). It spans less than a factor √2, so a
  prediction that is √2 too large or too small falls outside it wherever
  the ratio lies. The test shows it with the two patches under
  ``tests/slips``, applied to a copy of the package, which divide or
  multiply the coefficients by √2: they give ratios of 1.362 and 0.681 on
  SKY130 and 1.503 and 0.752 on SG13G2, all refused. The 200-pair table of
  commit ae71e5b predicts 2.342 % on SKY130, so the same 400 pairs give a
  ratio of 0.876 against it, below the interval of 0.889 to 1.131 for 400
  against 200 pairs.

The model
~~~~~~~~~

``botsine.model`` holds equations (1) to (3) of the paper in sympy, with the
modulation depth m of the lower pair, I1 = Idc(1 + m·s) and I2 = Idc(1 − m·s).
It also holds the steering voltage of the degenerated lower pair,
Vgs(2·Idc) − Vth + Idc·Rs, the envelope phase 360°·fs·(t_cq − t_buf) less the
quarter period to the envelope minimum, and its move x·(t_cq − t_buf)·360°·fs
when both delays grow by a fraction x. The pulse-area figure of an M5/M6
split δ is derived as δ itself by integrating I_diff over a period, so its σ
is the pair's σ(ΔI/I). ``botsine.firstcut.predict`` reads a sizes file and
the tables and returns Idc with the mirror's output conductance, the
common-mode output current, the CLKD common mode and the envelope phase.

The tests in ``tests/test_model_agreement.py`` print the figures below. They
are those of the sizes of commit ae71e5b, from

::

    python -m pytest -q -s tests/test_model_agreement.py

At tt on SKY130 the model gives a common-mode current of 295.95 uA, and the
ripple bench gives 295.37 uA (+0.20 %). The mirror ratio alone would give
300 uA.

The model's delays are held against a transient of the supply bench's drive
at tt, with 15 % allowed. The latch's t_cq, estimated as ln 2 times the
slave's load and its output capacitance, is 34.3 ps against 39.4 ps simulated
(13 % short). The buffer's t_buf, estimated as one pole a stage on its load
and its estimated node capacitance, is 240.2 ps against 193.0 ps simulated,
24 % too long. The test of t_buf is a listed miss
(``botsine:miss:test_model_buffer_delay_matches_simulation``), and the first
cut's buffer carries the same error. ``predict`` gives an envelope phase of
+15.9° for these sizes. Both delay errors move it the same way, by 52 ps or
about 19° at 1 GHz in all, 17° of it from t_buf. ``botsine predict --kit
sky130`` prints these figures for the sizes file.

The pulse-area prediction weighs each instant's gm/ID by the current of M5,
which swings from 0 to Idc over a period. For M5/M6 of 16/0.5 um this gives
gm/ID = 8.22 and, on the 1000-pair mismatch table, a predicted 3σ of 4.52 %
at tt (``botsine predict --kit sky130`` at commit 0aedc60, where the 200-pair
table of commit ae71e5b gave 4.97 %).

``signoff sim signoff/botsine_sky130.toml shape --corner tt --schematic
--samples 30`` at commit ae71e5b gives a mean of 0.45 % and a 3σ of 5.14 %
over 30 samples (from -4.69 % to 5.59 %), which also holds the offsets of
M3/M4 and of the latch.

The first cut
~~~~~~~~~~~~~

``botsine size --first-cut --kit KIT`` (or ``make first-cut``) sizes every
cell of a kit from the tables and the model, writes
``sizes/first_cut/KIT.toml`` and prints each step. Every device is drawn in
whole fingers of the tables' own 2 um, so that each lookup holds for the
drawn device. It proceeds as follows:

* Tail units at gm/ID = 10 and L = 1 um, Idc = 300 uA.
* The lower pair, M3/M4, the unit and the degeneration are taken from a list
  ordered from the most linear lower pair (gm/ID = 8 at 2·Idc, Idc·Rs equal
  to its Vgs − Vth) to the least. The first entry is kept whose CLKD swing
  for m = 1 fits both headroom bounds of design-review fault R4 at ss, with
  10 % to spare, and the CLKD common mode is placed in the middle of that
  window.
* M5/M6 take the least gate area, over the swept lengths, for a predicted
  pulse-area 3σ of 1 %.
* The latch's slave load gives a bit swing of 2.5 times the steering voltage
  of M3/M4, held to an output time constant of 5 % of the period. The
  master's regeneration time constant sets the preamplifier gain that keeps
  the delay spread from 10 mV to 200 mV of overdrive within 5° (design-review
  fault R7), and the number of stages follows.
* The buffer has two linear degenerated stages. Their gain sets CLKD's
  amplitude for m = 1, and one pole per stage delays CLKD so that the
  envelope minimum meets the bit edge.

The first cut then checks its own result and prints each violation. The
figures below are those that ``botsine size --first-cut --kit KIT`` printed
for each kit at commit 0aedc60, on the 1000-pair mismatch tables. On SKY130
it predicts a headroom margin of 0.19 V at ss, a 3σ of 1.00 %, a supply of
2.46 mA and an envelope phase of 0°, and flags one violation: a common-mode
ripple of 48.5 % of Idc. M5/M6 carry 316 um² of gate each, so the I2 node's
time constant is 834 ps against 8.9 ps for the I1 node. With the ripple held
to 5 % beside the same M3/M4, the least 3σ that M5/M6 reach is 5.53 %, at
2/0.35 um. On SG13G2 it fits the headroom with 31 mV to spare and flags four
violations: a bit swing of 0.092 V against the 0.306 V wanted, a last buffer
node that already carries 49 fF where its pole wants 24 fF, a predicted phase
of −34°, and the same ripple conflict (46.6 %). The 200-pair tables of commit
ae71e5b gave M5/M6 of 282/2 um on SKY130 and 526/2 um on SG13G2 for the same
1 % target.

.. list-table:: The sizes in use at commit ae71e5b against the first cuts of commit 0aedc60 (W/L in um, fingers in parentheses)
   :header-rows: 1

   * - device
     - SKY130 in use
     - SKY130 first cut
     - SG13G2 first cut
   * - tail unit
     - 8/1
     - 4.54/1
     - 7.52/1
   * - M1/M2
     - 32/0.15 (8)
     - 16/0.15 (8)
     - 38/0.13 (19)
   * - degeneration Rs
     - 1.41 x 1.05
     - 1.41 x 0.945
     - 1 x 1.315
   * - M3/M4
     - 16/0.35 (4)
     - 16/0.15 (8)
     - 38/0.13 (19)
   * - M5/M6
     - 16/0.5 (4)
     - 158/2 (79)
     - 436/2 (218)
   * - VB resistor
     - 1.41 x 5
     - 0.69 x 15.445
     - 1 x 54.55
   * - buffer pairs
     - 4/0.15
     - 4/0.15 (2)
     - 4/0.13 (2)
   * - buffer loads
     - 0.69 x 8, 0.69 x 7.35
     - 0.69 x 7.375, 0.69 x 7.405
     - 1 x 15.295, 1 x 9.75
   * - buffer degeneration
     - 0.69 x 11, 0.69 x 1
     - 0.69 x 11.885, 0.69 x 8.6
     - 1 x 10.76, 1 x 13.195
   * - buffer capacitors
     - 3/1, 1/1
     - 6.015/1, 3.79/1
     - 2/1, none
   * - preamplifier
     - 2 stages, input 16/0.5 (4), load 1.41 x 12
     - 3 stages, input 18/0.5 (9), load 0.69 x 5.255
     - 4 stages, input 16/0.5 (8), load 1 x 11.405
   * - master pair, cross pair, load
     - 8/0.15 (2), 4/0.15 (2), 1.41 x 4
     - 4/0.15 (2), 2/0.15, 0.69 x 1.36
     - 4/0.13 (2), 2/0.13, 1 x 4.27
   * - slave pair, load
     - 8/0.15 (2), 1.41 x 1.5
     - 6/0.15 (3), 1.41 x 2.015
     - 6/0.13 (3), 2 x 1.16

Which cut is in use
~~~~~~~~~~~~~~~~~~~

``sizes/sky130.toml`` keeps the hand cut, because the first cut is worse at
every corner. The first cut of commit 718f3cb was rendered, laid out and
checked in a copy of the project (its sizes file copied over
``sizes/sky130.toml``, then ``make build``):

* ``signoff run signoff/botsine_sky130.toml --only drc,lvs,pex`` gives an
  area of 65,182 um² against the specification's 12,000 um², because M5/M6
  are drawn as 141 fingers each. DRC fails on three LU.2 errors (N-diffusion
  more than 15 um from a P-tap) in that long row, and LVS passes.
* ``signoff sim signoff/botsine_sky130.toml BENCH --schematic`` for the
  shape, ripple and supply benches gives the figures below, beside the hand
  cut of commit f983430 on its schematic. That hand cut is an older sizing
  (M3/M4 16/0.5 um, M5/M6 8/0.5 um, no XM7/XM8). The schematic figures of
  the sizes in use now are those of Results.

.. list-table:: First cut of commit 718f3cb against the hand cut of commit f983430, on the schematic, tt / ss / ff
   :header-rows: 1

   * - row
     - limit
     - hand cut, commit f983430
     - first cut
   * - shape_error (% of peak)
     - ≤ 3
     - 12.05 / 14.67 / 13.22
     - 28.15 / 28.69 / 29.13
   * - envelope_phase (°)
     - ≤ 20
     - 23.4 / 29.9 / 26.7
     - 39.7 / 34.1 / 35.3
   * - cm_ripple (% of Idc)
     - ≤ 5
     - 2.80 / 4.46 / 2.21
     - 39.6 / 37.7 / 51.2
   * - pulse_area_offset (%)
     - -2 to 2
     - -0.48 / -0.58 / -0.47
     - -3.12 / -3.18 / -2.43
   * - supply_current (mA)
     - ≤ 3
     - 2.19 / 2.11 / 2.20
     - 2.38 / 2.28 / 2.38

The first cut's ripple at ff, 51 %, is close to its own prediction of 49 %.
Its mismatch row gave no figure: in 10 of the 90 samples the latch sent
bits of one sign only, so the area mismatch could not be formed. The offset
of the three-stage preamplifier, whose second and third pairs are single
2 um devices, is the likely cause, and it was not analysed further. Nor were
the shape and phase rows. The buffer poles were placed for the latch
estimate's t_cq of 28 ps, which was not compared with the simulated latch.
A whole signoff run of the first cut was started and
stopped, because each extracted shape run took more than 2 minutes with
282 fingers of M5/M6; the layout checks and the schematic rows above
already decide.

The SG13G2 first cut is written, and has no cells yet, because SG13G2 has no
cell template yet.

Benches and run time
--------------------

The CI run on two cores spends most of its time in the extracted Monte Carlo
of the shape bench, 30 samples at each of ss, tt and ff. The design review
(R19) caps an extracted mismatch sample of the shape bench at 12 s of CPU,
trim search included, and the nominal extracted run at 25 s. You time both
with ``python3 -m botsine.budget sky130``. It has signoff write and run its
own extracted shape deck at tt with two mismatch samples, runs copies of the
nominal deck and of the first sample single-threaded with the kit's init
lines, and records the CPU time of each ngspice process in
``runs/budget_sky130.json``.

.. list-table:: CPU time of the extracted shape bench at tt, single-threaded
   :header-rows: 1

   * - run
     - commit 48e56cc
     - commit 5b269d0
     - commit 0e95b5d, trim drawn and searched
     - commit acdf6a2, ABSTOL 1e-10
     - cap
   * - nominal
     - 51.82 s
     - 14.06 s
     - 39.64 s
     - 24.52 s
     - 25 s
   * - mismatch sample 1
     - not timed
     - 12.12 s
     - 32.65 s
     - 20.78 s
     - 12 s

The figure of commit 48e56cc was made with
``python3 -m botsine.budget sky130 --out build/budget_before.json``, when the
command timed the nominal run alone. A sample then ran the same 64 periods
as the nominal run. Neither commit has the trim search, which adds up to
30 % to a sample, so the mismatch sample misses its cap already without it
and is listed in the open items. The nominal run should stay within its cap
with the trim.

The trim raised both figures about two and a half times at first. With
ABSTOL 1e-10 and CHGTOL 1e-13 (see below) the nominal run is back within its
cap by a margin that the spread of the timings covers, and a sample still
takes almost twice its cap. The search itself adds 35 % to a sample, against
the 30 % that the plan allows it: a copy of sample 1's deck at commit
513dbf2 took 26.12 s, and the same deck with its code fixed in place of the
search 19.27 s, timed side by side. Three held periods in place of four
would bring it near 28 %, at the cost of a read taken closer to the
latch's settling, and were not tried. Its drawing grew
the extracted netlist, and the search adds four transients of four periods.
In the first form of the search, which set the held input and the code with
``alterparam`` and ``reset``, the record at commit f2d1ee1 read 61.47 s and
55.83 s, because each ``reset`` re-read the extracted netlist and its
operating point then needed gmin stepping. The search now uses ``alter`` and
no ``reset``. An attempt to lighten the extracted vss network (section The
extracted vss network) found no layout change that made the run faster.

KLU has a hazard on this netlist. In the trimmed 30-sample runs of commit
9c39dbc at ss, tt and ff, four samples of 90 took 349 s to 579 s of wall time
where the median was 40 s to 48 s, with four runs side by side. In the
drift study, sample 5 at the ff process, 27 °C and 1.8 V ran for over 11
minutes of CPU with KLU, and a copy of that deck took 72 s with the Sparse
solver. The same sample at the ff corner with its 27 °C code (−7) fixed in
the deck ran for over 7 minutes with KLU, and 33 s with the code set to 0,
so the slow runs come with the trim switched on. With ABSTOL 1e-10 and
CHGTOL 1e-13 added, a setting that the solver study below had found within
its bounds (18.3 / 19.8 / 19.8 s at ss / tt / ff on the design before the
trim), the four slow samples of the 30-sample runs took 27 s to 68 s of CPU
and a typical one 24 s, against about 60 s with the Sparse solver. The
benches now run that setting. It moved those five samples' area figures by
at most 0.014 %, except sample 3 at ff, whose checking pair settled one step
away (code −6 against −7, a move of 0.30 %). These runs were copies of the
sample decks of commit 9c39dbc with the option line changed, and are not
kept.

Note that every CPU time here was taken on a shared machine beside other
runs. The chosen solver setting took 17.8 s at tt in the solver study below
and 14.06 s in the budget record, so a difference of a few seconds between
two settings does not rank them.

The extracted vss network
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts ``sine_shaper`` with Magic's full resistance extraction and
then removes every node that no device, port or capacitor uses, as long as
that does not link the remaining nodes more densely, so most of the vss
nodes that remain are device terminals. You tally the vss resistors by the
layout region of their ends with::

    signoff extract signoff/botsine_sky130.toml sine_shaper --to build/vss/sky130
    python3 -m botsine.vssnet sky130

The second command draws the layout again in a scratch folder to place each
node, so it must run on the sources that the extraction was made from. It
writes ``runs/vss_sky130.json``. At commit 0e95b5d, whose layout is that of
branch ``search``, it counted 1439 vss resistors between 357 vss nodes. A
resistor between two regions counts in both rows of the table.

.. list-table:: vss resistors by region at commit 0e95b5d
   :header-rows: 1

   * - region
     - resistors
     - nodes
   * - guard ring
     - 788
     - 33
   * - dummies
     - 577
     - 78
   * - signal devices
     - 441
     - 159
   * - trim units
     - 198
     - 54
   * - tracks and spines
     - 135
     - 14
   * - straps
     - 97
     - 8
   * - tap strips
     - 55
     - 2
   * - between cells
     - 26
     - 1
   * - trim reference
     - 16
     - 8
   * - shields
     - 0
     - 0

The guard ring holds few nodes itself, but a probe that is not kept found
its nodes to be the hubs left after the reduction, each linked to device
terminals across the cell. Four layout trials were committed, tallied and
reverted. Only the last was timed with ``python3 -m botsine.budget sky130``,
with its sources uncommitted but equal to its commit.

.. list-table:: Layout trials on the vss network
   :header-rows: 1

   * - commit
     - change
     - vss resistors
     - CPU, nominal / sample 1
   * - 0e95b5d
     - none (layout of branch ``search``)
     - 1439
     - 39.64 s / 32.65 s
   * - aa866bb
     - ring and strip taps at most 28 um apart instead of 20 um
     - 1317
     - not timed
   * - 6b59667
     - dummies with diffcov and polycov 20 and one via per terminal
     - 1428
     - not timed
   * - 1d6cab2
     - tap strip diffusion stops 0.3 um short of the ring's right side
     - 1243
     - not timed
   * - 63e5bfa
     - ring diffusion only around its tap contacts, with the two changes above
     - 973
     - 70.08 s / 65.88 s

Note that the run time does not follow the resistor count. In a copy of the
timed trial's deck with ngspice's resource report, which is not kept, the
run took more Newton iterations and rejected more timepoints than the
layout of branch ``search``. None of the trials was checked for DRC or LVS,
and none is kept.

Solver settings
~~~~~~~~~~~~~~~

Every bench runs with KLU, RELTOL 2e-3, ABSTOL 1e-10, CHGTOL 1e-13 and a
30 ps max step at a 5 ps print step (``option noinit klu reltol=2e-3
abstol=1e-10 chgtol=1e-13`` and ``tran 5p STOP 0 30p``). The
setting was chosen by ``python3 -m botsine.studies.solver sky130 --workers 3``
at commit cedae45, whose table is ``runs/solver_sky130.csv``. The study runs
signoff's extracted shape deck at ss, tt and ff with the reference settings
of commit 48e56cc (the Sparse solver, the default RELTOL of 1e-3 and a 20 ps
max step) and with 14 other settings. It takes the fastest setting, by CPU
time summed over the three corners, whose rms_error_pct and
area_mismatch_pct stay within 0.1 and whose phase_error_deg stays within
0.5° of the reference at every corner, with decision_errors unchanged. It
then runs the ripple bench at that setting, which must keep cm_ripple_pct
within 0.1 % of Idc.

.. list-table:: Shape bench settings against the reference, commit cedae45
   :header-rows: 1

   * - setting
     - CPU ss / tt / ff (s)
     - largest change of rms_error_pct / phase_error_deg / area_mismatch_pct
     - verdict
   * - reference (Sparse, 20 ps)
     - 57.1 / 56.4 / 55.6
     -
     - reference
   * - KLU
     - 27.6 / 25.8 / 29.3
     - 0.000 / 0.000 / 0.000
     - within
   * - Sparse, 40 ps
     - 43.9 / 48.6 / 49.0
     - 0.154 / 0.141 / 0.002
     - outside
   * - KLU, RELTOL 2e-3
     - 26.8 / 34.6 / 37.9
     - 0.000 / 0.002 / 0.001
     - within
   * - KLU, ABSTOL 1e-10, CHGTOL 1e-13
     - 31.4 / 29.4 / 30.2
     - 0.000 / 0.000 / 0.000
     - within
   * - KLU, 25 ps
     - 24.7 / 23.6 / 24.1
     - 0.032 / 0.037 / 0.001
     - within
   * - KLU, 30 ps
     - 21.4 / 24.6 / 33.1
     - 0.067 / 0.055 / 0.001
     - within
   * - KLU, 40 ps
     - 19.6 / 16.8 / 20.1
     - 0.154 / 0.141 / 0.002
     - outside
   * - KLU, 60 ps
     - 21.3 / 25.3 / 26.3
     - 0.322 / 0.491 / 0.025
     - outside
   * - KLU, TRTOL 14, 40 ps
     - 15.2 / 17.3 / 19.4
     - 0.154 / 0.136 / 0.003
     - outside
   * - KLU, Gear, 40 ps
     - 17.3 / 16.1 / 26.8
     - 0.363 / 0.663 / 0.006
     - outside
   * - KLU, 30 ps, 10 ps print step
     - 23.3 / 25.3 / 20.2
     - 0.068 / 0.058 / 0.001
     - within
   * - KLU, RELTOL 2e-3, 30 ps
     - 18.2 / 17.8 / 20.5
     - 0.067 / 0.055 / 0.001
     - fastest, chosen first
   * - KLU, RELTOL 2e-3, ABSTOL 1e-10, CHGTOL 1e-13, 30 ps
     - 18.3 / 19.8 / 19.8
     - 0.067 / 0.055 / 0.001
     - within, in use since the trim
   * - KLU, RELTOL 2e-3, 60 ps
     - 17.7 / 22.3 / 25.2
     - 0.329 / 0.580 / 0.023
     - outside

KLU alone halves the time and leaves every figure as it was. The rest of the
gain comes from the max step. A TRTOL of 14 gives nearly the figures of the
plain 40 ps step, so truncation error limits few steps and the max step sets
the time step. At 40 ps rms_error_pct moves by 0.154 at ff, so
30 ps is the longest step within bounds. Of the figures that the study
does not judge, the chosen setting moves depth by 0.002 and envelope_h3_pct
by 0.10 to 0.17 % (most at ff), so records made before it, such as the
parity records, must be made again. The fastest setting and the one with
ABSTOL and CHGTOL loosened as well differ by 1.4 s over three corners, which
is within the spread of the timings. The second is in use, because the first
ran some trimmed samples ten times longer (section Benches and run time).

At the chosen setting the ripple bench gives cm_ripple_pct of 3.970 / 3.030
/ 1.709 % at ss / tt / ff against 3.959 / 3.010 / 1.685 % with the reference,
a change of 0.024 % of Idc at most, and its CPU time falls from 30.6 / 30.5 /
30.6 s to 13.2 / 9.9 / 10.6 s. The supply bench takes the same setting and
was not compared. The envelope fit of ``botsine.measure`` refuses a
condition number above 500, because RELTOL 2e-3 lets the samples carry twice
the relative error of the default.

Window of a mismatch sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a Monte Carlo sample signoff sets MC_MM_SWITCH to 1, and to 0 in a
nominal run. The shape deck reads the switch with ``.csparam`` and, in a
sample, measures 52 periods after the 8 settling periods instead of 64. The
deck writes the settling and measured period counts that it ran to
``shape_window.dat``, and ``python3 -m botsine.measure shape`` measures that
window. The measurement fails when the record is missing or garbled, or when
it disagrees with a ``--settle`` or ``--periods`` that you give. Nominal runs
keep the full window, so their figures do not change. A kit must name its
mismatch switch in ``botsine/benches.py`` before its shape bench can be
rendered, and only SKY130 does so far.

The count was chosen by ``python3 -m botsine.studies.window sky130
--workers 3`` at commit 9aef0e9, whose table is ``runs/window_sky130.csv``.
The study runs ``signoff sim`` on a copy of the configuration with five
samples (seeds 1 to 5) at tt and ff, once with the full window and once for
each shorter window. It takes the fewest periods whose area_mismatch_pct is
within 0.1 % of the full window's on every sample, with every figure still
printed.

.. list-table:: Largest change of area_mismatch_pct from the 64-period window over five samples, commit 9aef0e9
   :header-rows: 1

   * - measured periods
     - tt (%)
     - ff (%)
     - verdict
   * - 32
     - 0.111
     - 0.084
     - outside
   * - 44
     - 0.109
     - 0.068
     - outside
   * - 52
     - 0.082
     - 0.045
     - chosen
   * - 60
     - 0.082
     - 0.044
     - within

Every change is negative, and it is nearly the same on every sample of a
corner. A pulse's area depends on its place in a run of equal bits, so the
figure follows the mix of pulses in the window, and the last periods of the
64-period sequence raise it by about 0.1 % over any shorter window. Every
figure was printed at every window.

The ss corner was compared afterwards at 52 periods alone, with
``python3 -m botsine.studies.window sky130 --corners ss --periods 52 --out
runs/window_sky130_ss.csv --workers 3`` at commit aa73629. Its largest
change is 0.0996 % (sample 1), within the bound by only 0.0004 %, so a window
shorter than 52 periods should not be taken for ss without a new comparison.
