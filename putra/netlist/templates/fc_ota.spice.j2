{%- macro mos(name, nets, device) -%}
{%- for index in range(device.count) %}
XM{{ name }}{{ "_%d" % (index + 1) if device.count > 1 else "" }} {{ nets }} sg13_lv_{{ device.kind }} w={{ "%.10g" % device.w }}u l={{ "%.10g" % device.l }}u ng={{ device.ng }}
{%- endfor %}
{%- endmacro -%}
* fc_ota: fully differential folded-cascode OTA ({{ design.topology }}{{ ", K = %d" % design.k if design.topology == "recycling" else "" }})
* Rendered by putra.netlist from {{ source }}; do not edit.
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM IBIAS

* Bias reference
{{ mos("N_REFC", "IBIAS IBIAS REF VSS", d.N_REFC) }}
{{ mos("N_REF", "REF REF VSS VSS", d.N_REF) }}
{{ mos("N_BP_C", "VBP IBIAS BPX VSS", d.N_BP_C) }}
{{ mos("N_BP", "BPX REF VSS VSS", d.N_BP) }}
{{ mos("P_BREF", "BPC VBP VDD VDD", d.P_BREF) }}
{{ mos("P_BCAS", "VBP VBPC BPC VDD", d.P_BCAS) }}
{{ mos("N_BPC_C", "VBPC IBIAS BCX VSS", d.N_BPC_C) }}
{{ mos("N_BPC", "BCX REF VSS VSS", d.N_BPC) }}
{{ mos("P_BC", "VBPC VBPC VDD VDD", d.P_BC) }}

* Reference of the tail, the booster loads and the sinks' bias
{{ mos("N_BT_C", "VBT IBIAS BTX VSS", d.N_BT_C) }}
{{ mos("N_BT", "BTX REF VSS VSS", d.N_BT) }}
{{ mos("P_TREF", "TRC VBT VDD VDD", d.P_TREF) }}
{{ mos("P_TCAS", "VBT VBPC TRC VDD", d.P_TCAS) }}
{%- if design.topology == "boosted" %}
{%- if design.booster == "tracking" %}

* NMOS cascode boosters: a PMOS pair on each folding node against a replica of it, on one tail
{{ mos("P_NB_P", "GP FP SB VDD", d.P_NB) }}
{{ mos("P_NB_N", "GN FN SB VDD", d.P_NB) }}
{{ mos("P_NBR", "VSS VREF SB VDD", d.P_NBR) }}
{{ mos("P_NBT", "SB VBT VDD VDD", d.P_NBT) }}
{{ mos("N_NBL_P", "GP VBN VSS VSS", d.N_NBL) }}
{{ mos("N_NBL_N", "GN VBN VSS VSS", d.N_NBL) }}

* Replica of the folding node: a copy of the cascode on VBNC over a copy of the sink
{{ mos("P_BNC", "VBNC VBT VDD VDD", d.P_BNC) }}
{{ mos("N_BNC", "VBNC VBNC VSS VSS", d.N_BNC) }}
{{ mos("N_RC", "VDD VBNC VREF VSS", d.N_RC) }}
{{ mos("N_RS", "VREF VBN VSS VSS", d.N_RS) }}
{%- else %}
{{ mos("P_GB_P", "GP VBT VDD VDD", d.P_GB) }}
{{ mos("P_GB_N", "GN VBT VDD VDD", d.P_GB) }}
{%- endif %}
{%- if design.booster == "shifted" %}
{{ mos("N_GB_P", "GP LSP VSS VSS", d.N_GB) }}
{{ mos("N_GB_N", "GN LSN VSS VSS", d.N_GB) }}

* Level shift of the boosters: PMOS followers, each in its own well on its source
{{ mos("P_LS_P", "VSS FP LSP LSP", d.P_LS) }}
{{ mos("P_LS_N", "VSS FN LSN LSN", d.P_LS) }}
{{ mos("P_LSB_P", "LSP VBT VDD VDD", d.P_LSB) }}
{{ mos("P_LSB_N", "LSN VBT VDD VDD", d.P_LSB) }}
{%- elif design.booster == "plain" %}
{{ mos("N_GB_P", "GP FP VSS VSS", d.N_GB) }}
{{ mos("N_GB_N", "GN FN VSS VSS", d.N_GB) }}
{%- endif %}
{%- if design.pmos_booster == "shifted" %}

* Boosters of the PMOS cascodes behind NMOS followers
{{ mos("N_LS_P", "VDD CP LCP VSS", d.N_LS) }}
{{ mos("N_LS_N", "VDD CN LCN VSS", d.N_LS) }}
{{ mos("N_LSB_P", "LCP VBN VSS VSS", d.N_LSB) }}
{{ mos("N_LSB_N", "LCN VBN VSS VSS", d.N_LSB) }}
{{ mos("P_PB_P", "GCP LCP VDD VDD", d.P_PB) }}
{{ mos("P_PB_N", "GCN LCN VDD VDD", d.P_PB) }}
{{ mos("N_PBL_P", "GCP VBN VSS VSS", d.N_PBL) }}
{{ mos("N_PBL_N", "GCN VBN VSS VSS", d.N_PBL) }}
{%- elif design.pmos_booster == "tracking" %}

* PMOS cascode boosters: an NMOS pair on each cascode's source against BPC, on one tail
{{ mos("N_PB_P", "GCP CP SBN VSS", d.N_PB) }}
{{ mos("N_PB_N", "GCN CN SBN VSS", d.N_PB) }}
{{ mos("N_PBR", "VDD BPC SBN VSS", d.N_PBR) }}
{{ mos("N_PBT", "SBN REF VSS VSS", d.N_PBT) }}
{{ mos("P_PBL_P", "GCP VBT VDD VDD", d.P_PBL) }}
{{ mos("P_PBL_N", "GCN VBT VDD VDD", d.P_PBL) }}
{%- endif %}
{%- else %}
{{ mos("P_BNC", "VBNC VBP VDD VDD", d.P_BNC) }}
{{ mos("N_BNC", "VBNC VBNC VSS VSS", d.N_BNC) }}
{%- endif %}
{%- if design.topology != "recycling" %}
{{ mos("P_BN", "VBN VBT VDD VDD", d.P_BN) }}
{{ mos("N_BN", "VBN VBN VSS VSS", d.N_BN) }}
{%- endif %}

* Input pair and tail
{{ mos("P_TAIL", "TAIL VBT VDD VDD", d.P_TAIL) }}
{%- if design.topology == "recycling" %}
{{ mos("P_IN_PA", "FN INP TAIL TAIL", d.P_IN_P) }}
{{ mos("P_IN_PB", "DP INP TAIL TAIL", d.P_IN_P) }}
{{ mos("P_IN_NA", "FP INN TAIL TAIL", d.P_IN_N) }}
{{ mos("P_IN_NB", "DN INN TAIL TAIL", d.P_IN_N) }}

* Recycling mirrors, 1:K and cross-coupled
{{ mos("N_DIO_P", "DP DP VSS VSS", d.N_DIO) }}
{{ mos("N_DIO_N", "DN DN VSS VSS", d.N_DIO) }}
{{ mos("N_SINK_P", "FP DP VSS VSS", d.N_SINK) }}
{{ mos("N_SINK_N", "FN DN VSS VSS", d.N_SINK) }}
{%- else %}
{{ mos("P_IN_P", "FN INP TAIL TAIL", d.P_IN_P) }}
{{ mos("P_IN_N", "FP INN TAIL TAIL", d.P_IN_N) }}

* Folding sinks
{{ mos("N_SINK_P", "FP VBN VSS VSS", d.N_SINK) }}
{{ mos("N_SINK_N", "FN VBN VSS VSS", d.N_SINK) }}
{%- endif %}
{{ mos("N_CMFB_P", "FP CMD VSS VSS", d.N_CMFB) }}
{{ mos("N_CMFB_N", "FN CMD VSS VSS", d.N_CMFB) }}

* Output stacks
{%- if design.topology == "boosted" %}
{{ mos("N_CAS_P", "OUTP GP FP VSS", d.N_CAS) }}
{{ mos("N_CAS_N", "OUTN GN FN VSS", d.N_CAS) }}
{%- else %}
{{ mos("N_CAS_P", "OUTP VBNC FP VSS", d.N_CAS) }}
{{ mos("N_CAS_N", "OUTN VBNC FN VSS", d.N_CAS) }}
{%- endif %}
{%- if design.pmos_booster != "none" %}
{{ mos("P_CAS_P", "OUTP GCP CP VDD", d.P_CAS) }}
{{ mos("P_CAS_N", "OUTN GCN CN VDD", d.P_CAS) }}
{%- else %}
{{ mos("P_CAS_P", "OUTP VBPC CP VDD", d.P_CAS) }}
{{ mos("P_CAS_N", "OUTN VBPC CN VDD", d.P_CAS) }}
{%- endif %}
{{ mos("P_SRC_P", "CP VBP VDD VDD", d.P_SRC) }}
{{ mos("P_SRC_N", "CN VBP VDD VDD", d.P_SRC) }}

* Common-mode sense
{%- for index in range(sense.count) %}
XR_SP{{ "_%d" % (index + 1) if sense.count > 1 else "" }} {{ "OUTP" if index == 0 else "SP%d" % index }} {{ "SENSE" if index == sense.count - 1 else "SP%d" % (index + 1) }} VSS rppd w={{ "%.10g" % sense.w }}u l={{ "%.10g" % sense.l }}u b=0
{%- endfor %}
{%- for index in range(sense.count) %}
XR_SN{{ "_%d" % (index + 1) if sense.count > 1 else "" }} {{ "OUTN" if index == 0 else "SN%d" % index }} {{ "SENSE" if index == sense.count - 1 else "SN%d" % (index + 1) }} VSS rppd w={{ "%.10g" % sense.w }}u l={{ "%.10g" % sense.l }}u b=0
{%- endfor %}
{%- for index in range(cap.count) %}
XC_SP{{ "_%d" % (index + 1) if cap.count > 1 else "" }} OUTP SENSE cap_cmim w={{ "%.10g" % cap.w }}u l={{ "%.10g" % cap.l }}u
XC_SN{{ "_%d" % (index + 1) if cap.count > 1 else "" }} OUTN SENSE cap_cmim w={{ "%.10g" % cap.w }}u l={{ "%.10g" % cap.l }}u
{%- endfor %}

* Common-mode error amplifier and its mirror
{{ mos("N_CMT_A", "CMTA REF VSS VSS", d.N_CMT) }}
{{ mos("N_CMT_B", "CMTB REF VSS VSS", d.N_CMT) }}
{{ mos("N_CM_A", "CMA SENSE CMTA VSS", d.N_CM) }}
{{ mos("N_CM_B", "CMB VCM CMTB VSS", d.N_CM) }}
{%- for index in range(degeneration.count) %}
XR_DEG{{ "_%d" % (index + 1) if degeneration.count > 1 else "" }} {{ "CMTA" if index == 0 else "CMTD%d" % index }} {{ "CMTB" if index == degeneration.count - 1 else "CMTD%d" % (index + 1) }} VSS rppd w={{ "%.10g" % degeneration.w }}u l={{ "%.10g" % degeneration.l }}u b=0
{%- endfor %}
{{ mos("P_CMA", "CMA CMA VDD VDD", d.P_CML) }}
{{ mos("P_CMB", "CMB CMB VDD VDD", d.P_CML) }}
{{ mos("P_CMM", "CMD CMA VDD VDD", d.P_CMM) }}
{%- if design.topology == "boosted" and design.booster == "tracking" %}
{{ mos("N_CMC", "CMD VBNC CMX VSS", d.N_CMC) }}
{{ mos("N_CMD", "CMX CMD VSS VSS", d.N_CMD) }}
{%- else %}
{{ mos("N_CMD", "CMD CMD VSS VSS", d.N_CMD) }}
{%- endif %}
.ends fc_ota
