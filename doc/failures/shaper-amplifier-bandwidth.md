# The amplifiers' bandwidth stretches the pulse and widens the gain spread

With K = 3.03 in the first section on an OTA of about 9 MHz gain-bandwidth, the closed loop reaches only about 3.5 times the sections' pole frequency. The sections' Q rises above 0.5: at tt the pulse peaked 1.08 us after the charge although 4 tau was 0.76 us. The amplifiers' delay did not follow the passives, because the OTA's bias current fell to x0.73 at ss_cold, so the peaking time spread from 0.80 us (ss_hot) to 1.40 us (ss_cold), a ratio of 1.75 against the row's 1.73.

## Fix

The amplifiers' gain-bandwidth now tracks 1/(R C) of the shaper. np_bias has a tracking reference, a weak-inversion beta multiplier on a res_high_po whose current goes as T/R, and the OTA's weak-inversion pair (gm near I/(n UT)) with its MIM Miller capacitor then keeps GBW x R x C nearly constant. A pure T/R current gave a GBW of x0.772 at ss_cold against the x0.808 that the passives need (OTA alone with np_bias, plain ngspice at each corner), because the pair loses gm/Id when cold; VBN now takes two thirds of its unit from the tracking reference and a third from the CSA's reference, which gives x0.807. A stronger output stage in np_ota (see ota-follower-margin.md) also cut the amplifiers' share of the delay.

Tau was then re-centred on transistor runs: the network was solved for coincident poles at 176 ns (model/shaper_network.py) and the first section's gain set to 3.07.

| run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| peaking, passives with ideal amplifiers (make shaper-ideal), us | 0.732 | 0.916 | 0.570 | 0.570 |
| peaking, transistors (pulse), us | 0.994 to 0.996 | 1.229 to 1.230 | 0.786 to 0.788 | 0.797 to 0.798 |
| gain, transistors (pulse), mV/fC | 9.82 to 9.88 | 8.57 to 8.61 | 11.32 to 11.41 | 11.31 to 11.39 |

The amplifiers add 34 to 38 % to the passives' peaking time at every corner, so the transistor spread (1.56) is now narrower than the passives' (1.61). The passives' gain is constant within 0.1 % (ideal network gain 1.0719 to 1.0726); the gain spread is Cf's, and its margins are 0.8 % at ss_cold and 0.8 % at ss_hot.

Transistor figures come from `signoff sim signoff/newpeak.toml pulse --corner CORNER --samples 0`, the passive ones from `make shaper-ideal`; all are schematic runs (no layout).

## Still open

The undershoot after 50 fC (stretch) is 8.7 to 11 % at the four corners. The gain window leaves under 1 % on each side for extraction.
