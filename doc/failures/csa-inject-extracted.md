# CSA injection on the extracted core

The csa_inject row (each single-bit code against an equal external charge,
at most 5 %) is judged on the extracted core. Each run below is
`signoff sim signoff/np_csa.toml csa_inject --corner CORNER --samples 0` on
the merged extraction of build/gds/np_csa.gds; the figures of try 3 are
those of `signoff run signoff/np_csa.toml -j 2` on the committed layout.

| try | layout | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | dummies floating | false operating point, 478 % | | | |
| 2 | dummies to VSS | 488.9 % (bit 0; bits 1 to 3 at 7.4 to 8.2 %) | | | |
| 3 | Rf and IN moved away from the switches | 7.89 % | 6.65 % | 9.61 % | 9.41 % |
| 4 | as 3, units drawn at w = l = 3.26 um (netlist copy, not committed) | 0.44 % | 1.73 % | 1.76 % | 1.74 % |
| 5 | as 4, Cf drawn at w = l = 6.75 um (same copy, `signoff run signoff/np_csa.toml --only spec -j 2`) | 0.93 % | 1.72 % | 1.82 % | 1.54 % |

Try 2: Rf started at the left end of the lower row, so the IN track ran
above the switches with SEL0's track 0.8 um below it for 60 um. The
extraction gave 3.6 fF from SEL0 to IN, and each SEL edge put 6.5 fC onto IN
against bit 0's 1.25 fC. Fix: the lower row starts with the gate-filter
chains, Rf starts at the injection array, and IN has the first track to
itself with VSS beside it. After that the extraction holds no capacitance
from any SEL or its complement to IN.

Try 3: every bit injects 7 to 10 % more than the external charge. Magic's
extraction puts 1.30 fF between the two plates of each 3.39 um unit (from
the plate edges; Cf gets 4.76 fF in the same way), which the kit model's
C = ca (w + dw)(l + dw) does not carry, and the array's wiring adds 0.3 to
0.6 fF per unit (IN's m5 ring over the far plates' edges). IN to far0..far3
is 1.59, 3.11, 7.64 and 13.94 fF for 1, 2, 4 and 8 units. The bench's
replica is the kit model of the 25 fF unit, so the error is the ratio of
the two. At the hot corners (cap low) the fixed edge capacitance weighs more.

Try 4: units of 3.26 um bring model plus edge plus wiring back to the
replica's 25 fF at tt, and every corner lands within 1.8 %. The unit size
belongs to netlist/np_csa.spice; the layout follows it with `make layout`.
The same edge capacitance lowers the channel's gain: `signoff sim
signoff/newpeak.toml pulse --corner tt --samples 0` gives 9.20 to 9.24 mV/fC
on the extracted core (the pending list gives 9.62 for the schematic). With Cf at w = l = 6.75 um as
well (4.81 fF of edge capacitance on 95.2 fF of model), the same run gives
9.61 to 9.65 mV/fC and csa_inject at tt 0.93 %.

Fix kept: netlist/np_csa.spice now draws Cf at w = l = 6.75 um and each unit at w = l = 3.26 um, with the reason beside each device. On the present netlists (the shaper's tracking amplifiers and the CSA's own reference) the sign-off run gives csa_inject 0.83 % at tt, 1.79 % at ss_cold, 1.21 % at ss_hot and 1.37 % at ff_hot, and the channel's inject row 0.93 to 1.82 % (extracted core).
