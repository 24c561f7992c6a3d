# CSA: two inverting stages give positive feedback

The second cut replaces the native follower by a common-source stage inside
the loop. The folded cascode is inverting from IN to the high-impedance node
(IN up, input current down, the cascode pulls the node down), and a
common-source stage inverts again, so IN to CSAO became non-inverting and Cf
and Rf would have closed a positive-feedback loop.

Fix: the fold node now feeds a 1:1 pfet mirror (diode at the fold node, copy
into the high-impedance node). IN up now moves the high-impedance node up and
the nfet common-source stage pulls CSAO down, as the charge loop needs. The
mirror diode also replaces the nfet cascode, so the fold node rests one
lvt Vsg below VDD (0.85 to 1.25 V) and the fold sink gets 0.4 V of
degeneration.

The fold node's rest range (0.85 to 1.25 V) comes from operating points of an earlier netlist of np_csa, and the bench that printed it is not recorded; it was not rerun. Every figure in this note comes from ngspice runs of the schematic netlists (no layout).
