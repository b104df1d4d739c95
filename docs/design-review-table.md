# Design review: findings and what shows them

One row a finding of "prism-tile: design review of the plan" (sections 1 to 13). Each names the
test or run that shows the fix, or the step of the plan (architecture, section 12) that will, and
its result now. "Now" is the state after step 3 (Release 1 on SG13G2: the pairs of nfets and of pfets, the guard
ring, the current-reuse stack, the bias mirror, the MIM array and the layout check); a row whose part is not built says so and
shows nothing yet. Figures are from `signoff run signoff/primitives_ihp.toml` (extracted layout,
21 corners) unless a row names another run.
The cases of the second review are in doc/design_review.rst.

| # | finding | shown by | result now |
|---|---|---|---|
| 1 | Input gm target twice too large: Gm of about 5 mS a branch, not 10 mS | a sizing test of the ideal-model Zin against eq. (5) at one point (step 5) | the sizing test is not written. At the fix's current the reuse stack gives gmn + gmp = 3.97 mS at tt and 3.17 to 4.32 mS over the corners (`reuse` bench, extracted), before gmb, which the xbody bench puts at 11 to 13 % of gmn |
| 2 | Eq. (8) has the wrong sign on its 1 | a sizing test of both forms against a simulation at one point (step 5) | not built |
| 3 | ngspice refuses a one-port .sp; the inputs have no DC path | the `ac` bench at tt and its hand check (step 5) | not built |
| 4 | The primitives could not compose the LNA | LVS of the LNA built only from primitives (step 6) | one owner per device so far: each xbody_pair holds its two devices only; reuse_stack holds the two pairs (as subcircuits), Mbp, Mbn, Rf and Rb. the cascode_mirror ends in the pfet diode (VBP) and the replica (VBG); mim_array has its VSS pin (the shield ring). LVS: xbody_pair "2 devices and 8 ports match", xbody_pair_p "2 devices and 7 ports match", reuse_stack "12 devices and 14 ports match", cascode_mirror "8 devices and 5 ports match", mim_array "1 devices and 3 ports match" |
| 5 | No headroom at ss, 1.08 V, -40 C | an `ac` run at ss_lv_cold on the schematic (step 5); branch current and Mbp VSD from the `reuse` bench (step 2) | `reuse` bench, extracted reuse_stack, VBG = 0.2 V, VBP from an 80/2 um pfet diode at 75 uA (the mirror's MDP): ss_lv_cold 145.2 uA a branch, Mbp VSD 0.254 V, MP VSD 0.156 V; tt 149.3 uA, 0.478 V, 0.154 V. The tightest device is MP, not Mbp: at sf_lv_hot its VSD is 0.078 V and gm_ratio falls to 1.732 (still above 1.5). The mirror's replica gives VBG 0.225 to 0.230 V (`mirror` bench). The `ac` run waits for step 5 |
| 6 | Wildcard pending rows could hide a met row that regresses | the comparison of signoff/pending with the lock | the project's copy lists each failing primitives_ihp item by name in place of `primitives_ihp:*`; `signoff run` lock check: "0 pending rows are not on the locked list" |
| 7 | half_width_input may not fail S11 | the sizing report's faulted S11 and gain at 21 corners (step 5) | not built |
| 8 | wrong_mirror_ratio against a maximum-only idd row | the fault entry and the threshold in the sizing report (steps 3, 5) | the mirror is built with K = 5 and N = 10 (IREF 15 uA, Mbp 150 uA); its ratio holds -0.45 to +1.75 % over 21 corners and mean +- 3 sigma -1.47 to +2.13 % over 30 samples (docs/mirror-design.md). The fault (1:4N) and the threshold wait for the LNA (step 5) |
| 9 | The guard-ring check had no valid target | the layout check's tests and fault no_guard_ring (step 2) | every transistor primitive draws its ring (`ring=True`); `make check-layout` passes on xbody_pair, xbody_pair_p and reuse_stack; its tests (tests/test_layout_rules.py) give a ring closed and one gap one grid step wide, nBuLay edge in and out, two devices in both orders, ring=False, and unreadable inputs their verdicts; faults no_guard_ring ("guard ring missing") and no_deep_nwell ("isolated p-well missing") are caught by it in `signoff run` |
| 10 | A constant-gm bias raises idd 1.3 to 1.5 times at 125 C | idd at 21 corners under the T^1.5 reference law (step 5) | not built |
| 11 | CI would not end within 60 minutes on 2 cores | docs/ci-budget.md | CI timed on 2 cores after each config or fault was added (docs/ci-budget.md); Magic extracts the 15-unit MIM array in 1.2 s and a 64-unit array, the LNA's whole budget, in 1.8 s (`signoff extract`, parasitics "c") |
| 12 | Steps too large for three-hour issues | each issue's closing figures | step 1 closed with its figures in the issue's closing note |
| 13 | Coupling capacitors against the area row | the area figure of each signoff run (steps 5, 6) | the MIM unit is 30 x 30 um, 1.355 pF; the 15-unit array (20.3 pF nominal, 20.39 pF extracted at tt) takes 17,043 um2 with its ring, 839 um2 a pF. At that density 64 units (86.7 pF) take about 73,000 um2, so the area row (100,000 um2) holds only if the core and mirror stay near 9,000 um2: reuse_stack 3,076 um2, cascode_mirror 5,714 um2 now. The sizing (step 5) sets the capacitor counts |
