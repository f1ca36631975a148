* fc_ota loop gain in unity differential feedback

* Output common mode from the sizing's straight line through its two supply points
.param supply = {vdd}
.param vcm_low = 0.554
.param vcm_high = 0.676
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param shift = {0.15 - vcm_set}

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCM vcm 0 {vcm_set}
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

* Feedback paths, each level-shifted to the 0.15 V input common mode, with a probe at the input end
VSHP yp outp {shift}
VPRP inn yp DC 0 AC 0
IPRP 0 inn DC 0 AC 0
VSHN yn outn {shift}
VPRN inp yn DC 0 AC 0
IPRN 0 inp DC 0 AC 0

* Solve with KLU: on the extracted netlist it gives the same figures as the default solver to five
* digits and runs 3 to 7 times faster (OTA layout, Solver). The noise bench keeps the default, because
* ngspice's .noise fails under KLU.
.options klu

.control
* Inject voltage in both legs in antiphase
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 100 10G
let vx = (v(inn) - v(inp)) / 2

* Inject current in both legs in antiphase
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 100 10G
let ix = (i(vprp) - i(vprn)) / 2

* Combine the voltage and current loop gains into the differential loop gain
let tv = 1 / ac1.vx - 1
let ti = ix / (1 - ix)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=100
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg
.endc
.end
