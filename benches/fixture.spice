* Photodiode, next stage and IBIAS load

* photodiode capacitance to its clean bias, at the top of PDREF's range (VDD - 0.3 V)
Vpd pdbias 0 {vdd - 0.3}
Cpd IN pdbias 0.3p

* next stage on its own supply
Vnext vnext 0 {vdd}
Inext vnext vbnext 20u
XMnext vbnext vbnext 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnext OUTP OUTN nextp nextn vbnext vnext 0 postamp

* IBIAS load, current read in Vibias
Vibias VDD ibias_top 0
XMibias IBIAS IBIAS ibias_top ibias_top sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
