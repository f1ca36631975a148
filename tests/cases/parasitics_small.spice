* A small extraction for the capacitance sums, values chosen for a hand check
.subckt fc_ota OUTP OUTN
X0 OUTP fp VSS VSS sg13_lv_nmos w=1u l=1u
C0 OUTP OUTN 2e-15
C1 OUTN OUTP 1f
C2 OUTP VSS 10f
C3 VSS OUTN 12e-15
C4 fp fn 0.5f
C5 fp VSS 20f
C6 fn VSS 20f
C7 gp VSS 5f
C8 gn VSS 5f
C9 gp fp 1f
.ends fc_ota
