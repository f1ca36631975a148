* fc_ota THD in a gain-2 capacitive stage at 1.0 Vpp differential output

* Output common mode from the sizing's straight line, and the source common mode that puts the
* virtual grounds at 0.15 V through the Rs : Rf divider
.param supply = {vdd}
.param vcm_low = 0.554
.param vcm_high = 0.676
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param source_cm = {(3 * 0.15 - vcm_set) / 2}
.param amplitude = 0.125
.param frequency = 1e6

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

* Differential sine of 0.5 Vpp, so the output swings 1.0 Vpp differential
VSP srcp 0 DC {source_cm} SIN({source_cm} {amplitude} {frequency})
VSN srcn 0 DC {source_cm} SIN({source_cm} {-amplitude} {frequency})

* Input caps 2C and feedback caps C, each shunted by a resistor of the same time constant
XCSP srcp inp cap_cmim w=25.82u l=25.82u
XCSN srcn inn cap_cmim w=25.82u l=25.82u
RSP srcp inp 5Meg
RSN srcn inn 5Meg
XCFP outn inp cap_cmim w=18.26u l=18.26u
XCFN outp inn cap_cmim w=18.26u l=18.26u
RFP outn inp 10Meg
RFN outp inn 10Meg

.options reltol=1e-5
* Solve with KLU: on the extracted netlist it gives the same figures as the default solver to five
* digits and runs 3 to 7 times faster (OTA layout, Solver). The noise bench keeps the default, because
* ngspice's .noise fails under KLU.
.options klu

.control
* Settle for one period, then record 7 periods in 512 points
tran 13.671875n 7.986328125u 1u
linearize outp outn inp inn srcp srcn
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata large_swing.dat outp outn inp inn srcp srcn
.endc
.end
