"""Trim search of the dummy's capacitance, then the trimmed rejection at the corner"""

import argparse
import os
import sys
from pathlib import Path

from .ngspice import run_deck
from .waveform import MeasureError

LARGEST = 31
BRING_UP_VDD = 1.8
BRING_UP_TEMP = 27
PDREF_LOW = 1.2
# An off switch needs its gate 0.3 V above its source to keep its capacitance steady.
PDREF_BELOW_VDD = 0.3
SIGN_FREQUENCY = "10meg"
AVERAGES = (0.0, 25.2e-6)
CONDITIONS = ("dark", "25uA")
FIGURES = ("ground_gain_db", "ground_gain_1g_db", "supply_gain_db", "supply_gain_1g_db")

HEAD = """\
Trim search and trimmed rejection
.include {header}
.include {netlist}
.include {root}/cells/frontend.spice
.include {root}/benches/fixture.spice

* The chip's ground vssc may move against the board's ground 0; VDD and the
* trim levels ride on it. The photodiode's bias, PDREF and the next stage stay
* on the board.
Vgnd vssc 0 dc 0 ac 0
Vdd VDD vssc dc {{vdd}} ac 0
Ipd pdbias IN dc 0
{trim_sources}
Xdut IN pdbias OUTP OUTN IBIAS VDD vssc TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 vssc frontend

.control
set num_threads=1
save v(outp) v(outn)
alter cpd = {cpd}

* Start every operating point with gmin stepping: the direct Newton attempt
* fails on this netlist and only costs time. KLU factors the extracted
* netlist's matrix faster.
option noopiter klu
"""

# The static trim levels come from the host's registers through their output resistance.
TRIM_SOURCE = "Vtrim{bit} level{bit} vssc dc 0\nRtrim{bit} level{bit} TRIM{bit} 1k"

# Apply the signed code in $code at the level in $level: positive codes switch
# units in on the main input, negative ones on the dummy's.
APPLY = """\
let magnitude = abs($code)
alter @vtrim5[dc] = $level * ($code gt 0)
""" + "".join(f"alter @vtrim{bit}[dc] = $level * (floor(magnitude / {2 ** bit}) - 2 * floor(magnitude / {2 ** (bit + 1)}))\n"
              for bit in range(5))

# The residue's sign at one frequency, where the TIA is flat and the offset loop
# is out of band: ground moving alone gives a differential output in quadrature,
# whose sign is that of the capacitance left over.
RESIDUE = """\
{apply}alter @vgnd[acmag] = 1
ac lin 1 {frequency} {frequency}
let residue = imag(v(outp) - v(outn))
set {name} = "$&residue"
alter @vgnd[acmag] = 0
"""

# Ground gain from 1 kHz to 100 MHz, the figure that the search minimises.
GROUND_WORST = """\
{apply}alter @vgnd[acmag] = 1
ac dec 50 1k 100meg
let ground = db(v(outp) - v(outn))
meas ac worst max ground
set {name} = "$&worst"
alter @vgnd[acmag] = 0
"""

SEARCH = """\
* search at the corner's process and passives, 1.8 V and 27 C
option temp={temp}
alter @vdd[dc] = {vdd}
alter @vnext[dc] = {vdd}
alter @vpd[dc] = {pdref}
alter @ipd[dc] = 0
set level = {vdd}
set code = -{largest}
{residue_low}set code = {largest}
{residue_high}set lo = -{largest}
set hi = {largest}
let opposite = ($r_low * $r_high) lt 0
if opposite
  * bisect on the sign of the residue
  while ($hi - $lo) gt 1
    let middle = floor(($lo + $hi) / 2)
    set code = "$&middle"
{residue_middle}    let same = ($r_middle * $r_low) gt 0
    if same
      set lo = $code
    else
      set hi = $code
    end
  end
  * keep the neighbour with the least ground gain
  set code = $lo
{worst_lo}  set code = $hi
{worst_hi}  let pick_low = $g_lo le $g_hi
  if pick_low
    set code = $lo
  end
else
  * the range does not reach; keep the nearer end
  let pick_low = abs($r_low) le abs($r_high)
  if pick_low
    set code = -{largest}
  end
end
echo "trim_search: {end} code $code"
"""

MEASURE = """\
* measure with the code held, at the corner's supply and temperature
option temp={temp}
alter @vdd[dc] = {vdd}
alter @vnext[dc] = {vdd}
alter @vpd[dc] = {pdref}
set level = {vdd}
{apply}"""

# Both gains over 1 kHz to 1 GHz at one photocurrent, with the curves kept for the datasheet.
GAINS = """\
alter @ipd[dc] = {average}
alter @vgnd[acmag] = 1
ac dec 50 1k 1g
let ground = db(v(outp) - v(outn))
meas ac ground_low max ground from=1k to=100meg
meas ac ground_high max ground from=100meg to=1g
set g1 = "$&ground_low"
set g2 = "$&ground_high"
wrdata {stem}_ground.data ground
alter @vgnd[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1k 1g
let supply = db(v(outp) - v(outn))
meas ac supply_low max supply from=1k to=100meg
meas ac supply_high max supply from=100meg to=1g
wrdata {stem}_supply.data supply
alter @vdd[acmag] = 0
echo "{tag}: {end} {average:g} $code $g1 $g2 $&supply_low $&supply_high"
"""


def indent(text, spaces):
    return "".join(" " * spaces + line + "\n" for line in text.splitlines())


def deck(header, netlist, root, cpd, vdd, temp, cpad=None, cshield=None):
    """The search and the measurement at both ends of PDREF's range, as one ngspice deck."""
    trim_sources = "\n".join(TRIM_SOURCE.format(bit=bit) for bit in range(6))
    if cpad:
        trim_sources += f"\n* the integrator's pad and its ESD on IN, to the chip's ground\nCpad IN vssc {cpad}"
    if cshield:
        trim_sources += f"\n* a pad on IN over a shield tied to PDREF\nCshield IN pdbias {cshield}"
    text = HEAD.format(header=header, netlist=netlist, root=root, cpd=cpd, trim_sources=trim_sources)
    for end, search_pdref, pdref in (("low", PDREF_LOW, PDREF_LOW),
                                     ("high", BRING_UP_VDD - PDREF_BELOW_VDD, vdd - PDREF_BELOW_VDD)):
        residue = {name: RESIDUE.format(apply=APPLY, frequency=SIGN_FREQUENCY, name=name)
                   for name in ("r_low", "r_high", "r_middle")}
        worst = {name: GROUND_WORST.format(apply=APPLY, name=name) for name in ("g_lo", "g_hi")}
        text += SEARCH.format(
            temp=BRING_UP_TEMP, vdd=BRING_UP_VDD, pdref=search_pdref, largest=LARGEST, end=end,
            residue_low=residue["r_low"], residue_high=residue["r_high"],
            residue_middle=indent(residue["r_middle"], 4),
            worst_lo=indent(worst["g_lo"], 2), worst_hi=indent(worst["g_hi"], 2))
        text += MEASURE.format(temp=temp, vdd=vdd, pdref=pdref, apply=APPLY)
        for average, condition in zip(AVERAGES, CONDITIONS):
            text += GAINS.format(average=average, end=end, tag="trim_result", stem=f"trimmed_{end}_{condition}")

        # the untrimmed front end beside it, dark
        text += "set code = 0\n" + APPLY
        text += GAINS.format(average=AVERAGES[0], end=end, tag="trim_untrimmed", stem=f"untrimmed_{end}_dark")
    return text + ".endc\n.end\n"


def parse(output):
    """{(end, average): (code, four figures)} from the deck's trim_result lines, with every case present."""
    results, untrimmed = {}, {}
    for line in output.splitlines():
        if not line.startswith(("trim_result:", "trim_untrimmed:")):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise MeasureError(f"unparsed line: {line}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"unparsed line: {line}") from None
        code = values[1]
        if code != round(code) or abs(code) > LARGEST:
            raise MeasureError(f"code {code:g} is not a trim code")
        target = results if fields[0] == "trim_result:" else untrimmed
        target[(fields[1], values[0])] = (int(round(code)), values[2:])
    expected = {(end, average) for end in ("low", "high") for average in AVERAGES}
    missing = expected - set(results)
    if missing:
        raise MeasureError("no result for " + ", ".join(f"PDREF {end} at {average:g} A" for end, average in sorted(missing)))
    missing = {(end, AVERAGES[0]) for end in ("low", "high")} - set(untrimmed)
    if missing:
        raise MeasureError("no untrimmed result for " + ", ".join(f"PDREF {end}" for end, _ in sorted(missing)))
    return results, untrimmed


def report(results, untrimmed):
    """The bench's figures, one line each, as signoff reads them."""
    lines = []
    for (end, _), (_, figures) in sorted(untrimmed.items()):
        lines.append(f"trim: PDREF {end}, dark, untrimmed (code 0)")
        lines += [f"untrimmed_{name} = {value:.6g}" for name, value in zip(FIGURES, figures)]
    for (end, average), (code, figures) in sorted(results.items()):
        lines.append(f"trim: PDREF {end}, {average * 1e6:g} uA, code {code}")
        if average == AVERAGES[0]:
            lines.append(f"trim_code = {code}")
            lines.append(f"code_margin = {LARGEST - abs(code)}")
        lines += [f"{name} = {value:.6g}" for name, value in zip(FIGURES, figures)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "vdd", "temp", "cpd")}
        cpad, cshield = (os.environ.get(f"SIGNOFF_{name}") for name in ("CPAD", "CSHIELD"))
        missing = [name for name, value in environment.items() if not value]
        if missing or not arguments.dir:
            raise MeasureError("SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, _TEMP and _CPD must be set; missing: "
                               + ", ".join(missing or ["dir"]))
        text = deck(environment["header"], environment["netlist"], Path.cwd().resolve(), environment["cpd"],
                    float(environment["vdd"]), float(environment["temp"]), cpad, cshield)
        print(f"trim: searching at photodiode {environment['cpd']}" + (f", pad {cpad}" if cpad else "")
              + (f", shielded pad {cshield}" if cshield else ""), file=sys.stderr)
        for line in report(*parse(run_deck(arguments.dir, "trim", text))):
            print(line)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
