# prism-tile

A Python library of analog layout primitives for designers of sub-GHz impulse-radio receivers for
sensor nodes. One generator draws each primitive on IHP SG13G2 (1.2 V) and, later, on SKY130
(1.8 V), and returns its schematic (an Hdl21 module, written as SPICE) and its layout (klayout.db,
written as GDS). The library is proved on one block: the fully differential shunt-feedback /
common-gate (SFBCG) LNA of "A Sub-mW 960-MHz Ultra-Wideband CMOS LNA", with NMOS/PMOS current
reuse and cross-coupled back gates, and a constant-gm bias cell beside it.

## What is built

| cell | kit | what it is | state |
|---|---|---|---|
| `xbody_pair` | ihp-sg13g2 | two sg13_lv_nmos, W = 20 um (8 x 2.5 um), L = 0.13 um, each in its own nBuLay-isolated p-well; body of M1 on S2, body of M2 on S1; guard ring | DRC, LVS, extraction; row xbody_boost at 21 corners |
| `xbody_pair_p` | ihp-sg13g2 | two sg13_lv_pmos, W = 40 um (8 x 5 um), L = 0.13 um, each in its own n-well; bodies cross-coupled; guard ring | DRC, LVS, extraction |
| `xbody_pair_self`, `xbody_pair_p_self` | ihp-sg13g2 | the same pairs with each body on its own source (back-gate study) | DRC, LVS, extraction; no row of their own yet |
| `reuse_stack` | ihp-sg13g2 | the LNA's differential current-reuse core: the pfet pair over the nfet pair, Mbp 160/2 um, Mbn 2/0.13 um, Rf about 1 kohm, Rb about 10 kohm (rppd) | DRC, LVS, extraction; row reuse_boost at 21 corners |
| `cascode_mirror` | ihp-sg13g2 | the LNA's bias: self-biased wide-swing cascoded nfet mirror 1:5 from IREF (15 uA) into a pfet diode of 4 Mbp fingers (VBP, N = 10), and a replica giving VBG of about 0.22 V | DRC, LVS, extraction; rows mirror_ratio at 21 corners and mirror_mc over 30 samples |
| `mim_array` | ihp-sg13g2 | cap_cmim units of 30 x 30 um (1.355 pF) in parallel, 3 x 5 = 20.3 pF, shield ring to VSS | DRC, LVS, extraction; row mim_cap at 21 corners, mim_bottom (stretch) |
| `guard_ring` | ihp-sg13g2 | closed p+ tap ring with contacts and Metal1, port RING | DRC; LVS stays open (see signoff/pending) |

`make check-layout` runs the project's own layout check (`prism-tile check-layout CELL`) on every
cell with transistors: each gate must lie in a closed guard ring that holds its wells, and each
nfet whose body is not VSS in the schematic must lie in an isolated p-well.

Everything not built or not met yet is listed in `signoff/pending`.

## Tools it needs on the machine

- Python 3.11 with `venv` (the Makefile makes `.venv` and installs the pinned packages of
  `pyproject.toml`: Hdl21 7.0 with its IHP and SKY130 packages, the klayout 0.30.8 wheel, pytest).
- The process kits under `$PDK_ROOT` (`ihp-sg13g2`; `sky130A` later).
- ngspice 45, Magic, netgen and KLayout.
- `signoff`, the project's sign-off. It judges DRC, LVS, extraction, the specification's rows over
  corners and mismatch, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Commands

    make         # makes .venv, then builds every netlist and layout into build/
    make test    # pytest, the build, `make check-layout`, `signoff run` on every signoff/*.toml,
                 # then prints signoff/pending

`make test` fails when any of these fails. Single products: `make build/gds/xbody_pair.gds`,
`.venv/bin/prism-tile build xbody_pair --kit ihp-sg13g2`.

## Where things are

- `src/prism_tile/kits/`: the only place that knows a kit (layers, rules named after the kit's
  rules, devices, supply). `kit("nokit")` is an error that lists the known kits.
- `src/prism_tile/draw/`: MOS devices (the kit's PCells on SG13G2), taps, isolated p-wells, via
  stacks, pin labels.
- `src/prism_tile/primitives/`: one file a primitive, one params dataclass, one `build(params, kit)`.
- `benches/<cell>/*.sp`: plain ngspice decks that signoff runs at every corner after extraction.
- `signoff/`: the configs (`NAME.toml`), the copies of the locked limits and the pending list.
- `tests/`: pytest; `tests/cases/` draws test layouts at test time; `tests/faults/` holds
  deliberate test bugs as patches.
- `docs/`: the design-review table and the CI time budget; `doc/design_review.rst`: the cases of
  the second review of the plan.
