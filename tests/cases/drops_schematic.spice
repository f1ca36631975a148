* Schematic of the drops tests: a PMOS mirror, an NMOS sink under a booster, and the ports of fc_ota
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS
XMP_REF REF REF VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XMP_OUT_1 OUT REF VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XMP_OUT_2 OUT REF VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XMN_SINK OUT GATE VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMN_GB GATE OUT VSS VSS sg13_lv_nmos w=1u l=1u ng=2
RREF REF VSS 1k
RGATE VDD GATE 100k
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
RVCM VCM VSS 1meg
RIBIAS IBIAS VSS 10k
.ends
