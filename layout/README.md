# np_csa layout

The CSA core (the amplifier, Cf, Rf with its stepped shield and the injection
array) is drawn by `np_csa.py`, a klayout.db script, from the sizes in
`netlist/np_csa.spice`. Every device cell comes from Magic's generators in
the kit's technology: `devices.tcl` writes one GDS cell for each distinct
device, and the script places those cells and draws the wells, taps, matching
and wiring itself. You build it with

    make layout        # build/gds/np_csa.gds
    make layout-plot   # doc/np_csa_layout.png

and check it with `signoff run signoff/np_csa.toml --only drc,lvs,pex`, or
`signoff extract signoff/np_csa.toml np_csa` for the match alone.

![np_csa layout](../doc/np_csa_layout.png)

## Floor plan

The core is a strip about 1.9 mm long and 142 um high, so channels can be
stacked at that pitch. One channel of horizontal m2 tracks runs along its
middle. Transistors, the injection array and the MIM capacitors stand above
it and drop to their tracks on m3 (m4 from the capacitors). The resistors hang
below it and rise to their tracks on m1. Neighbouring resistor segments of one
chain are joined directly on m1, so the filter and feedback chains use no
track for their inner nodes.

| region, left to right (upper row) | contents |
|---|---|
| switches | the four transmission gates and their inverters |
| injection array | Cf at the centre of a 7 x 7 grid; 15 units on the inner ring in common centroid (bit 3 on the corners and edge centres, bit 2 and bit 1 on opposite pairs, bit 0 with one dummy); 25 dummies on the outer ring, tied to VSS |
| input device | 500 fingers of w = 5 um in five groups of 100, with 4 dummy fingers at each end of the array |
| amplifier | cascode, references, fold sink (78 fingers), mirror, second stage |
| capacitors | Cc, then the three gate-filter capacitors in two rows each |

The lower row starts with the gate-filter chains under the switches. Rf
starts at the injection array, so the select lines and the IN track never
run side by side; IN has the first track to itself with VSS on the next.
Each Rf segment lies over an n-well of its own, tapped on m1 to its step of
the shield divider, which follows Rf.

## Sizes

Transistors are split into finger groups of at most 100 (the kit's `m`
becomes fingers; LVS merges parallel devices). Resistors are snaked in two
legs, or eight above 100 um. The generator's leg length is not the extracted
body length, so `SNAKE_OFFSET` in the script holds the measured difference
for each generator, width and leg count; a resistor of a width that the kit
has no generator for (the shield divider's 1 um) uses the next smaller one
with its width given. A new size in the netlist needs only `make layout`;
a new resistor width or leg count needs one extraction to add its offset.

## Extracted netlist

`make layout` also runs Magic's flat extraction (`signoff extract
layout/extract.toml np_csa`, capacitance only) and `merge_fingers.py`, which
joins the 668 extracted fingers into 39 transistors with `m` and keeps every
capacitor and resistor. The sign-off simulates that merged netlist
(`extracted` on the np_csa cell); it is checked against the schematic like
Magic's own. An injection run at tt takes 67 s on it, 193 s on the unmerged
extraction and 48 s on the schematic.

| net | extracted capacitance (fF) | estimate it replaced |
|---|---|---|
| IN | 307 | 100 |
| fold | 163 | 50 |
| hz | 38 | 20 |
| CSAO | 182 | 100 |

## Checks

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic's rules | 0 errors | `signoff run signoff/np_csa.toml --only drc,lvs,pex` (23 to 28 s) |
| LVS | match | same run (9 s) |
| extraction | capacitance only | same run (9 s) |
| planted fault (one bit-1 unit left as a dummy) | caught by lvs | `signoff run signoff/np_csa.toml --only faults` (29 s) |
| CSA loop on the extracted core | 79.7 deg at 1 pF, 87.2 deg at 10 pF, A0 47,290 | `signoff sim signoff/newpeak.toml csa_loop --corner tt --samples 0` |

The injection row on the extracted core is missed (7 to 10 %); see
doc/failures/csa-inject-extracted.md.
