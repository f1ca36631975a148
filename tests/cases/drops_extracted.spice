* Extraction of the drops tests' schematic: the diode's source reaches VDD through 100 Ohm, each copy
* through its own 200 Ohm with drain and source written swapped, and the sink reaches VSS through 50 Ohm
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS
R0 VDD VDD__a_1 100
X0 REF REF VDD__a_1 VDD sg13_lv_pmos w=2u l=1u ng=2
R1 VDD VDD__a_2 200
X1 VDD__a_2 REF out__a_1 VDD sg13_lv_pmos w=2u l=1u ng=2
R2 VDD VDD__a_3 200
X2 VDD__a_3 REF out__a_1 VDD sg13_lv_pmos w=2u l=1u ng=2
R3 VSS VSS__a_1 50
X3 out__a_1 GATE VSS__a_1 VSS sg13_lv_nmos w=2u l=1u ng=2
X4 GATE out__a_1 VSS VSS sg13_lv_nmos w=1u l=1u ng=2
RREF REF VSS 1k
RGATE VDD GATE 100k
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
RVCM VCM VSS 1meg
RIBIAS IBIAS VSS 10k
* The inner nets that the supply bench starts from, each held to VSS by 1 GOhm, which carries under 2 nA
RN_SENSE SENSE VSS 1G
RN_TAIL TAIL VSS 1G
RN_FP FP VSS 1G
RN_FN FN VSS 1G
RN_GP GP VSS 1G
RN_GN GN VSS 1G
RN_VBN VBN VSS 1G
RN_CMD CMD VSS 1G
RN_CMTA CMTA VSS 1G
RN_CMTB CMTB VSS 1G
RN_VBP VBP VSS 1G
RN_VBT VBT VSS 1G
RN_VBPC VBPC VSS 1G
RN_BPC BPC VSS 1G
RN_CN CN VSS 1G
RN_CP CP VSS 1G
RN_CMA CMA VSS 1G
RN_CMB CMB VSS 1G
RN_VREF VREF VSS 1G
RN_VBNC VBNC VSS 1G
RN_SB SB VSS 1G
RN_CMX CMX VSS 1G
.ends
