Design review
=============

When the plan for the sine-shaping mixer, its comparator latch and its delay
buffer was reviewed, nine faults were found. Each one is listed below with the
case that shows it, its severity, the fix, the test or run that covers the fix,
and whether the fix is built or still open. While an open fix makes a signoff
item fail, that item must stand in ``signoff/pending``, which ``make test``
prints at the end. The figures in the failing cases of the first table are
those of the review. The project holds no run that reproduces them, and the
status column names the project's own runs where there are any.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The supply row missed the mixer's tail current. The bench held the
       output nodes with sources to ground, so 2·Idc never passed through the
       VDD source. At Idc = 0.8 mA, idd_ma read 1.52 mA against a real total
       of 3.12 mA.
     - High
     - The output sources hang from the VDD node, with a value of
       vdd − vout.
     - At tt, idd_ma less the latch, buffer and bias currents equals 2·Idc
       from the ripple bench within 1 %. A measure test whose waveform leaves
       out the output term must fail.
     - Built
   * - R2
     - The optimiser never saw mismatch, and M5/M6 mismatch enters the pulse
       area one for one. The 3σ error is about 20 % for a 4/0.15 µm pair,
       3 % for 10/0.5 µm and 1.5 to 2.4 % for 16/1 µm.
     - High
     - Pelgrom coefficients for each kit, an analytic mismatch constraint in
       the optimiser, long and large M5/M6, and a 30-sample shape run when
       the sizes are re-run.
     - The sizing run, then 30 signoff samples at each corner.
     - Open. The 30-sample signoff row runs now, and the Pelgrom tables are
       built (``data/mismatch/``). The first cut uses them, and the
       optimiser's constraint follows.
   * - R3
     - The latch offset (σ of 8 to 16 mV) exceeds the smallest overdrive of
       10 mV. Monte Carlo misread about 4 of 64 bits and reported 25 %
       mismatch for a perfect mixer.
     - High
     - Each pulse is classified by the received bit, and decision_errors is
       reported separately.
     - A measure test with one flipped bit reads 0 % mismatch and one
       decision error.
     - Built in botsine.measure
   * - R4
     - The old headroom rule placed CLKD near 0.1 to 0.36 V at the SKY130 ss
       corner.
     - High
     - Two bounds from a DC operating point at ss. The CLKD crest must not
       exceed V(bit high) − Vgs(M3) + Vth(M1), and the trough must not fall
       below Vgs(M1) + Vdsat(tail).
     - A DC operating-point test at ss holds M1, M2 and the tail in
       saturation at crest and trough.
     - Built. The test is a listed miss on the present sizes: at ss on the
       schematic M1 and M2 run in triode at the CLKD crest (M1 at Vds
       0.068 V against Vdsat 0.190 V, M2 at 0.092 V against 0.172 V), while
       the tails stay saturated. These are the figures of
       ``python -m pytest -q -s tests/test_headroom.py`` at commit ae71e5b.
   * - R5
     - The gilbert_cell patch changed only the template, while SKY130
       simulates the extracted layout.
     - Medium
     - A patch that changes the circuit also changes the layout writer, and
       its build remakes both.
     - The faults check of signoff on SKY130.
     - Built. The gilbert_cell fault patches the template and the layout
       writer.
   * - R6
     - Swapping the buffer load to a nearby resistor type moves the buffer
       delay too little (+1.1 % and −1.5 % for res_xhigh_po).
     - High
     - The replacement is chosen by a buffer-only run at ss and ff over
       every resistor type (res_generic_po or res_iso_pw on SKY130).
     - A buffer-only test and the faults check of signoff.
     - Open. The buffer_load_type fault is not built yet.
   * - R7
     - On SG13G2 the master-slave latch's delay spread from 10 to 200 mV of
       overdrive was at least 41 ps at ss, against 17 ps for the whole 20°.
     - High
     - A preamplifier ahead of the master latch, and the 20° shared out as
       10° for tracking, 6° for overdrive and 4° for mismatch and layout.
     - The latch_delay bench at three corners.
     - Built in part. The preamplifier is in the latch, and the latch_delay
       bench is open.
   * - R8
     - The mismatch row ran at tt only, where 3σ was 2.14 % (2.56 % at ff).
       A limit on the maximum alone also missed the low end, which fails by
       its sign.
     - Medium
     - 30 samples at each of ss, tt and ff, with mean ± 3σ within ±2 %.
     - CI's signoff run, and later ``make mc`` with 300 samples.
     - Built. The row runs 30 samples at each of ss, tt and ff in CI's
       signoff run.
   * - R9
     - The CI budget did not close on the old ceilings. Measured shape runs
       take 6.3 s on the schematic and 7.9 to 8.9 s with parasitics.
     - Medium
     - A budget on measured times, with caps of 10 s (schematic) and 15 s
       (extracted) on the short shape run, about 34 minutes on 2 cores.
     - The per-step times in CI's log.
     - Open. The short shape run at tt took 34.8 s of ngspice CPU time on
       the extracted layout, over the 15 s cap, with the solver step held to
       20 ps (``runs/budget_sky130.json``, made by
       ``python3 -m botsine.budget sky130`` at commit 2b9f77c). Earlier timings
       of 2.6 s on the schematic and 24.6 s after extraction, written in at
       commit aac6eeb, came from runs that the project does not keep. The
       extracted netlist keeps each finger as a transistor, and its vss
       network was the main cost before the layout merged it (6 minutes a
       run).

Cases from a later reading of the plan
--------------------------------------

.. list-table:: Cases found later
   :header-rows: 1
   :widths: 40 45 15

   * - Failing case
     - Fix
     - Status
   * - A latch that ignores weak inputs, or inverts them, passes every row,
       because the shape figures use the received bits and decision_errors
       has no limit.
     - In every run without mismatch, the shape bench's post script
       withholds its figures on any decision error, so every shape row
       fails. With the latch's outputs swapped, a run of the shape bench at tt on
       the schematic (``python3 -m botsine.simulate``) gave
       the same rms error (5.93 %) and phase error (4.96°) as the correct
       wiring, and 27 decision errors. These figures were written in at commit
       88bd0d1, whose sizes are the first SKY130 sizing, and the run is not
       kept in the project. The fault ``latch_outputs_swapped`` plants that
       wiring and must fail the envelope phase row. A separate
       row on decision_errors can't stand in the configuration yet, because
       signoff fails every row of a bench whose cells lack a layout, and the
       locked list of open items has no row for it.
     - Built
   * - The wires from the latch to the mixer are in no extracted view and can
       use up the phase margin. A 100 µm wire costs about 18 ps, or 6.5° at
       1 GHz.
     - The SKY130 benches load each bit net with 20 fF of wire capacitance,
       which moved the phase error at tt from 1.29° to 4.96° in a run of the
       shape bench on the schematic, with the first SKY130 sizing (written in
       at commit 88bd0d1, from a run that the project does not keep). An
       assembly cell with both cells placed and their bit and clock wires
       drawn and extracted comes with the latch's layout.
     - Open (``botsine:layout:assembly``)

Found while sizing the first cut
--------------------------------

.. list-table:: Faults found in simulation
   :header-rows: 1
   :widths: 40 45 15

   * - Failing case
     - Fix
     - Status
   * - The plan makes M5/M6 long so that their split matches, at the cost
       of drain capacitance only. Their gate capacitance also loads the node
       that carries I2, and the common-mode ripple at fs follows the
       difference between the I1 and I2 path delays. Beside M3/M4 at
       L = 0.25 µm, M5/M6 at L = 0.5 µm gave 7.4 % to 17.1 % ripple and at
       L = 1 µm 28.5 % to 46.9 % (the quad sweep ``sky130_quad1.csv`` on the
       schematic, at commit 2717197). At 100 µA a device no M5/M6 up to
       L = 1 µm reaches a 3σ split of 2 % in these models, the least being
       3.1 % (``python3 -m botsine.studies.split_mismatch sky130`` at commit
       681f39a).
     - M3/M4 take the same length as M5/M6 and twice their width, so that
       the two nodes have equal time constants. The first SKY130 sizing
       (commit d4c8ef8) used L = 0.5 µm. A quad that meets both the mismatch
       and the ripple rows is left to the optimiser.
     - Open
   * - A fitted envelope delay just under one period labels each received
       bit with the next sampling edge, and the latency search from 0 to 3
       periods then counted 29 decision errors for a correct latch.
     - The latency search includes -1, with a test of a minimum 2 ps before
       the edge.
     - Built

Found while building the model and the tables
---------------------------------------------

.. list-table:: Faults found in simulation
   :header-rows: 1
   :widths: 40 45 15

   * - Failing case
     - Fix
     - Status
   * - The project's runner wrote only the kit's parameter and model files,
       without the per-corner files of ``corners/`` and ``rescap/`` and without
       the ngspice settings that signoff uses. Under that model set an
       nfet_01v8 of 2 µm fingers at L = 1 µm failed the BSIM4 parameter
       checks (Dsub negative), so the first block avoided those sizes and
       ``test_bad_bin_is_caught`` planted one. With signoff's model lines the
       same device loads at ss, tt and ff, as does one of 3 µm fingers at
       L = 0.15 µm at ff.
     - The runner writes the init lines and the corner's model lines from the
       kit file, as signoff writes them. ``test_project_run_reproduces_signoff``
       holds one run of the shape deck at tt within 0.01 of ``signoff sim``
       (12.6272 % against 12.627 % at commit ae71e5b, from
       ``python -m pytest -q -s tests/test_runner.py``).
       ``test_bad_bin_is_caught`` now plants a width below the kit's smallest
       bin.
     - Built
   * - A pulse-area 3σ of 1 % from M5/M6 alone needs a gate area of 316 µm²
       per device on SKY130 and 872 µm² on SG13G2, because a larger device
       runs at a lower current density and a higher gm/ID. Its gate
       capacitance puts the I2 node's time constant at 834 ps against 8.9 ps
       for the I1 node on SKY130 (1.36 ns against 17 ps on SG13G2), far past
       the 5 % ripple row. With the ripple held to 5 % beside the first cut's
       M3/M4, the predicted 3σ is 5.5 % on SKY130 and 9.8 % on SG13G2. These
       are the figures of ``botsine size --first-cut --kit KIT`` at commit
       0aedc60, on the 1000-pair mismatch tables.
     - Recorded by the first cut (``botsine size --first-cut``), which prints
       both figures. The conflict stays with the optimiser, which sizes
       M3/M4, M5/M6 and their nodes together.
     - Open


Second round: the revised circuit plan
--------------------------------------

After the first SKY130 cut missed the shape row, the plan's sections on depth,
headroom, matching, the located minimum and the runner were revised and read
once more. Five faults came out of that reading. Their numbers came from
simplified models, and the status column says which have had their ngspice
run in this project.

.. list-table:: Faults of the revised plan
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R10
     - A last buffer stage that steers its tail fully, rounded by poles,
       does not make the depth track. With two poles at ωRC = 1 the
       fundamental goes as I·R/(1 + (ωRC)²), so R cancels and m follows
       1/R, about 0.88 at ss and 1.14 at ff. Poles far above fs leave a 3rd
       harmonic of 10 % or more.
     - High
     - A replica of the lower pair at full steering sets the CLKD amplitude,
       through a peak detector and a loop or a DC replica of the last stage,
       with the depth given its own ±5 % share of the shape budget.
     - ``depth`` printed by the shape bench at ss, tt and ff after
       extraction, within 0.95 to 1.05.
     - Open. The shape bench prints ``depth``. The open-loop buffer gives
       0.91, 0.92 and 1.00 at ss, tt and ff after extraction at commit
       a0a387f (see :doc:`design`), and no replica is built yet. The split
       of the shape error (``python3 -m botsine.decompose sky130`` at the
       same commit) gives the envelope's mean and depth 1.16 % to 2.20 % of
       peak, so a tracked depth alone would leave 2.91 % to 3.85 %.
   * - R11
     - A capacitance on n1 to match n2's time constant lifts the output floor
       near the envelope minimum from 0.04·Idc to 0.16 to 0.19·Idc, 4 to
       5 % of peak, because M3 carries little current there.
     - High
     - No capacitance on n1. M3/M4, M5/M6 and their nodes are sized
       together, and a conflict is listed with the best figures.
     - The shape, ripple and 30-sample pulse-area rows at three corners.
     - Open. No capacitance is placed on n1. The conflict stands: M5/M6 at
       L = 1 or 2 µm, which the pulse-area row needs, gave 18 % to 81 %
       ripple in a sweep of the quad (see :doc:`design`).
   * - R12
     - Charging every transition the further of the fitted and the located
       minimum costs 6° to 13° for a skewed pulse, and a split error of
       M5/M6 gives one polarity two zeros, so a parabola on ``|I_diff|`` picks
       either.
     - High
     - The located minimum is the midpoint of the 25 %-of-peak crossings of
       b·I_diff, averaged over both polarities, and the phase shares are 8°,
       5°, 3° and 4°.
     - Measure tests of a skewed pulse with a known gap and of a split error
       that must not move the located minimum.
     - Built
   * - R13
     - Bit feedthrough through the gate-drain overlap of a wide M3/M4 was not
       in the shape budget, and M5/M6 on VB cannot cancel it as a Gilbert
       cell's second quad does.
     - Medium
     - Cross-coupled neutralising devices of M3's size, bitn to outp and bitp
       to outn.
     - A shape run with and without them at tt.
     - Built. After extraction at tt, rms_error_pct fell from 7.17 % to
       6.43 % with XM7/XM8 (``signoff sim ... shape --corner tt`` at commits
       e45554c and 3d43c9e).
   * - R14
     - spicelib adds ``-D ngbehavior=kiltpsa`` to every ngspice call, under
       which SG13G2's corner library fails to load, and a plain ``ngspice -b``
       of signoff's deck read 12.38 % where signoff read 12.05 %. That was
       the hand cut of commit f983430, in a run that the project does not
       keep.
     - Medium
     - The runner writes each kit's init lines as signoff's runs have them.
     - ``test_project_run_reproduces_signoff`` on each kit.
     - Built on SKY130. The runner does not use spicelib yet, and the
       SG13G2 test waits for that kit's cells.

The first SKY130 cut was taken apart at tt on the schematic, each impairment
added alone to an ideal waveform. That analysis ran outside the project and
is not reproduced here.

.. list-table:: Parts of the shape error at commit 6e26379
   :header-rows: 1

   * - Part
     - Measured
     - RMS error alone, % of peak
     - Status
   * - depth
     - m = 1.23, CLKD 0.57 V against about 0.27 V to steer fully
     - 8.2
     - Open (R10)
   * - clipping of the lower pair
     - I1's 2nd and 3rd harmonics 13.5 % and 13.3 %
     - 6.9
     - Open
   * - CLKD's own distortion
     - h2 0.7 %, h3 2.1 %
     - 0.8
     - Open
   * - steering
     - the bit within 80 % of zero for about 110° of each period
     - 4.7
     - Open. ``steer_deg`` reads 62° to 107° after extraction in the
       sweeps of :doc:`design`.
   * - phase
     - I1's minimum 34° before the bit edges
     - 0.5 to 1.9
     - Built. The phase row is met at every corner after extraction.

Third round: agreement of the two views
---------------------------------------

After the first sizing on the extraction, the plan gained a section on the
agreement of the schematic and the extraction. Two of the faults of that
reading belong to this part.

.. list-table:: Faults of the third round on agreement
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R17
     - The design rested on wiring. About 50 fF of CLKD wiring shrank and
       rounded CLKD, and the sizes were tuned on the extraction, so the
       schematic read 12.6 % to 14.0 % of peak and 24° to 31° against 3.65 %
       to 4.03 % and 4° to 9° after extraction. At ωRC = 3 a fifth more
       capacitance on CLKD moves the depth by 0.19 and the phase by 3.5°.
     - High
     - Every capacitance that shapes CLKD or sets the time constant of n1,
       n2 or the bit nets is a drawn device, the wiring on those nets stays
       within a sixth of the node, and with the pole below fs the depth is
       held by a loop on CLKD's own amplitude.
     - ``runs/wiring_sky130.csv`` with
       ``test_wiring_stays_within_a_sixth_of_the_net``, and
       ``runs/parity_sky130.csv`` with
       ``test_committed_record_holds_its_bounds``.
     - Open. CLKD now takes a short balanced route and a 2.4/1 um MOS
       capacitor, and the cells carry their junction areas, so the device
       capacitance agrees between the views. CLKD's wiring fell from 52 fF
       to 32 fF (35 % of the node), n1 and n2 keep 41 fF and 37 fF, and the
       depth differs by 0.20 to 0.29 between the views. Three attempts at a
       sixth on CLKD lost the shape row at one corner or more, because the
       open-loop buffer cannot swing a larger node within the headroom at
       ss (:doc:`design`, Drawn capacitance in place of wiring). The depth
       loop is not built.
   * - R18
     - CI's smoke run of 8 TPE evaluations was to be drawn, extracted and
       held to the agreement bounds. Optuna's TPE draws its first 10 trials
       at random, so that point is one of 8 random sizings, which no design
       made agree, and CI would pass or fail by the seed.
     - High
     - Only the best point of ``make size`` and ``make reach`` is drawn and
       extracted. CI's smoke run compares the fresh-process figures on the
       schematic only.
     - The optimiser's re-run tests and the ``make reach`` record with its
       layout figures.
     - Open. The optimiser, its re-run and ``make reach`` are not built yet,
       so nothing is drawn from a search.

Third round: trim and bench run time
------------------------------------

The same reading gave two faults on the trim of the right pair and on the
benches' run time.

.. list-table:: Faults of the third round on the trim and the benches
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16
     - The trim nulls only the static split. At tt the rest was put at
       √(1.71² − 1.61²) ≈ 0.58 % σ (1.73 % at 3σ), and the same share at ff
       would leave 2.47 % at 3σ with a perfect trim, before the split drifts
       between a 27 °C trim and −40 °C. The plan's ±1 % expectation had no
       basis.
     - High
     - The remainder is measured first, by nulling each sample's static split
       in post-processing, and held at or below 0.6 % σ at every corner. The
       code is found at the corner's own conditions, as a power-up
       calibration would, and the drift from a 27 °C calibration is a study
       figure for the datasheet.
     - ``python3 -m botsine.studies.remainder sky130``
       (``runs/studies/remainder_sky130.csv``), the trimmed 30-sample band of
       CI's ``signoff run``, and ``python3 -m botsine.studies.trim_drift
       sky130`` (``runs/studies/trim_drift_sky130.csv``).
     - Built. Before the trim the remainder's σ was 0.19 / 0.15 / 0.16 % at
       ss / tt / ff after extraction (commit 5d24d1b), within the 0.6 %
       bar, so no contributor was resized. The trimmed 30-sample bands are
       −0.80 to 0.48, −0.65 to 0.39 and −0.74 to 0.51 % at ss, tt and ff
       (CI's run at commit a0f85cb). A
       27 °C calibration holds at ss (drift σ 0.17 %) but not at ff (drift
       σ 2.21 %, band −7.19 to 5.53 % over 10 samples, commit 53acdc9), so
       the code must be found at the operating temperature.
   * - R19
     - With the trim, a 34.8 s extracted sample grows to about 45 s, and the
       SKY130 Monte Carlo to 34 minutes on two cores. With SG13G2 and the
       re-run, CI reaches 57 to 67 minutes before the latch's layout. A
       shorter window alone leaves the trim transients (about 8 minutes)
       untouched.
     - High
     - Trim transients of at most four periods, an extracted Monte Carlo
       sample within 12 s of CPU with the trim, the nominal extracted run
       within 25 s, and the budget table recomputed from measured figures
       with the latch's layout in place.
     - ``runs/budget_sky130.json`` with
       ``test_committed_record_holds_the_caps_of_the_review``, and CI's
       per-step times on two cores.
     - Open. The held transients are four periods long, and the benches run
       KLU with a 30 ps step and a 52-period sample window. With the trim
       drawn and searched, the nominal extracted run takes 24.52 s, within
       its cap, and a mismatch sample 20.78 s, over its cap (commit
       acdf6a2). The latch's layout, SG13G2 and the budget table are not
       built yet.
