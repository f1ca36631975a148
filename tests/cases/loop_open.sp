* fc_ota open-loop gain held at its DC point through 1 TH, for the loop bench's comparison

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

* Start the operating point with the outputs at VCM, because gmin stepping fails at fs, 85 C, 1.08 V
.nodeset v(outp)={vcm_set} v(outn)={vcm_set}

* Close the loop at DC through 1 TH and drive the inputs in antiphase above a few mHz
LFP outn fbn 1T
CFP fbn 0 1
EIP inpx 0 fbn 0 1
VIP inp inpx DC {shift} AC 0.5
LFN outp fbp 1T
CFN fbp 0 1
EIN innx 0 fbp 0 1
VIN inn innx DC {shift} AC 0.5 180

* Load each output with the opposite input of a second copy, as unity feedback loads it with its own
IBIAS2 vdd ibias2 10u
XLOAD vdd 0 linp linn loutp loutn vcm ibias2 fc_ota
CLLP loutp 0 1p
CLLN loutn 0 1p
CCP outn linp 1
CCN outp linn 1
VLSP lfbp loutn {shift}
LLP lfbp linp 1T
VLSN lfbn loutp {shift}
LLN lfbn linn 1T

.control
ac dec 40 100 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=100
meas ac ugf_hz when gain_db=0
meas ac phase_deg find gain_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg
.endc
.end
