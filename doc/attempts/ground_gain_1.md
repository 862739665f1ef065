# Ground gain at code 0, attempt 1: the dummy's MIM returned to PDREF

The dummy's 0.3 pF first returned to VSS while the photodiode returns to its bias on the board. Its bottom
plate was moved to the pin PDREF, which the board ties to the photodiode's bias, so that ground moving
against the board reaches both inputs alike.

Run: `signoff sim signoff/gustia.toml psrr --corner NAME` at the five corners, schematic netlists, in the
release that added PDREF (figures as recorded then in doc/design_notes.rst, "Ground gain at the capacitor
corners").

| Corner | Ground gain, 1 kHz to 100 MHz (dB) |
|---|---|
| tt | -60.9 |
| slow_hot | -14.0 |
| slow_cold | -14.1 |
| fast_cold, fast_hot | -18.6 |

Result: met at tt only. The MIM is 13 % high or low at the capacitor corners while the photodiode stays at
0.3 pF.
