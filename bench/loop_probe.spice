* Loop-gain probe for Middlebrook's double injection

* A is the amplifier's output, B the network it drives. The deck runs one
* AC analysis with VINJ's AC magnitude altered to 1 (voltage injection) and
* one with IINJ's (current injection into B); both are 0 in DC and transient.
.subckt np_loop_probe A B
VINJ B A dc 0 ac 0
IINJ 0 B dc 0 ac 0
.ends np_loop_probe
