# np_ota: cascode gate bias with a zero-current solution

The first cut fed the cascode gate CG through XMPC, a pfet whose gate sat on
the mirror node D. With the pair off, D rises towards VDD, XMPC turns off, CG
falls onto TAIL and the cascodes stay off, so the amplifier has a second DC
solution with no current in the first stage. Under signoff's ngspice settings
(`ngbehavior=hsa`) the shaper converged there at ff_hot: all three amplifiers
showed a loop gain near 1e-7 in the loops bench, while a plain `op` of the same deck found them
biased.

Fix: CG now takes about 1 uA from a pfet mirror (XMPB, XMPC) whose diode is fed
by an nfet on VBN (XMNB, W=2 L=8). Every current in np_ota is now set from VBN
through mirrors: the tail, the cascode gate current and the class AB reference
XMB. The class AB sink path (P, SG) has no state without current because XMB
always sinks its 10 uA through either XM8 or XM12.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names, on the first cut of np_ota; they were not rerun.
