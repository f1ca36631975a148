* fc_ota input-referred noise in unity differential feedback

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

* Start the operating point with the outputs at VCM, because gmin stepping fails at fs, 85 C, 1.08 V
.nodeset v(outp)={vcm_set} v(outn)={vcm_set}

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
