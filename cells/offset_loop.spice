* Offset loop
.subckt offset_loop senp senn drive vctl vref vbn VDD VSS pd

* pre-filter
* Each resistor is listed as the eight straight stripes that are drawn, because
* one 204 um stripe does not fit the block. With their heads the eight give
* 203.5 kOhm at tt, against 203.9 kOhm for the single stripe.
XRp1 senp rp1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6 $ eight stripes, 200 kOhm in all, narrow so that senp sees under 4 fF
XRp2 rp1 rp2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp3 rp2 rp3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp4 rp3 rp4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp5 rp4 rp5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp6 rp5 rp6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp7 rp6 rp7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRp8 rp7 inp VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn1 senn rn1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6 $ matches the XRp stripes
XRn2 rn1 rn2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn3 rn2 rn3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn4 rn3 rn4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn5 rn4 rn5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn6 rn5 rn6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn7 rn6 rn7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XRn8 rn7 inn VSS sky130_fd_pr__res_high_po W=0.35 L=24.6
XCf1 inp inn sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 $ with XCf2 0.52 pF across, pole near 0.6 MHz
XCf2 inn inp sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 $ plates swapped, so both inputs see the same parasitics

* input pair
XM1 loadp inp tail VSS sky130_fd_pr__nfet_01v8 W=10 L=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 50 um2 for offset, weak inversion for gm = 2.5 uS at 0.1 uA
XM2 loadn inn tail VSS sky130_fd_pr__nfet_01v8 W=10 L=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches XM1

* tail
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, W/L of 1/200 of the bias unit carries 1/100 of its current (0.2 uA)

* loads
* A diode-connected load would hold loadp one V_SG (near 1 V) below VDD, which is below
* the pair's sources at a 1.55 V input. A follower from loadp drives the load gates instead,
* so loadp sits a V_GS above gatep and the pair keeps 0.5 V of V_DS.
XM3 loadp gatep VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, gm half the pair's so that its mismatch counts half, V_DSAT 0.12 V for the output swing
XM4 loadn gaten VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XMF1 VDD loadp gatep VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its offset moves no current
XMF2 VDD loadn gaten VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMF1
XMS1 gatep vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA as XMT, follower pole near 0.9 MHz
XMS2 gaten vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMS1

* follower loop compensation
* Each load and its follower form a local loop of two poles, which oscillates without
* these capacitors. Their bottom plates sit on VDD, so loadp also follows the supply.
XCcp loadp VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.53 pF, follower loop margin 54 deg or more at the five corners
XCcn loadn VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ matches XCcp

* output mirrors
XM5 drive gatep VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XM3, gds 0.4 nS
XM6 mirror gaten VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XM4
XM7 mirror mirror sink7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM8
XM7S sink7 mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM8S
XM8 drive mirror sink8 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and stacked for output resistance, small gates keep the mirror pole near 1.5 MHz
XM8S sink8 mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lower half of the stack

* integrating capacitor, top plate on vctl
XC1 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.82 pF, seven give 12.7 pF for a 40 kHz loop at 2.5 uS
XC2 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC7 vctl vref sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* power-down, pd high: vbn and vref fall to VSS with the bias, and vctl is held there
* too, so that Cint starts from 0 V when pd falls
XMoff vctl pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage into the integrator stays in the pA

.ends offset_loop
