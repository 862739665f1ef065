Front end PRBS7 eye

.include cells/frontend.spice
.include benches/fixture.spice
.include build/prbs/prbs7.spice

Vdd VDD 0 {vdd}
Gpd pdbias IN pattern 0 10u
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
* KLU factors the extracted netlist's matrix faster; never use it in a noise deck
option klu
save v(outp) v(outn)

* play the pattern at 10 and 50 uA peak to peak
* The pattern starts at its own average, so the offset loop is settled at t = 0.
foreach microamps 10 50
  alter @gpd[gain] = {$microamps}e-6
  tran 40p 617.5n
  linearize v(outp) v(outn)
  wrdata prbs_{$microamps}ua.data v(outp)-v(outn)
  echo "prbs: wrote prbs_{$microamps}ua.data"
end
.endc
.end
