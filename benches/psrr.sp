Front end supply and ground rejection

.include cells/frontend.spice
.include benches/fixture.spice

* The chip's ground vssc may move against the board's ground 0; VDD rides on
* it. The photodiode's bias, PDREF and the next stage stay on the board.
Vgnd vssc 0 dc 0 ac 0
Vdd VDD vssc dc {vdd} ac 0
Ipd pdbias IN dc 0
Xdut IN pdbias OUTP OUTN IBIAS VDD vssc vssc vssc vssc vssc vssc vssc vssc frontend

.control
set num_threads=1
* KLU factors the extracted netlist's matrix faster; never use it in a noise deck
option klu
save v(outp) v(outn) v(xdut.vref) v(xdut.vbn) v(vssc)

* sweep dark, then at the 50 uA pattern's average
foreach average 0 25.2e-6
  alter @ipd[dc] = $average
  echo "psrr: photocurrent $average A"

  * VDD alone moves
  alter @vdd[acmag] = 1
  ac dec 100 1k 100meg
  let gain = db(v(outp) - v(outn))
  let vref_gain = db(v(xdut.vref) - v(vssc))
  let vbn_gain = db(v(xdut.vbn) - v(vssc))
  meas ac sg_worst max gain
  meas ac vref_worst max vref_gain
  meas ac vbn_worst max vbn_gain
  let supply_gain_db = sg_worst
  let vref_ripple_db = vref_worst
  let vbn_ripple_db = vbn_worst
  print supply_gain_db vref_ripple_db vbn_ripple_db
  if $average = 0
    wrdata supply_gain_dark.data gain
  end
  alter @vdd[acmag] = 0

  * the chip's ground and VDD move together against the board
  alter @vgnd[acmag] = 1
  ac dec 100 1k 100meg
  let ggain = db(v(outp) - v(outn))
  meas ac gg_worst max ggain
  let ground_gain_db = gg_worst
  print ground_gain_db
  if $average = 0
    wrdata ground_gain_dark.data ggain
  end
  alter @vgnd[acmag] = 0
end
.endc
.end
