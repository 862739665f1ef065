* Written for tests/test_fingers.py in the form of Magic's netlists: a pair of two-finger
* transistors with one finger drawn the other way round, a shorted dummy, a resistor and wiring.
.subckt pair inp inn outp outn tail VSS
X0 tail tail tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=71.9 ps=538.4 w=6 l=0.15
X1 outn inp tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.84 pd=6.28 as=0.9 ps=6.5 w=6 l=0.15
X2 tail inn outp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=0.15
X3 tail inp outn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6.0 as=0.84 ps=6.28 w=6 l=0.15
X4 outp inn tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.84 pd=6.28 as=0.84 ps=6.28 w=6 l=0.15
X5 outp VSS VSS sky130_fd_pr__res_high_po_1p41 l=7.5
C0 outp VSS 1.5f
.ends pair
