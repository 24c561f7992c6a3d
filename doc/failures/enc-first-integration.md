# First integrated ENC: 1837 e from bias and sink noise

The first channel run at tt (enc bench) gave 1837 e against 250 e. The split by device showed the input device far down the list: the bias block's VBN diode (1242 e, mostly 1/f), the CSA's local sink reference and its 2 Mohm gate filter (631 and 579 e), the VBNC diode and the gain booster of the nfet cascode (400 to 500 e each).

Cause: the fold sink carries the input device's current and copied the bias reference's noise through a filter whose corner (15 kHz) lies below the shaper's band; the booster's own noise acted at the fold node, whose low conductance turned it into signal current.

Fix: the second cut of np_csa replaced the booster by a second gain stage inside the loop, sized the sinks for low gm per current and filtered every bias gate with tens of Mohm and tens of pF. The CSA's share fell to about 150 e, of which 115 e is the input device.

Every figure in this note comes from ngspice runs of the schematic netlists (no layout), in the benches it names. All of them come from the first integrated netlists and were not rerun.
