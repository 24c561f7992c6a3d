# CSA: buffer slew at 50 fC

A 50 fC pulse moves CSAO down by 0.5 V, and the 13 kOhm and 20 pF of the
shaper's input network then draws about 38 uA from CSAO. With a 30 uA pull-down
the native follower cut off and the 10 to 90% rise time at 50 fC was 99 ns
(10 fC: 31 ns). The cascode also left saturation while the high-impedance node
ran down.

Fix: a 40 uA pull-down (tt rise 35 ns at 50 fC, 32 ns at 10 fC; supply 472 uA).
Still open: 64 ns (ss_cold), 127 ns (ss_hot) and 56 ns (ff_hot) at 50 fC. A
class-AB pull-down is the next step, since the supply budget leaves no room
for more static current.

Second cut: the follower is gone. An nfet common-source stage drives CSAO
inside the loop (19 uA pfet pull-up, Miller capacitor 0.45 pF with a 15 kOhm
nulling resistor). Its pull-down is not limited by a bias current, so the
shaper's 40 to 50 uA at 50 fC no longer slows the edge: csa_pulse gave
rise times (10 fC / 50 fC) of 35 / 33 ns at tt, 39 / 40 ns at ss_cold,
31 / 30 ns at ss_hot and 29 / 29 ns at ff_hot. Rerun on the present netlists
(csa_pulse, `make crossings`, whose commands doc/crossings.md lists): 37 / 32 ns at tt, 40 / 38 ns at ss_cold,
33 / 30 ns at ss_hot and 34 / 28 ns at ff_hot.

Every figure in this note comes from ngspice runs of the csa_pulse bench on the schematic netlists (no layout). Only the rerun rise times are from the present netlists; the others come from earlier netlists of np_csa.
