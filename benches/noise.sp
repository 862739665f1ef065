Front end input-referred noise

.include cells/frontend.spice
.include benches/fixture.spice
.include benches/trim_code.spice

Vdd VDD 0 {vdd}
Ipd pdbias IN dc 0 ac 1
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 0 frontend

.control
set num_threads=1

* take the midband transimpedance
ac lin 1 10meg 10meg
let tz_mid = abs(v(outp) - v(outn))
set tz_plot = $curplot

* integrate output noise to 500 MHz
* A save list would leave .noise with nothing to store. The sweep stops at 502 MHz
* because at 100 points a decade the last point under 500 MHz is 489.8 MHz and the
* next is 501.2 MHz. The trailing 1 keeps each device's contribution, for doc/noise.png.
noise v(outp,outn) ipd dec 100 1k 502meg 1
setplot noise2
let noise_na = onoise_total / {$tz_plot}.tz_mid * 1e9
let output_noise_uv = onoise_total * 1e6
print output_noise_uv noise_na

* write each device's integrated noise and the densities for doc/noise.png
print all > noise_contributions.txt
setplot noise1
wrdata noise_density.data inoise_spectrum onoise_spectrum
.endc
.end
