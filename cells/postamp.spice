* Post-amplifier
.subckt postamp inp inn outp outn vbn VDD VSS

* input pair, LVT for tail headroom
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ wide for a low V_GS, so that the tail keeps 50 mV over V_DSAT on a '1' bit at ss and 85 C
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ matches XM1

* loads
XR1 VDD outn VSS sky130_fd_pr__res_high_po W=5.73 L=7.5 $ RL = 500 Ohm, wide for low head resistance and mismatch
XR2 VDD outp VSS sky130_fd_pr__res_high_po W=5.73 L=7.5 $ matches XR1

* tail, 50 bias units
XM3 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=250 L=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 $ 1 mA, V_DSAT near 0.12 V

* estimated wire loads
Cw_outp outp VSS 8f $ output strap to the next stage
Cw_outn outn VSS 8f $ output strap to the next stage
Cw_tail tail VSS 4f $ common source strap
.ends postamp
