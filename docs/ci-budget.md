# CI time budget

The limit: `.ci/run` ends within 60 minutes on a 2-core machine (architecture, section 7).
Each row is one run of `bash .ci/run` on a fresh clone of main with the shared folder beside it and
an empty HOME; "2 cores" is `taskset -c 0,1 bash .ci/run`. The time is the wall-clock `real` of
that run, which includes making `.venv` (pip reads its cache in the empty HOME; the faults check
makes one more `.venv` in its copy of the project).

| date | commit | configs, cells, faults | 2 cores | all cores (8) |
|---|---|---|---|---|
| 2026-12-23 | ba03291 | primitives_ihp: xbody_pair, guard_ring; bench xbody at 21 corners; fault no_deep_nwell | 41 s | 38 s |
| 2026-12-23 | c9076a3 | primitives_ihp: + xbody_pair_p, reuse_stack; bench reuse at 21 corners; `make check-layout` on 3 cells; faults no_deep_nwell_layout_check, no_guard_ring | 94 s | not timed |

Where the time went in the first run (2 cores): `.venv` and the build about 20 s, pytest 1.7 s, signoff
about 20 s (KLayout DRC 5 s, the fault's copy, build and LVS 4 to 14 s, 21 xbody runs 1 s).

In the second run each of the three faults builds its own `.venv` in its copy of the project
before it rebuilds the layouts; that is most of the added minute.
