# CSA layout: first LVS runs

`signoff extract signoff/np_csa.toml np_csa` on the first GDS found:

- ind shorted to VDD. The input device's finger groups were placed so close
  that one group's drain stack and the next group's body stack overlapped.
  Fix: finger groups keep 5.1 um between guard rings.
- Every snaked res_high_po differed in length: the generator's leg length is
  not the extracted body length, and the difference depends on the width and
  the leg count (-4.03 um for a 0.35 um resistor in two legs, +0.99 um for
  0.69 um in two legs, -0.27 um for 0.69 um in eight, +0.68 um for 1 um in
  two, -4.05 um for 5.73 um in two, +2.11 um for res_xhigh_po in eight).
  Fix: layout/np_csa.py holds these offsets and sizes each leg so that the
  extracted length equals the netlist's.
- The shield divider's res_high_po of w = 1 um has no generator of its own.
  Fix: the 0.69 um generator is called with w = 1 um; Magic extracts it as
  res_high_po with w = 1.
- xrsink (w = 5.73 um) came out at half width in a snake. With its width given
  explicitly the generator draws it at 5.73 um.

The unused ports VBPC and VBNC had no labelled shape; they now get a short
labelled piece of m2. Every figure here comes from the extracted layout.
