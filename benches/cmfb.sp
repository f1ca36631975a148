* fc_ota common-mode feedback loop

* Output common mode from the sizing's straight line through its two supply points
.param supply = {vdd}
.param vcm_low = 0.554
.param vcm_high = 0.676
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param shift = {0.15 - vcm_set}

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCM vcm 0 DC {vcm_set} AC 0 PULSE({vcm_set} {vcm_set + 0.01} 100n 10n 10n 1 2)
XDUT vdd 0 inp inn outp outn vcm ibias fc_ota
CLP outp 0 1p
CLN outn 0 1p

* Start the operating point near its solution at tt, 27 C, 1.2 V, with the outputs at VCM. Newton's
* method then converges in a few iterations at every corner of the RC netlist, where it would fall
* back to gmin stepping, and gmin stepping fails on the schematic at fs, 85 C. The top cell labels
* every inner net named here, so the layout faults start from the same values
.nodeset v(outp)={vcm_set} v(outn)={vcm_set} v(xdut.sense)={vcm_set} v(ibias)=0.71 v(xdut.tail)=0.6
+ v(xdut.fp)=0.19 v(xdut.fn)=0.19 v(xdut.gp)=0.52 v(xdut.gn)=0.52 v(xdut.vbn)=0.31 v(xdut.cmd)=0.32
+ v(xdut.ref)=0.32 v(xdut.cmta)=0.29 v(xdut.cmtb)=0.29 v(xdut.vbp)={vdd-0.43} v(xdut.vbt)={vdd-0.43}
+ v(xdut.vbpc)={vdd-0.59} v(xdut.bpc)={vdd-0.15} v(xdut.cn)={vdd-0.15} v(xdut.cp)={vdd-0.15}
+ v(xdut.cma)={vdd-0.53} v(xdut.cmb)={vdd-0.53} v(xdut.vref)=0.2 v(xdut.vbnc)=0.51 v(xdut.sb)={vdd-0.41}
+ v(xdut.cmx)=0.17

* Feedback paths, each level-shifted to the 0.15 V input common mode
VSHP inn outp {shift}
VSHN inp outn {shift}

* Common-mode current into both outputs, for the second run
IOP 0 outp DC 0 AC 0
ION 0 outn DC 0 AC 0

* Solve with KLU: on the extracted netlist it gives the same figures as the default solver to five
* digits and runs 3 to 7 times faster (OTA layout, Solver). The noise bench keeps the default, because
* ngspice's .noise fails under KLU.
.options klu

.control
* Drive VCM and read the path from the CMFB mirror's output CMD back to the output common mode
alter @vcm[acmag] = 1
ac dec 40 1k 10G
let back = (v(outp) + v(outn)) / 2 / v(xdut.cmd)

* Drive the outputs and read the path from the output common mode through the error pair to CMD
alter @vcm[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 40 1k 10G
let forth = v(xdut.cmd) / ((v(outp) + v(outn)) / 2)

* The loop broken at CMD, with the sign of negative feedback taken out
let loop = -1 * ac1.back * forth
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg

* Step VCM by 10 mV; a loop of the wrong sign never settles onto the step. A 10 ns step, the
* edge's own length, reads the same change as a 2 ns step to five digits and takes a third of the time
tran 10n 5u
let common = (v(outp) + v(outn)) / 2
meas tran start_v find common at=99n
meas tran peak_v max common from=100n to=5u
meas tran end_v find common at=5u
let step_change_mv = 1000 * (end_v - start_v)
let step_overshoot_pct = 100 * (peak_v - end_v) / (end_v - start_v)
print step_change_mv step_overshoot_pct
.endc
.end
