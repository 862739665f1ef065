* Post-amplifier
.subckt postamp inp inn outp outn vbn VDD VSS

* input pair, LVT for tail headroom
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=16 ad=14 as=14 pd=104.48 ps=104.48 $ wide for a low V_GS, so that the tail keeps 50 mV over V_DSAT on a '1' bit at ss, low resistors and 85 C (52 mV); 104 um cost the block 4 % of bandwidth
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=16 ad=14 as=14 pd=104.48 ps=104.48 $ matches XM1

* loads
XR1A VDD outn VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ RL = 467 Ohm, 7 um rather than 7.5 um to win back the bandwidth that the 100 um pair and the drawn wiring cost, as four stripes in parallel, interleaved with XR2's; 5.72 um in all for low mismatch
XR1B VDD outn VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR1A
XR1C VDD outn VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR1A
XR1D VDD outn VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR1A
XR2A VDD outp VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ matches XR1A
XR2B VDD outp VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR2A
XR2C VDD outp VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR2A
XR2D VDD outp VSS sky130_fd_pr__res_high_po W=1.43 L=7.0 $ as XR2A

* tail, 50 bias units
XM3 tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=250 L=0.5 nf=50 ad=36.5 as=36.5 pd=274.6 ps=274.6 $ 1 mA, V_DSAT near 0.12 V
.ends postamp
