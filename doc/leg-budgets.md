# Leg budgets of the bias mirror and the reuse stack

## 1. Description

The LNA's bias mirror and its reuse stack each hold two saturated devices between two voltages that
the devices themselves fix, so a change of bias moves margin between the two devices of a leg but
never changes the leg's total. This document writes out the three legs on both kits, at the low
supply and 125 C, at the five process corners, under the reference law of the LNA's benches. It
names every leg that can't hold its two devices at 50 mV over their saturation voltages, and the
sizes or the topology change that would hold it. It is the input of the LNA's sizing.

The three legs and their totals are the following.

    input leg    VDS(M1)  + VDS(MC1) = VGS(M1)
    output leg   VDS(M2)  + VDS(MC2) = VDD - VSG(MDP)          (MC2's drain is VBP, MDP's diode)
    stack        VSD(Mbp) + VSD(MP)  = VDD - VGS(MN) - VDS(Mbn)

A leg's need is VDSAT(1) + VDSAT(2) + 100 mV, each device's saturation voltage taken at its own
bias, and its spare is its hold less its need. A leg with a negative spare can't hold both devices
at 50 mV over VDSAT whatever the bias does. Without the mirror's cascodes the input leg is M1 alone
(a diode, whose hold is VGS(M1) and whose need is VDSAT(M1) + 50 mV) and the output leg is M2 alone
into MDP.

MN's drain is its gate through Rf, which carries no DC current, so MN always holds VDS = VGS and
takes no part in any leg but the stack's total.

## 2. Conditions and runs

Table 1 gives the conditions of every run in this document.

Table 1. Conditions.

| Item               | SG13G2                                         | SKY130                                       |
|--------------------|------------------------------------------------|----------------------------------------------|
| Supply             | 1.08 V                                         | 1.62 V                                       |
| Temperature        | 125 C                                          | 125 C                                        |
| Process corners    | tt, ss, ff, sf, fs (MOS), resistors typical    | tt, ss, ff, sf, fs, resistors typical        |
| Reference          | IREF = 20 uA x (T / 300.15 K)^1.5, 30.56 uA at 125 C, an ideal source | the same               |
| Mirror ratio N     | 10 (k = 5, Mbp 8 fingers over MDP 4)           | 10 (k = 5, Mbp 24 fingers over MDP 12)       |
| Branch current     | N x IREF = 305.6 uA at 125 C                   | the same                                     |
| Saturation voltage | PSP's `vdss`, absolute value                   | BSIM4's `vdsat`, absolute value              |
| Models             | `cornerMOSlv.lib`, `cornerRES.lib` of ngspice  | `libs.tech/combined/sky130.lib.spice`        |
| Deck               | the legs deck                                  | the legs deck on SKY130                      |

The deck (`benches/legs/legs.sp`, `benches/legs/legs_sky130.sp`) joins the mirror's schematic
netlist to the stack's: VBP and VBG of the mirror drive the stack, GN sits on OUT through Rf and GP
on VBG through Rb. The reference is a B source in `temper` with the deck's own parameters `iref27`
and `exponent`, so that the same deck serves any temperature. Every figure is read on branch A. The
decks without cascodes (`legs_bare.sp`, `legs_bare_sky130.sp`) differ only in the mirror's legs.

The runs are the following, each one ngspice run a corner on one thread, two at a time.

- The default sizes on SG13G2: `PYTHONPATH=src .venv/bin/python -m prism_tile.views.legs --kit ihp-sg13g2`
  at commit c236d3f, on the netlists that `prism-tile build` wrote (cascode_mirror SHA-256
  edcc4fb9556a, reuse_stack 0f4282a8d3ee).
- The default sizes on SKY130: the same command with `--kit sky130` at the same commit (netlists
  cascode_mirror 4d8c28091864, reuse_stack 015bbe1e9ca3).
- The study sizes: the same command with `--study` at the same commit. It writes each study's
  netlists from the generators' schematic functions with the changes of Table 8, without the size
  check, because several study sizes lie outside the signed-off bounds (Table 8 says which). The
  mirror has no parameter that leaves its cascodes out; a study without cascodes takes the
  generator's module and removes MC1 and MC2, so that M1 is a diode on y and M2 drives VBP.

Every SKY130 run, the study `division` with them, loads the kit's continuous models
(`sky130A/libs.tech/combined/sky130.lib.spice`) at the section of its process corner. These are the
models that the primitives' sign-off runs load.

Table 2 gives the default sizes that the runs of sections 3 and 4 use. A width is the total of
its fingers.

Table 2. Default sizes, W/L in um (fingers).

| Device | SG13G2            | SKY130             |
|--------|-------------------|--------------------|
| M1     | 8/4 (4)           | 24/4 (4)           |
| M2     | 40/4 (20)         | 120/4 (20)         |
| MC1    | 32/4 (4)          | 80/4 (4)           |
| MC2    | 160/4 (20)        | 400/4 (20)         |
| MDP    | 80/2 (4)          | 240/1 (12)         |
| MREP   | 20/2 (2)          | 40/1 (2)           |
| RBIAS  | rppd 0.5 x 17     | res_high_po 0.35 x 8   |
| RVBG   | rppd 0.5 x 20.5   | res_high_po 0.35 x 22.3 |
| Mbp    | 160/2 (8)         | 480/1 (24)         |
| MP     | 40/0.13 (8)       | 80/0.15 (8)        |
| MN     | 20/0.13 (8)       | 80/0.15 (8)        |
| Mbn    | 2/0.13 (2)        | 2/0.15 (2)         |

## 3. Budgets at the default sizes

### 3.1 SG13G2

Table 3 gives the three legs on SG13G2, in mV, from the default-size run on SG13G2.

Table 3. Leg budgets on SG13G2 at 1.08 V, 125 C, mV.

| Leg    | Figure | tt     | ss     | ff     | sf     | fs     |
|--------|--------|--------|--------|--------|--------|--------|
| input  | hold   | 539.5  | 583.2  | 497.5  | 561.3  | 518.4  |
| input  | need   | 700.1  | 697.1  | 705.0  | 698.3  | 702.2  |
| input  | spare  | -160.6 | -114.0 | -207.5 | -137.0 | -183.7 |
| output | hold   | 429.3  | 381.4  | 480.7  | 455.6  | 404.3  |
| output | need   | 742.7  | 776.8  | 711.1  | 734.7  | 750.4  |
| output | spare  | -313.4 | -395.3 | -230.4 | -279.1 | -346.1 |
| stack  | hold   | 457.3  | 437.9  | 486.8  | 398.1  | 513.3  |
| stack  | need   | 628.7  | 616.5  | 635.3  | 633.5  | 622.9  |
| stack  | spare  | -171.4 | -178.6 | -148.5 | -235.3 | -109.6 |

Every leg misses at every corner. The input leg misses most at ff, the output leg at ss and the
stack at sf. Table 4 gives the saturation voltages behind the needs and the current that branch A
carried, from the same run.

Table 4. Saturation voltages (mV) and branch current (uA) on SG13G2 at 1.08 V, 125 C.

| Figure          | tt    | ss    | ff    | sf    | fs    |
|-----------------|-------|-------|-------|-------|-------|
| VDSAT(M1)       | 353.1 | 357.0 | 349.1 | 355.1 | 351.1 |
| VDSAT(M2)       | 353.1 | 357.0 | 349.1 | 355.1 | 351.1 |
| VDSAT(MC1)      | 247.0 | 240.2 | 255.9 | 243.2 | 251.1 |
| VDSAT(MC2)      | 289.6 | 319.8 | 262.0 | 279.7 | 299.3 |
| VDSAT(MDP)      | 317.9 | 319.1 | 315.2 | 316.2 | 319.1 |
| VDSAT(Mbp)      | 317.9 | 319.1 | 315.2 | 316.2 | 319.1 |
| VDSAT(MP)       | 210.9 | 197.4 | 220.0 | 217.3 | 203.7 |
| VDSAT(MN)       | 191.8 | 175.9 | 199.9 | 189.3 | 190.8 |
| Branch current  | 228.2 | 181.1 | 265.5 | 244.4 | 207.5 |

The branch carries 59 to 87 % of N x IREF, because Mbp sits in triode at every corner (its VSD is
102 to 198 mV under its VDSAT). The stack's hold in Table 3 is therefore read at a lower current
than the one it must carry, and overstates what the stack holds: section 4.4 gives the stack at the
full current.

### 3.2 SKY130

Table 5 gives the three legs on SKY130, in mV, from the default-size run on SKY130.

Table 5. Leg budgets on SKY130 at 1.62 V, 125 C, mV.

| Leg    | Figure | tt    | ss    | ff    | sf    | fs    |
|--------|--------|-------|-------|-------|-------|-------|
| input  | hold   | 715.7 | 732.5 | 698.8 | 688.0 | 743.4 |
| input  | need   | 487.2 | 488.7 | 485.7 | 487.0 | 487.5 |
| input  | spare  | 228.5 | 243.9 | 213.1 | 201.1 | 255.8 |
| output | hold   | 633.4 | 620.1 | 646.8 | 590.7 | 676.0 |
| output | need   | 487.6 | 489.2 | 486.0 | 487.6 | 487.8 |
| output | spare  | 145.8 | 130.9 | 160.8 | 103.1 | 188.2 |
| stack  | hold   | 790.6 | 709.4 | 855.6 | 848.5 | 727.8 |
| stack  | need   | 437.0 | 436.7 | 438.1 | 430.6 | 444.4 |
| stack  | spare  | 353.7 | 272.7 | 417.5 | 417.9 | 283.4 |

Every leg holds at every corner, the input and output legs least at sf and the stack least at ss.
Table 6 gives the saturation voltages and the branch current of the same run.

Table 6. Saturation voltages (mV) and branch current (uA) on SKY130 at 1.62 V, 125 C.

| Figure          | tt    | ss    | ff    | sf    | fs    |
|-----------------|-------|-------|-------|-------|-------|
| VDSAT(M1)       | 238.8 | 240.1 | 237.5 | 238.6 | 239.1 |
| VDSAT(M2)       | 238.8 | 240.1 | 237.5 | 238.6 | 239.1 |
| VDSAT(MC1)      | 148.4 | 148.6 | 148.2 | 148.3 | 148.4 |
| VDSAT(MC2)      | 148.8 | 149.1 | 148.4 | 149.0 | 148.7 |
| VDSAT(MDP)      | 159.0 | 159.9 | 158.0 | 159.3 | 158.7 |
| VDSAT(Mbp)      | 158.9 | 159.8 | 158.0 | 159.3 | 158.7 |
| VDSAT(MP)       | 178.1 | 176.9 | 180.1 | 171.3 | 185.8 |
| VDSAT(MN)       | 78.2  | 83.2  | 74.7  | 78.6  | 77.8  |
| Branch current  | 296.3 | 294.2 | 298.0 | 293.9 | 298.3 |

The totals hold, and what each device of the stack keeps depends on how the resistor that sets VBG
divides it. Table 7 gives each device's VDS less its VDSAT, computed from the same run at the
default RVBG of 22.3 um and from the study `division` at 20 um.

Table 7. VDS - VDSAT on SKY130 at 1.62 V, 125 C, mV.

| Device | RVBG    | tt    | ss    | ff    | sf    | fs    |
|--------|---------|-------|-------|-------|-------|-------|
| M1     | 22.3 um | 94.2  | 86.9  | 102.2 | 93.6  | 94.8  |
| MC1    | 22.3 um | 234.3 | 257.0 | 211.0 | 207.5 | 261.0 |
| M2     | 22.3 um | 93.8  | 86.2  | 101.9 | 92.9  | 94.5  |
| MC2    | 22.3 um | 152.1 | 144.6 | 159.0 | 110.2 | 193.7 |
| Mbp    | 22.3 um | 181.1 | 123.3 | 247.9 | 124.3 | 236.0 |
| MP     | 22.3 um | 272.6 | 249.4 | 269.5 | 393.6 | 147.4 |
| Mbp    | 20 um   | 233.9 | 175.8 | 300.1 | 177.1 | 288.5 |
| MP     | 20 um   | 217.9 | 193.4 | 216.7 | 338.6 | 92.8  |

At the default RVBG every device keeps more than 85 mV over its VDSAT at every corner, and so does
every device with RVBG at 0.35 x 20 um, inside the signed-off range. In both runs M2 and M1 at ss
keep least, and RVBG does not move them (the mirror's devices move by less than 0.1 mV between the
two runs). Of the stack's devices, Mbp at ss keeps least at the default RVBG. The smaller RVBG
moves margin from MP to Mbp, so that MP keeps less at fs than either stack device keeps at any
corner with the default RVBG. The default RVBG therefore divides the stack better than 20 um does,
and no size or resistor change is needed on SKY130 at 125 C.

## 4. What would hold each failing leg on SG13G2

### 4.1 Study sizes

Table 8 lists the study sizes, each a change off the SG13G2 defaults of Table 2. Sizes outside
the signed-off bounds of the kit are marked; none of them went through the generators' size check.

Table 8. Study sizes on SG13G2.

| Study           | Cascodes | Changes                                                                  | Outside the bounds        |
|-----------------|----------|--------------------------------------------------------------------------|---------------------------|
| probe           | kept     | RVBG 0.5 x 19 um, MN 60/0.13, MP 60/0.13, Mbn 3/0.13                      | none                      |
| weak            | kept     | M1 117.6/0.5 (8), M2 588/0.5 (40), MC1 160/1 (8), MC2 800/1 (40)          | none                      |
| weak_mbp        | kept     | weak, with MDP 320/2 (16), MREP 80/2 (8), RVBG 0.5 x 10 um, Mbp 640/2 (32) | Mbp                       |
| strong_input    | kept     | M1 4/8 (4), M2 20/8 (20), MC1 80/1 (4), MC2 400/1 (20), RBIAS 0.5 x 5 um  | none                      |
| bare            | out      | none                                                                     | the topology              |
| bare_mbp        | out      | MDP 320/2 (16), MREP 80/2 (8), RVBG 0.5 x 10 um, Mbp 640/2 (32)           | Mbp                       |
| bare_mbp_mbn    | out      | bare_mbp, with Mbn 4/0.13                                                 | Mbp                       |
| bare_mbp_mbn_mn | out      | bare_mbp_mbn, with MN 80/0.13                                             | Mbp                       |
| hold            | out      | bare_mbp_mbn_mn, with MP 70/0.13                                          | Mbp                       |
| hold_l2         | out      | hold, with M1 16/2 (4) and M2 80/2 (20)                                   | Mbp                       |
| hold_mbp320     | out      | hold, with Mbp 320/2 (16), MDP 160/2 (8), MREP 40/2 (4)                   | Mbp                       |
| hold_foot3      | out      | hold, with Mbn 3/0.13 and MN 120/0.13                                     | Mbp, MN                   |
| section6        | out      | MDP 240/2 (12), MREP 60/2 (6), RVBG 0.5 x 10 um, Mbp 640/2 (32), MN 80/0.13, MP 100/0.13, Mbn 3/0.13, IREF 12 uA at 27 C | Mbp, MP |

Every study keeps Mbp's and MDP's fingers at 20 um and N at 10, except section6, where k = 5 over
MDP's 12 fingers gives N = 13.3.

### 4.2 The mirror's legs with their cascodes

Weak inversion lowers the cascodes' and the lower devices' VDSAT, but it lowers VGS(M1), the input
leg's total, faster. Table 9 gives the mirror's legs of the three studies with cascodes, at ss
and at the corner where each leg is least.

Table 9. The mirror's legs with cascodes on SG13G2, study runs, mV.

| Study        | Input hold ss | Input need ss | Input least (corner) | Output hold ss | Output need ss | Output least (corner) |
|--------------|---------------|---------------|----------------------|----------------|----------------|-----------------------|
| weak         | 175.2         | 425.0         | -380.8 (ff)          | 349.8          | 395.5          | -45.7 (fs)            |
| weak_mbp     | the same      | the same      | the same             | 559.0          | 393.5          | 165.5 (ss)            |
| strong_input | 978.2         | 893.7         | 0.8 (ff)             | 411.1          | 1122.1         | -711.0 (ss)           |

With the nfets in weak inversion (M1 at W/L 235), M1's and M2's VDSAT falls to 145.9 to 149.3 mV
and MC2's to 149.1 to 151.0 mV, near the 134 mV that PSP's vdss tends to at 125 C. But VGS(M1)
falls by 408 mV at ss against the defaults, while the input leg's need falls by 272 mV: the kit's
nfets have a low threshold at 125 C, so at ff M1 carries IREF at a VGS under its own VDSAT. The
input leg then misses by more than at the defaults, at every corner. The output leg, whose total
does not depend on M1, misses at ss and fs alike and holds with Mbp and MDP four times wider
(weak_mbp), because MDP's VSG falls.

The input leg holds only with M1 in strong inversion, where VGS(M1) exceeds VDSAT(M1) by more than
VDSAT(MC1) + 100 mV: in strong_input, M1 at W/L 0.125 per finger and a wide MC1 just hold at ff.
M2 carries M1's current density, so its VDSAT is M1's (621.4 to 640.0 mV), and the output leg then
needs more than twice what it holds (Table 9). Widening Mbp and MDP raises the output leg's hold
by 209 mV at ss (weak_mbp against weak), which does not close that gap.

The studies show why no size holds both mirror legs with cascodes at 1.08 V and 125 C. The input
leg holds only where M1's VDSAT is near 0.62 V, and M2 then needs as much, while the output leg,
even with Mbp and MDP four times wider, holds little more than half a volt in total. This is an
argument from the study points, not an exhaustive search of the sizes. The output leg alone could
keep MC2 (weak_mbp), but MC2's gate bias comes from the input side, so the mirror needs a parameter
that leaves both cascodes out.

### 4.3 The mirror without cascodes

Table 10 gives the mirror's legs without cascodes, at the default nfets, with the default Mbp and
MDP (bare) and with both four times wider (bare_mbp, and every study after it but
hold_mbp320). Without cascodes M2's VDSAT equals M1's, so one need serves both legs; the need of
bare_mbp lies within 0.3 mV of bare's.

Table 10. The mirror's legs without cascodes on SG13G2, study runs, mV.

| Study    | Figure           | tt    | ss    | ff    | sf    | fs    |
|----------|------------------|-------|-------|-------|-------|-------|
| bare     | input hold       | 535.9 | 579.0 | 494.2 | 557.4 | 515.0 |
| bare     | output hold      | 429.2 | 380.3 | 480.7 | 455.9 | 403.6 |
| bare     | need, either leg | 400.7 | 404.2 | 396.9 | 402.5 | 398.8 |
| bare_mbp | output hold      | 622.5 | 574.0 | 672.4 | 648.2 | 597.7 |

M1 alone holds its 50 mV at every corner, least at ff (97.3 mV of spare). M2 alone into the
default MDP misses by 23.9 mV at ss and holds elsewhere; with MDP and Mbp four times wider its
least spare is 169.8 mV at ss.

The default nfets (W/L 0.5, L = 4 um) are kept on purpose. Without its cascodes the mirror's ratio
follows the difference between M1's VDS (its VGS) and M2's (VBP), which long devices at a high
VGS keep small. In the study `hold` the branch stays within -1.3 to +2.5 % of N x IREF at the five
corners. With M1 at 16/2 um instead (hold_l2), the input leg keeps only 20.9 mV at ff and the branch
runs 3.9 to 10.7 % over N x IREF. The mirror_ratio row must still be measured again on this
topology.

### 4.4 The stack

The stack's total is VDD less VGS(MN) and VDS(Mbn), both at the branch current, and its need is
VDSAT(Mbp) + VDSAT(MP) + 100 mV. Table 11 gives these terms at ss, the binding corner once the
branch carries its full current, with each study's least spare and its corner.

Table 11. The stack on SG13G2 at ss, 1.08 V, 125 C, study runs.

| Study           | VGS(MN) mV | VDS(Mbn) mV | VDSAT(Mbp) mV | VDSAT(MP) mV | Hold mV | Need mV | Branch uA | Least spare mV (corner) |
|-----------------|------------|-------------|---------------|--------------|---------|---------|-----------|-------------------------|
| bare            | 526.5      | 114.2       | 319.8         | 197.2        | 439.3   | 616.9   | 180.0     | -235.2 (sf)             |
| bare_mbp        | 567.8      | 240.5       | 208.2         | 254.4        | 271.7   | 562.5   | 292.0     | -290.9 (ss)             |
| bare_mbp_mbn    | 569.9      | 83.2        | 208.2         | 225.8        | 426.9   | 534.0   | 298.6     | -107.1 (ss)             |
| bare_mbp_mbn_mn | 436.7      | 83.5        | 208.2         | 219.8        | 559.8   | 528.0   | 299.5     | 31.8 (ss)               |
| hold            | 437.1      | 84.1        | 208.2         | 197.2        | 558.8   | 505.3   | 301.5     | 53.5 (ss)               |
| hold_mbp320     | 436.1      | 82.5        | 253.3         | 196.7        | 561.4   | 550.0   | 296.6     | 11.4 (ss)               |
| hold_foot3      | 405.2      | 124.2       | 208.2         | 197.3        | 550.6   | 505.5   | 301.4     | 45.1 (ss)               |

At the default Mbp the branch falls short of its current, so the stack's shortfall in bare
understates it. Widening Mbp to 640/2 um brings the current near N x IREF and takes 112 mV off
VDSAT(Mbp), but the full current raises VGS(MN) by 41 mV and VDS(Mbn) by 126 mV, and MP, pushed
into triode, reads a larger VDSAT, so the stack falls further short (bare_mbp). What each term has
to give, at ss and the full current, is the following.

- Mbn's VDS, the foot in triode with its gate at VDD: from 2 to 4 um it falls by 157 mV. It is the
  largest single term, and the cheapest in area, but a wider foot costs NF, which a narrower foot
  buys ("prism-tile: architecture", section 6).
- MN's VGS: from 20 to 80 um it falls by 133 mV; 120 um with a 3 um foot (hold_foot3) trades
  32 mV of VGS(MN) for 40 mV of VDS(Mbn) against `hold`.
- Mbp's VDSAT: 640/2 um is needed; at 320/2 um (hold_mbp320) it is 45 mV higher and the stack
  keeps little spare at ss, with the output leg still holding (86.2 mV at ss).
- MP's VDSAT: from 40 to 70 um, the kit's bound, it falls by 23 mV, once MP is saturated.

Together these gain 344 mV of spare at ss against bare_mbp: the hold rises by 287 mV (VGS(MN) and
VDS(Mbn) together) and the need falls by 57 mV. The stack's total, not only its division, was
short. Mbp at 640/2 um in 32 fingers lies outside the kit's signed-off range of reuse_stack (160 um
and 8 fingers), which the LNA's sizing must widen.

### 4.5 The stack's division

The stack's spare in `hold` lets both of its devices keep 50 mV at ss only if VBG divides the leg
within that spare of evenly. Table 12 gives each stack device's VDS less its VDSAT in the study
`hold`, with VBG from MREP and RVBG.

Table 12. VSD - VDSAT of Mbp and MP in the study `hold` on SG13G2, mV.

| Device | tt    | ss    | ff    | sf    | fs    |
|--------|-------|-------|-------|-------|-------|
| Mbp    | 180.4 | 107.5 | 246.4 | 208.5 | 146.7 |
| MP     | 31.0  | 46.0  | 16.1  | -32.4 | 96.1  |

No value of RVBG gives both devices 50 mV at every corner: MP needs 82 mV more at sf, which Mbp can
give there, but Mbp can give no more than 58 mV at ss. VBG from a resistor moves with the reference,
not with the devices. The VBG that tracks Mbp's and MP's thresholds (a diode pfet MX fed by a tap of
the nfet mirror, "prism-tile: architecture", section 6) is therefore needed with these sizes, and
the saturation row can't be met by RVBG alone.

## 5. Comparison with the architecture's headroom study

The architecture's headroom study ("prism-tile: architecture", section 6) wrote the three legs of
the probe's sizing at ss_lv_hot. Table 13 sets its figures against this document's.

Table 13. The headroom study's figures at ss_lv_hot against this document's runs.

| Leg    | Figure | Headroom study | This document           | Difference |
|--------|--------|----------------|-------------------------|------------|
| output | hold   | 0.381 V        | Table 3, ss             | +0.4 mV    |
| output | need   | 0.777 V        | Table 3, ss             | -0.2 mV    |
| input  | hold   | 0.583 V        | Table 3, ss             | +0.2 mV    |
| input  | need   | 0.697 V        | Table 3, ss             | +0.1 mV    |
| stack  | hold   | 0.549 V        | 548.6 mV, study `probe` | -0.4 mV    |
| stack  | need   | 0.610 V        | 609.6 mV, study `probe` | -0.4 mV    |

Every difference lies within the headroom study's rounding to 1 mV. The mirror's legs agree at the
mirror's default sizes, and the stack's agree at the probe's sizing (MN and MP 60/0.13 um, Mbn
3/0.13 um, RVBG 0.5 x 19 um). The headroom study also gave MC1 7 mV of margin at tt; here MC1 sits
128.5 mV under its VDSAT at tt (Table 4 and the same run's VDS of 118.4 mV), and this document has
no run that reproduces the 7 mV.

The headroom study expected that the mirror's nfets, made wide enough for weak inversion, might fit
the cascodes into the 0.38 to 0.58 V that the legs hold. Section 4.2 shows that they don't on
SG13G2: the input leg's total falls with M1's VDSAT, and falls faster.

The architecture's sizing that kept every saturated device 65 mV over vdss drops the cascodes, as
section 4.3 does, and runs at IREF 12 uA. The study `section6` repeats its sizes with what the
architecture does not give taken from the defaults (k = 5, the mirror's nfets, MREP 60/2 um, RVBG
0.5 x 10 um, a foot of 3/0.13 um as in the probe), and with VBG from MREP and RVBG instead of the
architecture's MX. Its legs' least spares are 64.7 mV for the input leg (ff), 250.6 mV for the
output leg (ss) and 75.2 mV for the stack (ss), and its branch carries 247.9 to 258.0 uA. That
stack spare lets both devices keep 88 mV if VBG divides it evenly, which agrees with the 65 mV that
the architecture's sizing held with the tracking VBG; with RVBG here, MP sits under its VDSAT at
every corner, as section 4.5 would predict. At IREF 20 uA the study `hold` needs a 4 um foot and MP
at 70 um and still keeps less spare in the stack than section6 does at 12 uA with a 3 um foot.

## 6. Input to the LNA's sizing

Table 14 gives each leg's limit for the LNA's sizing at 1.08 V and 125 C on SG13G2, and what holds
it, from the runs above.

Table 14. Leg limits on SG13G2.

| Leg    | Limit                                              | Binding corner | What holds it                                         |
|--------|----------------------------------------------------|----------------|-------------------------------------------------------|
| input  | VGS(M1) >= VDSAT(M1) + 50 mV, M1 alone             | ff             | cascodes out, M1 at the default 8/4 um                |
| output | VDD - VSG(MDP) >= VDSAT(M2) + 50 mV, M2 alone      | ss             | cascodes out, MDP and Mbp four times the default      |
| stack  | VDD - VGS(MN) - VDS(Mbn) >= VDSAT(Mbp) + VDSAT(MP) + 100 mV | ss   | Mbp 640/2 um, foot 4 um, MN 80 um, MP 70 um            |

On SKY130 all three legs hold at the defaults with the cascodes, and the default RVBG of
0.35 x 22.3 um divides the stack so that every device keeps more than 50 mV at every corner
(section 3.2).

## 7. Limits of these figures

- The budgets are written at 125 C only. The architecture names ss_lv_cold as the stack's binding
  corner for the sizing, where VGS(MN) rises; the deck serves any temperature, but no cold run is
  reported here.
- PSP's vdss and BSIM4's vdsat are not the same quantity ("prism-tile: design review of the plan",
  finding 23): PSP's tends to ln(50) times the thermal voltage in weak inversion, BSIM4's lower, so
  50 mV over each does not buy the same output conductance on the two kits.
- A device out of saturation reads a larger VDSAT at its own bias, because it needs more gate drive
  to carry its current (MP in bare_mbp against bare_mbp_mbn). The needs of failing legs are
  therefore larger than those of the same sizes once saturated.
- The study netlists went through no size or layout check: Mbp at 320/2 um in 16 fingers and at
  640/2 um in 32 fingers, MN at 120 um and MP at 100 um are outside the signed-off bounds on
  SG13G2, and their tiles are not known to draw.
- The leg budgets say nothing of the LNA's other rows. The 4 um foot and the wider MN and MP of
  the study `hold` move NF, S11 and gain, which the LNA's sizing must check.
- The mirror without cascodes is a study netlist: the primitive has no such parameter, and its
  mirror_ratio row has not been measured on it.
- The section6 study takes the values that the architecture does not give from the defaults, and
  its VBG is not the architecture's, so only its totals and needs compare.
