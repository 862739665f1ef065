Front end output offset

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
* KLU factors the extracted netlist's matrix faster; never use it in a noise deck
option klu

* operating point dark, then at the 50 uA pattern's average
foreach average 0 25.2e-6
  alter @ipd[dc] = $average
  op
  let offset_signed_mv = (v(outp) - v(outn)) * 1e3
  let offset_mv = abs(offset_signed_mv)
  let vctl_ref_mv = (v(xdut.vctl) - v(xdut.vref)) * 1e3
  let output_cm_v = (v(outp) + v(outn)) / 2
  echo "offset: photocurrent $average A"
  print offset_mv offset_signed_mv vctl_ref_mv output_cm_v
end

* the largest average that the datasheet quotes
alter @ipd[dc] = 39e-6
op
let max_average_offset_mv = abs(v(outp) - v(outn)) * 1e3
let max_average_vctl_ref_mv = (v(xdut.vctl) - v(xdut.vref)) * 1e3
echo "offset: photocurrent 39e-6 A"
print max_average_offset_mv max_average_vctl_ref_mv
.endc
.end
