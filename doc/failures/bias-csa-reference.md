# np_bias: the CSA's own reference

The CSA's ENC rose to 189 e at ss_cold when its bias followed a beta multiplier in strong inversion down to x0.73 (first channel), so the CSA got a reference of its own: an nfet_01v8_lvt's Vgs across a res_high_po (I = Vgs/Rc), copied into the VBP diode. Runs below are plain ngspice operating points and transients of np_bias with a VBP replica at each corner, schematic.

| try | current at ss_cold, ss_hot, ff_hot (tt = 1) | result |
|---|---|---|
| xcn2's drain on the VBP diode (pfet_01v8) | 0.70 (triode) | VBP rests at 0.44 to 0.57 V, below the follower's source: xcn2 in triode |
| own lvt pfet mirror, nfet_01v8 W/L = 1 for xcn1 | 0.56, 0.80, 1.33 | Vgs at that density rises with heat |
| nfet_01v8 W/L = 16 | 0.79, 1.08, 1.17 | |
| nfet_01v8 L = 4, W/L = 32 | 0.86, 1.08, 1.11 | 1536 um2 of gate on the source node: the loop oscillated after a 50 mV supply step |
| nfet_01v8_lvt, L = 2, 5 pF on cg | 0.88, 1.11, 1.10 | kept |

The loop xcn1-xcn2 has its dominant pole at cg and a second one at cs, where the copies' gates sit behind 1/gm of xcn2; 2 pF on cg rang at tt, so cg has 5 pF and xcn2 is a wide lvt follower.

The law holds the CSA's input current within 12 % at ss_cold, where the CSA's share of the ENC fell from 189 e to 133 e. At the hot corners it gives 1.10 of the typical current where the first bias gave 1.47, and the CSA's share rose from 180 e to 204 e at ss_hot and from 172 e to 199 e at ff_hot (enc bench, schematic). The hot corners call for a law that rises more with heat; see shaper-noise.md for the ENC row.
