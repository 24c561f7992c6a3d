# CSA layout: where the gate filters' MOS capacitors go

The gate filters went from 64 res_xhigh_po segments and 71 pF of MIM to 12
segments and three nfet capacitors (6,400, 10,400 and 800 um2 of gate,
w = 40 um, l = 20 um fingers; the tries below drew the cascode's with 11
fingers, 8,800 um2). Every figure below comes from `make layout`
(LVS matched in each) and `signoff sim signoff/newpeak.toml BENCH --corner
tt --samples 0` on the merged extraction.

| try | placement | core | result |
|---|---|---|---|
| 1 | the capacitors among the bias transistors in the upper row, as the script placed any transistor | 1767 x 147 um | no row run: the strip was only 10 % shorter |
| 2 | the capacitors in the lower row after every resistor, the filter chains and the other resistors under the switches | 1331 x 147 um | csa_loop 61.2 deg at 1 pF (73.3 deg on the schematic); csa_inject 4.6 % (bit 1) |
| 3 | as 2, only the filter chains under the switches | 1341 x 142 um | 67.1 deg; csa_inject 3.5 % |
| 4 | as 3, the capacitors before the other resistors | 1341 x 142 um | 69.0 deg; csa_inject 3.4 % |
| 5 | the lower row from the array on: Rf and its shield, the filter chains, the capacitors, the other resistors | 1341 x 137 um | 71.8 deg; csa_inject 1.23 % |

Cause of 2 to 4: the channel's tracks are packed left edge first, so the
nets of whatever stands in the lower row share tracks with their neighbours
over long spans. With Rz, the sink's and the node sink's resistors under the
switches, hz and cz (both ends of Rz) ran 59 fF apart, hz lay 57 fF from its
sink's source and cz 29 fF from the fold node: the loop's gain-margin
frequency fell from 90 to 45 MHz; far1 lay 11 fF beside the fold sink's source,
so each bit-1 strobe kicked the sink's current. With only the filter chains
there, their capacitor ends (sinkg, hzg) shared tracks with the select
lines: SEL1 to sinkg 3.6 fF, 6.5 fC on a 50 pF gate, which moved the fold
sink's current through the strobe.

Fix kept (try 5): nothing stands under the switches; the chains and their
capacitors follow Rf and the other resistors come under the transistors
they serve. The select lines and far plates then neighbour only each other,
VSS, TEST_STEP and IN's wiring, as in the former core.

The core of try 5 then failed `signoff run signoff/np_csa.toml` in DRC
(LVS, extraction and csa_inject passed): Magic's LU.2 at 19 places, since the
middle of a 40 um finger's diffusion lies 20.7 um from the guard ring's tap
(at most 15 um); and m2.2 in both decks at four places, where the upper and
the lower pin of one net (prs, and the net beside it) landed 0.4 to 0.5 um
apart on their track and their via pads left notches of 0.07 and 0.135 um.
Fix: fingers of w = 26 um (20, 12 and 2 fingers; the core grows to
1454 x 137 um), and pins that land within 1 um on one track share one m2
pad. The next run passed DRC, LVS, extraction, csa_inject and the planted
fault.
