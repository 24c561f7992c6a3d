* Newpeak charge readout channel

.subckt np_channel VDD VSS IN OUT TEST_STEP SEL0 SEL1 SEL2 SEL3
XBIAS VDD VSS VBP VBPC VBN VBNC VREF np_bias
XCSA VDD VSS IN CSAO TEST_STEP SEL0 SEL1 SEL2 SEL3 VBP VBPC VBN VBNC np_csa
XSHAPER VDD VSS CSAO OUT VREF VBN np_shaper
.ends np_channel
