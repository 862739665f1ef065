Front end bandwidth and supply gain against pad capacitance

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 dc {vdd} ac 0
Ipd pdbias IN dc 0 ac 1
* pad and its ESD to the chip's VSS, set by the sweep below
Cpad IN 0 1f
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
save v(outp) v(outn)
echo "# pad_ff bw_mhz supply_gain_db" > pad_sweep.data

* step the pad and its ESD on IN, dark
foreach femtofarads 0 25 50 100 150 200
  alter cpad = {$femtofarads}e-15
  echo "pad: extra capacitance $femtofarads fF on IN"

  * transimpedance from the photodiode
  alter @vdd[acmag] = 0
  alter @ipd[acmag] = 1
  ac dec 100 1 10g
  let tz = abs(v(outp) - v(outn))
  meas ac tz_mid find tz at=10meg
  let corner_level = tz_mid / sqrt(2)
  let f_high = -1
  meas ac f_high when tz=corner_level fall=last
  let bw_mhz = f_high / 1e6
  set bandwidth = "$&bw_mhz"

  * VDD alone moves
  alter @ipd[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 100 1k 100meg
  let gain = db(v(outp) - v(outn))
  meas ac sg_worst max gain
  let supply_gain_db = sg_worst

  * A failed bandwidth measure leaves -1, so such a step prints and writes nothing.
  if $bandwidth > 0
    echo "bw_mhz = $bandwidth"
    print supply_gain_db
    echo "$femtofarads $bandwidth $&supply_gain_db" >> pad_sweep.data
  end
end
.endc
.end
