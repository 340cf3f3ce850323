* The cells of bench loop
.subckt tidbuf_stage1 VDD VSS INP INM V1 VBN VBNC VBP VBPC
XMP0 TAIL VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1
.ends
.subckt tidbuf_iac VSS V1 V2 VOUT
XCM V1 VOUT cap_cmim w=61u l=61u m=1
.ends
.subckt tidbuf_core VDD VSS INP INM VOUT VBN VBNC VBP VBPC
xstage1 VDD VSS INP INM v1 VBN VBNC VBP VBPC tidbuf_stage1
xiac VSS v1 v2 VOUT tidbuf_iac
.ends
