# Trimmed ground gain to 1 GHz, attempt 3: other switch widths

The design of attempt 2 with the switches widened to W = 20 um and 28 um (units of 1.8 um), and narrowed to W = 7 um (units of 1.7 um), for less on-resistance or less drain capacitance.

## W = 20 um

```diff
--- cells/tia_pair.spice (before)
+++ cells/tia_pair.spice (attempt)
@@ -100,7 +100,7 @@
 * either side, where the kit's model steps the off capacitance by 0.34 fF.
 .subckt trim_unit top cref gate well
 XC top bottom sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 $ 6.0 fF at cap low, 9.8 fF at cap high: 31 steps span 100 fF at cap low with the switch's drain, one step is 5.7 fF at cap high
-XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=7.58 ps=15.16 $ 0.8 kOhm at ss, -40 C and cref = 1.5 V; drain shared by the fingers, 3.7 fF off
+XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ 0.8 kOhm at ss, -40 C and cref = 1.5 V; drain shared by the fingers, 3.7 fF off
 .ends trim_unit
 
 * Decoder gates, sized for a firm low on the switch gates
```

    signoff sim signoff/gustia.toml trim --corner slow_cold,fast_cold --schematic --at cpd=255f,300f,345f -j 6

| Corner and photodiode | Code | Ground gain to 100 MHz (dB) | Ground gain 100 MHz to 1 GHz (dB) |
|---|---|---|---|
| fast_cold 255f F | 2 | -47.2 | -28.1 |
| fast_cold 300f F | -11 | -45.1 | -28.5 |
| fast_cold 345f F | -26 | -41.5 | -28.0 |
| slow_cold 255f F | 15 | -39.8 | -16.6 |
| slow_cold 300f F | 7 | -43.7 | -20.9 |
| slow_cold 345f F | -1 | -48.9 | -26.7 |

## W = 28 um

```diff
--- cells/tia_pair.spice (before)
+++ cells/tia_pair.spice (attempt)
@@ -100,7 +100,7 @@
 * either side, where the kit's model steps the off capacitance by 0.34 fF.
 .subckt trim_unit top cref gate well
 XC top bottom sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 $ 6.0 fF at cap low, 9.8 fF at cap high: 31 steps span 100 fF at cap low with the switch's drain, one step is 5.7 fF at cap high
-XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=7.58 ps=15.16 $ 0.8 kOhm at ss, -40 C and cref = 1.5 V; drain shared by the fingers, 3.7 fF off
+XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=28 L=0.15 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74 $ 0.8 kOhm at ss, -40 C and cref = 1.5 V; drain shared by the fingers, 3.7 fF off
 .ends trim_unit
 
 * Decoder gates, sized for a firm low on the switch gates
```

    signoff sim signoff/gustia.toml trim --corner slow_cold,fast_cold --schematic --at cpd=255f,300f,345f -j 6

| Corner and photodiode | Code | Ground gain to 100 MHz (dB) | Ground gain 100 MHz to 1 GHz (dB) |
|---|---|---|---|
| fast_cold 255f F | 3 | -46.2 | -29.1 |
| fast_cold 300f F | -13 | -47.3 | -28.4 |
| fast_cold 345f F | -31 | -38.1 | -25.8 |
| slow_cold 255f F | 17 | -37.7 | -18.4 |
| slow_cold 300f F | 8 | -40.6 | -21.8 |
| slow_cold 345f F | -1 | -47.6 | -26.7 |

## W = 7 um

```diff
-XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=7.58 ps=15.16 $ ...
+XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=7.58 ps=7.58
```

    signoff sim signoff/gustia.toml trim --corner slow_cold,fast_cold --schematic --at cpd=255f,300f,345f --samples 0 -j 6

| Corner and photodiode | Code | Ground gain to 100 MHz (dB) | Ground gain 100 MHz to 1 GHz (dB) |
|---|---|---|---|
| fast_cold 255f F | 2 | -57.8 | -27.8 |
| fast_cold 300f F | -10 | -48.2 | -27.5 |
| fast_cold 345f F | -22 | -44.7 | -22.2 |
| slow_cold 255f F | 14 | -33.5 | -10.5 |
| slow_cold 300f F | 6 | -39.0 | -15.6 |
| slow_cold 345f F | -1 | -43.5 | -27.1 |

## Result

At slow_cold with 0.255 pF: -16.6 dB (W = 20 um), -18.4 dB (W = 28 um, whose range runs out at fast_cold with 0.345 pF, code -31) and -10.5 dB (W = 7 um), against -14.5 dB for W = 14 um.
