# Trimmed ground gain to 1 GHz, attempt 1: the gates' low level filtered onto cref

The NAND gates that drive the switch gates low took their low level from VSS through 17 kOhm, with 0.83 pF from that node (vlow) to cref, so that an on switch's gate follows cref above 10 MHz instead of the chip's ground. The banks' n-well was on vddf, which was then filtered to VSS.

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
@@ -54,6 +54,8 @@
 XRF5 vddf4 vddf5 VSS sky130_fd_pr__res_high_po W=0.35 L=17
 XRF6 vddf5 vddf VSS sky130_fd_pr__res_high_po W=0.35 L=17
 XCF vddf VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF, with the off gates the filter pole
+XRL VSS vlow VSS sky130_fd_pr__res_high_po W=0.35 L=17
+XCL vlow cref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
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

    signoff sim signoff/gustia.toml trim --corner slow_hot,fast_hot,tt --schematic --at cpd=255f,345f -j 6

Schematic netlists, PDREF at 1.2 V and VDD - 0.3 V, dark and at 25.2 uA; each line is the worst of those four cases.

| Corner and photodiode | Code | Ground gain to 100 MHz (dB) | Ground gain 100 MHz to 1 GHz (dB) |
|---|---|---|---|
| fast_hot 255f F | 2 | -41.7 | -25.9 |
| fast_hot 345f F | -17 | -43.3 | -14.4 |
| slow_hot 255f F | 11 | -36.9 | -13.9 |
| slow_hot 345f F | -1 | -35.8 | -22.8 |
| tt 255f F | 7 | -44.3 | -19.5 |
| tt 345f F | -7 | -42.7 | -17.5 |

## Result

No better than without it (-15.2 dB at slow_hot with 0.255 pF), so the gates were not the main path.
