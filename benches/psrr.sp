Front end supply rejection

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 dc {vdd} ac 1
Ipd pdbias IN dc 0
Xdut IN OUTP OUTN IBIAS VDD 0 frontend

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vref) v(xdut.vbn)

* sweep dark, then at the 50 uA pattern's average
foreach average 0 25.2e-6
  alter @ipd[dc] = $average
  ac dec 100 1k 100meg
  let gain = db(v(outp) - v(outn))
  let vref_gain = db(v(xdut.vref))
  let vbn_gain = db(v(xdut.vbn))
  meas ac sg_worst max gain
  meas ac vref_worst max vref_gain
  meas ac vbn_worst max vbn_gain
  let supply_gain_db = sg_worst
  let vref_ripple_db = vref_worst
  let vbn_ripple_db = vbn_worst
  echo "psrr: photocurrent $average A"
  print supply_gain_db vref_ripple_db vbn_ripple_db
end
.endc
.end
