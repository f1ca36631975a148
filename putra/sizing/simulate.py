"""Operating point and open-loop response of the schematic in ngspice."""

import re

from putra import ngspice
from putra.bench import PASSIVES

QUANTITIES = ("ids", "gm", "gds", "vds", "vdss", "vgs", "vth", "cgg", "cdd")
NODES = ("outp", "outn", "inp", "x1.tail", "x1.fp", "x1.cp", "x1.vbp", "x1.vbpc", "x1.sense")


class SimulationError(RuntimeError):
    pass


def instance(name, count):
    """Name of the first instance of a device in the rendered schematic."""
    return f"xm{name.lower()}" + ("_1" if count > 1 else "")


DECK = """* fc_ota open-loop response for the sizing report
.lib cornerMOSlv.lib mos_{corner}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.include fc_ota.spice
.temp {temp}
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
IBIAS vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias fc_ota
CLP outp 0 {load}
CLN outn 0 {load}
* Close the loop at DC through 1 TH and open it above a few mHz
LFP outn fbn 1T
CFP fbn 0 1
EIP inpx 0 fbn 0 1
VIP inp inpx DC {shift} AC 0.5
LFN outp fbp 1T
CFN fbp 0 1
EIN innx 0 fbp 0 1
VIN inn innx DC {shift} AC -0.5
.control
set num_threads=1
op
echo BEGIN_OP
{prints}
echo END_OP
ac dec 40 1k 10G
let gain = v(outp) - v(outn)
meas ac dc_gain_db find vdb(gain) at=1k
meas ac ugf_hz when vdb(gain)=0
let phase = 180 / pi * cph(gain)
meas ac phase_deg find phase when vdb(gain)=0
echo BEGIN_AC
print dc_gain_db ugf_hz phase_deg
echo END_AC
quit
.endc
.end
"""


def deck(point, vcm, devices, load=1e-12, nodes=()):
    """An ngspice deck that prints node voltages, device operating points and the loop response."""
    lines = [f"print v({node})" for node in NODES + tuple(nodes)]
    lines.append("print i(vdd)")
    for name, (kind, count) in devices.items():
        prefix = f"@n.x1.{instance(name, count)}.nsg13_lv_{kind}"
        lines += [f"print {prefix}[{quantity}]" for quantity in QUANTITIES]
    res = PASSIVES[point.corner]
    return DECK.format(corner=point.corner, res=res, cap=res, temp=point.temp, vdd=point.vdd, vcm=vcm,
                       shift=round(0.15 - vcm, 6), load=load, prints="\n".join(lines))


def run(folder, deck_text, schematic_text):
    """Run one deck in its own folder with one thread; returns the printed values by name."""
    try:
        text = ngspice.run(folder, deck_text, files={"fc_ota.spice": schematic_text}, name="bench.sp")
    except ngspice.NgspiceError as error:
        raise SimulationError(str(error)) from None
    return parse(text, folder)


def parse(text, folder="ngspice"):
    """Values printed as 'name = number' between the BEGIN and END markers."""
    values = {}
    for section in ("OP", "AC"):
        match = re.search(rf"^BEGIN_{section}\s*$(.*?)^END_{section}\s*$", text, re.S | re.M)
        if not match:
            raise SimulationError(f"no {section} results in {folder}")
        for line in match.group(1).splitlines():
            if not line.strip():
                continue
            found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not found:
                raise SimulationError(f"unreadable line {line!r} in {folder}")
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise SimulationError(f"unreadable value in {line!r} in {folder}") from None
    return values
