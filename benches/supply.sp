* fc_ota supply current in unity differential feedback

* Output common mode from the sizing's straight line through its two supply points
.param supply = {vdd}
.param vcm_low = 0.605
.param vcm_high = 0.727
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param shift = {0.15 - vcm_set}

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCM vcm 0 {vcm_set}
XDUT vdd 0 inp inn outp outn vcm ibias fc_ota
CLP outp 0 1p
CLN outn 0 1p

* Start the operating point with the outputs at VCM, because gmin stepping fails at fs, 85 C, 1.08 V. The
* layout faults rerun this bench, and signoff names no inner net under a layout fault but those labelled
* in the top cell, so the inner nets get no starting value here
.nodeset v(outp)={vcm_set} v(outn)={vcm_set}

* Feedback paths, each level-shifted to the 0.15 V input common mode
VSHP inn outp {shift}
VSHN inp outn {shift}

* Solve with KLU: on the extracted netlist it gives the same figures as the default solver to five
* digits and runs 3 to 7 times faster (OTA layout, Solver). The noise bench keeps the default, because
* ngspice's .noise fails under KLU.
.options klu

.control
op
* The reference current is drawn from VDD too
let idd_ma = -1000 * i(vdd)
print idd_ma
.endc
.end
