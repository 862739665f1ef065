Front end transimpedance and bandwidth

.include cells/frontend.spice
.include benches/fixture.spice
.include benches/trim_code.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0 ac 1
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 frontend

.control
set num_threads=1
save v(outp) v(outn)

* sweep dark, then at the 50 uA pattern's average
foreach average 0 25.2e-6
  alter @ipd[dc] = $average
  ac dec 100 1 10g
  let tz = abs(v(outp) - v(outn))
  meas ac tz_mid find tz at=10meg
  let corner_level = tz_mid / sqrt(2)
  meas ac f_high when tz=corner_level fall=last
  meas ac f_low when tz=corner_level rise=1 to=10meg
  let tz_dbohm = 20 * log10(tz_mid)
  let bw_mhz = f_high / 1e6
  let low_cutoff_khz = f_low / 1e3
  echo "ac: photocurrent $average A"
  print tz_dbohm bw_mhz low_cutoff_khz

  * write the dark curve for doc/transimpedance.png
  if $average = 0
    wrdata transimpedance_dark.data tz
  end
end
.endc
.end
