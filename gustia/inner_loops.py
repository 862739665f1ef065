"""Inner loop gains of the offset loop's OTA and the bias core"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .loop import falling_crossings, loop_gain
from .ngspice import run_deck
from .waveform import MeasureError

# loop name: (figure, cell, node, renamed copy)
# Each break moves every MOSFET gate on the node to a new driven node, so the
# follower loop breaks between XMF1's source and the gates of XM3 and XM5, and
# the core between XM4c's drain and the mirror gates.
LOOPS = {
    "follower": ("follower_pm_deg", "offset_loop", "gatep", "offset_loop_broken"),
    "bias": ("bias_pm_deg", "bias", "pgate", "bias_broken"),
}

# Front-end wiring of each leaf by port name, as in the front end's top level
WIRING = {
    "tia_pair": {"inp": "IN", "fbp": "IN", "inn": "dummy", "fbn": "dummy", "cref": "pdbias",
                 "outp": "tiap", "outn": "tian", "vctl": "vctl", "vref": "vref", "vbn": "vbn",
                 "vdd": "VDD", "vss": "0", "pd": "pd_low",
                 **{f"trim{bit}": "0" for bit in range(6)}},
    "postamp": {"inp": "tian", "inn": "tiap", "outp": "OUTP", "outn": "OUTN", "vbn": "vbn",
                "vdd": "VDD", "vss": "0"},
    "offset_loop": {"senp": "OUTP", "senn": "OUTN", "drive": "vctl", "vctl": "vctl", "vref": "vref",
                    "vbn": "vbn", "vdd": "VDD", "vss": "0", "pd": "pd_low"},
    "bias": {"vbn": "vbn", "vref": "vref", "ibias": "IBIAS", "vdd": "VDD", "vss": "0", "pd": "pd_low"},
}

HEAD = """\
Inner loop gains by double injection
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice

{copies}
* leaves wired as in the front end, power-down held low
Vdd VDD 0 {{vdd}}
Vpower pd_low 0 dc 0
Ipd pdbias IN dc 0
{instances}

* probes: Vt from the driving side a to the driven side b, It into b
{probes}

.control
set num_threads=1
save {saved}

* operating point, to show that the core runs
op
let ibias_op = i(vibias) * 1e6
echo "inner_loops_op: $&ibias_op"
"""

# A core left in its zero-current state still gives a loop gain, so the run
# counts only when IBIAS is at least this much (uA).
RUNNING_IBIAS = 1.0

PROBE = "Vt_{name} {name}_b {name}_a dc 0 ac 0\nIt_{name} 0 {name}_b dc 0 ac 0"

RUNS = """\
* {name} loop
alter @vt_{name}[acmag] = 1
ac dec 100 1 10g
wrdata {name}_tv.data v({name}_a) v({name}_b)
alter @vt_{name}[acmag] = 0
alter @it_{name}[acmag] = 1
ac dec 100 1 10g
wrdata {name}_ti.data i(vt_{name})
alter @it_{name}[acmag] = 0
"""


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    found, inside = [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if found:
                raise MeasureError(f"the netlist holds subcircuit {name} twice")
            inside = True
        if inside:
            found.append(line)
            if keyword == ".ends":
                inside = False
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return found


def ports(lines):
    """The port names of a subcircuit's .subckt line, without its parameters."""
    return [field for field in lines[0].split()[2:] if "=" not in field and field.lower() != "params:"]


def terminals(line):
    """(first, last) indices of the node fields of one element line."""
    fields = [field for field in line.split() if "=" not in field]
    kind = fields[0][0].lower()
    if kind == "x":
        return 1, len(fields) - 1
    if kind == "m":
        return 1, 5
    if kind in "eg":
        return 1, 5
    if kind in "rclvidfhb":
        return 1, 3
    raise MeasureError(f"cannot tell the nodes of: {line}")


def mosfet_gate(line):
    """The index of the gate field if the line is a MOSFET, else None."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind == "m":
        return 2
    if kind == "x":
        nodes = [field for field in fields if "=" not in field]
        if len(nodes) == 6 and re.search(r"[np]fet", nodes[-1], re.I):
            return 2
    return None


def insert_break(lines, node, name):
    """The subcircuit renamed to name, with every MOSFET gate on node moved to node_driven.

    Both ends of the break are added at the end of the port list, the driving end (node) first.
    """
    driven = f"{node}_driven"
    header = lines[0].split()
    if any(field.lower() in (node.lower(), driven.lower()) for field in ports(lines)):
        raise MeasureError(f"{header[1]}: {node} is a port, so it cannot be broken inside the cell")
    result = [" ".join([header[0], name, *ports(lines), node, driven]
                       + [field for field in header[2:] if "=" in field or field.lower() == "params:"])]
    moved = kept = 0
    for line in lines[1:-1]:
        if line.startswith("."):
            result.append(line)
            continue
        fields = line.split()
        first, last = terminals(line)
        gate = mosfet_gate(line)
        for index in range(first, last):
            if fields[index].lower() != node.lower():
                continue
            if index == gate:
                fields[index] = driven
                moved += 1
            else:
                kept += 1
        result.append(" ".join(fields))
    result.append(lines[-1])
    if moved + kept == 0:
        raise MeasureError(f"{header[1]}: no node {node} to break")
    if moved == 0 or kept == 0:
        raise MeasureError(f"{header[1]}: node {node} has {moved} gates and {kept} other terminals, "
                           "so a break there would leave one side open")
    return result


def instance(label, cell, cell_ports, wiring, extra=()):
    """An instance line wired by port name; every port must be known."""
    unknown = [port for port in cell_ports if port.lower() not in wiring]
    if unknown:
        raise MeasureError(f"{cell}: the bench does not know how to wire port {', '.join(unknown)}")
    return " ".join([label, *(wiring[port.lower()] for port in cell_ports), *extra, cell])


def deck(header, netlist_text, netlist, root):
    """One ngspice deck with both loops broken and their four runs."""
    copies, instances = [], []
    broken = {cell: (loop, node, copy) for loop, (_, cell, node, copy) in LOOPS.items()}
    for label, cell in (("Xtia", "tia_pair"), ("Xpost", "postamp"), ("Xoffset", "offset_loop"), ("Xbias", "bias")):
        lines = subcircuit(netlist_text, cell)
        if cell in broken:
            loop, node, copy = broken[cell]
            copies += insert_break(lines, node, copy) + [""]
            instances.append(instance(label, copy, ports(lines), WIRING[cell], (f"{loop}_a", f"{loop}_b")))
        else:
            instances.append(instance(label, cell, ports(lines), WIRING[cell]))
    probes = "\n".join(PROBE.format(name=loop) for loop in LOOPS)
    saved = " ".join(f"v({loop}_a) v({loop}_b) i(vt_{loop})" for loop in LOOPS) + " i(vibias)"
    text = HEAD.format(header=header, netlist=netlist, root=root, copies="\n".join(copies),
                       instances="\n".join(instances), probes=probes, saved=saved)
    text += "".join(RUNS.format(name=loop) for loop in LOOPS)
    return text + ".endc\n.end\n"


def report(loop, frequency, gain):
    """The figure lines of one loop: its margin, or its gain where |T| never falls through unity."""
    figure = LOOPS[loop][0]
    if not np.isclose(frequency[0], 1.0):
        raise MeasureError(f"{loop}: the sweep starts at {frequency[0]:g} Hz, not 1 Hz")
    low_db = 20 * np.log10(abs(gain[0]))
    lines = [f"{loop}_gain_1hz_db = {low_db:.4g}"]
    crossings = falling_crossings(frequency, gain)
    if not crossings:
        peak = np.argmax(np.abs(gain))
        print(f"inner_loops: {loop}: |T| never falls through unity; it peaks at "
              f"{20 * np.log10(abs(gain[peak])):.2f} dB at {frequency[peak]:.4g} Hz, so there is no phase margin",
              file=sys.stderr)
        return lines + [f"{loop}_peak_gain_db = {20 * np.log10(abs(gain[peak])):.4g}"]
    where, margin = min(crossings, key=lambda crossing: crossing[1])
    print(f"inner_loops: {loop}: |T| falls through unity at {where / 1e6:.4g} MHz with {margin:.1f} deg, "
          f"{low_db:.1f} dB at 1 Hz", file=sys.stderr)
    return lines + [f"{figure} = {margin:.4f}", f"{loop}_unity_mhz = {where / 1e6:.6g}"]


def operating_point(output):
    """IBIAS in uA from the deck's inner_loops_op line, which must show the core running."""
    values = []
    for line in output.splitlines():
        if not line.startswith("inner_loops_op:"):
            continue
        try:
            values.append(float(line.split(":", 1)[1]))
        except ValueError:
            raise MeasureError(f"unparsed line: {line}") from None
    if len(values) != 1:
        raise MeasureError(f"expected one inner_loops_op line, found {len(values)}")
    if not np.isfinite(values[0]) or values[0] < RUNNING_IBIAS:
        raise MeasureError(f"IBIAS is {values[0]:g} uA at the operating point, so the bias core is not running")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        missing = [name for name, value in (("DIR", arguments.dir), ("HEADER", header), ("NETLIST", netlist))
                   if not value]
        if missing:
            raise MeasureError("SIGNOFF_DIR, _HEADER and _NETLIST must be set; missing: " + ", ".join(missing))
        if not Path(netlist).is_file():
            raise MeasureError(f"{netlist}: no such file")
        text = deck(header, Path(netlist).read_text(), netlist, Path.cwd().resolve())
        print("inner_loops: breaking gatep in offset_loop and pgate in bias", file=sys.stderr)
        ibias = operating_point(run_deck(arguments.dir, "inner_loops", text))
        print(f"inner_loops: IBIAS {ibias:.4g} uA at the operating point", file=sys.stderr)
        lines = [f"ibias_ua = {ibias:.5g}"]
        for loop in LOOPS:
            lines += report(loop, *loop_gain(arguments.dir, loop))
        for line in lines:
            print(line)
        unmeasured = [LOOPS[loop][0] for loop in LOOPS if not any(line.startswith(f"{LOOPS[loop][0]} = ") for line in lines)]
        if unmeasured:
            raise MeasureError(f"no phase margin for {', '.join(unmeasured)}")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
