* fc_ota slow supply ramp in unity differential feedback

* Output common mode from the sizing's straight line through its two supply points
.param supply = {vdd}
.param vcm_low = 0.554
.param vcm_high = 0.676
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param shift = {0.15 - vcm_set}

* Ramp VDD over 100 us with VCM already at its final value, the case in which a form can latch, and
* read the outputs 10 us later, a hundred times the CMFB loop's settling time
VDD vdd 0 PWL(0 0 100u {vdd} 110u {vdd})
IBIAS vdd ibias 10u
VCM vcm 0 {vcm_set}
XDUT vdd 0 inp inn outp outn vcm ibias fc_ota
CLP outp 0 1p
CLN outn 0 1p

* Feedback paths, each level-shifted to the 0.15 V input common mode
VSHP inn outp {shift}
VSHN inp outn {shift}

* Solve with KLU: on the extracted netlist it gives the same figures as the default solver to five
* digits and runs 3 to 7 times faster (OTA layout, Solver). The noise bench keeps the default, because
* ngspice's .noise fails under KLU.
.options klu

.control
tran 0.2u 110u uic
let common = (v(outp) + v(outn)) / 2
meas tran common_end find common at=110u
meas tran reference_end find v(vcm) at=110u
let ramp_offset_mv = 1000 * abs(common_end - reference_end)
print ramp_offset_mv
.endc
.end
