* Beta-multiplier bias
.subckt bias vbn vref ibias VDD VSS pd

* core, weak inversion
XM1 lower_left ngate VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ W/L = 40 keeps it near weak inversion at 10 uA
XM2 lower_right ngate degen VSS sky130_fd_pr__nfet_01v8 W=320 L=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ K = 8 fingers of XM1
XR1 degen VSS VSS sky130_fd_pr__res_high_po W=1.41 L=30 $ 72 mV across 7.2 kOhm sets 10 uA

* NMOS cascodes, biased by the drop across XR6
XM1c ngate ncascode lower_left VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2c pcascode ncascode lower_right VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ same density as XM1c, so XM2 sees XM1's V_DS
XR6 ncascode ngate VSS sky130_fd_pr__res_high_po W=0.69 L=58 $ 0.28 V across it holds XM1 and XM2 near 0.2 V of V_DS

* PMOS mirror, cascoded by the drop across XR2
XM3 left pgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1x, 10 uA
XM3c ncascode pcascode left VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM4 right pgate VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM4c pgate pcascode right VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XR2 pgate pcascode VSS sky130_fd_pr__res_high_po W=0.69 L=42 $ 0.2 V across it leaves the mirror 0.16 V of V_SD

* start-up, off once the core runs
XM13a sense pcascode stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while pcascode sits near VDD
XM13b stack pcascode VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, because one L = 20 device drives ngspice to NaN at -40 C
XM14 sense pgate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 uA copy outruns XM13a
XM15 ngate sense kick VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick into the core
XM16 kick pd VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ blocks the kick in power-down, 4x XM15's W/L so that start-up keeps its strength

* vbn, one unit at 20 uA
XM5 vbn_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 2x, 20 uA
XM5c vbn_raw pcascode vbn_cas VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XM6 vbn_raw vbn_raw VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the bias unit
XR3 vbn_raw vbn VSS sky130_fd_pr__res_high_po W=0.35 L=270 $ 270 kOhm, 54 kHz with XC1 to XC6
XC1 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 11 pF in all keeps the load's gate-drain ripple below -42 dB
XC2 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 vbn VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* vref, two nfet V_GS
XM7 vref_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.5x, 5 uA
XM7c vref_raw pcascode vref_cas VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM8 vref_raw vref_raw vref_mid VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ weak inversion, so two V_GS track the nfet threshold
XM9 vref_mid vref_mid VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XR4 vref_raw vref VSS sky130_fd_pr__res_high_po W=0.35 L=430 $ 430 kOhm, 51 kHz with XC7 to XC10
XC7 vref VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC8 vref VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC9 vref VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC10 vref VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* IBIAS sink, long L against its load's drain voltage
XM10 ibias_cas pgate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.5x, 5 uA
XM10c ibias_raw pcascode ibias_cas VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM11 ibias_raw ibias_raw VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
XR5 ibias_raw ibias_gate VSS sky130_fd_pr__res_high_po W=0.35 L=270 $ 320 kHz with XC11
XC11 ibias_gate VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XM12 ibias ibias_gate VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4x XM11, 20 uA

* power-down, pd high
XMinvp enable pd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static, L = 0.5 for low leakage
XMinvn enable pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMinvp
XMoffp pgate enable VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, because the core stops with ngate and this only holds the mirrors off
XMoffn ngate pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds ngate, because XM16 stops the kick
XMoffbn vbn pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbn to 10 mV in 0.6 us, long L for low leakage through XR3
XMoffref vref pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vref to 10 mV in 1 us with 12.7 pF of Cint, so Cint holds 0 V
XMoffib ibias_gate pd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IBIAS sink off

* estimated wire loads
Cw_ngate ngate VSS 5f $ XM1, XM2 and XM15 gates
Cw_pgate pgate VSS 10f $ strap along the mirror row
Cw_pcascode pcascode VSS 10f $ strap along the mirror row
Cw_vbn vbn VSS 50f $ strap to the other blocks
Cw_vref vref VSS 30f $ strap to the injection pair and Cint
Cw_ibias ibias VSS 5f
.ends bias
