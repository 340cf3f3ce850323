* tidbuf amplifier core
.subckt tidbuf_core VDD VSS INP INM VOUT VBN VBNC VBP VBPC RANGE
* first stage
xstage1 VDD VSS INP INM v1 VBN VBNC VBP VBPC tidbuf_stage1

* second stage
xstage2 VDD VSS v1 v2 VBP tidbuf_stage2

* output stage and its rising-slew helper
xstage3 VDD VSS v1 v2 VOUT VBP tidbuf_stage3

* compensation, both load ranges
xiac VSS v1 v2 VOUT rac cm2 ca2 tidbuf_iac

* range switches and the levels that hold the off plates
xrange VDD VSS RANGE VBP v1 rac cm2 ca2 tidbuf_range
.ends
