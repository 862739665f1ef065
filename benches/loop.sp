Front end loop gains by double injection

.include benches/fixture.spice

* leaves wired as in the front end, with each loop broken at one wire
Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0
Xtia IN fbp dummy fbn pdbias tiap tian vctl vref vbn VDD 0 0 0 0 0 0 0 0 tia_pair
Xpost tian tiap OUTP OUTN vbn VDD 0 postamp
Xoffset OUTP OUTN drive vctl vref vbn VDD 0 0 offset_loop
Xbias vbn vref IBIAS VDD 0 0 bias

* probes: Vt from the driving side a to the driven side b, It into b
Vt_main IN fbp dc 0 ac 0
It_main 0 IN dc 0 ac 0
Vt_dummy dummy fbn dc 0 ac 0
It_dummy 0 dummy dc 0 ac 0
Vt_offset vctl drive dc 0 ac 0
It_offset 0 vctl dc 0 ac 0

.control
set num_threads=1
save v(fbp) v(in) v(fbn) v(dummy) v(drive) v(vctl) i(vt_main) i(vt_dummy) i(vt_offset)

* main TIA loop
alter @vt_main[acmag] = 1
ac dec 100 1 10g
wrdata tia_main_tv.data v(fbp) v(in)
alter @vt_main[acmag] = 0
alter @it_main[acmag] = 1
ac dec 100 1 10g
wrdata tia_main_ti.data i(vt_main)
alter @it_main[acmag] = 0

* dummy TIA loop
alter @vt_dummy[acmag] = 1
ac dec 100 1 10g
wrdata tia_dummy_tv.data v(fbn) v(dummy)
alter @vt_dummy[acmag] = 0
alter @it_dummy[acmag] = 1
ac dec 100 1 10g
wrdata tia_dummy_ti.data i(vt_dummy)
alter @it_dummy[acmag] = 0

* offset loop
alter @vt_offset[acmag] = 1
ac dec 100 1 10g
wrdata offset_tv.data v(drive) v(vctl)
alter @vt_offset[acmag] = 0
alter @it_offset[acmag] = 1
ac dec 100 1 10g
wrdata offset_ti.data i(vt_offset)
.endc
.end
