"""ngspice decks that the model's parameters are fitted from"""

# The front end's leaves as cells/frontend.spice wires them, with the offset loop's
# output on vint and the injection pair's gate on vgate, so that a deck can open
# the loop between them.
LEAVES = """\
Vdd VDD 0 {{vdd}}
Ipd pdbias IN dc 0 ac 1
Xtia IN IN dummy dummy pdbias tiap tian vgate vref vbn VDD 0 0 0 0 0 0 0 0 tia_pair
Xpost tian tiap OUTP OUTN vbn VDD 0 postamp
Xoffset OUTP OUTN vint vint vref vbn VDD 0 0 offset_loop
Xbias vbn vref IBIAS VDD 0 0 bias
"""

HEAD = """\
{title}
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.options reltol=1e-4
"""

# Small signal: the loop is closed for the operating point and open in the sweep.
# Lbreak is a short at DC and an open above a few microhertz, and Cbreak then holds
# the injection pair's gate on vref.
SMALL_SIGNAL = HEAD + LEAVES + """\
Lbreak vint vgate 1e12
Cbreak vgate vref 1

.control
set num_threads=1
save v(tiap) v(tian) v(outp) v(outn) v(vint) v(vref)
op
print v(outp) v(outn) v(vint) v(vref)

* sweep the blocks' responses
ac dec 50 10 20g
let tia = v(tian) - v(tiap)
let out = v(outp) - v(outn)
let integrator = v(vint) - v(vref)
wrdata small_signal.data real(tia) imag(tia) real(out) imag(out) real(integrator) imag(integrator)
.endc
.end
"""

# Large signal: the injection pair's gate and the OTA's output are held by sources.
# Each transfer curve is a slow ramp rather than a DC sweep. Under the kit's HSPICE
# compatibility a DC sweep point of this netlist costs a quarter of a second, and at
# slow_cold every point falls back to gmin stepping; an 8 ms ramp is quasi-static
# for every node that it moves (the pre-filter's 0.3 us is the slowest) and gives
# the sweep's curves within 10 uV.
LARGE_SIGNAL = HEAD + LEAVES + """\
.param swing=0.4 drive=0
Vd vgate vref pwl(0 {{-swing}} 8m {{swing}})
Iramp pdbias IN pwl(0 {{-drive}} 8m {{drive}})
Vint vint vref dc 0

.control
set num_threads=1
save v(tiap) v(tian) v(outp) v(outn) v(vgate) v(vref) i(vint)

* steer the injection pair from -0.4 to 0.4 V, dark
tran 20u 8m 0 20u
let tia = v(tian) - v(tiap)
let steer = v(vgate) - v(vref)
setscale steer
wrdata injection.data tia

* drive the photocurrent from -80 to 80 uA with the pair balanced
alterparam swing=0
alterparam drive=80u
reset
tran 20u 8m 0 20u
let tia = v(tian) - v(tiap)
let out = v(outp) - v(outn)
let ota = i(vint)
let photocurrent = -80e-6 + 160e-6 * time / 8e-3
setscale photocurrent
wrdata limits.data tia out ota
.endc
.end
"""

# The whole front end, as the ac and noise benches run it.
FRONT_END = HEAD + """\
.include {root}/cells/frontend.spice
Vdd VDD 0 {{vdd}}
Ipd pdbias IN dc 0 ac 1
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 0 frontend

.control
set num_threads=1

* transimpedance, dark
ac dec 100 1 10g
let tz = v(outp) - v(outn)
wrdata front_end.data real(tz) imag(tz)

* output noise to 500 MHz, whose nearest point above is 501.2 MHz
* A save list would leave .noise with nothing to store.
noise v(outp,outn) ipd dec 100 1k 502meg
setplot noise2
let output_noise_v = onoise_total
print output_noise_v
.endc
.end
"""


# The front end powered down: the Cint voltage that PD leaves for the wake-up, since
# the power-down ties vctl and vref both to VSS (design review finding 27).
POWERED_DOWN = HEAD + """\
.include {root}/cells/frontend.spice
Vdd VDD 0 {{vdd}}
Ipd pdbias IN dc 0
Xdut IN pdbias OUTP OUTN IBIAS VDD 0 0 0 0 0 0 0 VDD frontend

.control
set num_threads=1
op
let pd_state_v = v(xdut.vctl) - v(xdut.vref)
print pd_state_v
.endc
.end
"""


def decks(header, netlist, root):
    """{name: deck text} for the four runs, with absolute include paths."""
    fields = {"header": header, "netlist": netlist, "root": root}
    return {
        "small_signal": SMALL_SIGNAL.format(title="Model fit: small signal", **fields),
        "large_signal": LARGE_SIGNAL.format(title="Model fit: large signal", **fields),
        "front_end": FRONT_END.format(title="Model fit: the front end on transistors", **fields),
        "powered_down": POWERED_DOWN.format(title="Model fit: the front end with PD high", **fields),
    }
