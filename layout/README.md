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

The picture was made by `make layout-plot` on commit a87da95 (its caption names it), from the GDS that `make layout` drew from the netlist of the sign-off run of 655ceb2 (Rz at 15 kohm); DRC is clean and LVS matches in that run.

## Floor plan

The core is a strip 1454 um long and 137 um high (0.20 mm2), so channels
can be stacked at that pitch. One channel of horizontal m2 tracks runs along
its middle. Transistors, the injection array and the MIM capacitors stand
above it and drop to their tracks on m3 (m4 from the capacitors). The
resistors and the gate filters' MOS capacitors hang below it and rise to
their tracks on m1. Neighbouring resistor segments of one chain are joined
directly on m1, so the filter and feedback chains use no track for their
inner nodes.

| region, left to right (upper row) | contents |
|---|---|
| switches | the four transmission gates and their inverters |
| injection array | Cf at the centre of a 7 x 7 grid; 15 units on the inner ring in common centroid (bit 3 on the corners and edge centres, bit 2 and bit 1 on opposite pairs, bit 0 with one dummy); 25 dummies on the outer ring, tied to VSS |
| input device | 500 fingers of w = 5 um in five groups of 100, with 4 dummy fingers at each end of the array |
| amplifier | cascode, fold sink (78 fingers), mirror, second stage, Cc, then the bias references |

| region, left to right (lower row) | contents |
|---|---|
| under the switches | nothing, so that the select lines and far plates neighbour only each other, VSS, TEST_STEP and IN |
| Rf | 20 segments from the injection array on, each over an n-well of its own, tapped on m1 to its step of the shield divider, which follows Rf |
| gate filters | the three 10 Mohm chains, then their nfet capacitors (w = 26 um, l = 20 um fingers, so that no n-diffusion lies 15 um or more from the guard ring's tap: 20 for the cascode's gate, 12 for the fold sink's, 2 for the node sink's), gate bar on top, source, drain and guard ring joined to VSS on one m2 bar |
| other resistors | the references' and sinks' resistors and Rz, under the transistors they serve |

Rf starts at the injection array, so the select lines and the IN track never
run side by side; IN has the first track to itself with VSS on the next.
Tracks are packed left edge first, so what stands in the lower row decides
which nets run side by side: doc/failures/csa-layout-filter-capacitors.md
has the placements that coupled Rz's two ends, the fold node and the select
lines into the loop and the injection.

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
joins the 741 extracted fingers into 50 transistors with `m` and keeps every
capacitor and resistor. The sign-off simulates that merged netlist
(`extracted` on the np_csa cell); it is checked against the schematic like
Magic's own. An injection run at tt (`signoff sim signoff/newpeak.toml
csa_inject --corner tt --samples 0`) takes about 40 s on it.

| net | extracted capacitance (fF) | estimate it replaced |
|---|---|---|
| IN | 308 | 100 |
| fold | 203 | 50 |
| hz | 70 | 20 |
| mg | 68 | |
| CSAO | 183 | 100 |

## Checks

Every figure below comes from `signoff run signoff/np_csa.toml` on the netlist
and script of this step (SIGNOFF PASS), except the loop, which is
`signoff sim signoff/newpeak.toml csa_loop --corner C --samples 0` on the same
extracted core.

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic's rules | 0 errors | drc (18 s) |
| LVS | match | lvs (12 s) |
| extraction | capacitance only; 0.199 mm2 as drawn | pex (12 s) |
| planted fault (one bit-1 unit left as a dummy) | caught by lvs | faults (24 s) |
| csa_inject on the extracted core | 0.96 % (tt), 1.80 % (ss_cold), 1.74 % (ss_hot), 1.58 % (ff_hot) | spec |
| CSA loop on the extracted core | 75.7 deg at 1 pF and 77.9 deg at 10 pF (tt); least 65.2 deg (ff_hot, 10 pF) | csa_loop |
