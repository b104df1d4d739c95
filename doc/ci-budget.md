# CI time budget

## 1. Limit

The project's CI, `.ci/run`, must end within 60 minutes on a machine of 2 cores
("prism-tile: architecture", section 7). It is timed again on 2 cores whenever a config or a fault
is added, and each time is entered in section 3.

## 2. Method

Each timing is one run of `bash .ci/run` on a fresh clone of main, with the shared folder beside it
and an empty HOME. A run on 2 cores is `taskset -c 0,1 bash .ci/run`, and a run on all cores uses
the machine's 8 cores. The time given is the wall-clock `real` of that run. It includes making
`.venv`, for which pip reads its cache in the empty HOME, and the faults check makes one more
`.venv` in its copy of the project.

## 3. Timings

Every run below up to 6297474 judged the one config of its commit, `signoff/primitives_ihp.toml`,
and the run at c6915ba judged `signoff/primitives_sky130.toml` too. Table 1 names each run by its
date and commit, with the cells, benches and faults it judged and its time.

Table 1. Wall-clock time of `.ci/run`.

| Date       | Commit  | Cells, benches and faults judged                                                                                                                  | 2 cores | All 8 cores                         |
|------------|---------|---------------------------------------------------------------------------------------------------------------------------------------------------|---------|-------------------------------------|
| 2026-12-23 | ba03291 | xbody_pair and guard_ring, bench xbody at 21 corners, fault no_deep_nwell                                                                         | 41 s    | 38 s                                |
| 2026-12-23 | c9076a3 | adds xbody_pair_p and reuse_stack, bench reuse at 21 corners, `make check-layout` on 3 cells, faults no_deep_nwell_layout_check and no_guard_ring | 94 s    | not timed                           |
| 2026-12-23 | 8329391 | adds cascode_mirror, mim_array and the two self twins, bench mirror at 21 corners and 30 samples, bench mim at 21 corners                         | 137 s   | 149 s, one fault failed (section 5) |
| 2026-12-23 | e9f0280 | as 8329391, with the kit's PCell library loaded in a folder of each process's own                                                                 | 162 s   | 147 s                               |
| 2026-12-23 | c5e7f34 | as e9f0280, with a guard ring contacted on all four sides, run with PDK_ROOT, PDK and FLOW_HOME unset                                             | 136 s   | not timed                           |
| 2026-12-23 | 35e9afa | adds the size list, 61 cells beside the 8 defaults, `make check-layout` on 49 cells, run with PDK_ROOT unset                                       | 318 s   | not timed                           |
| 2026-12-23 | 6297474 | as 35e9afa with 62 size-list cells, `make check-layout` on 50 cells, run with PDK_ROOT unset                                                      | 316 s   | not timed                           |
| 2026-12-23 | c6915ba | adds the SKY130 config, 35 cells, bench xbody at 21 corners, its three faults, `make check-layout` on 72 cells in all, run with PDK_ROOT unset     | 788 s   | not timed                           |
| 2026-12-23 | fdfccce | adds reuse_stack, cascode_mirror and mim_array on SKY130, 85 SKY130 cells, benches reuse, mirror (21 corners, 30 samples) and mim on SKY130, `make check-layout` on 122 cells | 1870 s  | not timed                           |
| 2026-12-23 | 993ec78 | 83 SG13G2 and 95 SKY130 cells, each layout-check fault entry building and checking its own kit's xbody_pair alone, `make check-layout` on 136 cells | 965 s   | not timed                           |
| 2026-12-23 | 3a4afe9 | as 993ec78, with pytest run beside the layout check and the sign-off runs                                                                      | 824 s   | not timed                           |
| 2026-12-24 | c236d3f | as 3a4afe9, the reuse bench biased by the mirror with the saturation row and 1 % points on both kits, 103 more tests (SKY130 sigma, saturation, leg budgets) | 884 s   | not timed                           |
| 2026-12-24 | b3b2570 | as c236d3f, with the datasheets and passive crossings regenerated (documents only beside one reader fix)                                        | 1031 s  | not timed                           |
| 2026-12-24 | c19c042 | adds lna_ihp: sfbcg_lna and sfbcg_lna_nobg judged on the schematic, benches ac, iip3, drift and bgc at 35 corners and ac in 40 samples, five faults; 11 more SG13G2 and 7 more SKY130 primitive cells, 293 more tests | 1339 s  | not timed                           |
| 2026-12-24 | 8266c17 | as c19c042 (lna_ihp and both primitives configs), with the LNA's datasheet, its runs' reports and two changes of comments, run with the other cores idle | 1215 s  | not timed                           |

## 4. Where the time went

In the run at ba03291 on 2 cores, making `.venv` and the build took about 20 s, pytest took 1.7 s
and signoff took about 20 s. Of signoff's time, KLayout DRC took 5 s, the fault's copy, build and
LVS took 4 to 14 s, and the 21 runs of the xbody bench took 1 s.

In the run at c9076a3, each of the three faults built its own `.venv` in its copy of the project
before it rebuilt the layouts. That accounts for most of the minute added since ba03291.

In the run at 35e9afa on 2 cores, `make test` took 318 s. pytest took 14.6 s. Of signoff's time,
DRC of the 69 cells ended 30 s into the run, LVS, extraction and the 21 corners and 30 samples of
the four benches ended at 49 s, and the three faults took 182 s. Each fault's copy rebuilds the views of
every cell whose generator its patch touches, and two of them run `make check-layout` on 49 cells.

In the run at c6915ba on 2 cores, `make test` took 788 s and pytest 73 s. The SG13G2 config's
faults took 278 s and the SKY130 config's 270 s: each fault that runs `make check-layout` rebuilds
the views of both kits in its copy. The machine's other six cores were running a sign-off of both
configs at the same time. A second run at 7e3517a, which adds only documents, with the other cores
idle, took 814 s, so the load on the other cores did not slow the run.

The primitives of both kits have a target of 15 minutes on 2 cores, so that the LNA's configs
fit in the rest of the hour. The run at 993ec78 on 2 cores took 965 s, and pytest took 236 s of
it on one core while the other stood idle. Of the SKY130 sign-off, Magic's and KLayout's DRC ended
389 s into the config's run and the faults check took 78 s more. From 3a4afe9 on, `make test`
runs pytest beside the layout check and the sign-off runs, and `.ci/run` times the build apart.

In the run at 3a4afe9 on 2 cores, `.ci/run` took 824 s, within the target. Table 2 gives where
the time went, from the lines that `.ci/run` prints and from each config's report.json.

Table 2. The run at 3a4afe9 on 2 cores.

| Part                                                                  | Time                                  |
|-----------------------------------------------------------------------|---------------------------------------|
| `make all`: `.venv` and the views of 178 cells                        | 147 s                                 |
| `make check-layout` on 136 cells, then `signoff run` on both configs  | 677 s in all, with pytest beside them |
| pytest, 739 passed and 1 expected failure, beside the above           | 381 s                                 |
| primitives_ihp: DRC, then LVS, extraction and the benches             | ended at 53 s and 87 s of its run     |
| primitives_ihp: the faults check, its three entries at once           | 39 s                                  |
| primitives_sky130: LVS, extraction and the benches                    | ended at 287 s of its run             |
| primitives_sky130: DRC in KLayout's deck and Magic's full rules       | ended at 429 s of its run             |
| primitives_sky130: the faults check, its three entries at once        | 86 s                                  |

Each layout-check fault entry now builds one cell of its kit and checks it, which took 3 to 4 s
in the SKY130 config's copies. Most of each faults check is the no_deep_nwell entry, whose LVS
signoff runs on every cell of the config in its copy, on one core, although the entry names one
item (73 s of the SKY130 config's 86 s at 993ec78). The SKY130 DRC is the longest part of the run.

In the run at c236d3f on 2 cores, `.ci/run` took 884 s, still within the target. `make all` took
151 s and `make test` 733 s. pytest gave 842 passed and 1 expected failure in 515 s beside the
layout check and the sign-off runs, 134 s more than at 3a4afe9: the SKY130 sigma test alone runs
600 mirror benches (about 75 s), and the saturation and leg-budget tests add about 50 s. The
pytest run now sets the end of the SKY130 sign-off's LVS, extraction and benches, which ended at
423 to 434 s of its run, against 280 to 287 s at 3a4afe9. Its DRC ended at 486 s and its faults
check took 72 s. The SG13G2 config's benches ended at 97 s and its faults took 39 s.

The run at b3b2570, whose tests differ from c236d3f's by two cases of the passive crossings'
reader, took 1031 s on 2 cores, over the target. `make all` took 165 s and `make test` 866 s, and
pytest took 616 s beside the sign-off runs. Alone on 2 cores the same pytest took 271 s at
b3b2570, with the SKY130 sigma test the longest case at 75 s and the SKY130 datasheet cases, each
loading the kit's models for the junction deck, at 12 to 17 s each. The two runs' difference is
the spread of pytest beside the sign-off runs, which now ends after them and sets the run's time.

The run at c19c042 adds the LNA's config, whose spec check took 104 s and faults check 81 s in
that run, beside the primitives' two configs. It took 1339 s on 2 cores: `make all` 194 s and `make test` 1145 s, with pytest
(1136 passed, 2 xfailed) at 609 s beside the sign-off runs. While it ran, the machine's other six
cores ran the sign-off runs and the crossing runs that the documents of c19c042 name, so it may read
longer than a run on an idle machine would.

The run at 8266c17, whose sources differ from c19c042's by the LNA datasheet's generator and two
comments, took 1215 s on 2 cores with the other cores idle: `make all` 177 s and `make test`
1038 s, with pytest (1137 passed, 2 xfailed) at 577 s beside the sign-off runs.

## 5. The fault that failed on all cores

The run on all cores at 8329391 failed one fault, no_deep_nwell_layout_check. The faults check
builds its three copies at once, and the kit's PCell loader writes its preprocessed modules to
fixed names in the temporary folder and deletes them after import, so one build's import lost its
file. From e9f0280 on, each process loads the library in a folder of its own, and
tests/test_pcell_loading.py loads it in eight processes at once.

## 6. MIM extraction

The time Magic needs to extract MIM arrays was taken with `signoff extract` (parasitics "c", on
all cores) and recorded at e0fcad5. The 15-unit array is the mim_array cell of
`signoff/primitives_ihp.toml`, and the 64-unit array is the LNA's whole MIM budget, which the
config holds as the size-list cell mim_array_rows8_cols8 from 8168e79 on. Table 3 gives both
times.

Table 3. Extraction time of MIM arrays.

| Array                      | Units | Capacitance | Extraction time |
|----------------------------|-------|-------------|-----------------|
| the `mim` bench's array    | 15    | 20.3 pF     | 1.2 s           |
| the LNA's whole MIM budget | 64    | 86.7 pF     | 1.8 s           |
