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
.ends
