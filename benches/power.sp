Front end supply power

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 25.2u
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
save i(vdd) v(vdd)

* average the supply current at the 50 uA pattern's average
tran 10p 20n
let supply_watts = -i(vdd) * v(vdd)
meas tran supply_power avg supply_watts from=10n to=20n
let power_mw = supply_power * 1e3
print power_mw
.endc
.end
