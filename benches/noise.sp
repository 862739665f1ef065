Front end input-referred noise

.include cells/frontend.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0 ac 1
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 frontend

.control
set num_threads=1

* take the midband transimpedance
ac lin 1 10meg 10meg
let tz_mid = abs(v(outp) - v(outn))
set tz_plot = $curplot

* integrate output noise to 500 MHz
* A save list would leave .noise with nothing to store.
noise v(outp,outn) ipd dec 100 1k 500meg
setplot noise2
let noise_na = onoise_total / {$tz_plot}.tz_mid * 1e9
let output_noise_uv = onoise_total * 1e6
print output_noise_uv noise_na
.endc
.end
