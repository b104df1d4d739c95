Design review: findings and what shows them
===========================================

1. What was reviewed
--------------------

This document holds, in one table, every finding of three reviews and what covers it now. Rows 1 to
13 are the findings of "prism-tile: design review of the plan", sections 1 to 13, its review of the
plan before any work began. Rows 14 to 19 are sections 14 to 19 of the same document, its review of
the LNA steps after Release 1 on SG13G2. Rows C1 and C2 are the two cases of the second review of
the plan that held. That review read the plan against the specification. Rows R1 to R16 are the
findings of the review repairs of Release 1 on SG13G2, found on Release 1 as committed at a1a1f86.
Rows S1 to S9 are the findings of the review of Release 1 on both kits, made on a clean clone at
b733d9b with a sweep of random sizes from a seed that no project file holds and a run of the
commands as a new user would give them. Rows S10 and S11 are two more findings of that review,
measured on the extracted mirror driving the extracted reuse stack and on the SKY130 schematic's
mismatch. Rows 20, 22 and 23 are sections 20, 22 and 23 of "prism-tile: design review of the plan",
its review of the plan's changes after Release 1 on both kits.

2. How to read the table
------------------------

The column No. gives the finding's number in its review, and the finding column names it. The
failing case is what fails without the fix. Its figures are the reviews' own, made as each review's
section states.

Severity is high where a row or gate would be met falsely or not at all, medium where a figure is
off and a later check would catch it, and low where the finding concerns a budget or the process.
Where a review gave H, M or L, that grade is kept.

The fix column gives the fix now in the plan or in the code, or the reason there is none. The column
of the test or run names what covers the fix. A step is a step of the order of work ("prism-tile:
architecture", section 12), and "architecture, section N" cites the same document.

The state gives what that test or run shows now, naming the run and the commit it ran at, or "not
built" with the step that will build it.

3. Findings
-----------

Table 1 lists the findings in the order of the reviews, the review of the plan first.

.. list-table:: Table 1. Findings, fixes and what shows them
   :header-rows: 1
   :widths: 4 12 22 6 22 14 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or the reason for none
     - Test or run that covers it
     - State

   * - 1
     - Input transconductance target twice too large.
     - The plan sized each branch for Gm = 10 mS. An ideal SFBCG model gives a differential Zin of
       50 ohm at 10 mS and 100 ohm at 5 mS, so S11 is -9.5 dB at every corner.
     - high
     - Gm = gmn + gmp + gmb of about 5 mS a branch, about 0.15 mA a branch (architecture,
       section 6).
     - A sizing test that compares the ideal-model Zin with eq. (5) at one point (step 5).
     - Not built. Step 5 writes the sizing test. At the fix's current the reuse stack gives gmn +
       gmp = 3.97 mS at tt and 3.17 to 4.32 mS over the corners, before gmb, which the xbody bench
       puts at 11 to 13 % of gmn (benches ``reuse`` and ``xbody`` of
       ``signoff run signoff/primitives_ihp.toml`` at c9076a3, extracted).

   * - 2
     - Equation (8) has the wrong sign on its 1.
     - With Gm = 5 mS a branch and Rf = 1 kohm the ideal model gives a gain of 9.0 and eq. (8)
       gives 11. Rf sized from eq. (8) for 11 dB gives 3.8 dB.
     - medium
     - The sizing uses the form that KCL at a branch output gives, ``|Av| = (gm1 + gm2) Rf - 1``,
       and records the paper's sign as a finding. The gain hand check compares against the derived
       form (architecture, section 6).
     - A sizing test of both forms against a simulation at one point (step 5).
     - Not built. Step 5 writes the sizing test.

   * - 3
     - ngspice refuses a one-port .sp, and the inputs have no DC path.
     - A deck with one floating 100 ohm port stops with "Only one RF Port is found, we need at least
       two!" on ngspice 45. With the inputs reached only through MIM capacitors the operating point
       is singular. Every S11, gain and band row would give no value.
     - high
     - Port 2 lies across the outputs at 1 Mohm, 10 Mohm DC paths hold the inputs, and gain and band
       come from .ac in the same run (architecture, sections 1 and 6).
     - The ``ac`` bench at tt and its hand check (step 5).
     - Not built. Step 5 writes the bench and its hand check.

   * - 4
     - The primitives could not compose the LNA.
     - MN and MP were claimed by both reuse_stack and xbody_pair. Mbp, Mbn and Rf had no owner. The
       mirror gave a current where the Mbp gates need a voltage, and the MIM shield ring had no pin.
     - high
     - Each device has one owner. The reuse_stack holds the two xbody_pairs, Mbp, Mbn, Rf and the
       bias resistors. The cascode_mirror ends in a pfet diode (VBP) and a replica (VBG), and
       mim_array has a VSS pin (architecture, section 5).
     - LVS of the LNA built only from the primitives (step 6).
     - Not built. Step 6 builds the LNA. Each primitive holds only its own devices, and the LVS of
       ``signoff run signoff/primitives_ihp.toml`` at 9ab04b9 gave xbody_pair "2 devices and 8 ports
       match", xbody_pair_p "2 devices and 7 ports match", reuse_stack "12 devices and 14 ports
       match", cascode_mirror "8 devices and 5 ports match" and mim_array "1 devices and 3 ports
       match". Row R9 found that two sizes of one primitive merge their cells in one layout.

   * - 5
     - The stack has no headroom at ss, 1.08 V, -40 C, and SKY130 none at 1.62 V.
     - With both gates on node G and Rf to the output, each amplifying device sits at VDS = VGS. At
       ss_lv_cold the NMOS and PMOS need 0.60 + 0.60 V on SG13G2 before Mbp and the foot. A branch
       set for 235 uA at tt carries 57 uA there, with Mbp in triode (17 mV), Gm -59 % and S11 about
       -7.7 dB. SKY130 needs 0.83 + 1.00 V against 1.62 V.
     - high
     - MP's gate is joined to MN's gate by a MIM capacitor for signals and biased apart for DC (VBG
       through a high-ohmic rppd from a replica), so that MP needs only its saturation voltage.
       Sizing starts at ss_lv_cold (architecture, section 6).
     - An ``ac`` run at ss_lv_cold on the schematic (step 5), and the branch current and Mbp's VSD
       from the ``reuse`` bench (step 2).
     - The ``reuse`` bench of ``signoff run signoff/primitives_ihp.toml`` at 9ab04b9, on the
       extracted reuse_stack with VBG = 0.2 V and VBP from an 80/2 um pfet diode at 75 uA (the
       mirror's MDP), gave 145.2 uA a branch at ss_lv_cold with Mbp's VSD at 0.254 V and MP's at
       0.156 V, and 149.3 uA at tt with 0.478 V and 0.154 V. The tightest device is MP. At sf_lv_hot
       its VSD is 0.078 V and gm_ratio falls to 1.732, still above 1.5. The mirror's replica gives
       VBG as "The bias mirror on SG13G2: how its sizes were reached", section 5, states. The ``ac``
       run is not built, and step 5 writes it.

   * - 6
     - Wildcard pending rows could hide a met row that regresses.
     - A met row (gain) regresses later while ``lna_ihp:*`` stays locked. The project could list
       ``lna_ihp:spec:gain`` again, and CI would pass.
     - high
     - The locked ``NAME:*`` rows are first-layout permissions. At each review the lock is narrowed
       to the items still unmet, so that a met row can only fail CI (architecture, section 1).
     - The comparison of the project's pending list with the lock, at each review.
     - The project's pending list names each failing item of primitives_ihp in place of
       ``primitives_ihp:*``. The lock check of ``signoff run signoff/primitives_ihp.toml`` at
       5c8a584 printed "0 pending rows are not on the locked list". The lock's rows
       ``primitives_ihp:drc:*``, ``primitives_ihp:lvs:*`` and ``primitives_ihp:pex:*`` for sets of
       the size list likewise permit only cells listed by name.

   * - 7
     - half_width_input may not fail S11.
     - The mirror fixes the branch current, so halving W moves gm by 1/sqrt(2) at most in strong
       inversion and hardly at all in weak inversion. A matched 100 ohm Zin rises to about 125 to
       141 ohm, and an S11 of about -15 to -19 dB passes.
     - high
     - The fault halves all four input devices (MN and MP of both branches). The sizing report shows
       the faulted S11 and gain at all 21 corners on the schematic before layout. A fault that the
       rows don't catch is a listed miss that blocks a release and goes to review, and no row is
       moved toward its limit (architecture, section 9).
     - The sizing report's table of the faulted S11 and gain at 21 corners (step 5).
     - Not built. Step 5 writes the sizing report, and step 6c plants the fault on the LNA.

   * - 8
     - wrong_mirror_ratio against a maximum-only idd row.
     - At 0.35 to 0.7 mA, a ratio drawn 25 % high or any ratio drawn low never exceeds 1.2 mA. At
       twice the current Mbp leaves saturation at the 1.08 V corners.
     - high
     - The planted error is upward, 1:N to 1:4N. The sizing report states the smallest upward ratio
       error that idd catches at some corner (architecture, section 9).
     - The fault entry and that threshold in the sizing report (steps 3 and 5).
     - The mirror is built with K = 5 and N = 10, so that Mbp carries 150 uA from an IREF of 15 uA,
       and its ratio and mismatch rows hold ("The bias mirror on SG13G2: how its sizes were
       reached", section 5). The fault and the threshold are not built. Step 5 writes the threshold,
       and step 6c plants the fault on the LNA.

   * - 9
     - The guard-ring check had no valid target.
     - The check fails any gate outside a closed ring, but only the guard_ring tile drew a ring. The
       clean reuse_stack fails the check, and on guard_ring alone a removed ring leaves no gate.
     - high
     - Every transistor primitive draws its ring by default (``ring`` parameter). The fault is
       planted on xbody_pair, then on sfbcg_lna, and a ringless tile is a test case that must fail
       (architecture, sections 5 and 8).
     - The layout check's tests (tests/test_layout_rules.py) and the fault no_guard_ring (step 2).
     - At c9076a3 every transistor primitive drew its ring, ``make check-layout`` passed on
       xbody_pair, xbody_pair_p and reuse_stack, and ``signoff run signoff/primitives_ihp.toml``
       caught the faults no_guard_ring ("guard ring missing") and no_deep_nwell ("isolated p-well
       missing") with it. The check's tests gave a closed ring, a gap of one grid step, an nBuLay
       edge in and out, two devices in both orders, ``ring=False`` and unreadable inputs their
       verdicts. From e0fcad5 a ring must also carry contacts on all four sides. Row R10 found that
       the check claimed a ring for devices it never located; since its repair the check passes
       on all 50 cells with transistors at f0f9ec1 and the three faults are caught there.

   * - 10
     - A constant-gm bias raises idd 1.3 to 1.5 times at 125 C.
     - Constant gm needs I proportional to T/R (weak inversion) up to T^1.5/R^2 (strong), and rppd
       rises 2 % from 27 to 125 C. A 0.8 mA design at tt reads 1.1 to 1.3 mA at ss_hv_hot in Release
       3, after idd was met in Release 2 with a flat reference, and the row could not be listed
       again.
     - high
     - idd is budgeted at 0.7 mA at tt, the Release 2 bench's reference follows I proportional to
       T^1.5, and the bias cell has a start-up device (architecture, section 6). Row 15 widens the
       reference to both bounds of the law.
     - idd at all 21 corners under the T^1.5 reference law (step 5).
     - Not built. Step 5 writes the benches and their reference.

   * - 11
     - CI would not end within 60 minutes on 2 cores.
     - About 650 ngspice runs across both kits (the plan counted 300), 12 Magic extractions of the
       whole LNA with 800 to 1,600 MIM units, and DRC and LVS on four configs take 45 to 95 minutes
       on 2 cores.
     - low
     - One ``ac`` bench serves .op, .sp, .ac and .noise (one run a corner), short-form runs take
       near 3 s (``iip3`` near 10 s), an LNA has at most 64 MIM units, and CI is timed on 2 cores
       whenever a config or fault is added. Every corner and fault stays (architecture, section 7).
     - The timings of "CI time budget", sections 3 and 6.
     - CI was timed on 2 cores after each config or fault was added, and every 2-core time is under
       three minutes ("CI time budget", section 3). Magic extracts a 64-unit MIM array, the LNA's
       whole budget, in under two seconds ("CI time budget", section 6).

   * - 12
     - Steps too large for three-hour issues.
     - Five SKY130 primitives with hand-drawn devices fell in one issue, and the whole LNA layout,
       sign-off and two faults in another. Corners were closed after layout, though row 5 changes
       the topology.
     - low
     - Steps 4, 6 and 8 are split, and corners are closed on the schematic in step 5 before any
       layout (architecture, section 12).
     - Each issue's closing figures.
     - Step 1 closed with its figures in the issue's closing note. The closing notes of steps 2
       and 3 are not recorded here.

   * - 13
     - Coupling capacitors against the area row on SG13G2.
     - cap_cmim is 1.5 fF/um2, so six capacitors of 20 to 40 pF need 80,000 to 160,000 um2 of plate
       against the 100,000 um2 area row (stretch), and row 5 adds two bridges.
     - low
     - MIM lies over the core, and the sizing reports area against the row with each capacitor sized
       at its worst corner (architecture, section 6).
     - The area figure of each signoff run (steps 5 and 6).
     - In ``signoff run signoff/primitives_ihp.toml`` at 9ab04b9 the MIM unit is 30 x 30 um
       and 1.355 pF, and the 15-unit array (20.3 pF nominal, 20.39 pF extracted at tt) takes
       17,043 um2 with its ring, 839 um2 a pF. The reuse_stack takes 3,076 um2 and the
       cascode_mirror 5,714 um2. At that density 64 units take about 73,000 um2, so the area row
       holds only if the core and the mirror stay near 9,000 um2. The sizing (step 5) sets the
       capacitor counts, and row 18 carries the area forward.

   * - 14
     - The NF definition is not fixed.
     - ngspice 45 gives a port's z0 no noise, while every real resistor is noisy at the corner's
       temperature. A deck that divides by the noise of a source resistor at 398 K reads a true
       5.40 dB as 4.47 dB at ss_lv_hot, and the half-width fault's 6.63 dB as 5.59 dB, so the only
       row that catches that fault would miss it. At -40 C the same form reads 6.09 dB. A hand check
       fitted to the same simulations can't tell the forms apart.
     - high
     - F = 1 + inoise^2 / (4 k 290 K 100 ohm) with the noiseless port, written once. The schematic
       probe used this form, so its figures stand.
     - A test that runs the same deck code on a matched resistive attenuator of loss L at -40, 27
       and 125 C and expects F = 1 + (L - 1) T / 290 K.
     - Held, tests/test_lna_benches.py at c19c042: the ``ac`` bench's own NF lines, read from
       the deck, give F = 1 + (L - 1) T / 290 K on a matched attenuator of L = 2 and L = 10 at -40,
       27 and 125 C within 0.05 dB (2.5623, 3.0856 and 3.7529 dB at L = 2), and the form with the
       circuit's temperature in place of 290 K is told apart by 0.45 and 0.74 dB.

   * - 15
     - The bench reference covers one bound of the constant-gm law.
     - A constant-gm cell gives I proportional to T/R up to T^1.5/R^2, 1.33 to 1.53 times the 27 C
       current at 125 C. Closing the rows under T^1.5 alone leaves the T law unshown (265 against
       306 uA a branch at ss_lv_hot, the NF corner), and the reference ignores rppd's corners. MP's
       VSD is tightest at sf_lv_hot (0.078 V), so sizing at ss_lv_cold alone starts at the wrong
       corner.
     - medium
     - The law's exponent is a bench parameter. The project's config adds the hot low-supply corners
       under the T law and scales IREF by 1/R in the resistor crossings. Sizing checks ss_lv_cold
       (stack headroom) and the hot low-supply corners (MP's VSD, NF) together.
     - Those corners in CI.
     - Held in the sign-off run of ``signoff/lna_ihp.toml`` at c19c042: its 35 corners are the
       21 of the specification, the resistor and MIM crossings against ss_lv_cold and ff_hv_hot
       with IREF scaled by 260/234 and 260/286, sf_lv_hot_res_bcs (a crossing outside CI where the
       saturation row first missed), and the five hot low-supply corners under the T law. The sizing
       sizes at ss_lv_cold and at the hot low-supply corners together ("Sizing of the SFBCG LNA on
       IHP SG13G2", section 3).

   * - 16
     - The bench's well capacitance can drop out silently.
     - The benches add the junction of each isolated p-well (40 to 50 fF, about 106 um2 of nBuLay
       island at 7.5 um fingers) on inner body nets. signoff's extracted netlist renames inner nets,
       and under a layout fault only nets labelled in the top cell are reachable. ngspice accepts a
       capacitor on a node that does not exist, warns of a singular matrix and finishes, so S11, the
       upper band edge and the Monte Carlo rows are computed without the wells.
     - medium
     - Both body nets are labelled in the LNA's top cell. Each deck prints the DC difference between
       each capacitor's node and its body net, held under 1 mV by a [[goal]].
     - That goal in every run, and a planted misnamed node that must fail it.
     - Held on the schematic at c19c042. Each deck ties each well load through a 0 V source to its
       body net and prints the difference, and the config's goals hold each deck's largest under
       1 mV. tests/test_lna_benches.py plants a load on a misnamed node (1160 mV) and on a node of
       another net (430 mV). A body net that loses its name leaves the load and its source floating
       together, where the difference reads 0 mV: that case stays a listed miss of the test, and a
       second goal holds the body nets' level under 300 mV, which catches it (1200 mV). The labels
       in the LNA's top cell come with its layout (step 6).

   * - 17
     - bias_drift measures the bench's law.
     - Every current is a multiple of IREF, so under T^1.5 the row reads 84 % by construction
       against 25 %. A law written as .param is evaluated once at the corner's temperature, so the
       deck's own sweep keeps IREF flat and reads only the block's small drift.
     - low
     - The law is a B source with ``temper``, tested at 13.7 uA (-40 C) and 30.6 uA (125 C) for
       20 uA at 27 C. The Release 2 figure is labelled as the bench's law, and Release 3 measures
       the cell's own.
     - That test of the B source.
     - Held, tests/test_lna_benches.py at c19c042: the B source gives 13.692 uA at -40 C and
       30.556 uA at 125 C for 20 uA at 27 C, and the ``drift`` bench's figure equals one computed
       from three operating points. bias_drift reads the bench's law (66.9 % at tt in the sign-off
       run at c19c042) and stays a missed stretch row until the constant-gm cell of step 8.

   * - 18
     - The area row is missed as planned.
     - The built mim_array takes 1,136 um2 a unit with its ring, so six 15-unit couplers take
       102,255 um2 before the core, against 100,000 um2 for the whole LNA.
     - low
     - The three couplers of one input share its plate, so each input gets one split array in one
       shield ring, and the bridges are small. The sizing report states area against the row, and
       the layout issue measures it.
     - The area figure of the LNA's signoff run.
     - Stated, not measured. The sizing report gives the couplers' and bridges' area against the
       row ("Sizing of the SFBCG LNA on IHP SG13G2"): six 15-unit couplers and two 3-unit bridges
       as separate arrays take more than the 100,000 um2 of the row before the core. Step 6a draws
       the split arrays and measures the area.

   * - 19
     - Mbp leaves saturation at every low-supply hot corner.
     - In every sizing studied, at ss_lv_hot Mbp's VSD is 0.17 to 0.19 V against a VDSAT of 0.32 to
       0.42 V, and the mirror's output cascode MC2 sits at 0.04 V against 0.25 V. The stack, not the
       mirror, then sets the branch current (196 against 207 uA at tt), while every row still
       passes. VBG is IREF times a resistor, so the constant-gm reference, 1.5 times larger at
       125 C, lifts MP's source into Mbp's headroom.
     - high
     - VBG comes from a replica that tracks the devices, and a row of the project's own config holds
       every current source's VDS - VDSAT at 50 mV or more at every corner (architecture,
       section 6).
     - That row in CI.
     - Held on the schematic in the sign-off run of ``signoff/lna_ihp.toml`` at c19c042: the
       LNA's mirror leaves its cascodes out (``cascodes=False``) and makes VBG one VSG of the diode
       MREP under VDD (``rep_diode=True``), MREP at MP's length of 0.13 um (``l_rep``) so that it
       follows MP over the pfet corners, and the row saturation_mv holds its least, 58.6 mV (Mbp at
       ss_lv_hot), at all 35 corners. With MREP 2 um long, a run at the crossings outside CI found
       MP at 38.2 mV at sf_lv_hot_res_bcs, which is now a corner of the config. The primitives' own
       row (row S10) keeps the Release 1 defaults and stays in ``signoff/pending``.

   * - 20
     - A bias change can't meet the saturation row: each leg's total is fixed.
     - At ss_lv_hot on SG13G2 (15 uA) MC2's drain is VBP, so VDS(M2) + VDS(MC2) = VDD - VSG(MDP)
       and the two margins add to 8 mV against the 100 mV that two devices need. The input leg holds
       VGS(M1), and the stack VDD - VGS(MN) - VDS(Mbn), whatever VBG is.
     - high
     - The three leg budgets are written out on each kit at the low supply and 125 C under the
       reference law (30.6 uA), with what each leg holds, what its two devices need at 50 mV each,
       and the sizes or the topology change that would hold each failing leg. They are the input of
       the LNA's sizing ("Leg budgets of the bias mirror and the reuse stack").
     - ``python -m prism_tile.views.legs`` at the five process corners of each kit, and
       tests/test_legs.py: each leg's hold against a hand calculation from a separate run (VGS(M1)
       from a swept-VGS run of M1 alone, the stack from its devices' own voltages).
     - Written out from runs at c236d3f. On SG13G2 every leg misses at every corner at the
       Release 1 sizes, the output leg by up to 395.3 mV at ss. No size studied keeps the mirror's
       cascodes, and both mirror legs hold without them. On SKY130 every leg holds, the least by
       103.1 mV (output leg, sf). The LNA's sizing at c19c042 leaves the cascodes out and prints
       the three legs at 1.08 V and 125 C as its limits ("Sizing of the SFBCG LNA on IHP SG13G2",
       section 4).


   * - 22
     - Tuning margins now would tune sizes that the LNA's sizing replaces.
     - The primitives' defaults (k = 5, Mbp 160/2 um, MN 20 um, MP 40 um, IREF 15 uA held) give way
       in step 5 to 20 uA under T^1.5 (30.6 uA at 125 C) with MN 60 to 120 um and a 1.9 to 3 um
       foot, and MC1's VDS, VGS(MC1) - IREF RBIAS, loses about 135 mV.
     - high
     - This step builds only what does not depend on sizing: the saturation measure and its row,
       the leg budgets written out, ``mult`` in the SKY130 schematics. No default size changes. The
       row stands in ``signoff/pending`` with its worst figure and device until the sizing meets it.
     - ``signoff/pending``, whose rows ``primitives_ihp:spec:saturation_mv`` and
       ``primitives_sky130:spec:saturation_mv`` give the worst figure and device, and the sign-off
       run that prints them.
     - Held. No primitive's default size changed. The LNA's row is first met on its ``ac`` bench
       at c19c042 under the reference law, the T-law corners and the 1/R crossings; the
       primitives' rows stand in ``signoff/pending`` until their defaults take the LNA's sizes.

   * - 23
     - One comparison can't calibrate VDSAT across inversion levels.
     - PSP's vdss tends to ln(50) times the thermal voltage in weak inversion (101 mV at 27 C) while
       BSIM4's vdsat tends to about 45 to 60 mV, so 50 mV over VDSAT buys a different distance from
       the knee on each kit.
     - medium
     - The reuse bench prints, for every device that must be saturated, its VDSAT and the VDS at
       which its current falls 1 % under the tangent to ID(VDS) at VDSAT + 250 mV. The datasheets
       give both at -40, 27 and 125 C, and name every device whose 1 % point lies more than 50 mV
       above its VDSAT.
     - tests/test_saturation.py: the replicas' VDS and VDSAT against each device's own in the
       schematic on both kits, the 1 % point of M2 and MN against a 1 mV sweep of the device alone,
       and the least picked in any order. tests/test_datasheet.py for the tables.
     - Measured in the sign-off runs at 834a948, which the datasheets name. Over the 21 corners
       the 1 % point lies 18 to 88 mV above PSP's vdss on SG13G2 (MP and MN above 50 mV at every
       corner), and 39 to 112 mV above BSIM4's vdsat on SKY130 for every device but MP, whose 1 %
       point lies up to 81 mV under its vdsat. SKY130's M1, at 33 mV over its vdsat at ss_hv_hot,
       sits 35 mV under its 1 % point there.

   * - C1
     - No bench starts the constant-gm bias cell from zero.
     - A constant-gm loop has a second stable state at zero current. Every planned bench solves a DC
       operating point first, and ngspice may find the conducting state whether or not a supply ramp
       reaches it. The ``iip3`` transient starts from that point. The idd row has only a maximum, so
       a cell that never starts passes it, and no planned fault removes the start-up device.
     - high
     - The rule for ``cgm_bias`` is that a start-up bench ramps VDD from 0 V with every node at 0 V
       (``uic``), slowly and fast, at all 21 corners, and requires the supply current to settle at
       its operating-point value. ``make test`` runs it, and a planted fault that removes the
       start-up device must fail it.
     - That start-up bench, and that fault.
     - Not built, and the case was not simulated. Step 8 builds the cell (8a on SKY130, 8c on
       SG13G2). The rule stands in the pending rows ``unbuilt:ihp:cgm_bias`` and
       ``unbuilt:sky130:cgm_bias``, and is dropped with them only when the cell is built and meets
       it.

   * - C2
     - The output polarity is not defined.
     - INP drives the gate of branch A and the sources of branch B, so OUT_A falls and OUT_B rises
       when INP rises. The plan does not say which branch output is OUTP. Every row measures
       magnitudes only, LVS compares layout and schematic that share one choice, and the Verilog-A
       model is held to magnitudes, so an inverted LNA or model passes everything. A receiver that
       decodes pulse polarity would get inverted data.
     - high
     - The rule for ``sfbcg_lna`` and its Verilog-A view is that OUTP is OUT_B and OUTN is OUT_A, so
       that the LNA is non-inverting.
     - A test that holds the real part of v(outp,outn)/v(inp,inn) at 400 MHz positive on the
       extracted LNA of each kit and on the Verilog-A model.
     - Not built, and the case was not simulated. Step 6 builds the LNA on SG13G2, step 8b on
       SKY130, and step 9 the Verilog-A view. The rule stands in the pending rows
       ``unbuilt:*:sfbcg_lna`` and ``unbuilt:*:view_veriloga``, and is dropped with them only when
       the part is built and meets it.

   * - R1
     - A reuse_stack with a short Rf fails DRC.
     - reuse_stack at rf_l 4.5 um fails DRC M4.b twice.
     - high
     - Rb moves to the inner resistor column, its lower end level with GP, running up. Rf lies in
       the outer column, its lower end level with GN. Only the wires to Rf cross Rb's column, below
       Rb, and the VBG wire joins the upper ends of both Rb over the core.
     - The size list's reuse_stack cells at rf_l 4.5, 5 and 10 um, judged by
       ``signoff run signoff/primitives_ihp.toml`` (drc, lvs, pex) and ``make check-layout``.
     - reuse_stack_rfl4p5 has no DRC violation, its LVS gives "12 devices and 14 ports match", and
       it extracts (``signoff run signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean clone, 2
       cores).

   * - R2
     - A reuse_stack with a longer Rf shorts GP to OUT.
     - reuse_stack at rf_l 5, 6, 8 and 10 um fails LVS with "ports GP_A and OUT_A are shorted", and
       the same for branch B. The guard that should refuse it could never fire.
     - high
     - The fix of row R1 covers both.
     - The size list's reuse_stack cells at rf_l 4.5, 5 and 10 um, judged by
       ``signoff run signoff/primitives_ihp.toml`` (drc, lvs, pex) and ``make check-layout``.
     - reuse_stack_rfl5 and reuse_stack_rfl10 have no DRC violation and match in LVS with 12
       devices and 14 ports (``signoff run signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean
       clone, 2 cores).

   * - R3
     - A pfet pair of long fingers fails latch-up.
     - xbody_pair of flavour p at w 10 and 40 um, ng 16 and l 1 um fails DRC LU.a twice, with its
       n-tap on the outer side only.
     - high
     - Each pfet island's n-tap runs under the source bar as well as beside the device.
     - The size list's pfet cells at ng 16 and l 1 um.
     - xbody_pair_p_w10_l1_ng16 and xbody_pair_p_l1_ng16 have no DRC violation and match in LVS
       with 2 devices and 7 ports (``signoff run signoff/primitives_ihp.toml`` at 35e9afa, CI on a
       clean clone, 2 cores).

   * - R4
     - A pair of the narrowest fingers fails Metal1 area.
     - xbody_pair of flavours n and p at w 0.6 um and ng 2 fails DRC M1.d twice.
     - medium
     - Each drain strip's Metal1 spans the whole Activ and is widened until it holds the M1.d area.
     - The size list's cells at w 0.6 um and ng 2, in both flavours.
     - xbody_pair_n_w0p6_ng2 and xbody_pair_p_w0p6_ng2 have no DRC violation and match in LVS; the
       probe cases at 0.15 and 0.25 um fingers, which first failed M1.b at the gate strap, do too
       (``signoff run signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean clone, 2 cores).

   * - R5
     - A mirror with a long Rvbg fails latch-up.
     - cascode_mirror at rvbg_l 40 um fails DRC LU.b four times.
     - high
     - Each lower segment of the mirror's row 1 carries a p-tap under its VSS source bar, so that
       no N+ Activ is more than 20 um from a tie whatever the ring's distance.
     - The size list's cascode_mirror cell at rvbg_l 40 um.
     - cascode_mirror_rvbgl40 has no DRC violation and matches in LVS with 8 devices and 5 ports;
       the mirror's rows hold with the taps, mirror_ratio -0.451 to +1.745 % over 21 corners
       (``signoff run signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean clone, 2 cores).

   * - R6
     - A small MIM array fails the pin rule.
     - mim_array of 2 x 2 units of 5 um fails DRC Pin.g, because the TOP pin box is fixed at 2 to
       6 um.
     - medium
     - The pins and the BOT tab scale with the unit, and bridges are 0.4 x unit wide, at most 4 um.
       Units under 4.1 um are refused naming ``unit`` and TM1.a, and units over 75 um naming MIM.g.
     - The size list's mim_array of 2 x 2 units of 5.5 um, and its refused sets at a unit of 4 um
       (TM1.a) and of 80 um (MIM.g) in tests/test_sizes.py.
     - mim_array_rows2_cols2_unit5p5 has no DRC violation and matches in LVS with 1 device and 3
       ports; units of 4 and 80 um are refused by name in tests/test_sizes.py (``signoff run
       signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean clone, 2 cores).

   * - R7
     - A small guard ring fails without naming a parameter.
     - guard_ring at an inner size of 0.5 x 0.5 um raises "no Cont cut fits" and names no parameter.
     - medium
     - A short side is contacted at the corners only, an implant hole narrower than pSD.b (or NW.b)
       is filled, and an inner size under Act.b is refused naming ``inner_w`` or ``inner_h``.
     - The size list's guard_ring cells at an inner size of 0.5 x 0.5 um (p and n), and its refused
       set at ``inner_w`` 0.2 um (Act.b) in tests/test_sizes.py.
     - The size list's rings from 0.39 x 0.39 um (Act.e) and 0.21 x 1 um (Act.b) to 100 x 100 um,
       both kinds, have no DRC violation and pass the ring's stand-in for LVS in pytest; LVS itself
       stays open on the pending 'tool:' rows of each ring (``signoff run
       signoff/primitives_ihp.toml`` at 35e9afa, CI on a clean clone, 2 cores).

   * - R8
     - A refused mirror size names the wrong parameter.
     - cascode_mirror at k 10 with units 1 is refused with an error that names ng, not units.
     - low
     - The size is refused naming ``units``, because each half of M1 is one device of ``units``
       fingers and the source straps need an even count.
     - The size list's refused set at k 10 and units 1 in tests/test_sizes.py, and its cell at k 10.
     - tests/test_sizes.py passes: the error reads "cascode_mirror units = 1: each half of M1 and
       MC1 is one device of `units` fingers, and the source straps need an even count".

   * - R9
     - Two sizes of one primitive share cell and subcircuit names.
     - xbody_pair at w 10 um and ng 4 wrote the top cell and ``.SUBCKT xbody_pair``, and
       reuse_stack(wn=10) wrote a ``.SUBCKT xbody_pair`` of w = 10u, so two GDS read into one layout
       merge their cells.
     - high
     - A size other than the default is named after its changed parameters
       (``xbody_pair_n_w10_ng4``), down through composed cells, and every subcell of a tile's GDS is
       named after the tile (``TILE__NAME``).
     - tests/test_naming.py, which reads two sizes of each composed primitive into one layout and
       into one deck and finds no clash.
     - tests/test_naming.py passes on six pairs of sizes at 35e9afa: no cell is shared between two
       files, each cell keeps its extent in one layout, and a subcircuit of one name is one
       subcircuit.

   * - R10
     - check-layout claims rings and passes what it never checked.
     - check-layout claims "guard ring yes" for devices it never located (cascode_mirror M1, M2, MC1
       and MC2) and gives PASS to an empty .SUBCKT next to the full layout. It exits 2 from build
       and 1 from check-layout for an unknown kit, and prints 16 lines for one missing ring.
     - high
     - Devices that are not located say so, and gates that no schematic transistor accounts for are
       a finding. One finding is given per missing ring, and each cause has one exit code.
     - tests/test_layout_rules.py.
     - tests/test_layout_rules.py passes (71 tests), and ``make check-layout`` gives PASS on all 50
       cells with transistors of the config at f0f9ec1.

   * - R11
     - build leaves half a view behind and takes no sizes.
     - ``prism-tile build`` writes the SPICE before the GDS and leaves it behind, with a traceback,
       when the GDS fails. ``build(p, kit=None)`` fails with AttributeError, guard_ring.build has
       another signature, and build takes no sizes.
     - medium
     - build writes both views or neither, with one error line and fixed exit codes (1 findings, 2
       usage, 3 refused size or unknown kit, 4 unreadable input, 5 crash). Every primitive has
       ``build(params, kit)`` with the kit required, and the command takes ``--param NAME=VALUE``.
     - tests/test_cli.py.
     - tests/test_cli.py passes at 35e9afa: both views or neither, one error line, and exit codes
       2, 3, 4 and 5 for their causes.

   * - R12
     - make, the README and the packages.
     - ``make`` stops when PDK_ROOT is unset. The README gives no Python example, never mentions
       ``signoff sim``, and claims the library is proved on the LNA before it exists. psutil is
       pinned and imported nowhere.
     - low
     - The Makefile takes the machine's kit folder where PDK_ROOT is unset, and the README is
       rewritten. psutil stays pinned, with its reason written beside it: the kit's PCell loader
       imports it and warns on every load without it. sky130-hdl21, pinned and imported nowhere, is
       dropped until SKY130 is drawn.
     - The CI run with PDK_ROOT unset; tests/test_pcell_loading.py, which fails on a warning from
       the loader; the README's example, run once.
     - The CI run at 35e9afa passed with PDK_ROOT unset. The README's Python example and its
       ``signoff sim`` run print "row xbody_boost, met: 11.82033 % (at least 5) at tt" for
       xbody_pair_n_w10_ng4.

   * - R13
     - Two documentation folders, and the review table not in the specification's columns.
     - The documents lay in two folders, doc/ and docs/, and the review table was not in the
       specification's columns.
     - low
     - doc/ is the only documentation folder, and this table holds every finding.
     - A search of the project's sources and documents for the old folder's name.
     - doc/ holds every document; docs/ is gone.

   * - R14
     - Passives against transistors.
     - With res and cap at bcs and wcs against ss_lv_cold, ff_lv_hot, ff_hv_hot and sf_lv_hot, the
       mim bench's cap_err_pct reaches +10.3 % and -9.7 %, the kit's cap_cmim spread. VBG from the
       mirror's replica moves from 0.203 to 0.252 V. The rows of the reuse and xbody benches do not
       move.
     - medium
     - None to the rows, because the MIM array follows the kit's cap spread, which is stated beside
       the row. The primitives' datasheet states the passive-corner results.
     - ``signoff sim`` on a copy of the config with res and cap corners.
     - The passive crossings are run by ``make doc/passives_sg13g2.csv`` and stated in the
       primitives' datasheet, with the run named there. mim_cap follows the kit's cap_cmim spread
       at the cap corners, about +10 % and -10 %, and is listed there as the kit's, not the
       array's; the other rows hold at all 16 crossings.

   * - R15
     - The pair's cross wires lie on different metals.
     - S1 runs on Metal2 and S2 on Metal3. The extracted capacitance of S1 to VDD is 1.25 fF against
       1.02 fF for S2, with 1.63 fF between S1 and S2, which are opposite inputs in the LNA.
     - medium
     - Both wires run on Metal2 with one Metal3 piece of the same length each, with the same total
       length, below the wells over the substrate alone.
     - tests/test_xbody_pair.py, which reads the netlist of ``signoff extract`` and holds S1 and S2
       to VDD and to VSS within 5 % of each other.
     - tests/test_xbody_pair.py passes at f0f9ec1, with the tracks 1.2 um apart. Extracted
       xbody_pair: S1 to VDD 1.094 fF, S2 1.079 fF; S1 to VSS 1.191 fF, S2 1.179 fF; S1 to S2 1.63
       fF, as before the repair. xbody_pair_p: S1 to VSS 1.727 fF, S2 1.687 fF.

   * - R16
     - Each isolated p-well's junction loads its body net unseen.
     - Each isolated p-well (7.84 x 5.33 um at the default size) loads its body net with about 37 fF
       of junction (the kit's isolbox diode model at 0.06 V). That is five times the extracted
       wiring on S1, and the extracted netlist has no device for it.
     - high (for the LNA)
     - The primitives' datasheet states the load, computed from the kit's isolbox model and checked
       against a hand calculation from area and perimeter. The LNA's benches add it as a capacitor
       on each body net (architecture, section 6).
     - A check of the computed load against a hand calculation from area and perimeter.
     - The datasheet states 36.72 fF a well at the default size (41.79 um2, 26.34 um, 1.14 V
       reverse bias), from the kit's isolbox model at tt; tests/test_well_junction.py holds it to
       the hand calculation within 10 %.

   * - S1
     - A layout-check fault entry of one kit passes on the other kit's findings.
     - Each config's no_guard_ring and no_deep_nwell_layout_check entries ran ``make check-layout``,
       which checks the cells of both kits. With SKY130's ring detection switched off and
       no_guard_ring planted, the command still failed on the SG13G2 cells, so the SKY130 entry
       passed with SKY130's check broken.
     - high
     - ``make build/check/CELL.txt`` and ``make build/sky130/check/CELL.txt`` check one cell on one
       kit. Each entry asks for its own kit's xbody_pair alone, which rebuilds that cell from the
       patched sources and nothing of the other kit.
     - tests/test_fault_entries.py applies a probe patch that blinds one kit's ring or well check,
       with the fault, to a copy of the project: that kit's entry command passes and the other kit's
       fails with the fault's words, for both kits and both checks.
     - Met. tests/test_fault_entries.py passes in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores:
       with the probe patch on either kit and either fault, that kit's entry command exits 0 without
       the fault's words and the other kit's exits 2 with them. Both configs' faults checks pass, 3
       of 3 each.

   * - S2
     - The faults take most of CI.
     - Each layout-check entry rebuilt all 155 cells of both kits in its copy and checked 122 of
       them. The faults check took 468 s (SG13G2) and 476 s (SKY130) of a 1641 s run on 4 cores, and
       the run took 1870 s on 2 cores at fdfccce.
     - medium
     - Each entry builds and checks one cell of its kit (row S1), and the layout check imports
       neither Hdl21 nor the generators, so a cell's check takes 0.2 s.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, recorded in "CI time budget".
     - Met. The clean-clone ``.ci/run`` at 3a4afe9 on 2 cores took 824 s against the 15 minutes set
       for the primitives ("CI time budget", section 4), with the faults checks at 39 s (SG13G2) and
       86 s (SKY130).

   * - S3
     - A resistor of an odd number of grid steps puts SG13G2's Metal4 half a step off grid.
     - reuse_stack with rb_w 0.505, 0.515, 0.725, 1.065 or 2.995 um, or rf_w 0.725 or 1.005 um, drew
       Metal4 wires centred on the resistor's pad: 8 ``metal4_drw_Offgrid`` markers at rb_w = 0.505
       um, the first at (-25.012, 28.87). LVS and the layout check passed.
     - high
     - Every wire's points go to the kit's grid before it is drawn. No other cell of either config
       changed.
     - Five reuse_stack sets of the size list on SG13G2 and two on SKY130 (the same widths taken to
       the kit's fixed ones), signed off by ``signoff run``.
     - Met. The five SG13G2 sets and the two SKY130 sets pass DRC, LVS and extraction in the
       clean-clone ``.ci/run`` at 3a4afe9 on 2 cores.

   * - S4
     - The mirror's pfet row breaks LU.a on SG13G2.
     - cascode_mirror with ng_rep = 12 fails LU.a at (9.52, 20.56), the nearest n-tie 20.03 um away,
       and so do l_p = 2.5 with ng_rep = 8, l_p = 3 with ng_rep = 8 and l_p = 4 with ng_rep = 6.
       SKY130 drew tap frames or refused, SG13G2 did neither.
     - high
     - On SG13G2 the generator frames a row where a size needs it, as it always does on SKY130: the
       pfet row takes n-tap bars under its drains and over its sources when a point of its diffusion
       lies past 20 um of the open row's taps, grown with square corners as the kit's deck grows
       them (LU.a), and both nfet rows take p-tap bars when any part of either row's diffusion lies
       past 20 um, in a straight line, of every tap of row 1 (LU.b). Past the tallest fingers that a
       frame holds, the size is refused by name with LU.a. Every cell of both configs that was
       clean before is unchanged.
     - The four sets on the size list of each kit, drawn and signed off or refused by name.
     - Met. The four sets are drawn on both kits with the pfet row framed, and pass DRC, LVS,
       extraction and the layout check in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores, beside
       the diode of 16 fingers and the lower fingers of 14.7 um that first needed a frame on SG13G2.
       The tallest diode fingers that the frame holds on SG13G2, 38 um, are on its size list. The
       refusal past them is held by a test of the reach measure (20.005 um against 20 um).

   * - S5
     - The router crashes on a bend of rounding size.
     - ``build cascode_mirror --kit ihp-sg13g2 --param wf_c=1 --param wf_rep=1`` and, on SKY130,
       wf_c = 3 with wf_rep = 0.42 exited 5 with "wire segments must be horizontal or vertical":
       VBG's two heights differed by 4e-15 um, and the generator's bend test had a tolerance that
       the router's did not. 36 of a 10 x 10 grid of wf_c and wf_rep crashed on SG13G2.
     - high
     - The router puts every point on the kit's grid, so that two heights that differ by rounding
       are one (row S3's change).
     - The three sets on the size lists of both kits.
     - Met. The sets build and pass DRC, LVS and extraction in the clean-clone ``.ci/run`` at
       3a4afe9 on 2 cores.

   * - S6
     - No size has an upper bound.
     - ``build xbody_pair --kit sky130 --param w=1e6`` wrote a 740 MB GDS (SG13G2 took 141 s and 3.8
       GB), its file ``xbody_pair_n_w1e+06`` and its subcircuit ``xbody_pair_n_w1e_06``, so
       check-layout and build by name failed on it. A ring of 1e6 um ran past 120 s.
     - high
     - Every numeric parameter of every primitive has a least and a greatest value on each kit, the
       range that the kit's size list signs off, held in the kit's module. A value outside it is
       refused with exit 3, naming the parameter, the value and the bound.
     - tests/test_sizes.py holds each kit's bounds equal to its size list's range and refuses a grid
       step or one finger past each bound. The review's inputs are refused sets of the size list and
       cases of tests/test_cli.py.
     - Met in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores. ``build xbody_pair --kit sky130
       --param w=1e6`` exits 3 with "kit sky130: xbody_pair w = 1e+06 um is over 80 um, the greatest
       the size list signs off on sky130", and the ring of 1e6 um exits 3 at once.

   * - S7
     - Two sizes share a name.
     - guard_ring with inner_w = 1000 and with inner_w = 1000.005 both wrote
       ``guard_ring_innerw1000``, the second over the first: the value's token had six digits.
     - medium
     - A value's token is the shortest text that reads back to the same number, and a name is
       written only when it reads back to exactly the same parameters; else the size is refused.
     - tests/test_naming.py: the two rings take two names, and values of 1e-05 and 1e16 um are
       refused.
     - Met in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores: the two rings are
       ``guard_ring_innerw1000`` and ``guard_ring_innerw1000p005``, and both are refused on the kits
       as over 100 um.

   * - S8
     - Inputs that are no size crash or pass silently.
     - ``--param w=nan`` and ``w=inf`` exited 5 with a Python error, a parameter given twice took
       its last value, ``--param l=1e6`` on SG13G2 exited 3 with "nmos PCell gave 1 gates and 3
       strips for ng = 8", and every netlist was written with mode 0600.
     - medium
     - A NaN or an infinity is refused with exit 3, naming the parameter and its range. A parameter
       given twice is a usage error (exit 2). A length past the range is refused by its bound before
       the PCell is asked. Both views take the user's umask.
     - tests/test_cli.py, a case for each input, and the views' modes under three umasks.
     - Met in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores. The exit codes and messages of each
       input are those of the cases of tests/test_cli.py.

   * - S9
     - The datasheets name the wrong run.
     - The sheets stamped "at commit X" from the checkout's HEAD when generated, while report.json
       records no commit. The rows of sections 2.4 to 5.4 were measured on the default cell alone,
       beside a range over the whole size list, without saying so, and "sign-off holds it to DRC"
       stood where antenna rules are not run.
     - medium
     - ``prism-tile stamp`` writes the commit beside report.json after every ``signoff run`` that
       make starts, and the datasheet names the run by it. The datasheet refuses a report older than
       any source (the generators, the benches, the config and its limits). Each row names the cell
       that its bench measured, and the sheet says that the other cells of the range are held to
       DRC, LVS and extraction without a row. Where the sheet names DRC, it gives what the run's DRC
       left out, from the report's own notes (antenna rules, and density rules on cells that are not
       finished tiles).
     - tests/test_datasheet.py: the commit file read, a missing or garbled one refused, a source one
       second newer than the report refused and one second older passing, the cell column, and the
       DRC notes carried from the report.
     - Met. The datasheets of both kits were generated from the sign-off runs at 3a4afe9, which they
       name by the commit file, with the cell column and the DRC notes; tests/test_datasheet.py
       passes in the clean-clone ``.ci/run`` at 3a4afe9 on 2 cores.

   * - S10
     - No current source's saturation is measured.
     - On the extracted mirror driving the extracted reuse stack at b733d9b (IREF held at 15 uA on
       SG13G2 and 20 uA on SKY130, 21 corners and 16 passive crossings), MP of SG13G2 sat 131 mV
       under its VDSAT at sf_lv_hot and MC1 was in triode at every hot corner, while every row
       passed. On SKY130, M1 and M2 stood 15 mV over their VDSAT at sf_lv_hot.
     - high
     - The reuse bench biases the stack from the mirror and prints, for M1, M2, MC1, MC2, MDP, Mbp,
       MP and MN, VDS, VDSAT (read from a one-finger replica held at the device's terminal voltages,
       since the extracted devices are renumbered), their difference, the 1 % point and the least
       margin. The project's own row saturation_mv holds the least at 50 mV or more at every
       corner, and stands in ``signoff/pending`` with its worst figure and device until the LNA's
       sizing meets it.
     - The row saturation_mv in both configs' sign-off runs, and tests/test_saturation.py.
     - Open, as the review asked. In the sign-off runs at 834a948 the least margin is -114.1 mV on
       SG13G2 (MP at sf_lv_hot, 18 of 21 corners under 50 mV) and 33.3 mV on SKY130 (M1 at
       ss_hv_hot, 10 of 21 corners under 50 mV), and both rows stand in ``signoff/pending``. The
       runs at the passive crossings for the datasheets at 834a948 give -131.1 mV (MP at
       sf_lv_hot_res_bcs) and 15.0 mV (M2 at sf_lv_hot_res_low_cap_high), the review's own
       figures.

   * - S11
     - The SKY130 schematic draws one mismatch for all of a device's fingers.
     - Each transistor was written with m = ng and no ``mult``, and the kit's mismatch reads only
       ``mult``. ``signoff sim signoff/primitives_sky130.toml mirror --schematic --samples 300``
       gave a sigma of 2.22 % and missed the +-5 % row (-7.43 % to +5.87 %), against 0.735 % on
       the extracted mirror.
     - medium
     - SKY130 schematics take their devices from sky130-hdl21, every transistor with one finger's
       width, m = ng and mult = ng. The mirror bench's test pfet is Mbp as the same writer gives it
       (``prism-tile bench-devices``), in place of a hand-written line with its own ``mult``.
     - tests/test_mirror_sigma_sky130.py: 300 samples of the schematic mirror against 300 of its
       extraction, within 20 %.
     - Met. At 834a948 the test gives 0.677 % on the schematic and 0.740 % on the extraction
       (seed 1301), and ``signoff sim`` over 300 samples gives 0.805 % on the schematic and 0.762 %
       extracted. LVS of every SKY130 cell is as before in the sign-off run at 834a948, 82 of 95
       cells matching and the 13 guard rings open on their 'tool:' rows.
