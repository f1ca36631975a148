* fc_ota common-mode loop broken at the sense node, for the cmfb bench's comparison

.param supply = {vdd}
.param vcm_low = 0.554
.param vcm_high = 0.676
.param vcm_set = {vcm_low + (supply - 1.08) * (vcm_high - vcm_low) / 0.24}
.param shift = {0.15 - vcm_set}

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCM vcm 0 {vcm_set}
XDUT vdd 0 inp inn outp outn vcm ibias sense senseg fc_ota_sense
CLP outp 0 1p
CLN outn 0 1p

* Start the operating point with the outputs at VCM, because gmin stepping fails at fs, 85 C, 1.08 V
.nodeset v(outp)={vcm_set} v(outn)={vcm_set}
VSHP inn outp {shift}
VSHN inp outn {shift}

* Tian probe between the sense network and the error pair's gate
VPR senseg sense DC 0 AC 0
IPR 0 senseg DC 0 AC 0

.control
alter @vpr[acmag] = 1
ac dec 40 1k 10G
let vx = v(senseg)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 1k 10G
let ix = i(vpr)
let tv = 1 / ac1.vx - 1
let ti = ix / (1 - ix)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg
.endc
.end
