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
| 2026-12-23 | 8329391 | primitives_ihp: + cascode_mirror, mim_array, the two self twins; benches mirror (21 corners and 30 samples) and mim at 21 corners | 137 s | 149 s, and one fault failed: see below |
| 2026-12-23 | e9f0280 | as 8329391, with the kit's PCell library loaded in a folder of each process's own | 162 s | 147 s |
| 2026-12-23 | c5e7f34 | as e9f0280, a guard ring contacted on all four sides; run with PDK_ROOT, PDK and FLOW_HOME unset | 136 s | not timed |

Where the time went in the first run (2 cores): `.venv` and the build about 20 s, pytest 1.7 s, signoff
about 20 s (KLayout DRC 5 s, the fault's copy, build and LVS 4 to 14 s, 21 xbody runs 1 s).

In the second run each of the three faults builds its own `.venv` in its copy of the project
before it rebuilds the layouts; that is most of the added minute.

The run on all cores at 8329391 failed one fault, no_deep_nwell_layout_check: the faults check
builds its three copies at once, and the kit's PCell loader writes its preprocessed modules to
fixed names in the temporary folder and deletes them after import, so one build's import lost its
file. From e9f0280 each process loads the library in a folder of its own; tests/test_pcell_loading.py
loads it in eight processes at once.

MIM extraction (`signoff extract`, Magic, parasitics "c", on all cores): the 15-unit array of the
`mim` bench (20.3 pF) in 1.2 s; a 64-unit array, the LNA's whole MIM budget (86.7 pF), in 1.8 s.
