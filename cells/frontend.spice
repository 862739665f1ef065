* Front end top level
.subckt frontend IN PDREF OUTP OUTN IBIAS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD

* TIA pair, loops strapped
Xtia IN IN dummy dummy PDREF tiap tian vctl vref vbn VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD tia_pair

* post-amplifier; the TIAs invert, so the main output feeds inn
Xpost tian tiap OUTP OUTN vbn VDD VSS postamp

* offset loop
Xoffset OUTP OUTN vctl vctl vref vbn VDD VSS PD offset_loop

* bias
Xbias vbn vref IBIAS VDD VSS PD bias
.ends frontend
