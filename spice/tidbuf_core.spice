* tidbuf amplifier core
.subckt tidbuf_core VDD VSS INP INM VOUT VBN VBNC VBP VBPC
* first stage
xstage1 VDD VSS INP INM v1 VBN VBNC VBP VBPC tidbuf_stage1

* second stage
xstage2 VDD VSS v1 v2 VBP tidbuf_stage2

* output stage
xstage3 VDD VSS v1 v2 VOUT tidbuf_stage3

* compensation
xiac VSS v1 v2 VOUT tidbuf_iac
.ends
