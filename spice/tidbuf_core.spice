* tidbuf core
.subckt tidbuf_core VDD VSS INP INM VOUT VBN VBNC VBP VBPC RANGE
xstage1 VDD VSS INP INM v1 VBN VBNC VBP VBPC tidbuf_stage1
xstage2 VDD VSS v1 v2 VBN tidbuf_stage2
xstage3 VDD VSS v1 v2 VOUT VBN VBP vb30 tidbuf_stage3
xiac VSS v1 v2 VOUT rac cm2 ca2 tidbuf_iac
xrange VDD VSS RANGE VBN vb30 v1 rac cm2 ca2 v1rep tidbuf_range
.ends
