# Design review: findings and what shows them

One row a finding of "prism-tile: design review of the plan" (sections 1 to 13). Each names the
test or run that shows the fix, or the step of the plan (architecture, section 12) that will, and
its result now. "Now" is the state after step 2 (the pair of nfets and of pfets, the guard ring, the
current-reuse stack and the layout check on SG13G2); a row whose part is not built says so and
shows nothing yet. Figures are from `signoff run signoff/primitives_ihp.toml` (extracted layout,
21 corners) unless a row names another run.
The cases of the second review are in doc/design_review.rst.

| # | finding | shown by | result now |
|---|---|---|---|
| 1 | Input gm target twice too large: Gm of about 5 mS a branch, not 10 mS | a sizing test of the ideal-model Zin against eq. (5) at one point (step 5) | the sizing test is not written. At the fix's current the reuse stack gives gmn + gmp = 3.97 mS at tt and 3.17 to 4.32 mS over the corners (`reuse` bench, extracted), before gmb, which the xbody bench puts at 11 to 13 % of gmn |
| 2 | Eq. (8) has the wrong sign on its 1 | a sizing test of both forms against a simulation at one point (step 5) | not built |
| 3 | ngspice refuses a one-port .sp; the inputs have no DC path | the `ac` bench at tt and its hand check (step 5) | not built |
| 4 | The primitives could not compose the LNA | LVS of the LNA built only from primitives (step 6) | one owner per device so far: each xbody_pair holds its two devices only; reuse_stack holds the two pairs (as subcircuits), Mbp, Mbn, Rf and Rb. LVS: xbody_pair "2 devices and 8 ports match", xbody_pair_p "2 devices and 7 ports match", reuse_stack "12 devices and 14 ports match". The mirror (VBP, VBG) and the MIM array are not drawn yet |
| 5 | No headroom at ss, 1.08 V, -40 C | an `ac` run at ss_lv_cold on the schematic (step 5); branch current and Mbp VSD from the `reuse` bench (step 2) | `reuse` bench, extracted reuse_stack, VBG = 0.2 V, VBP from a 4/0.5 um pfet diode at 15 uA: ss_lv_cold 137.4 uA a branch, Mbp VSD 0.258 V, MP VSD 0.160 V; tt 146.7 uA, 0.480 V, 0.154 V. The tightest device is MP, not Mbp: at sf_lv_hot its VSD is 0.079 V and gm_ratio falls to 1.736 (still above 1.5). The `ac` run waits for step 5 |
| 6 | Wildcard pending rows could hide a met row that regresses | the comparison of signoff/pending with the lock | the project's copy lists each failing primitives_ihp item by name in place of `primitives_ihp:*`; `signoff run` lock check: "0 pending rows are not on the locked list" |
| 7 | half_width_input may not fail S11 | the sizing report's faulted S11 and gain at 21 corners (step 5) | not built |
| 8 | wrong_mirror_ratio against a maximum-only idd row | the fault entry and the threshold in the sizing report (steps 3, 5) | not built |
| 9 | The guard-ring check had no valid target | the layout check's tests and fault no_guard_ring (step 2) | every transistor primitive draws its ring (`ring=True`); `make check-layout` passes on xbody_pair, xbody_pair_p and reuse_stack; its tests (tests/test_layout_rules.py) give a ring closed and one gap one grid step wide, nBuLay edge in and out, two devices in both orders, ring=False, and unreadable inputs their verdicts; faults no_guard_ring ("guard ring missing") and no_deep_nwell ("isolated p-well missing") are caught by it in `signoff run` |
| 10 | A constant-gm bias raises idd 1.3 to 1.5 times at 125 C | idd at 21 corners under the T^1.5 reference law (step 5) | not built |
| 11 | CI would not end within 60 minutes on 2 cores | docs/ci-budget.md | CI timed on 2 cores with the first config: see docs/ci-budget.md |
| 12 | Steps too large for three-hour issues | each issue's closing figures | step 1 closed with its figures in the issue's closing note |
| 13 | Coupling capacitors against the area row | the area figure of each signoff run (steps 5, 6) | not built. Tiles so far: xbody_pair 215.11 um2, xbody_pair_p 176.53 um2, reuse_stack 1239.1 um2, guard_ring 116.21 um2 |
