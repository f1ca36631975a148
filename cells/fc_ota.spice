* fc_ota: fully differential folded-cascode OTA (boosted)
* Rendered by putra.netlist from designs/fc_ota.toml; do not edit.
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS

* Bias reference

XMN_REFC IBIAS IBIAS REF VSS sg13_lv_nmos w=4.66u l=1u ng=2

XMN_REF REF REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMN_BP_C_1 VBP IBIAS BPX VSS sg13_lv_nmos w=4.66u l=1u ng=2
XMN_BP_C_2 VBP IBIAS BPX VSS sg13_lv_nmos w=4.66u l=1u ng=2

XMN_BP_1 BPX REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2
XMN_BP_2 BPX REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMP_BREF_1 BPC VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_BREF_2 BPC VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMP_BCAS_1 VBP VBPC BPC VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_BCAS_2 VBP VBPC BPC VDD sg13_lv_pmos w=19.4u l=0.5u ng=4

XMN_BPC_C VBPC IBIAS BCX VSS sg13_lv_nmos w=4.66u l=1u ng=2

XMN_BPC BCX REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMP_BC VBPC VBPC VDD VDD sg13_lv_pmos w=15.24u l=4u ng=4

* Reference of the tail, the booster loads and the sinks' bias

XMN_BT_C VBT IBIAS BTX VSS sg13_lv_nmos w=4.66u l=1u ng=2

XMN_BT BTX REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMP_TREF TRC VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMP_TCAS VBT VBPC TRC VDD sg13_lv_pmos w=19.4u l=0.5u ng=4

* NMOS cascode boosters: a PMOS pair on each folding node against a replica of it, on one tail

XMP_NB_P GP FP SB VDD sg13_lv_pmos w=4.46u l=0.5u ng=2

XMP_NB_N GN FN SB VDD sg13_lv_pmos w=4.46u l=0.5u ng=2

XMP_NBR VSS VREF SB VDD sg13_lv_pmos w=4.08u l=0.5u ng=2

XMP_NBT_1 SB VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_NBT_2 SB VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_NBT_3 SB VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMN_NBL_P GP VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=4

XMN_NBL_N GN VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=4

* Replica of the folding node: a copy of the cascode on VBNC over a copy of the sink

XMP_BNC VBNC VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMN_BNC VBNC VBNC VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=2

XMN_RC VDD VBNC VREF VSS sg13_lv_nmos w=6.84u l=0.5u ng=2

XMN_RS VREF VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4

XMP_BN VBN VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMN_BN VBN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4

* Input pair and tail

XMP_TAIL_1 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_2 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_3 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_4 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_5 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_6 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_7 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_8 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_9 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_10 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_11 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_12 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_13 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_14 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_15 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_16 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_17 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_18 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_19 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_20 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_21 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_22 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_23 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_TAIL_24 TAIL VBT VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMP_IN_P FN INP TAIL TAIL sg13_lv_pmos w=156.8u l=0.5u ng=32

XMP_IN_N FP INN TAIL TAIL sg13_lv_pmos w=156.8u l=0.5u ng=32

* Folding sinks

XMN_SINK_P_1 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_2 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_3 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_4 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_5 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_6 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_7 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_8 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_9 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_10 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_11 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_12 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_13 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_14 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_15 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_P_16 FP VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4

XMN_SINK_N_1 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_2 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_3 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_4 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_5 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_6 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_7 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_8 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_9 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_10 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_11 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_12 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_13 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_14 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_15 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4
XMN_SINK_N_16 FN VBN VSS VSS sg13_lv_nmos w=13.28u l=2u ng=4

XMN_CMFB_P_1 FP CMD VSS VSS sg13_lv_nmos w=27.84u l=1u ng=6
XMN_CMFB_P_2 FP CMD VSS VSS sg13_lv_nmos w=27.84u l=1u ng=6

XMN_CMFB_N_1 FN CMD VSS VSS sg13_lv_nmos w=27.84u l=1u ng=6
XMN_CMFB_N_2 FN CMD VSS VSS sg13_lv_nmos w=27.84u l=1u ng=6

* Output stacks

XMN_CAS_P OUTP GP FP VSS sg13_lv_nmos w=82.08u l=0.5u ng=18

XMN_CAS_N OUTN GN FN VSS sg13_lv_nmos w=82.08u l=0.5u ng=18

XMP_CAS_P_1 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_2 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_3 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_4 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_5 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_6 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_7 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_8 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_9 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_10 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_11 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_P_12 OUTP VBPC CP VDD sg13_lv_pmos w=19.4u l=0.5u ng=4

XMP_CAS_N_1 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_2 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_3 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_4 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_5 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_6 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_7 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_8 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_9 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_10 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_11 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4
XMP_CAS_N_12 OUTN VBPC CN VDD sg13_lv_pmos w=19.4u l=0.5u ng=4

XMP_SRC_P_1 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_2 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_3 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_4 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_5 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_6 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_7 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_8 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_9 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_10 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_11 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_P_12 CP VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

XMP_SRC_N_1 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_2 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_3 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_4 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_5 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_6 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_7 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_8 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_9 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_10 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_11 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6
XMP_SRC_N_12 CN VBP VDD VDD sg13_lv_pmos w=25.38u l=1u ng=6

* Common-mode sense
XR_SP_1 OUTP SP1 VSS rppd w=0.5u l=99.9u b=0
XR_SP_2 SP1 SP2 VSS rppd w=0.5u l=99.9u b=0
XR_SP_3 SP2 SP3 VSS rppd w=0.5u l=99.9u b=0
XR_SP_4 SP3 SP4 VSS rppd w=0.5u l=99.9u b=0
XR_SP_5 SP4 SP5 VSS rppd w=0.5u l=99.9u b=0
XR_SP_6 SP5 SP6 VSS rppd w=0.5u l=99.9u b=0
XR_SP_7 SP6 SP7 VSS rppd w=0.5u l=99.9u b=0
XR_SP_8 SP7 SP8 VSS rppd w=0.5u l=99.9u b=0
XR_SP_9 SP8 SP9 VSS rppd w=0.5u l=99.9u b=0
XR_SP_10 SP9 SP10 VSS rppd w=0.5u l=99.9u b=0
XR_SP_11 SP10 SP11 VSS rppd w=0.5u l=99.9u b=0
XR_SP_12 SP11 SP12 VSS rppd w=0.5u l=99.9u b=0
XR_SP_13 SP12 SP13 VSS rppd w=0.5u l=99.9u b=0
XR_SP_14 SP13 SP14 VSS rppd w=0.5u l=99.9u b=0
XR_SP_15 SP14 SP15 VSS rppd w=0.5u l=99.9u b=0
XR_SP_16 SP15 SP16 VSS rppd w=0.5u l=99.9u b=0
XR_SP_17 SP16 SP17 VSS rppd w=0.5u l=99.9u b=0
XR_SP_18 SP17 SP18 VSS rppd w=0.5u l=99.9u b=0
XR_SP_19 SP18 SP19 VSS rppd w=0.5u l=99.9u b=0
XR_SP_20 SP19 SP20 VSS rppd w=0.5u l=99.9u b=0
XR_SP_21 SP20 SP21 VSS rppd w=0.5u l=99.9u b=0
XR_SP_22 SP21 SP22 VSS rppd w=0.5u l=99.9u b=0
XR_SP_23 SP22 SP23 VSS rppd w=0.5u l=99.9u b=0
XR_SP_24 SP23 SP24 VSS rppd w=0.5u l=99.9u b=0
XR_SP_25 SP24 SP25 VSS rppd w=0.5u l=99.9u b=0
XR_SP_26 SP25 SP26 VSS rppd w=0.5u l=99.9u b=0
XR_SP_27 SP26 SP27 VSS rppd w=0.5u l=99.9u b=0
XR_SP_28 SP27 SP28 VSS rppd w=0.5u l=99.9u b=0
XR_SP_29 SP28 SP29 VSS rppd w=0.5u l=99.9u b=0
XR_SP_30 SP29 SP30 VSS rppd w=0.5u l=99.9u b=0
XR_SP_31 SP30 SP31 VSS rppd w=0.5u l=99.9u b=0
XR_SP_32 SP31 SP32 VSS rppd w=0.5u l=99.9u b=0
XR_SP_33 SP32 SP33 VSS rppd w=0.5u l=99.9u b=0
XR_SP_34 SP33 SP34 VSS rppd w=0.5u l=99.9u b=0
XR_SP_35 SP34 SP35 VSS rppd w=0.5u l=99.9u b=0
XR_SP_36 SP35 SP36 VSS rppd w=0.5u l=99.9u b=0
XR_SP_37 SP36 SP37 VSS rppd w=0.5u l=99.9u b=0
XR_SP_38 SP37 SP38 VSS rppd w=0.5u l=99.9u b=0
XR_SP_39 SP38 SP39 VSS rppd w=0.5u l=99.9u b=0
XR_SP_40 SP39 SP40 VSS rppd w=0.5u l=99.9u b=0
XR_SP_41 SP40 SP41 VSS rppd w=0.5u l=99.9u b=0
XR_SP_42 SP41 SP42 VSS rppd w=0.5u l=99.9u b=0
XR_SP_43 SP42 SP43 VSS rppd w=0.5u l=99.9u b=0
XR_SP_44 SP43 SP44 VSS rppd w=0.5u l=99.9u b=0
XR_SP_45 SP44 SP45 VSS rppd w=0.5u l=99.9u b=0
XR_SP_46 SP45 SP46 VSS rppd w=0.5u l=99.9u b=0
XR_SP_47 SP46 SP47 VSS rppd w=0.5u l=99.9u b=0
XR_SP_48 SP47 SP48 VSS rppd w=0.5u l=99.9u b=0
XR_SP_49 SP48 SP49 VSS rppd w=0.5u l=99.9u b=0
XR_SP_50 SP49 SP50 VSS rppd w=0.5u l=99.9u b=0
XR_SP_51 SP50 SP51 VSS rppd w=0.5u l=99.9u b=0
XR_SP_52 SP51 SP52 VSS rppd w=0.5u l=99.9u b=0
XR_SP_53 SP52 SP53 VSS rppd w=0.5u l=99.9u b=0
XR_SP_54 SP53 SP54 VSS rppd w=0.5u l=99.9u b=0
XR_SP_55 SP54 SP55 VSS rppd w=0.5u l=99.9u b=0
XR_SP_56 SP55 SP56 VSS rppd w=0.5u l=99.9u b=0
XR_SP_57 SP56 SP57 VSS rppd w=0.5u l=99.9u b=0
XR_SP_58 SP57 SP58 VSS rppd w=0.5u l=99.9u b=0
XR_SP_59 SP58 SP59 VSS rppd w=0.5u l=99.9u b=0
XR_SP_60 SP59 SP60 VSS rppd w=0.5u l=99.9u b=0
XR_SP_61 SP60 SP61 VSS rppd w=0.5u l=99.9u b=0
XR_SP_62 SP61 SP62 VSS rppd w=0.5u l=99.9u b=0
XR_SP_63 SP62 SP63 VSS rppd w=0.5u l=99.9u b=0
XR_SP_64 SP63 SP64 VSS rppd w=0.5u l=99.9u b=0
XR_SP_65 SP64 SP65 VSS rppd w=0.5u l=99.9u b=0
XR_SP_66 SP65 SP66 VSS rppd w=0.5u l=99.9u b=0
XR_SP_67 SP66 SP67 VSS rppd w=0.5u l=99.9u b=0
XR_SP_68 SP67 SP68 VSS rppd w=0.5u l=99.9u b=0
XR_SP_69 SP68 SP69 VSS rppd w=0.5u l=99.9u b=0
XR_SP_70 SP69 SP70 VSS rppd w=0.5u l=99.9u b=0
XR_SP_71 SP70 SP71 VSS rppd w=0.5u l=99.9u b=0
XR_SP_72 SP71 SP72 VSS rppd w=0.5u l=99.9u b=0
XR_SP_73 SP72 SP73 VSS rppd w=0.5u l=99.9u b=0
XR_SP_74 SP73 SP74 VSS rppd w=0.5u l=99.9u b=0
XR_SP_75 SP74 SP75 VSS rppd w=0.5u l=99.9u b=0
XR_SP_76 SP75 SP76 VSS rppd w=0.5u l=99.9u b=0
XR_SP_77 SP76 SENSE VSS rppd w=0.5u l=99.9u b=0
XR_SN_1 OUTN SN1 VSS rppd w=0.5u l=99.9u b=0
XR_SN_2 SN1 SN2 VSS rppd w=0.5u l=99.9u b=0
XR_SN_3 SN2 SN3 VSS rppd w=0.5u l=99.9u b=0
XR_SN_4 SN3 SN4 VSS rppd w=0.5u l=99.9u b=0
XR_SN_5 SN4 SN5 VSS rppd w=0.5u l=99.9u b=0
XR_SN_6 SN5 SN6 VSS rppd w=0.5u l=99.9u b=0
XR_SN_7 SN6 SN7 VSS rppd w=0.5u l=99.9u b=0
XR_SN_8 SN7 SN8 VSS rppd w=0.5u l=99.9u b=0
XR_SN_9 SN8 SN9 VSS rppd w=0.5u l=99.9u b=0
XR_SN_10 SN9 SN10 VSS rppd w=0.5u l=99.9u b=0
XR_SN_11 SN10 SN11 VSS rppd w=0.5u l=99.9u b=0
XR_SN_12 SN11 SN12 VSS rppd w=0.5u l=99.9u b=0
XR_SN_13 SN12 SN13 VSS rppd w=0.5u l=99.9u b=0
XR_SN_14 SN13 SN14 VSS rppd w=0.5u l=99.9u b=0
XR_SN_15 SN14 SN15 VSS rppd w=0.5u l=99.9u b=0
XR_SN_16 SN15 SN16 VSS rppd w=0.5u l=99.9u b=0
XR_SN_17 SN16 SN17 VSS rppd w=0.5u l=99.9u b=0
XR_SN_18 SN17 SN18 VSS rppd w=0.5u l=99.9u b=0
XR_SN_19 SN18 SN19 VSS rppd w=0.5u l=99.9u b=0
XR_SN_20 SN19 SN20 VSS rppd w=0.5u l=99.9u b=0
XR_SN_21 SN20 SN21 VSS rppd w=0.5u l=99.9u b=0
XR_SN_22 SN21 SN22 VSS rppd w=0.5u l=99.9u b=0
XR_SN_23 SN22 SN23 VSS rppd w=0.5u l=99.9u b=0
XR_SN_24 SN23 SN24 VSS rppd w=0.5u l=99.9u b=0
XR_SN_25 SN24 SN25 VSS rppd w=0.5u l=99.9u b=0
XR_SN_26 SN25 SN26 VSS rppd w=0.5u l=99.9u b=0
XR_SN_27 SN26 SN27 VSS rppd w=0.5u l=99.9u b=0
XR_SN_28 SN27 SN28 VSS rppd w=0.5u l=99.9u b=0
XR_SN_29 SN28 SN29 VSS rppd w=0.5u l=99.9u b=0
XR_SN_30 SN29 SN30 VSS rppd w=0.5u l=99.9u b=0
XR_SN_31 SN30 SN31 VSS rppd w=0.5u l=99.9u b=0
XR_SN_32 SN31 SN32 VSS rppd w=0.5u l=99.9u b=0
XR_SN_33 SN32 SN33 VSS rppd w=0.5u l=99.9u b=0
XR_SN_34 SN33 SN34 VSS rppd w=0.5u l=99.9u b=0
XR_SN_35 SN34 SN35 VSS rppd w=0.5u l=99.9u b=0
XR_SN_36 SN35 SN36 VSS rppd w=0.5u l=99.9u b=0
XR_SN_37 SN36 SN37 VSS rppd w=0.5u l=99.9u b=0
XR_SN_38 SN37 SN38 VSS rppd w=0.5u l=99.9u b=0
XR_SN_39 SN38 SN39 VSS rppd w=0.5u l=99.9u b=0
XR_SN_40 SN39 SN40 VSS rppd w=0.5u l=99.9u b=0
XR_SN_41 SN40 SN41 VSS rppd w=0.5u l=99.9u b=0
XR_SN_42 SN41 SN42 VSS rppd w=0.5u l=99.9u b=0
XR_SN_43 SN42 SN43 VSS rppd w=0.5u l=99.9u b=0
XR_SN_44 SN43 SN44 VSS rppd w=0.5u l=99.9u b=0
XR_SN_45 SN44 SN45 VSS rppd w=0.5u l=99.9u b=0
XR_SN_46 SN45 SN46 VSS rppd w=0.5u l=99.9u b=0
XR_SN_47 SN46 SN47 VSS rppd w=0.5u l=99.9u b=0
XR_SN_48 SN47 SN48 VSS rppd w=0.5u l=99.9u b=0
XR_SN_49 SN48 SN49 VSS rppd w=0.5u l=99.9u b=0
XR_SN_50 SN49 SN50 VSS rppd w=0.5u l=99.9u b=0
XR_SN_51 SN50 SN51 VSS rppd w=0.5u l=99.9u b=0
XR_SN_52 SN51 SN52 VSS rppd w=0.5u l=99.9u b=0
XR_SN_53 SN52 SN53 VSS rppd w=0.5u l=99.9u b=0
XR_SN_54 SN53 SN54 VSS rppd w=0.5u l=99.9u b=0
XR_SN_55 SN54 SN55 VSS rppd w=0.5u l=99.9u b=0
XR_SN_56 SN55 SN56 VSS rppd w=0.5u l=99.9u b=0
XR_SN_57 SN56 SN57 VSS rppd w=0.5u l=99.9u b=0
XR_SN_58 SN57 SN58 VSS rppd w=0.5u l=99.9u b=0
XR_SN_59 SN58 SN59 VSS rppd w=0.5u l=99.9u b=0
XR_SN_60 SN59 SN60 VSS rppd w=0.5u l=99.9u b=0
XR_SN_61 SN60 SN61 VSS rppd w=0.5u l=99.9u b=0
XR_SN_62 SN61 SN62 VSS rppd w=0.5u l=99.9u b=0
XR_SN_63 SN62 SN63 VSS rppd w=0.5u l=99.9u b=0
XR_SN_64 SN63 SN64 VSS rppd w=0.5u l=99.9u b=0
XR_SN_65 SN64 SN65 VSS rppd w=0.5u l=99.9u b=0
XR_SN_66 SN65 SN66 VSS rppd w=0.5u l=99.9u b=0
XR_SN_67 SN66 SN67 VSS rppd w=0.5u l=99.9u b=0
XR_SN_68 SN67 SN68 VSS rppd w=0.5u l=99.9u b=0
XR_SN_69 SN68 SN69 VSS rppd w=0.5u l=99.9u b=0
XR_SN_70 SN69 SN70 VSS rppd w=0.5u l=99.9u b=0
XR_SN_71 SN70 SN71 VSS rppd w=0.5u l=99.9u b=0
XR_SN_72 SN71 SN72 VSS rppd w=0.5u l=99.9u b=0
XR_SN_73 SN72 SN73 VSS rppd w=0.5u l=99.9u b=0
XR_SN_74 SN73 SN74 VSS rppd w=0.5u l=99.9u b=0
XR_SN_75 SN74 SN75 VSS rppd w=0.5u l=99.9u b=0
XR_SN_76 SN75 SN76 VSS rppd w=0.5u l=99.9u b=0
XR_SN_77 SN76 SENSE VSS rppd w=0.5u l=99.9u b=0
XC_SP OUTP SENSE cap_cmim w=12.91u l=12.91u
XC_SN OUTN SENSE cap_cmim w=12.91u l=12.91u

* Common-mode error amplifier and its mirror

XMN_CMT_A_1 CMTA REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2
XMN_CMT_A_2 CMTA REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMN_CMT_B_1 CMTB REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2
XMN_CMT_B_2 CMTB REF VSS VSS sg13_lv_nmos w=8.96u l=2u ng=2

XMN_CM_A CMA SENSE CMTA VSS sg13_lv_nmos w=20.22u l=1u ng=6

XMN_CM_B CMB VCM CMTB VSS sg13_lv_nmos w=20.22u l=1u ng=6
XR_DEG CMTA CMTB VSS rppd w=0.5u l=3.94u b=0

XMP_CMA CMA CMA VDD VDD sg13_lv_pmos w=14.28u l=1u ng=4

XMP_CMB CMB CMB VDD VDD sg13_lv_pmos w=14.28u l=1u ng=4

XMP_CMM_1 CMD CMA VDD VDD sg13_lv_pmos w=14.28u l=1u ng=4
XMP_CMM_2 CMD CMA VDD VDD sg13_lv_pmos w=14.28u l=1u ng=4

XMN_CMC CMD VBNC CMX VSS sg13_lv_nmos w=27.36u l=0.5u ng=6

XMN_CMD CMX CMD VSS VSS sg13_lv_nmos w=27.84u l=1u ng=6
.ends fc_ota
