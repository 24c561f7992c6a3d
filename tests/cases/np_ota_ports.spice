* np_ota's ports alone, for the shaper's netlist tests
.subckt np_ota VDD VSS INP INN OUT VBN
.ends np_ota
