# Ground gain at code 0, attempt 2: the MIM's plates reversed

The dummy's MIM was turned over, top plate to PDREF and bottom plate to the dummy's input, to see whether
its plate capacitance to the substrate set the residue.

Run: `signoff sim signoff/gustia.toml psrr --corner slow_hot` and `--corner fast_hot`, schematic netlists
(figures as recorded in doc/design_notes.rst, "Ground gain at the capacitor corners").

| Corner | Ground gain, 1 kHz to 100 MHz (dB) |
|---|---|
| slow_hot | -14.0 |
| fast_hot | -18.7 |

Result: unchanged, because the kit's MIM model carries no plate capacitance to the substrate. The plate order
only matters after extraction.
