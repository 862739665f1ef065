Front end bias start-up

.include cells/frontend.spice
.include benches/fixture.spice

.param ramp=1u
Vdd VDD 0 PWL(0 0 {ramp} {vdd})
Ipd pdbias IN dc 0
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
* KLU factors the extracted netlist's matrix faster; never use it in a noise deck
option klu
save i(vibias)

* ramp the supply in 1 us, then in 1 ms, and read IBIAS 20 us after each ramp
tran 10n 21u
meas tran ibias_fast avg i(vibias) from=20u to=21u
let iref_ua = ibias_fast * 1e6
print iref_ua
alterparam ramp=1m
reset
tran 1u 1.02m
meas tran ibias_slow avg i(vibias) from=1.019m to=1.02m
let iref_ua = ibias_slow * 1e6
print iref_ua
.endc
.end
