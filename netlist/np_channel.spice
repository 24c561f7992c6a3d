* Newpeak charge readout channel

* np_bias holds two references. VBP (with VBPC) comes from the CSA's own
* reference, whose current holds at the slow, cold corner and rises a little
* when hot; it sets every current in np_csa. VBN comes mostly from the
* tracking reference (current about T/R of a res_high_po), so the shaper's
* amplifiers keep a gain-bandwidth that follows the shaper's R*C; np_csa
* takes only its cascode replica's 4 uA from VBN. np_csa's VBPC and VBNC
* ports are not used inside it: its cascode gates come from its own
* filtered replicas, which keep the bias lines' noise out of the input.
.subckt np_channel VDD VSS IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3
XBIAS VDD VSS VBP VBPC VBN VBNC VREF np_bias
XCSA VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC np_csa
XSHAPER VDD VSS CSAO OUT VREF VBN np_shaper

* estimated wire loads
CWCSAO CSAO VSS 50f $ CSA output to the shaper's Cd, about 150 um
.ends np_channel
