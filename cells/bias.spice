* Beta-multiplier bias
.subckt bias vbn vref ibias VDD VSS pd

* core, weak inversion
XM1 lower_left ngate VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ W/L = 40 keeps it near weak inversion at 10 uA
XM2 lower_right ngate degen VSS sky130_fd_pr__nfet_01v8 W=320 L=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ K = 8 fingers of XM1
XR1 degen VSS VSS sky130_fd_pr__res_high_po W=1.41 L=30 $ 72 mV across 7.2 kOhm sets 10 uA

* NMOS cascodes, biased by the drop across XR6
XM1c ngate ncascode lower_left VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ XM1's size, so that XR6's drop sets XM1's V_DS
XM2c pcascode ncascode lower_right VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ same density as XM1c, so XM2 sees XM1's V_DS
XR6_1 ncascode r6_1 VSS sky130_fd_pr__res_high_po W=0.69 L=28.43 $ 0.28 V across it holds XM1 and XM2 near 0.2 V of V_DS; two 28.43 um stripes in series, 27.8 kOhm like one 58 um stripe
XR6_2 r6_1 ngate VSS sky130_fd_pr__res_high_po W=0.69 L=28.43 $ as XR6_1

* PMOS mirror, cascoded by the drop across XR2
XM3 left pgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1x, 10 uA
XM3c ncascode pcascode left VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM3, one diffusion with it
XM4 right pgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ XM3's twin, 10 uA
XM4c pgate pcascode right VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM4
XR2_1 pgate r2_1 VSS sky130_fd_pr__res_high_po W=0.69 L=20.43 $ 0.2 V across it leaves the mirror 0.16 V of V_SD; two 20.43 um stripes in series, 20.3 kOhm like one 42 um stripe
XR2_2 r2_1 pcascode VSS sky130_fd_pr__res_high_po W=0.69 L=20.43 $ as XR2_1

* start-up, off once the core runs
XM13a sense pcascode stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while pcascode sits near VDD
XM13b stack pcascode VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, because one L = 20 device drives ngspice to NaN at -40 C
XM14 sense pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 uA copy outruns XM13a
XM15 ngate sense kick VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick into the core
XM16 kick pd VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ blocks the kick in power-down, 4x XM15's W/L so that start-up keeps its strength

* vbn, one unit at 20 uA
XM5 vbn_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 2x, 20 uA
XM5c vbn_raw pcascode vbn_cas VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ as XM5
XM6 vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the bias unit
XR3_1 vbn_raw r3_1 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ 270 kOhm, 54 kHz with XC1 and XC2; nine 29.13 um stripes in series, as one 270 um stripe within 0.1 %
XR3_2 r3_1 r3_2 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_3 r3_2 r3_3 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_4 r3_3 r3_4 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_5 r3_4 r3_5 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_6 r3_5 r3_6 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_7 r3_6 r3_7 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_8 r3_7 r3_8 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XR3_9 r3_8 vbn VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR3_1
XC1 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=62.74 L=43.5 $ 10.9 pF with XC2 keeps the load's gate-drain ripple below -42 dB; the plate covers the mirror
XC2 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=45.98 L=58.58 $ covers the core; W brings XC1 and XC2 to six 30 um squares' worth
XC5 VSS vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=258 L=5.95 nf=10 ad=44.892 as=59.856 pd=313.08 ps=417.44 $ 11.4 pF at slow_cold doubles vbn's capacitance, so VDD ripple coupled onto vbn stays 5 dB lower; drawn under XC4 and XC2, at no area

* vref, two nfet V_GS
XM7 vref_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.5x, 5 uA
XM7c vref_raw pcascode vref_cas VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XM7
XM8 vref_raw vref_raw vref_mid VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ weak inversion, so two V_GS track the nfet threshold
XM9 vref_mid vref_mid VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM8, interleaved with it
XR4_1 vref_raw r4_1 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ 430 kOhm, 51 kHz with XC3; fourteen 29.8 um stripes in series, as one 430 um stripe within 0.1 %
XR4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_4 r4_3 r4_4 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_5 r4_4 r4_5 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_6 r4_5 r4_6 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_7 r4_6 r4_7 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_8 r4_7 r4_8 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_9 r4_8 r4_9 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_10 r4_9 r4_10 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_11 r4_10 r4_11 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_12 r4_11 r4_12 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_13 r4_12 r4_13 VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XR4_14 r4_13 vref VSS sky130_fd_pr__res_high_po W=0.35 L=29.8 $ as XR4_1
XC3 vref VSS sky130_fd_pr__cap_mim_m3_1 W=46.07 L=78.52 $ 7.3 pF, four 30 um squares' worth; covers the small NMOS, the other NMOS and the resistors

* IBIAS sink, long L against its load's drain voltage
XM10 ibias_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.5x, 5 uA
XM10c ibias_raw pcascode ibias_cas VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XM10
XM11 ibias_raw ibias_raw VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
XR5_1 ibias_raw r5_1 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ 320 kHz with XC4; nine 29.13 um stripes in series, as one 270 um stripe within 0.1 %
XR5_2 r5_1 r5_2 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_3 r5_2 r5_3 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_4 r5_3 r5_4 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_5 r5_4 r5_5 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_6 r5_5 r5_6 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_7 r5_6 r5_7 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_8 r5_7 r5_8 VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XR5_9 r5_8 ibias_gate VSS sky130_fd_pr__res_high_po W=0.35 L=29.13 $ as XR5_1
XC4 ibias_gate VSS sky130_fd_pr__cap_mim_m3_1 W=15.33 L=58.58 $ 1.8 pF, one 30 um square's worth, in the strip beside the core
XM12 ibias ibias_gate VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4x XM11, 20 uA

* power-down, pd high
XMinvp enable pd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static, L = 0.5 for low leakage
XMinvn enable pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMinvp
XMoffp pgate enable VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, because the core stops with ngate and this only holds the mirrors off
XMoffn ngate pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds ngate, because XM16 stops the kick
XMoffbn vbn pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbn to 10 mV in 0.6 us, long L for low leakage through XR3
XMoffref vref pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vref to 10 mV in 1 us with 12.7 pF of Cint, so Cint holds 0 V
XMoffib ibias_gate pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IBIAS sink off

.ends bias
