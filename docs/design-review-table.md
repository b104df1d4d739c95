# Design review: findings and what shows them

One row a finding of "prism-tile: design review of the plan" (sections 1 to 13). Each names the
test or run that shows the fix, or the step of the plan (architecture, section 12) that will, and
its result now. "Now" is commit-time of the first cells (the body-coupled nfet pair and the guard
ring on SG13G2); a row whose part is not built says so and shows nothing yet.
The cases of the second review are in doc/design_review.rst.

| # | finding | shown by | result now |
|---|---|---|---|
| 1 | Input gm target twice too large: Gm of about 5 mS a branch, not 10 mS | a sizing test of the ideal-model Zin against eq. (5) at one point (step 5) | not built. The xbody bench biases its nfet at 150 uA, the branch current of the fix: gm = 2.09 mS at tt (schematic, `signoff sim ... xbody --corner tt --schematic`) |
| 2 | Eq. (8) has the wrong sign on its 1 | a sizing test of both forms against a simulation at one point (step 5) | not built |
| 3 | ngspice refuses a one-port .sp; the inputs have no DC path | the `ac` bench at tt and its hand check (step 5) | not built |
| 4 | The primitives could not compose the LNA | LVS of the LNA built only from primitives (step 6) | one owner per device so far: xbody_pair holds M1 and M2 only; its LVS passes ("2 devices and 8 ports match", `signoff run signoff/primitives_ihp.toml`) |
| 5 | No headroom at ss, 1.08 V, -40 C | an `ac` run at ss_lv_cold on the schematic (step 5); branch current and Mbp VSD from the `reuse` bench (step 2) | not built. At 150 uA the pair's nfet needs VGS = 0.602 V at ss_lv_cold and 0.513 V at tt (xbody bench, schematic), as the review's probe found (0.60 V) |
| 6 | Wildcard pending rows could hide a met row that regresses | the comparison of signoff/pending with the lock | the project's copy lists each failing primitives_ihp item by name in place of `primitives_ihp:*`; `signoff run` lock check: "0 pending rows are not on the locked list" |
| 7 | half_width_input may not fail S11 | the sizing report's faulted S11 and gain at 21 corners (step 5) | not built |
| 8 | wrong_mirror_ratio against a maximum-only idd row | the fault entry and the threshold in the sizing report (steps 3, 5) | not built |
| 9 | The guard-ring check had no valid target | the layout check's tests and fault no_guard_ring (step 2) | xbody_pair draws its guard ring by default (`ring=True`); the check is not written |
| 10 | A constant-gm bias raises idd 1.3 to 1.5 times at 125 C | idd at 21 corners under the T^1.5 reference law (step 5) | not built |
| 11 | CI would not end within 60 minutes on 2 cores | docs/ci-budget.md | CI timed on 2 cores with the first config: see docs/ci-budget.md |
| 12 | Steps too large for three-hour issues | each issue's closing figures | step 1 closed with its figures in the issue's closing note |
| 13 | Coupling capacitors against the area row | the area figure of each signoff run (steps 5, 6) | not built. Tiles so far: xbody_pair 197.93 um2, guard_ring 116.21 um2 (`signoff run signoff/primitives_ihp.toml`) |
