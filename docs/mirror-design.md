# The bias mirror on SG13G2: how its sizes were reached

The rows: mirror_ratio, (Iout / Iin - N) / N within +-2 % at 21 corners with the output at half
the supply; mirror_mc, mean +- 3 sigma within +-5 % over 30 samples at tt. Iout is a test pfet
equal to Mbp; Iin is IREF = 15 uA; N = 10.

## Topology
A self-biased wide-swing cascode: IREF enters x, the cascode gates; Rbias drops IREF x Rbias from
x to y, the lower gates, which is also the reference cascode's drain. Then
  VDS(lower) = VGS(M1) + IREF x Rbias - VGS(MC1), and VDS(MC1) = VGS(MC1) - IREF x Rbias,
so both stay saturated only while VGS(M1) exceeds the two saturation voltages together.
The nfet mirror gives K x IREF into the pfet diode MDP; MDP is 4 of Mbp's 8 fingers, so N = 2K.

## What moved the error
Schematic probes (ngspice with the kit's models at the named corners; the probe decks were not
kept) showed, in order:
1. Short cascodes (L = 0.5 um) over 2 um-long lower devices, Mbp 40/0.5 um: +4.5 % at
   ff, 1.32 V, 125 C. The reference cascode sat in triode there (VDS 0.06 V): the kit's long nfets
   have a threshold near 0.09 to 0.13 V at ff, 125 C, so VGS(M1) was only 0.19 V.
2. Lower devices at W/L = 0.5 (VGS about 0.37 V at ff, 125 C) and cascodes of the same W/L:
   still +3 to +4 %; the cascodes' own overdrive left too little for both.
3. Low-overdrive cascodes (W/L = 8) over W/L = 0.5 lower devices, Rbias 0.5/17 um: the nfet part
   fell to +0.9 % at ff, 1.32 V, 125 C. The rest was the pfet pair: MDP's VSD is its VSG, the test
   pfet's is half the supply, up to 0.18 V apart; at L = 0.5 um that cost +1.2 %, at L = 2 um
   +0.7 %. Mbp therefore became 160/2 um (the same W/L as 40/0.5 um, so the same saturation
   voltage in the reuse stack).

## The signed-off figures
`signoff run signoff/primitives_ihp.toml` (extracted layout, 21 corners, IREF 15 uA):
- mirror_ratio: -0.451 % at ss_lv_cold to +1.745 % at ff_hv_hot; +0.318 % at tt.
- mirror_mc: 30 samples at tt, sigma 0.60 %; mean - 3 sigma -1.472 %, mean + 3 sigma +2.127 %.
- VBG 0.225 V at tt, 0.225 V at ss_lv_cold, 0.230 V at ff_hv_hot; the IREF pin sits at 0.51 to
  0.60 V, which leaves a reference source at least 0.48 V at 1.08 V.

The margin at ff_hv_hot is 0.25 % of the 2 % row. Mbp's drain at VDD/2 in the bench is one
working point; in the reuse stack its VSD ranges 0.25 to 0.73 V over the corners (`reuse`
bench), where the same pfet mismatch of VSD moves its current by up to about 1 % more.
