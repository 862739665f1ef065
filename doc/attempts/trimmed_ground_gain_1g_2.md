# Trimmed ground gain to 1 GHz, attempt 2: the filtered supply returned to cref

On top of attempt 1, vddf's filter capacitor went from VSS to cref, so that the banks' n-well and the off switches' gates follow cref above 3 MHz. This is the design that stands, with the units later resized to 1.73 um.

## Change

```diff
--- cells/tia_pair.spice (before)
+++ cells/tia_pair.spice (attempt)
@@ -33,16 +33,16 @@
 
 * bank decoder on the filtered supply
 XSEL seln trim5 vddf VSS trim_inverter
-XDP0 gp0 trim0 trim5 vddf VSS trim_nand
-XDP1 gp1 trim1 trim5 vddf VSS trim_nand
-XDP2 gp2 trim2 trim5 vddf VSS trim_nand
-XDP3 gp3 trim3 trim5 vddf VSS trim_nand
-XDP4 gp4 trim4 trim5 vddf VSS trim_nand
-XDN0 gn0 trim0 seln vddf VSS trim_nand
-XDN1 gn1 trim1 seln vddf VSS trim_nand
-XDN2 gn2 trim2 seln vddf VSS trim_nand
-XDN3 gn3 trim3 seln vddf VSS trim_nand
-XDN4 gn4 trim4 seln vddf VSS trim_nand
+XDP0 gp0 trim0 trim5 vddf vlow VSS trim_nand
+XDP1 gp1 trim1 trim5 vddf vlow VSS trim_nand
+XDP2 gp2 trim2 trim5 vddf vlow VSS trim_nand
+XDP3 gp3 trim3 trim5 vddf vlow VSS trim_nand
+XDP4 gp4 trim4 trim5 vddf vlow VSS trim_nand
+XDN0 gn0 trim0 seln vddf vlow VSS trim_nand
+XDN1 gn1 trim1 seln vddf vlow VSS trim_nand
+XDN2 gn2 trim2 seln vddf vlow VSS trim_nand
+XDN3 gn3 trim3 seln vddf vlow VSS trim_nand
+XDN4 gn4 trim4 seln vddf vlow VSS trim_nand
 
 * An off switch's bottom plate floats, so ripple on its gate reaches the input
 * through the gate overlap and the unit. The decoder therefore runs from VDD
@@ -53,7 +53,9 @@
 XRF4 vddf3 vddf4 VSS sky130_fd_pr__res_high_po W=0.35 L=17
 XRF5 vddf4 vddf5 VSS sky130_fd_pr__res_high_po W=0.35 L=17
 XRF6 vddf5 vddf VSS sky130_fd_pr__res_high_po W=0.35 L=17
-XCF vddf VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF, with the off gates the filter pole
+XCF vddf cref sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF, with the off gates the filter pole
+XRL VSS vlow VSS sky130_fd_pr__res_high_po W=0.35 L=17
+XCL vlow cref sky130_fd_pr__cap_mim_m3_1 W=20 L=20
 .ends tia_pair
 
 * One side's bank: 31 units weighted by count
@@ -102,9 +104,9 @@
 .ends trim_unit
 
 * Decoder gates, sized for a firm low on the switch gates
-.subckt trim_nand out a b vdd VSS
+.subckt trim_nand out a b vdd low VSS
 XNA out a mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds up to 16 switch gates at VSS
-XNB mid b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XNB mid b low VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
 XPA out a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
 XPB out b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
 .ends trim_nand
```

## Run

    signoff sim signoff/gustia.toml trim --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --schematic --at cpd=255f,300f,345f -j 8

Schematic netlists, PDREF at 1.2 V and VDD - 0.3 V, dark and at 25.2 uA; each line is the worst of those four cases.

| Corner and photodiode | Code | Ground gain to 100 MHz (dB) | Ground gain 100 MHz to 1 GHz (dB) |
|---|---|---|---|
| fast_cold 255f F | 2 | -58.2 | -29.1 |
| fast_cold 300f F | -10 | -48.3 | -29.3 |
| fast_cold 345f F | -22 | -40.6 | -27.6 |
| fast_hot 255f F | 2 | -60.8 | -36.9 |
| fast_hot 300f F | -10 | -43.2 | -30.5 |
| fast_hot 345f F | -22 | -45.6 | -32.3 |
| slow_cold 255f F | 13 | -34.2 | -14.5 |
| slow_cold 300f F | 6 | -41.0 | -19.2 |
| slow_cold 345f F | -1 | -43.1 | -26.3 |
| slow_hot 255f F | 13 | -32.3 | -20.8 |
| slow_hot 300f F | 6 | -43.6 | -26.3 |
| slow_hot 345f F | -1 | -42.4 | -30.1 |
| tt 255f F | 9 | -50.3 | -25.8 |
| tt 300f F | 0 | -59.1 | -31.8 |
| tt 345f F | -9 | -49.7 | -33.1 |

## Result

Met at every corner but slow_cold, where 0.255 pF gives -14.5 dB and 0.3 pF -19.2 dB.
