# Channel model missed the resistors' noise in the CSA block

The first cut of model/channel.py summed the per-device spectra of the CSA block's .noise run by one name prefix. Its "other devices" term came out low, because the resistors of the CSA block were left out of the sum.

Cause: in the same table ngspice joins `onoise` to a MOSFET's name with a period (`onoise.m.xcsa...`) and to a resistor's with an underscore (`onoise_r.xcsa...`), so a match on one separator silently drops the other kind of device.

Fix: the model reads both separators, and it checks that the device spectra add up to the table's own `onoise_spectrum` within 1 %, so that a device kind missed in future fails the bench instead of lowering a term. tests/test_model.py holds a table with both separators and one whose devices do not add up to its total.

The first cut's figures were not kept; the model bench's figures in README.md come from the fixed model (`signoff sim signoff/newpeak.toml model --corner tt --samples 0`, extracted CSA).
