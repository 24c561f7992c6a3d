# The undershoot at 85 C on silicon

## Symptom
The README, the datasheet and the design review (P7, K6) gave the pulse
bench's undershoot figure on silicon as 2.4 % at 85 C, under the undershoot
stretch row's 3 %. That figure is the pole-zero model's (`make pole-zero`,
model/pole_zero.py) with ideal amplifiers. On transistors it is 2.85 % at
ss_hot and 3.14 % at ff_hot: the stretch row is missed at ff_hot.

## Cause
ngspice drops the temperature coefficient of the res_xhigh_po body, so Rf
keeps its 25 C value in every bench while Rpz (res_high_po) follows its own;
on silicon Rf Cf falls below Rpz Cd when hot and the tail behind the pulse
is an undershoot. The model reads below the transistors: at tt with Rf's
segments shortened by the hot factor (x0.862) the transistors read 2.55 %
where the model reads 1.91 % (scratch copies recorded in signoff/pending at
07a1278, on the CSA netlist of that time). The corner's sheet resistance
moves the coefficient (tc1 = -1.47e-3 - 5e-7 x rs, rs 1700 ohm at R low),
so the hot factor at the hot corners is x0.871, not the model's x0.862: a
smaller mismatch, which lowers the transistors' figure, so it does not
explain why they read above the model.

## Runs
Scratch runs of the pulse bench on checkout bc0e109, whose netlists are
those of the sign-off run of 655ceb2: extracted CSA (`make layout`),
schematic shaper and bias, 10 pF and 1 nA detector, 50 fC in a 5 ns
current pulse, TEST_STEP 50 mV through 50 ohm, SEL low, OUT at 20 pF.
Each of the 37 res_xhigh_po segments (Rf's 20, the CSA's 12 gate-filter
segments, the shaper's 5 filter segments) was brought to the kit's R(T) at
the corner by a noiseless resistor: across it at 85 C (14.29 Mohm across the
2.125 Mohm that ngspice gives a segment at R low, x0.871) and in series at
-20 C (355 kohm after 2.875 Mohm at R high, x1.123). The value of one
segment was read from an operating-point run at each temperature. The hot
decks were those that `signoff sim signoff/newpeak.toml pulse` wrote,
changed and run by ngspice, then read by `bench/post.py pulse`: signoff sim
does not take an extracted netlist with resistors added across its devices.
The unchanged ss_hot deck run the same way gave 0.76 %, as signoff sim's
own run of it did. The cold case ran through signoff sim.

Figures as simulated, then with the kit's R(T); gain with OUT at 20 pF and
0.5 pF.

| corner | undershoot after 50 fC | gain, mV/fC | peaking time, us |
|---|---|---|---|
| ss_cold | 0 %, 0 % | 8.75 and 8.70, 8.81 and 8.76 | 1.228, 1.232 |
| ss_hot | 0.76 %, 2.85 % | 11.29 and 11.16, 11.17 and 11.04 | 0.795, 0.791 |
| ff_hot | 1.04 %, 3.14 % | 11.13 and 11.02, 11.02 and 10.90 | 0.805, 0.801 |

## Fix
None in the circuit: the stretch row gates nothing. Rpz on res_xhigh_po
would follow Rf's coefficient and is not built; Rpz's former res_xhigh_po
segments gave the channel a second DC solution (shaper-rpz-false-op.md). The
documents now give the transistors' figures and the miss at ff_hot, and the
pending row res_xhigh_po_tempco carries them.
