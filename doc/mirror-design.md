# The bias mirror on SG13G2: how its sizes were reached

## 1. Description

The cascode_mirror is the LNA's bias. It mirrors the reference current IREF of 15 uA into a pfet
diode matched to Mbp, whose gate voltage VBP sets the current of Mbp in the reuse stack, and a
replica branch gives VBG, the gate bias of MP. This note records how its sizes were reached and
what its sign-off measured.

## 2. Rows

The mirror is judged by the two rows of Table 1. In both, Iout is the current of a test pfet equal
to Mbp, Iin is IREF, and N is 10.

Table 1. Rows of the bias mirror.

| Row          | Quantity                          | Limit        | Condition                                 |
|--------------|-----------------------------------|--------------|-------------------------------------------|
| mirror_ratio | (Iout / Iin - N) / N              | within +-2 % | 21 corners, the output at half the supply |
| mirror_mc    | mean +- 3 sigma of the same error | within +-5 % | 30 samples at tt                          |

## 3. Topology

The mirror is a self-biased wide-swing cascode. IREF enters node x, which carries the cascode
gates. Rbias drops IREF x Rbias from x to node y, which carries the lower gates and is also the
drain of the reference cascode MC1. The drain-source voltages of the lower device M1 and of MC1
are then

    VDS(M1)  = VGS(M1) + IREF x Rbias - VGS(MC1)
    VDS(MC1) = VGS(MC1) - IREF x Rbias

so both stay saturated only while VGS(M1) exceeds the sum of their two saturation voltages.

The nfet mirror gives K x IREF into the pfet diode MDP. MDP is 4 of Mbp's 8 fingers, so N = 2K.

## 4. What moved the error

Schematic probes, run in ngspice with the kit's models at the corners named below, showed the
three steps that follow, in this order. The probe decks were not kept, so these figures name no
config. They were recorded at 9ab04b9.

1. Short cascodes (L = 0.5 um) over lower devices 2 um long, with Mbp at 40/0.5 um, gave an error
   of +4.5 % at ff, 1.32 V, 125 C. The reference cascode sat in triode there, at a VDS of 0.06 V.
   The kit's long nfets have a threshold near 0.09 to 0.13 V at ff, 125 C, so VGS(M1) was only
   0.19 V.
2. Lower devices at W/L = 0.5, with a VGS of about 0.37 V at ff, 125 C, and cascodes of the same
   W/L still gave +3 to +4 %. The cascodes' own overdrive left too little room for both.
3. Low-overdrive cascodes (W/L = 8) over lower devices at W/L = 0.5, with Rbias at 0.5/17 um,
   brought the nfet part down to +0.9 % at ff, 1.32 V, 125 C. The rest came from the pfet pair.
   The VSD of MDP is its own VSG, while the test pfet's is half the supply, and the two lie up to
   0.18 V apart. At L = 0.5 um that cost +1.2 %, and at L = 2 um it cost +0.7 %. Mbp therefore
   became 160/2 um, which has the W/L of 40/0.5 um and so the same saturation voltage in the
   reuse stack.

## 5. Signed-off figures

Table 2 gives the figures of `signoff run signoff/primitives_ihp.toml` at 9ab04b9, taken on the
extracted layout at 21 corners with IREF at 15 uA.

Table 2. Signed-off figures of the bias mirror.

| Figure                    | Value          | Corner or samples |
|---------------------------|----------------|-------------------|
| mirror_ratio, least       | -0.451 %       | ss_lv_cold        |
| mirror_ratio              | +0.318 %       | tt                |
| mirror_ratio, greatest    | +1.745 %       | ff_hv_hot         |
| mirror_mc, sigma          | 0.60 %         | 30 samples at tt  |
| mirror_mc, mean - 3 sigma | -1.472 %       | 30 samples at tt  |
| mirror_mc, mean + 3 sigma | +2.127 %       | 30 samples at tt  |
| VBG                       | 0.225 V        | tt                |
| VBG                       | 0.225 V        | ss_lv_cold        |
| VBG                       | 0.230 V        | ff_hv_hot         |
| voltage at the IREF pin   | 0.51 to 0.60 V | 21 corners        |

The voltage at the IREF pin leaves a reference source at least 0.48 V of a 1.08 V supply.

## 6. Margins

The margin of mirror_ratio at ff_hv_hot is 0.25 % of its 2 % limit. The bench holds Mbp's drain
at half the supply, which is one working point. In the reuse stack, Mbp's VSD ranges from 0.25 to
0.73 V over the corners, as the `reuse` bench of the same run shows. There the same pfet mismatch
of VSD moves Mbp's current by up to about 1 % more, a figure whose run was not recorded.
