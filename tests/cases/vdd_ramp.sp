* fc_ota slow supply ramp in unity feedback
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/fc_ota.spice
.temp -25

* Ramp VDD over 100 us with VCM already present
VDD vdd 0 PWL(0 0 100u 1.08 150u 1.08)
VCM vcm 0 0.605
IBIAS vdd ibias 10u
X1 vdd 0 inp inn outp outn vcm ibias fc_ota
CLP outp 0 1p
CLN outn 0 1p

* Feed each output back to the opposite input, 0.455 V lower
BIP inp 0 V=V(outn)-0.455
BIN inn 0 V=V(outp)-0.455
.options reltol=1e-4

.control
set num_threads=1
tran 0.2u 150u uic
let cm = (v(outp)+v(outn))/2
meas tran cm_end find cm at=150u
meas tran cm_70 find cm at=70u
meas tran cm_max max cm from=0 to=150u
print cm_end cm_70 cm_max
quit
.endc
.end
