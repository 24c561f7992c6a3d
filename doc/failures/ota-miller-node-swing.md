# np_ota without cascodes: the Miller node's room to swing

## Symptom
The first cut of np_ota with no riding cascodes (nfet_01v8_lvt pairs on a
tail of W/L 8 a unit, pfet_01v8_lvt mirror of W 5 L 2 at 0.5 uA a square,
output source XM6 at the load's density) met both headroom rows at tt,
ss_cold and ss_hot, but at ff_hot after 50 fC the first section's mirror
output XM4 fell to -3.9 mV of Vds - Vdsat (headroom bench, OUT at 20 pF).
With XM6 at twice the load's density in every instance, XA1 kept 59 mV
there, but the reference buffer's pair device XM1 fell to a Vds of 86 mV in
weak inversion at ss_cold after 50 fC.

## Cause
X, the Miller node, rests one Vsg of XM6 below VDD, and XM4's Vds is that
Vsg. An output that falls fast (O1 and OUT after a positive charge) needs
the sink XM7, which follows X through XCAC, so X rises and XM4 loses the
same amount; at ff_hot the lvt pfet's threshold is 0.23 V and XM6's Vsg at
the load's density only 0.41 V. The buffer does the opposite: Rd's step
current after a charge is drawn from VREFB, so XBUF's XM6 pulls harder, X
falls, and the pair's drain, X, comes down on the tail.

## Fix
XM6's width a sink finger is a parameter (srcw). The sections that sink
(XA1, XA2) take W/L 2, twice the load's density, so X rests lower and can
rise; the buffer, which sources, takes W/L 4, the load's density, so X
rests near D and can fall. Least margins of np_ota's devices after the
change, at both loads: 118 mV (XA1's XM4, ff_hot), 89 mV (XA2's tail,
ss_hot) and 209 mV of weak-inversion Vds (XBUF's XM1, ss_cold), all after
50 fC; at rest 221 mV or more.

The riding cascodes of doc/failures/ota-pair-output-resistance.md are gone,
so XA1's loop gain at DC is 42.7 dB (loops bench, tt), where the ota
bench's follower had 72.9 dB with them; at the shaper's frequencies the loop gain is set by the
gain-bandwidth as before, and the first section's gain was re-centred
(K1 2.024). INL is 0.02 to 0.08 % and the gain falls 0.1 to 0.5 % from
10 to 50 fC (linearity bench, four corners), against 1.5 % at ss_hot with
the cascodes.

Figures from `signoff sim signoff/newpeak.toml headroom|loops|linearity
--corner CORNER --samples 0` (extracted CSA, schematic np_ota and shaper).
