# prism-tile

A Python library of analog layout primitives for designers of sub-GHz impulse-radio receivers for
sensor nodes. One generator draws each primitive and returns its schematic (an Hdl21 module,
written as SPICE) and its layout (klayout.db, written as GDS). The primitives are drawn on IHP
SG13G2 (1.2 V) and on SKY130 (1.8 V), each by one generator. They are the parts of one block: the
fully differential shunt-feedback / common-gate (SFBCG) LNA of "A Sub-mW 960-MHz Ultra-Wideband
CMOS LNA", with NMOS/PMOS current reuse and cross-coupled back gates, and a constant-gm bias cell
beside it. The LNA's schematic is built on SG13G2 and judged at every corner; its layout, the bias
cell and the SKY130 LNA are not built yet.

## 1. What is built

Each primitive draws a clean tile at every size it accepts, or refuses the size with an error
that names the parameter and the rule. The table gives each primitive's default cell and its
state on each kit.

| primitive | default cell | what it is | SG13G2 | SKY130 |
|---|---|---|---|---|
| `xbody_pair` | `xbody_pair`, `xbody_pair_p` | two nfets (or two pfets), each in its own well (nfets: isolated p-wells over a deep n-well), body of M1 on S2 and of M2 on S1; `body="self"` draws the uncoupled twin (`xbody_pair_self`, `xbody_pair_p_self`) | DRC, LVS, extraction, row xbody_boost | DRC, LVS, extraction, row xbody_boost |
| `reuse_stack` | `reuse_stack` | the LNA's differential current-reuse core: the pfet pair over the nfet pair, the pfet sources Mbp, the triode feet Mbn, the feedback resistors Rf and MP's gate-bias resistors Rb | DRC, LVS, extraction, row reuse_boost; row saturation_mv open (pending) | DRC, LVS, extraction, row reuse_boost; row saturation_mv open (pending) |
| `cascode_mirror` | `cascode_mirror` | the LNA's bias: a self-biased wide-swing cascoded nfet mirror from IREF into a pfet diode of Mbp's fingers (VBP), and a replica giving VBG | DRC, LVS, extraction, rows mirror_ratio and mirror_mc | DRC, LVS, extraction, rows mirror_ratio and mirror_mc |
| `mim_array` | `mim_array` | MIM units in parallel, shield ring to VSS | DRC, LVS, extraction, rows mim_cap and mim_bottom | DRC, LVS, extraction, rows mim_cap and mim_bottom |
| `guard_ring` | `guard_ring` | a closed p+ (or n+) tap ring with contacts and the first metal, port RING | DRC; LVS stays open (a pending 'tool:' row) | DRC; LVS stays open (a pending 'tool:' row) |

On SG13G2 the devices, the isolated p-wells and the resistors come from the kit's KLayout PCells.
SKY130's KLayout PCells (libs.tech/klayout/pymacros) are written on gdsfactory, a package the
project does not use, so on SKY130 the library draws its devices itself in klayout.db from the
kit's rules: vertical fingers with licon, li1 and mcon on every
source and drain, a contacted poly bar under npc over the gates, and an isolated p-well of dnwell
under the p-well with a closed nwell ring over its edge (1.03 um inside, 0.4 um outside) carrying
an n-tap ring. The library also draws SKY130's resistor, res_high_po at the kit's fixed widths
(0.35, 0.69, 1.41, 2.85 and 5.73 um), and its MIM capacitor, cap_mim_m3_1 (capm over a met3 bottom
plate, via3 up to a met4 top plate). Magic's device generators were not used, because then one
kit's layouts would come from Tcl and the other's from Python, and the primitives could no longer
share one drawing of their own. On SKY130 the default L is the kit's least, 0.15 um, and the
benches' branch current is 0.2 mA, ten times a reference of 20 uA.

SKY130 schematics take their devices from sky130-hdl21: the transistors, the res_high_po
resistors and the cap_mim_m3_1 capacitor, which is written one instance a unit. Every transistor
is written as one finger's width with `m` and `mult` both equal to its finger count. The kit's
models scale their threshold mismatch by 1/sqrt(l w mult) and never read `m`, so a device written
with `m` alone draws one mismatch for all its fingers. Written so, at b733d9b, the mirror's ratio
sigma over 300 samples read 2.22 % on the schematic against 0.735 % on the extracted layout. With
`mult` the schematic reads 0.805 % and the extracted layout 0.762 %
(`signoff sim signoff/primitives_sky130.toml mirror --samples 300`, with and without
`--schematic`, at 834a948). A test holds the schematic's 300-sample
sigma within 20 % of the extraction's.

The reuse bench biases the stack from the mirror and prints, for every device that must be
saturated (the mirror's M1, M2, MC1, MC2 and MDP, and branch A's Mbp, MP and MN), its VDS, the
model's VDSAT (PSP's vdss on SG13G2, BSIM4's vdsat on SKY130), their difference and the VDS at
which its drain current falls 1 % under the tangent to its output curve at VDSAT + 250 mV. The
extracted devices are renumbered, so the bench reads each device's VDSAT from a one-finger replica
held at the device's own terminal voltages by E sources. The project's own row saturation_mv holds
the least VDS - VDSAT at 50 mV or more at every corner. At the Release 1 sizes it fails on both
kits and stands in `signoff/pending`; the LNA's sizing sets the sizes that meet it. The leg
budgets that decide those sizes are in "Leg budgets of the bias and the stack" (doc/).

A fixed list of further sizes (tests/cases/sizes.py) is signed off beside the defaults: every set
is a cell of `signoff/primitives_ihp.toml`, and its SKY130 sets (the same sets with L raised to
0.15 um and resistor widths taken to the kit's fixed ones, less those the kit refuses by name,
and sets of the kit's own) are cells of `signoff/primitives_sky130.toml`. Both
are built by `make` and judged by `signoff run` and by `make check-layout`. The datasheets "Layout
primitives on IHP SG13G2" and "Layout primitives on SKY130" (doc/) give each primitive's ports,
parameters, the range the size list covers and the measured figures. Everything
not built or not met yet is listed in `signoff/pending`.

The mirror takes two switches. `cascodes=False` leaves out MC1, MC2 and RBIAS, so that M1 is a
diode on IREF and M2 drives VBP (cell names carry `nocascodes`), and `rep_diode=True` puts MREP's
gate on its own drain, so that VBG sits one VSG of MREP under VDD instead of being IREF's share in
RVBG (`repdiode`). `l_rep` gives MREP a length of its own (0, the default, takes MDP's `l_p`); the
LNA sets it to MP's 0.13 um so that VBG follows MP over the process corners.
`reuse_stack(body="self")` puts every body on its own source (`reuse_stack_self`).

The size list also sets each primitive's range on each kit. Every numeric parameter has a least
and a greatest value on each kit, the least and greatest that the kit's size list signs off,
held in the kit's module (`BOUNDS` in `kits/sg13g2.py` and `kits/sky130.py`) and held equal to
the size list by a test. A size outside its range, a NaN or an infinity is refused with exit 3
and an error that names the parameter, the value and the bound, after any rule of the kit that
the value breaks. A size inside the range that still breaks a rule is refused with the rule's
name. A designer who needs a size outside the range adds it to the size list, which widens the
range once `signoff run` passes on it.

### 1.1 The LNA on SG13G2

`blocks/sfbcg_lna.py` assembles the LNA from the primitives alone: one reuse_stack, the
cascode_mirror without its cascodes and with its replica a diode, six mim_array couplers, two
mim_array bridges between each branch's gates, and the guard ring. Its pins are INP, INN, OUTP,
OUTN, VDD, VSS and IREF, with OUTP on branch B's drains so that the gain is non-inverting.
`sfbcg_lna_nobg` is the same generator with every body on its own source. `make` writes both
netlists and `build/bench/sfbcg_lna.param` (`prism-tile lna-params`: the bench's reference at
27 C and each isolated p-well's junction load, measured on the nfet pair's layout). The layout
is not drawn yet, so `signoff/lna_ihp.toml` judges every row on the schematic, at the 21 corners
of the specification and 13 of its own (the resistor and MIM crossings against ss_lv_cold and
ff_hv_hot, with the reference scaled by 1/R, and the hot low-supply corners under the T law of
the reference), and in 40 mismatch samples. Its own row saturation_mv holds every current source
50 mV over its VDSAT.

The sizes are the answer of the sizing, `prism-tile size --kit ihp-sg13g2`
(`src/prism_tile/sizing/`), which applies equations (5) to (8) of the reference paper in the
forms that hold on the kit, with device figures from gm/ID tables that ngspice simulates on the
kit's devices (`python -m prism_tile.sizing.gmid`, written to `src/prism_tile/sizing/*.csv`).
Its report is "Sizing of the SFBCG LNA on IHP SG13G2" and the schematic's figures are in "SFBCG
LNA on SG13G2: schematic datasheet" (doc/).

## 2. Cell names

A cell at its default size keeps the primitive's name. Any other size is named after the
parameters that differ from the default, so that two sizes never share a cell or a subcircuit:
`xbody_pair(w=10, ng=4)` is `xbody_pair_n_w10_ng4`, `reuse_stack(rf_l=4.5)` is
`reuse_stack_rfl4p5` (a decimal point is written `p`). Every subcell in a tile's GDS is named
after the tile (`reuse_stack_wn10__xbody_pair_n_w10_noring`), so that tiles read into one layout
keep apart. `prism-tile build` takes either a primitive or such a name.

## 3. Tools it needs on the machine

The following table lists what the project runs and where it comes from.

| tool | use | from |
|---|---|---|
| Python 3.11 with `venv` | the library; the Makefile makes `.venv` with the pinned packages of `pyproject.toml` (Hdl21 7.0 with its IHP and SKY130 packages, the klayout 0.30.8 wheel, psutil for the kit's PCell loader, pytest) | the machine, PyPI |
| process kits | `ihp-sg13g2` and `sky130A` under `$PDK_ROOT` | the machine |
| ngspice 45, Magic, netgen, KLayout | run by `signoff` | the machine |
| `signoff` | the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list | the machine |

`PDK_ROOT` names the folder of the kits. Where the environment does not set it, the Makefile and
`.ci/run` take the machine's own folder, `/opt/pdk`.

The next table says which tool each of signoff's checks runs on each kit, as its report and
`signoff help drawn` give them.

| check | SG13G2 | SKY130 |
|---|---|---|
| drc | the kit's KLayout decks (`ihp-sg13g2.drc` by table, and `sg13g2_maximal.drc`) | the kit's KLayout deck and Magic's full rules |
| lvs | Magic's extraction of the flattened layout, matched by netgen; the specification names the kit's KLayout LVS deck for SG13G2, which signoff does not run | Magic's extraction, matched by netgen |
| pex | Magic's extraction (capacitance, "c") | Magic's extraction |
| spec | ngspice 45 on the extracted netlists, at the config's corners and mismatch samples | the same |
| faults | each [[fault]] patch planted in a copy of the project, rebuilt, and the named check run | the same |

The project's own layout check (`prism-tile check-layout`, run by `make check-layout`) holds two
rules that no deck holds: every gate lies in a closed, contacted guard ring that holds its wells,
and every nfet whose body is not VSS in the schematic lies in an isolated p-well.

## 4. Commands

    make              # makes .venv, then every netlist and layout that a signoff config lists
    make test         # the build, then pytest beside `make check-layout` and `signoff run` on
                      # every config, then pytest's report and signoff/pending
    make check-layout # the project's layout check on every cell with transistors, both kits
    make build/check/CELL.txt          # that check on one SG13G2 cell, built first
    make build/sky130/check/CELL.txt   # the same on one SKY130 cell
    make datasheet    # doc/primitives_sg13g2.md, doc/primitives_sky130.md and
                      # doc/sfbcg_lna_sg13g2.md from the last `signoff run` of each config
    make doc/sizing_sg13g2.txt          # the LNA's sizing report, outside CI
    make doc/lna_crossings_sg13g2.csv   # the LNA's ac bench at the crossings outside the config
    make doc/lna_attempts_sg13g2.csv    # three sizings with the half-width input fault

Each `signoff run` that make starts is followed by `prism-tile stamp`, which writes the commit it
judged to `build/signoff/NAME/commit` beside the run's report, for the datasheet to name. A
[[fault]] entry of the layout check asks for one cell of its own kit, so that it rebuilds that
cell from the patched sources and can fail only on its own kit's finding.

`make test` fails when any of its parts fails. One cell at a size:

    .venv/bin/prism-tile build xbody_pair --kit ihp-sg13g2 --param w=10 --param ng=4
    .venv/bin/prism-tile check-layout xbody_pair_n_w10_ng4 --kit ihp-sg13g2
    .venv/bin/prism-tile build xbody_pair --kit sky130 --out build/sky130

`prism-tile build` writes both views or neither, with the user's umask. Every subcommand exits 1
when a check finds a fault, 2 on a wrong command line (a parameter given twice among them), 3 when
the kit is unknown or refuses the size, 4 when an input is missing or can't be read and 5 when the
program fails, each with one error line.

## 5. From Python

A pair at a size of its own, its views, and the xbody bench on it at tt after extraction:

```python
from prism_tile.cli import write_part
from prism_tile.kits import kit
from prism_tile.primitives import xbody_pair

part = xbody_pair.build(xbody_pair.XbodyPairParams(w=10.0, ng=4), kit("ihp-sg13g2"))
write_part(part, "build")  # build/netlist/xbody_pair_n_w10_ng4.spice and build/gds/xbody_pair_n_w10_ng4.gds
```

`signoff sim` runs a bench of a config on its cells. A config of one's own lists the new cell and a
copy of the bench that instantiates it; from the project's root, after `make` (the bench takes its
bias from the kit's `lna_bias.param`, which the config includes):

```sh
sed 's/ xbody_pair$/ xbody_pair_n_w10_ng4/' benches/xbody_pair/xbody.sp > my_xbody.sp
cat > my_pair.toml <<'EOF'
include = "signoff/primitives_ihp.limits.toml"
[library]
cells = ["xbody_pair_n_w10_ng4"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
[spice]
include = ["build/bench/lna_bias.param", "build/bench/devices.spice"]
[[bench]]
name = "xbody"
deck = "my_xbody.sp"
EOF
signoff sim my_pair.toml xbody --corner tt            # add --schematic for the schematic alone
```

It prints the bench's figures and the row it feeds (`row xbody_boost, met: ...`), and says that it
is not a sign-off.

## 6. Where things are

- `src/prism_tile/kits/`: the only place that knows a kit (layers, rules named after the kit's
  rules, devices, supply). `kit("nokit")` is an error that lists the known kits.
- `src/prism_tile/draw/`: MOS devices (the kit's PCells on SG13G2, the library's own drawing on
  SKY130), taps, isolated p-wells, via stacks, resistors, pin labels, and the naming of a tile's
  cells. It names layers by role (diff, tap, poly, cont, li, m1 ...), which each kit maps to its own.
- `src/prism_tile/primitives/`: one file a primitive, one params dataclass, one `build(params, kit)`.
- `src/prism_tile/blocks/`: the LNA, assembled from the primitives.
- `src/prism_tile/sizing/`: the LNA's sizing, its gm/ID tables and their generator.
- `src/prism_tile/checks/`: the project's layout check and the guard ring's stand-in for LVS.
- `src/prism_tile/views/`: the datasheet generators, the leg budgets, the crossing runs.
- `benches/<cell>/*.sp`: plain ngspice decks that signoff runs at every corner after extraction;
  they take their sizes and currents from `build/bench/lna_bias.param` and their test pfet and
  replica devices from `build/bench/devices.spice` (SKY130: under `build/sky130/bench/`), which
  `make` writes from the generators (`prism-tile bench-params` and `prism-tile bench-devices`)
  and each config includes.
- `benches/sfbcg_lna/*.sp`: the LNA's decks `ac` (supply current, S11, gain, band edges, NF and
  the saturation of every current source in one run), `iip3` (two tones), `drift` (-40 to
  125 C) and `bgc` (both variants). They feed IREF from a B source that follows the constant-gm
  law in `temper`, and read `build/bench/sfbcg_lna.param`.
- `signoff/`: the configs (`NAME.toml`), the copies of the locked limits and the pending list.
- `tests/`: pytest; `tests/cases/` holds the size list and the layouts drawn at test time;
  `tests/faults/` holds deliberate test bugs as patches.
- `doc/`: the datasheet, the design-review table, the bias mirror's design notes and the CI time
  budget.
