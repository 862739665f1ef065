* TIA pair with offset injection and trimmed dummy capacitance
.subckt tia_pair inp fbp inn fbn cref outp outn vctl vref vbn VDD VSS trim0 trim1 trim2 trim3 trim4 trim5 pd

* power-down headers, one in each TIA
* Their gates take pd directly: pd high is already the off level of a pfet,
* and pd low gives them the full supply as drive with no inverter to feed.
XHP vddp pd VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.2 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ 25 Ohm at slow_cold, 2.9 % of RD; at L = 0.2 both leak 3 nA off at fast_hot, at L = 0.15 12 uA
XHN vddn pd VDD VDD sky130_fd_pr__pfet_01v8 W=192 L=0.2 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ matches XHP

* main TIA
XM1P outp inp VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ W sets V_GS = 0.8 V and gm = 13 mS at 1.15 mA
XRDP vddp outp VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 $ 800 Ohm drops 0.90 V, A = 7 with the ro of M1
XRFPA outp fbp VSS sky130_fd_pr__res_high_po W=0.71 L=9.97 $ two stripes in parallel, 2.56 kOhm, transimpedance 2.17 kOhm; split to sit in common centroid with RFN
XRFPB outp fbp VSS sky130_fd_pr__res_high_po W=0.71 L=9.97

* dummy TIA, a copy of the main TIA
XM1N outn inn VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matches XM1P
XRDN vddn outn VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 $ matches XRDP
XRFNA outn fbn VSS sky130_fd_pr__res_high_po W=0.71 L=9.97 $ matches XRFPA
XRFNB outn fbn VSS sky130_fd_pr__res_high_po W=0.71 L=9.97
* The dummy's capacitor returns to cref, which the board ties to the
* photodiode's bias, so that a move of the chip's ground against the board
* reaches both inputs alike. Top plate on inn, so that the bottom plate's
* 4 fF to the substrate (extracted) loads cref, a board node, not inn.
XCPD inn cref sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 $ 0.3 pF, the photodiode's capacitance

* injection pair
* Its degeneration is lighter than a 40 nA noise share would allow (it adds
* about 60 nA), so that vctl - vref = 0.3 V still steers over 80 % of the tail.
XMIP inp vctl srcp VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ W holds V_GS near V_T, source at 0.43 V
XMIN inn vref srcn VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XMIP
XRSP srcp tail VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ 3.05 kOhm, differential gm = 0.19 mS
XRSN srcn tail VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ matches XRSP
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 bias units, 57 uA at tt

* trim banks, one on each input, both to cref
* trim5 puts the units on inp (the photodiode is short of the dummy's MIM),
* else on inn; trim4 to trim0 switch in 16, 8, 4, 2 and 1 units.
XBANKP inp cref gp0 gp1 gp2 gp3 gp4 vddf trim_bank
XBANKN inn cref gn0 gn1 gn2 gn3 gn4 vddf trim_bank

* bank decoder between the filtered levels
XSEL seln trim5 vddf VSS trim_inverter
XDP0 gp0 trim0 trim5 vddf vlow VSS trim_nand
XDP1 gp1 trim1 trim5 vddf vlow VSS trim_nand
XDP2 gp2 trim2 trim5 vddf vlow VSS trim_nand
XDP3 gp3 trim3 trim5 vddf vlow VSS trim_nand
XDP4 gp4 trim4 trim5 vddf vlow VSS trim_nand
XDN0 gn0 trim0 seln vddf vlow VSS trim_nand
XDN1 gn1 trim1 seln vddf vlow VSS trim_nand
XDN2 gn2 trim2 seln vddf vlow VSS trim_nand
XDN3 gn3 trim3 seln vddf vlow VSS trim_nand
XDN4 gn4 trim4 seln vddf vlow VSS trim_nand

* Both levels of the switch gates, and the banks' n-well, sit on nodes that
* follow cref above a few MHz, so that neither ground nor supply moving
* reaches an input through a switch's gate or drain: the high level is VDD
* filtered onto cref (3 MHz), the low level VSS filtered onto cref (10 MHz).
* No DC flows in either filter; the gates draw none.
XRF1 VDD vddf1 VSS sky130_fd_pr__res_high_po W=0.35 L=17 $ six stripes, 100 kOhm in all
XRF2 vddf1 vddf2 VSS sky130_fd_pr__res_high_po W=0.35 L=17
XRF3 vddf2 vddf3 VSS sky130_fd_pr__res_high_po W=0.35 L=17
XRF4 vddf3 vddf4 VSS sky130_fd_pr__res_high_po W=0.35 L=17
XRF5 vddf4 vddf5 VSS sky130_fd_pr__res_high_po W=0.35 L=17
XRF6 vddf5 vddf VSS sky130_fd_pr__res_high_po W=0.35 L=17
XCF vddf cref sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF, with the off gates and the n-well a 3 MHz pole
XRL VSS vlow VSS sky130_fd_pr__res_high_po W=0.35 L=17 $ 17 kOhm, one stripe
XCL vlow cref sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.83 pF, 10 MHz with XRL and above the 16 on gates of one bit
.ends tia_pair

* One side's bank: 31 units weighted by count
.subckt trim_bank top cref g0 g1 g2 g3 g4 well
XU0 top cref g0 well trim_unit
XU1A top cref g1 well trim_unit
XU1B top cref g1 well trim_unit
XU2A top cref g2 well trim_unit
XU2B top cref g2 well trim_unit
XU2C top cref g2 well trim_unit
XU2D top cref g2 well trim_unit
XU3A top cref g3 well trim_unit
XU3B top cref g3 well trim_unit
XU3C top cref g3 well trim_unit
XU3D top cref g3 well trim_unit
XU3E top cref g3 well trim_unit
XU3F top cref g3 well trim_unit
XU3G top cref g3 well trim_unit
XU3H top cref g3 well trim_unit
XU4A top cref g4 well trim_unit
XU4B top cref g4 well trim_unit
XU4C top cref g4 well trim_unit
XU4D top cref g4 well trim_unit
XU4E top cref g4 well trim_unit
XU4F top cref g4 well trim_unit
XU4G top cref g4 well trim_unit
XU4H top cref g4 well trim_unit
XU4I top cref g4 well trim_unit
XU4J top cref g4 well trim_unit
XU4K top cref g4 well trim_unit
XU4L top cref g4 well trim_unit
XU4M top cref g4 well trim_unit
XU4N top cref g4 well trim_unit
XU4O top cref g4 well trim_unit
XU4P top cref g4 well trim_unit
.ends trim_bank

* One unit: top plate on the input, bottom plate switched to cref. The
* switch's n-well sits on the filtered supply, above cref: an off switch's
* floating drain then leaks up from the well and settles a little above cref
* at every temperature. Left at cref, it settles within microvolts of it on
* either side, where the kit's model steps the off capacitance by 0.34 fF.
.subckt trim_unit top cref gate well
XC top bottom sky130_fd_pr__cap_mim_m3_1 W=1.73 L=1.73 $ one step is 3.4 fF at cap low (31 span 95 fF) and 5.6 fF at cap high, extracted, with the switch's drain
XS bottom gate cref well sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=7.58 ps=15.16 $ 1.3 kOhm at ss, -40 C and cref = 1.2 V (0.4 kOhm at 1.5 V), 0.12 of the unit's reactance at 1 GHz; drain shared by the fingers, 3.7 fF off
.ends trim_unit

* Decoder gates, sized for a firm low on the switch gates
.subckt trim_nand out a b vdd low VSS
XNA out a mid VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds up to 16 switch gates at VSS
XNB mid b low VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA out a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB out b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_nand

.subckt trim_inverter out in vdd VSS
XN out in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_inverter
