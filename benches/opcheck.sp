Operating point against a supply-ramp transient

.include cells/frontend.spice
.include benches/fixture.spice

.param average=0
Vdd VDD 0 dc {vdd} PWL(0 0 1u {vdd})
Ipd pdbias IN dc {average}
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1
save i(vibias) v(outp) v(outn) v(xdut.vctl) v(xdut.vref)

* compare dark, then at the 50 uA pattern's average
foreach average 0 25.2e-6
  alterparam average = $average
  reset
  echo "opcheck: photocurrent $average A"

  * operating point, with the supply at its full value
  op
  let op_ibias_ua = i(vibias) * 1e6
  let op_vctl_ref_mv = (v(xdut.vctl) - v(xdut.vref)) * 1e3
  let op_outp_v = v(outp)
  let op_outn_v = v(outn)
  print op_ibias_ua op_vctl_ref_mv op_outp_v op_outn_v
  set op_plot = $curplot

  * ramp the supply in 1 us from every node at 0 V and let the offset loop settle
  tran 100n 400u 0 200n uic
  meas tran tr_start find i(vibias) at=0.2u
  meas tran tr_ibias avg i(vibias) from=390u to=400u
  meas tran tr_vctl avg v(xdut.vctl) from=390u to=400u
  meas tran tr_vref avg v(xdut.vref) from=390u to=400u
  meas tran tr_outp avg v(outp) from=390u to=400u
  meas tran tr_outn avg v(outn) from=390u to=400u
  meas tran drift_early avg v(outp) from=290u to=300u
  let tran_start_ibias_ua = tr_start * 1e6
  let tran_ibias_ua = tr_ibias * 1e6
  let tran_vctl_ref_mv = (tr_vctl - tr_vref) * 1e3
  let tran_outp_v = tr_outp
  let tran_outn_v = tr_outn
  let tran_drift_mv = abs(tr_outp - drift_early) * 1e3
  print tran_start_ibias_ua tran_ibias_ua tran_vctl_ref_mv tran_outp_v tran_outn_v tran_drift_mv

  * differences
  let diff_ibias_ua = abs(tran_ibias_ua - {$op_plot}.op_ibias_ua)
  let diff_vctl_ref_mv = abs(tran_vctl_ref_mv - {$op_plot}.op_vctl_ref_mv)
  let diff_outp_mv = abs(tran_outp_v - {$op_plot}.op_outp_v) * 1e3
  let diff_outn_mv = abs(tran_outn_v - {$op_plot}.op_outn_v) * 1e3
  print diff_ibias_ua diff_vctl_ref_mv diff_outp_mv diff_outn_mv
end
.endc
.end
