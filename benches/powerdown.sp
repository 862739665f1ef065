Front end power-down and wake-up

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0

* PD from the host's register through its output resistance: low, high from 20 us, low again from 80 us
Vpower pdlevel 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
Rpower pdlevel PD 1k

Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 PD frontend

.control
set num_threads=1
* KLU factors the extracted netlist's matrix faster; never use it in a noise deck
option klu
save v(outp) v(outn) v(xdut.vctl) v(xdut.vref) i(vdd) i(vibias)

* dark, then at the 50 uA pattern's average, then at the largest average that the datasheet quotes
foreach average 0 25.2e-6 39e-6
  alter @ipd[dc] = $average
  let averagev = $average
  echo "powerdown: photocurrent $average A"

  * run from the settled operating point through power-down and back
  tran 20n 200u 0 50n
  let after = time ge 80u
  let index = vector(length(time))

  * supply current with PD high, after the filters have drained
  let idd = -i(vdd)
  meas tran idd_pd avg idd from=60u to=80u

  * IBIAS before power-down, and the last time after PD falls that it is 10 % or more from that
  let ibias = i(vibias)
  meas tran ibias_before avg ibias from=10u to=20u
  meas tran ibias_end avg ibias from=190u to=200u
  let ibias_out = after * (abs(ibias - ibias_before) ge 0.1 * abs(ibias_before))
  let ibias_last = vecmax(ibias_out * index)
  let ibias_wake_us = (time[ibias_last] - 80u) * 1e6
  let ibias_return_pct = ibias_end / ibias_before * 100

  * offset loop and output as they recover, and the last time the output is 5 mV or more from zero
  let loop_mv = (v(xdut.vctl) - v(xdut.vref)) * 1e3
  let out_mv = (v(outp) - v(outn)) * 1e3
  meas tran loop_pd_mv find loop_mv at=79u
  meas tran loop_10us_mv find loop_mv at=90u
  meas tran loop_50us_mv find loop_mv at=130u
  meas tran out_50us_mv find out_mv at=130u
  meas tran out_end_mv find out_mv at=200u
  let out_over = after * (abs(out_mv) ge 5)
  let out_last = vecmax(out_over * index)
  let offset_settle_us = (time[out_last] - 80u) * 1e6
  let offset_settle_us = offset_settle_us * (offset_settle_us gt 0)

  * the rows read the dark run; the others are recorded
  if averagev eq 0
    let idd_pd_na = abs(idd_pd) * 1e9
    let ibias_before_ua = ibias_before * 1e6
    echo "idd_pd_na = $&idd_pd_na"
    echo "ibias_before_ua = $&ibias_before_ua"
    echo "ibias_return_pct = $&ibias_return_pct"
    * IBIAS must be back at its running value; a wake into another level or none takes the whole window
    let ibias_back = abs(ibias_return_pct - 100) lt 10
    if ibias_back
      echo "ibias_wake_us = $&ibias_wake_us"
    else
      echo "powerdown: IBIAS is not back at its running value by the end of the run"
      echo "ibias_wake_us = 120"
    end
    echo "vctl_ref_pd_mv = $&loop_pd_mv"
    wrdata powerdown_dark.data idd ibias loop_mv out_mv
  end
  echo "wake: $average vctl_ref_10us_mv $&loop_10us_mv vctl_ref_50us_mv $&loop_50us_mv offset_50us_mv $&out_50us_mv offset_120us_mv $&out_end_mv"
  if averagev eq 0
    echo "offset_settle_dark_us = $&offset_settle_us"
  else
    if averagev lt 30e-6
      echo "offset_settle_25ua_us = $&offset_settle_us"
    else
      echo "offset_settle_39ua_us = $&offset_settle_us"
    end
  end
end
.endc
.end
