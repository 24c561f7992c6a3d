# np_ota: input pair in triode with pfet_01v8 loads

The first cut used pfet_01v8 for the mirror load and the output source. Their
threshold is near 1.0 V in the kit's models, so the mirror node sat at 0.58 V
at tt and the INN device ran with 0.06 V across it. The loaded DC gain was
61 dB.

Fix: the load, the output source and the sink drive mirror are
pfet_01v8_lvt. The mirror node now rests near 1.1 V at tt.

Every figure in this note comes from ngspice runs of the ota bench on the first cut of np_ota (schematic, no layout); they were not rerun.
