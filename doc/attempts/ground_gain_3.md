# Ground gain at code 0, attempt 3: the MIM resized to the photodiode

A run only, not a design: the dummy's MIM was resized by hand to 0.300 pF at slow_hot (W = L = 11.37 um),
to test whether the capacitance difference is the whole cause.

Run: `signoff sim signoff/gustia.toml psrr --corner slow_hot`, schematic netlists (figures as recorded in
doc/design_notes.rst, "Ground gain at the capacitor corners").

| Figure | Value (dB) |
|---|---|
| Ground gain, 1 kHz to 100 MHz | -47.3 |
| Supply gain, 1 kHz to 100 MHz | -47.2 |

Result: the capacitance difference is the whole cause. A fixed MIM can't track a fixed photodiode across the
kit's capacitor corner, so the dummy's capacitance is now trimmed at bring-up (trimmed_ground_gain and
trimmed_ground_gain_1g).
