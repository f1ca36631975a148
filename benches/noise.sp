* fc_ota input-referred noise in unity differential feedback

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

* Feedback paths as in the loop bench, with the probe of one leg kept as the noise input
VSHP yp outp {shift}
VNP inn yp DC 0 AC 1
VSHN inp outn {shift}

.control
* Refer the differential output noise to a source in series with one input
noise v(outp, outn) vnp lin 1 1e6 1e6
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv
.endc
.end
