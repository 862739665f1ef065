* TIA pair with offset injection
.subckt tia_pair inp fbp inn fbn cref outp outn vctl vref vbn VDD VSS

* main TIA
XM1P outp inp VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ W sets V_GS = 0.8 V and gm = 13 mS at 1.15 mA
XRDP VDD outp VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 $ 800 Ohm drops 0.92 V, A = 7 with the ro of M1
XRFP outp fbp VSS sky130_fd_pr__res_high_po W=1.41 L=9.9 $ 2.56 kOhm, transimpedance 2.17 kOhm

* dummy TIA, a copy of the main TIA
XM1N outn inn VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matches XM1P
XRDN VDD outn VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 $ matches XRDP
XRFN outn fbn VSS sky130_fd_pr__res_high_po W=1.41 L=9.9 $ matches XRFP
* The dummy's capacitor returns to cref, which the board ties to the
* photodiode's bias, so that a move of the chip's ground against the board
* reaches both inputs alike. Top plate on inn, so that the bottom plate's
* 4 fF to the substrate (extracted) loads cref, a board node, not inn.
XCPD inn cref sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 $ 0.3 pF, the photodiode's capacitance

* injection pair
* Its degeneration is lighter than a 40 nA noise share would allow (it adds
* about 60 nA), so that vctl - vref = 0.3 V still steers over 80 % of the tail.
XMIP inp vctl srcp VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ W holds V_GS near V_T, source at 0.43 V
XMIN inn vref srcn VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XMIP
XRSP srcp tail VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ 3.05 kOhm, differential gm = 0.19 mS
XRSN srcn tail VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ matches XRSP
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 bias units, 57 uA at tt
.ends tia_pair
