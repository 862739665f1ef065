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

* estimated strap loads between the blocks, to substrate, from doc/floorplan.py
* Matched nets are drawn as mirror images at the longer length of the two.
Cw_in IN VSS 3.7f $ 44 um of metal2, inp to fbp
Cw_dummy dummy VSS 3.7f $ 44 um of metal2, inn to fbn
Cw_tiap tiap VSS 2.1f $ 25 um of metal2 to the post-amplifier
Cw_tian tian VSS 2.1f $ 25 um of metal2 to the post-amplifier
Cw_outp OUTP VSS 4.2f $ 50 um of metal2 to the offset loop
Cw_outn OUTN VSS 4.2f $ 50 um of metal2 to the offset loop
Cw_vctl vctl VSS 15.3f $ 181 um of metal2 from the offset loop to the injection pair
Cw_vref vref VSS 27.5f $ 292 um of metal3 from the bias to the offset loop and the injection pair
Cw_vbn vbn VSS 29.7f $ 315 um of metal3 from the bias to the three other blocks
.ends frontend
