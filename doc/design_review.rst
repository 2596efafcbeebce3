.. ----------------------------------------------------------------------
..  design_review.rst    review findings and the checks that cover them
.. ----------------------------------------------------------------------

===========================
miltile design review table
===========================

The review table holds every fault that the design review and the second
review found in the plan of ``cdac6`` and ``strongarm``. Each row gives
the failing case, its severity, the fix taken into the plan and the test
or sign-off run of this repository that covers it. A row that no test
covers yet names the part of the order of work (the architecture,
Section 10) that will cover it.


1. Sources of the findings
==========================

Rows R1 to R10 and M1 to M7 come from the design review of the first
plan. Its numbers were obtained by hand calculation, by short ngspice runs
on the kit's models with lumped stand-ins and by a quick run of the
behavioural model. They were not obtained from the project's netlists.

Rows S1 to S3 come from the second review, which read the plan and
simulated nothing. Its cases are cited as second review, case 1 to case 3.

The severity of rows R1 to M7 is the one given by the design review.
The second-review cases are rated serious here, because each of them can
fail a binding row.


2. Findings of the design review
================================

The findings of the design review and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A common-source pair cell used for the NMOS latch pair joins the two
       drains of the input pair. The input then has no effect on the
       decision, and the offset bench finds nothing.
     - serious
     - The pair cell draws one common source or two separate sources. The
       NMOS latch pair uses separate sources (the architecture, Section 4).
     - Covered for the cell. ``sa_latch_n`` is the pair cell with two
       sources, and ``test_latch_sources_are_apart`` in
       ``tests/test_strongarm_cells.py`` reads its two source nets back
       from the GDS and from the written schematic (one net in the
       common-source cells). signoff's LVS of the cell passes. The
       offset and decision benches follow with the comparator
       schematic.
   * - R2
     - A study model with two independent arrays lands about 3 dB above
       the published SFDR means, and 9 of the 16 rows fall outside their
       windows.
     - serious
     - One array at σu is the main model. The two-array result is a side
       result with its own label (the architecture, Section 6).
     - Not covered yet. The behavioural study will carry a test that one
       array at σu = 0.2 % lands in the Table I window, and it prints the
       16 stretch rows.
   * - R3
     - Bit 0 and the terminating unit are single units, and the centre of
       the 8 by 8 core is a grid corner. A centroid limit of a tenth of a
       pitch therefore rejects every map, and the dummy-ring fault has no
       passing baseline.
     - serious
     - Groups of one unit must lie in the central 2 by 2. Bit 0 and the
       terminating unit take one diagonal and bit 1 the other (the
       architecture, Sections 3.5 and 7).
     - Map tests in ``tests/test_map.py``:

       - ``test_centroids_and_single_units`` (committed map passes)
       - ``test_single_unit_outside_central_square_fails``
       - ``test_two_unit_group_shifted_one_pitch_fails``
       - ``test_centroid_just_past_a_tenth_fails``
       - ``test_centroid_inside_a_tenth_passes``
       - ``test_committed_map_is_the_generator_output``

       The rule deck ``miltile.matching`` reads the map back from the
       labels of the built GDS and applies the same rules
       (``tests/test_matching.py``, swapped labels case).
   * - R4
     - A conversion ends with every plate at VREFP and the next VIN is 0.
       When SAMPLE rises, TOP falls to about -0.53 V (2.6 V in the reverse
       case, 2.8 V at ff), which forward-biases and overstresses the top
       switch.
     - serious
     - D returns to mid-code before SAMPLE_TOP and SAMPLE (the
       architecture, Section 3.2). New binding row ``top_range``.
     - Covered by the range bench on the extracted block at every
       corner (row ``top_range``, ``cdac6`` datasheet, Section 9). With
       D at mid-code before sampling, the published 11.5 ns from
       SAMPLE_TOP to SAMPLE and make-before-break slices at the end of
       sampling, TOP stays within 1.43 mV of the rails at worst
       (ss_cold).
   * - R5
     - At ss, -40 °C and 1.62 V a regular 1 µm top switch to VCM is about
       380 kΩ and a VIN gate at mid-rail about 360 kΩ. With the whole
       array the tracking time constant is 74 ns even at 20 µm, and a
       full-scale input step needs 770 ns. The previous residue stays on
       TOP.
     - serious
     - Switches sized at ss_cold with lvt devices (L ≥ 0.5 µm) or a
       bootstrapped gate, for 24 ns or less. Corner ss_cold added to the
       lock. New binding row ``tracking`` (the architecture, Sections 2
       and 3.4).
     - Covered by the settling bench on the extracted block at every
       corner (row ``tracking``, ``cdac6`` datasheet, Section 7): a
       full-scale input step settles on TOP and every plate in 47.7 ns at
       worst (ss), 39.4 ns at ss_cold.
   * - R6
     - Timed from the clock edge to an output crossing VDD/2, the decision
       reads 0.33 ns at zero input, because both outputs cross during the
       common-mode discharge. A wrong decision reads the same. At
       +VDD/32768 the losing output may not cross at all, and its failed
       measure voids the run.
     - serious
     - Decision time ends when the output difference exceeds 0.8·VDD with
       the sign of the input, worst of both polarities. A wrong sign
       prints no figure (the architecture, Section 5).
     - Not covered yet. The StrongARM benches will run the decision bench
       at both polarities and a zero-input case that must not give a
       figure in time.
   * - R7
     - No release can be cut. The comparator's binding rows must hold
       after extraction, and the plan had no comparator layout.
     - serious
     - The comparator layout is part of the first release (the
       architecture, Sections 1 and 10).
     - Not covered yet. The ``strongarm`` sign-off run, once the
       comparator layout is built.
   * - R8
     - The noise figure was the rms about VCM, which contains the top
       switch's charge-injection pedestal (1.5 to 4 mV, 30 to 70 times the
       limit). No event count was set, and the noise of the VIN gates (2 to
       40 % of the sampled charge noise) was left out.
     - serious
     - Standard deviation about the mean over at least 60 events. trnoise
       in series with the top switch and every VIN gate, NT at most a
       fifth of the gate's RC. Hand values per corner (the architecture,
       Sections 3.3 and 5).
     - Covered. The ``noise`` bench of the sign-off run
       gives the standard deviation about the mean of 60 events, with
       sources sized by ``.noise`` in series with the top switch and in
       Norton form across every VIN gate, at NT of a fifth of the
       smallest RC (``cdac6`` datasheet, Section 10). Each corner is
       compared with kT/C of its own TOP capacitance, and the stand-in
       tests of ``tests/test_noise.py`` hold the bench to the hand value.
       The 250 events at the hot, low-capacitance crossing ff_hot gave
       38.0 µV against 41.4 µV of kT/C (run NL2, ``cdac6`` datasheet,
       Section 10.4).
   * - R9
     - A 64-step transient of the linearity bench takes about 260 s. Three
       corners and 40 samples cost about 3 hours of CPU, far beyond the CI
       budget, and one operating point a unit for AC costs more.
     - serious
     - Weights by AC on a deck built from the extracted capacitors, with
       the kit's MIM subcircuits kept for mismatch. One full-netlist
       transient at tt is the second method (the architecture, Section 5).
     - The ``linearity`` bench reads the extracted capacitors and kit MIM
       instances of the block and finds the 64 weights by AC in one
       ngspice run, so 4 corners and 40 samples take under a minute of
       the sign-off run (``cdac6`` datasheet, Section 11). The comparison
       with the full-netlist transient is recorded there.
   * - R10
     - An input pair of 16 µm by 0.3 µm with no added integration
       capacitance gives 200 to 300 µV of input noise, 4 to 6 times the
       50 µV stretch row.
     - serious
     - The row needs gm·T near 4.4e-12. It is expected to stay unmet until
       the integration nodes are loaded, and is then listed as a miss with
       its best figure (the architecture, Section 4).
     - Not covered yet. The comparator noise bench (StrongARM schematic
       and benches), with the figure printed and the miss listed.
   * - M1
     - With 63 identical slices and 64 identical units, LVS matches
       wherever D[i] is wired. A wrong map passes LVS, the DNL figure and
       the rule deck.
     - minor
     - Every bottom plate is a labelled port ``B[i]`` of the array cell,
       and the rule deck compares their positions with the committed map.
     - The plates are met3 ports ``B[0]`` to ``B[63]`` of
       ``cdac6_array``, and LVS in ``signoff run signoff/cdac6.toml``
       matches 100 devices and 66 ports (TOP, VSS, ``B[0..63]``). The
       rule deck ``miltile.matching`` (``make check-matching``) compares
       every label with the tab of its unit in the committed map, and
       ``tests/test_matching.py`` shows a label moved by one pitch, a
       swapped pair and a missing or doubled label caught.
   * - M2
     - A unit-dropped fault that removes only capm leaves via3 as a plain
       met3 to met4 via, which shorts TOP to that bottom plate.
     - minor
     - The fault removes capm and via3 and keeps the met3 plate. The
       expected result is a DNL near -1 LSB6 at code 32.
     - The fault ``msb_unit_dropped``
       (``tests/faults/msb_unit_dropped.patch``) drops capm and via3 of
       the first bit-5 unit and keeps its plate. The ``faults`` check of
       ``signoff run signoff/cdac6.toml`` shows it caught by lvs and, as
       ``msb_unit_dropped_dnl``, by the DNL row (0.94 to 0.96 LSB6 at the
       four corners).
   * - M3
     - A full step of all plates in the parasitic bench drives TOP to
       2.6 V or -0.8 V, where the switch clamps it, and the ratio reads
       26 % instead of 5 %. The measured ratio is 1 + Cp/C, and a static
       VSUB counts the terminating unit as parasitic.
     - minor
     - Steps of 10 mV with all D high and VSUB stepped, printing
       (ratio - 1) × 100.
     - The ``parasitic`` bench steps VREFP and VSUB together by 10 mV
       with every D high and TOP floating, and prints (ratio - 1) × 100.
       Row ``top_parasitic`` is met at every corner in
       ``signoff run signoff/cdac6.toml`` (3.3 % to 4.2 %).
   * - M4
     - Dummy top plates can be tied upward only through met4, which the
       plan kept for TOP, and a closed VSS ring on met4 shuts TOP in.
     - minor
     - TOP leaves the array on met5 through one via4 on the north stub of
       an edge unit. Dummy top plates are joined on met4 around the ring
       and shorted to their met3 bottom plates, all on VSS.
     - DRC (the kit's KLayout deck and Magic's full rules) and LVS of
       ``cdac6_array`` pass in ``signoff run signoff/cdac6.toml``.
   * - M5
     - An ``.op`` of the StrongARM with the clock high settles in the
       latched state, and noise sources sized there are wrong.
     - minor
     - ``.noise`` with the input pair biased at the integration midpoint.
     - Not covered yet. The comparator noise bench (StrongARM schematic
       and benches).
   * - M6
     - xschem started from the repository root ignores
       ``xschem/xschemrc``, writes "IS MISSING" for every symbol and still
       exits with 0.
     - minor
     - xschem runs with ``--rcfile xschem/xschemrc``, and the build fails
       on "IS MISSING".
     - The Makefile fails the netlist target on "IS MISSING".
       ``tests/test_netlist.py`` runs that target with a broken rcfile and
       expects a failure.
   * - M7
     - With the default reltol of 1e-3, TOP converges only to within
       0.8 mV, far coarser than VDD/32768.
     - minor
     - ``reltol=1e-5`` in the settling bench, with the extra time points
       counted in the CI budget.
     - Covered. ``tb_settling.sch`` runs with ``reltol=1e-5``
       (``cdac6`` datasheet, Section 7.1), and its time in the sign-off
       run is counted in the CI budget (``cdac6`` datasheet, Section 11).


3. Cases of the second review
=============================

The cases of the second review, the rules adopted for them and their
status are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 24 18 14

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
     - Status
   * - S1
     - Second review, case 1 (the architecture, Sections 3.2, 3.4 and 5).
       At VIN = 0 TOP sits at VDD at mid-code. The SAR loop then clears
       bit 5 (32 units fall) and sets bit 4 (16 units rise), and
       break-before-make acts only inside a slice. A unit settles in about 0.1 ns
       (2 kΩ, 53 fF). If the rising units lead by a few tenths of a
       nanosecond, the array passes through code 48 and TOP reaches about
       1.25 VDD (2.25 V). An off PMOS of the top switch then has 0.45 V of
       gate drive, and 1 µA for 0.2 ns already shifts the held value by
       59 µV for the rest of the conversion. Row ``top_range`` covers only
       sampling, and the settling bench compares TOP with its own final
       value. Both pass.
     - serious
     - Within one SAR step, the units going to VREFN leave VREFP before
       any unit leaves VREFN for VREFP. The driving logic and the slices
       guarantee this, and the slice gives its rising path the longer
       break-before-make delay. The range bench adds the 32-to-16 step at
       VIN = 0 and compares the final TOP with the charge-sharing value.
     - Partly covered. The slice logic turns a falling unit's NMOS on
       three gate delays after D and a rising unit's PMOS on after five,
       and run S2 of the ``cdac6`` datasheet, Section 4.5, shows the
       falling units first at every corner (54 ps at ff at least). The
       range bench step comes with the settling, tracking, range and
       noise benches.
     - The rule is built into the slices. The range-bench case stands on
       the pending list under ``cdac6:spec:top_range``.
   * - S2
     - Second review, case 2 (the architecture, Section 3.2, step 2). No
       minimum delay is set from SAMPLE_TOP to SAMPLE. A last sample of
       VIN = 0 leaves TOP at VDD after step 1, and the new VIN is VDD.
       With an ordinary 1 ns non-overlap, TOP is still near VDD when the
       plates add a further VDD/2, and it heads for 1.5 VDD (2.7 V).
       Staying within 100 mV needs about 2.2 time constants, which is
       53 ns at the planned 24 ns.
     - serious
     - SAMPLE is asserted no earlier than ln((VDD/2)/0.1 V) tracking time
       constants after SAMPLE_TOP at the slowest corner (2.2 at 1.8 V,
       53 ns for a 24 ns constant). The sized top switch has a time
       constant of 4.40 ns at ss_cold (run S1 of the ``cdac6`` datasheet),
       which gives about 10 ns, but the kick of VDD/2 is slew-limited, so
       the range bench on the extracted block fixes the delay and then
       runs with exactly that delay at every corner.
     - Not covered yet. The range bench (settling, tracking, range and
       noise benches).
     - Not built yet. The rule is stated, and the case stands on the
       pending list under ``cdac6:spec:top_range``.
   * - S3
     - Second review, case 3 (the architecture, Sections 2, 4 and 5). The
       decision bench needs a systematic offset below 55 µV, while the
       offset row allows 1 mV. At 0.3 mV one of the inputs ±VDD/32768
       resolves with the wrong sign. The bench then prints no figure and
       ``decision_time`` fails however fast the latch is, and the
       zero-input check fails as well. Unequal drain wiring of 0.1 fF on
       20 fF integration nodes at 0.1 V overdrive gives about 0.25 mV, so
       the case appears only after layout.
     - serious
     - The decision bench first finds the offset by bisection on the same
       netlist and corner. It then applies ±VDD/32768 about that offset
       and centres the zero-input case there as well. The ±1 mV offset
       row and the 5 ns limit are kept.
     - Not covered yet. The comparator benches (StrongARM schematic and
       benches).
     - Not built yet. The rule is stated, and the case stands on the
       pending list under ``strongarm:*``.


4. Findings during design
=========================

The faults found while the switches were sized are listed below. Both
come from the sizing runs of the ``cdac6`` datasheet, Section 4, on the
schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The hold leakage of TOP is the drain junction current of the top
       switch, 122 pA at 125 °C, so TOP droops by 31 µV in 1 µs at ss
       and 42 µV at ff and 125 °C. The architecture assumed a few tens of
       pA and under 5 µV.
     - serious
     - The specification gained the row ``hold_droop`` (49 µV in 1 µs).
       The top switch was redesigned as described in row V1.
     - Covered by the ``hold`` bench at every corner (``cdac6`` datasheet,
       Section 8).
   * - D2
     - In a step where 32 units fall and 16 rise, the plates of the
       rising units float between their NMOS turning off and their PMOS
       turning on, and TOP pulls them to -0.68 V to -0.85 V. Their NMOS
       conducts again for up to 73 ps at tt and ff, and their n+
       junctions are forward-biased for a short time. The charge on TOP
       is kept within 4 µV.
     - minor
     - The p-tap ring of every slice collects the injected charge. The
       effect is to be checked again on the extracted block.
     - Run S2. The extracted check comes with the settling bench.


5. Findings of the revised plan review
======================================

After the first landing the plan was revised, and the revised plan was
read once more against the two limits files, with the measured leakage
of the drawn top switch (about 380 pA at 125 °C on 4.25 pF) and its
tracking time constant (4.4 ns at ss_cold) as given facts. The findings
are hand calculations. The rows below give them with the verdict taken
here.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Verdict and fix
     - Covered by
   * - V1
     - 380 pA on 4.25 pF droops 89 µV in 1 µs against the 49 µV row.
       A tracking target of 24 ns is wrong, because a kick of 0.89·VDD
       needs 10.3 time constants to reach VDD/32768, so the time
       constant must be 9.7 ns or less. At VIN = VDD the first
       conversion step leaves TOP near ground, where the channel of the
       off switch leaks as well.
     - serious
     - Taken. The hold bench showed that the channel term dominates: the
       lvt switch with minimum drain diffusion on TOP still drifts
       186 µV at ss, because at the VIN = VDD level TOP sits at 15 mV
       and the switch sees about -15 mV of gate-source voltage with 0.8 V
       across it. The switch is now a regular-Vt ``nfet_01v8`` of
       2 by 2 µm and L = 0.15 µm whose gate is bootstrapped to about
       VCM + 0.85·VDD while SAMPLE_TOP is high, on the least drain
       diffusion the rules allow (the shared inner region of its two
       fingers), with the schematic's drain area and perimeter equal to
       the drawn ones.
     - The ``hold`` bench at every corner with its ``.op`` leakage sum,
       and the tracking figure at ss_cold (``cdac6`` datasheet,
       Sections 7 and 8).
   * - V2
     - The top-plate parasitic would be 12.4 % at ss and 15.5 % at ff if
       the whole TOP capacitance above 64 units were parasitic.
     - not a fault
     - Not taken. The excess is fringe from TOP to each unit's own bottom
       plate, which belongs to the unit weight. The row measures 3.71 %
       at tt and 4.20 % at ff.
     - The parasitic bench, and its test on a small network with a known
       parasitic.
   * - V3
     - A minimum SAMPLE_TOP-to-SAMPLE delay found at ss_cold alone has no
       margin, and a bootstrapped or transmission-gate switch is slowest
       hot.
     - serious
     - Taken. The delay is searched at every corner, the largest is
       published with a margin of 1.5 times, and the range bench runs
       with that delay at every corner.
     - The ``range_delay`` search and the ``range`` bench.
   * - V4
     - A decision case exactly at the bisected offset flags a healthy
       comparator, because any residual of the bisection resolves in a
       few regeneration time constants.
     - serious
     - Taken. The decision bench checks the slope of the decision time
       at the offset plus ±49, ±4.9 and ±0.49 µV against τr·ln 10 a
       decade.
     - Not covered yet. The comparator decision bench, with a test on a
       record whose slope is off by a factor of 2.
   * - V5
     - Inputs placed about the bisected offset pass a comparator with a
       0.2 mV systematic offset.
     - not a fault
     - Not taken. A static offset is an offset of the converter and is
       held by the ``offset`` and ``offset_mc`` rows. The decision row
       measures regeneration about the trip point.
     - Not covered yet. The comparator offset rows.


6. Findings of the review of the built switches
===============================================

The bootstrapped top switch and the make-before-break slices changed the
architecture, so the built switches were reviewed once more. The review
read the plan, the earlier rounds and the block's datasheets, and ran
short ngspice decks of its own on the schematic netlists. The CI budget
finding comes from the run times of the ``cdac6`` datasheet. The rows
below give each finding with the verdict taken here and the run that
covers it, with the runs named as in the ``cdac6`` datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Verdict and fix
     - Covered by
   * - W1
     - With TOP near ground while the top switch is on (sampling after a
       conversion at VIN = VDD, and the falling full-scale input step),
       the boosted gate G of MSW stands 2.5 V to 2.73 V above TOP at ff.
       The edges of SAMPLE_TOP take seven more devices of the top switch
       to 2.12 V. No row held device voltages.
     - serious
     - Taken. The specification gained the rows ``stress_range`` and
       ``stress_settling`` (1.98 V held for 100 ps). The range and
       settling benches print ``stress_v`` from every transistor of the
       extracted block (``benches/cdac6/stress.py``).
       The top switch of attempt 10 is now in the block: its lower boot
       plate follows the lower of TOP and VCM through MT, whose gate is
       passed from VX only once G is up, and MSW is drawn at
       L = 0.25 µm. On the present block MSW is the worst device only at
       ss_cold (1.943 V in the falling input step, run Y3), and the
       stress rows at tt and ff are held by the slices. On the earlier
       slices the cell alone still held 2.11 V from G to TOP at ff as
       sampling started (run TP15), where the plates kick TOP down
       faster than CN follows (``cdac6`` datasheet, Sections 13.2 and
       13.4).
     - ``stress_range`` and ``stress_settling`` at every corner, with the
       tests of ``tests/test_stress.py``. The attempts are recorded in
       the ``cdac6`` datasheet, Section 13.4.
   * - W2
     - In the step 100000 to 010000 at VIN = 0 the 16 rising plates float
       between their NMOS turning off and their PMOS turning on, and
       follow TOP to about -0.64 V at ff, which puts 2.62 V across MREFP
       and MVINP.
     - serious
     - Taken.A rising unit now holds VREFN until the falling units'
       NMOS are on (DBL, a slow-fall inverter of D, gates NG), so its
       plate no longer floats while TOP falls. On the extracted cells
       the rising plate dips to -0.11 V at ss_cold and -0.13 V at ff
       (run S13) in place of -0.69 V and -0.62 V (run S14). The plates
       held on VREFN still dip below ground while they carry the
       falling units' charge, and MREFP still holds 2.11 V at ff
       (run S13). At the start of sampling the plates on VREFN floated
       between NG falling and their VIN gate closing, and followed TOP
       below ground, which gave 2.60 V from PG to the plate at ff
       (run X7). The slices are now make-before-break there as well
       (REN holds the reference device until the VIN gate is closed),
       and the terminating plate is held on VSUB by an NMOS as strong
       as a VREFN switch.
       The plates held at a rail while the others move are still pushed
       0.30 V (tt) and 0.34 V (ff) past it through their on-resistance
       (runs SO6 to SO9 and Y3, ``cdac6`` datasheet, Section 13.2). A
       slice cannot tell whether its plate stays or moves, so sizing
       alone does not remove this at ff, where VDD is the limit itself.
       Both stress rows stay on the pending list.
     - ``stress_range`` and ``stress_settling``, and the
       ``switch_order`` bench, runs S9 to S14 and X7.
   * - W3
     - The hold droop at ff and 125 °C is 128 µV (1.62 V) and 156 µV
       (1.98 V) on the schematic, three times the row, because the off
       channel of MSW leaks with TOP near ground.
     - serious
     - Taken. The specification gained the corner ``ff_hot`` with the
       rows ``hold_droop_hot`` and ``tracking_hot``. On the extracted
       block the tracking plates at ff_hot stood 1.77 mV off VIN,
       because the open VREFP switch (L = 0.15 µm) leaked 0.76 µA into
       them, so ``tracking_hot`` gave no figure. The VREFP switch moved to
       L = 0.25 µm (28 pA for 2 µm at ff_hot in place of 381 nA), the
       lvt VSUB PMOS is drawn at L = 3 µm, and ``tracking_hot`` is met
       (run VF1).
       ``hold_droop_hot`` was missed on the extracted block with the
       earlier top switch (69.1 µV, run X6). With MSW at L = 0.25 µm in
       the top switch of attempt 10 it is met (36.0 µV, run Y3) and is off
       the pending list. On the schematic of the present block the CACE
       datasheet (``make datasheet`` at ea9dd85) gives at most 40.6 µV
       over its hold points, at ff, 1.98 V and 125 °C.
     - ``hold_droop_hot`` and ``tracking_hot`` at ff_hot. Runs X3, X6,
       Y3 and VF1, and the CACE datasheet at ea9dd85.
   * - W4
     - At ff and 125 °C the open gates of each slice leak into its plate
       through the reference switch that is on, a gain error near
       1.5 LSB of 14 bits that the linearity rows cannot see.
     - minor
     - Listed, not mended. The errors on the extracted block at ff_hot
       are given in the ``cdac6`` datasheet, Section 13.3.
     - Run X4 (``switch_unit`` on the extracted cells at ff_hot).
   * - W5
     - The switch-order figures of the datasheet predate the
       make-before-break slices, and the overlap at the end of sampling
       was never measured.
     - minor
     - Taken. Runs S9 to S11 repeat run S2 on the present slices,
       and the datasheet's Section 4.5 gives the measured overlaps at
       both ends of sampling on both references. Run S8 was not
       repeated. The stress of the slices is read by the
       ``switch_order`` bench and by ``stress.py``.
     - The ``switch_order`` bench, runs S9 to S14.
   * - W6
     - ``.ci/run`` took 207 CPU minutes (run D3), 120 of them in the noise
       bench, so on a machine of two cores it would pass its 60 minutes,
       and eight extracted-block transients at once come near the 24 GB
       of the machine.
     - serious
     - Taken in part. ``.ci/run`` and ``make signoff`` give ``signoff
       run`` the cores of the process but at most six simulations at a
       time (``make signoff-jobs``), because one extracted-block
       transient peaks at 3.34 GB (run Y4). Every bench of the extracted
       block solves with KLU, the hold bench takes a largest step of
       10 ns and runs its second method only above 0 °C, the noise bench
       reads its samples through ``filesource`` and holds the step to NT
       only inside each window of samples (12 to 18 % fewer time points,
       run NB4).
     - Not covered yet. Run C7 (``.ci/run`` on two cores at 8e86d8e)
       ended in 52 min 13 s and 99 CPU minutes, within the 60 minutes
       but not the 45 of the budget, and about 54 of those minutes are
       ngspice reading the extracted netlist in its 18 runs (``cdac6``
       datasheet, Section 11). The row ``miltile:ci_budget`` stays on
       the pending list.
   * - W7
     - VSUB steps into mid-supply settle in microseconds at ss_cold,
       because both regular-Vt VSUB gate devices stop conducting there.
     - serious
     - Taken. lvt VSUB gate, PMOS at L = 3 µm.
     - Settling row with five VSUB steps, runs VS1 and VF1.


7. Open rows by part of the work
================================

The parts of the order of work that will close the open rows are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Part of the work
     - Rows it covers
   * - Switch slices and top switch sized at ss_cold
     - R5 (covered at schematic level), S1 (logic part covered), S2, D2
   * - Linearity and parasitic benches with the Monte Carlo, and the
       matching rule deck
     - R3, R9, M1, M2, M3 (all covered)
   * - Settling, tracking, range and noise benches
     - R4, R5, R8, M7, S1, S2, V3
   * - Comparator pair and mirror cells, StrongARM schematic and benches
     - R1, R6, R10, M5, S3, V4, V5
   * - Comparator layout
     - R7
   * - Behavioural study
     - R2
   * - Top switch and slices after the review of the built switches
     - W1 and W3 (the top switch), W2 (the plates at the start of
       sampling), W6
