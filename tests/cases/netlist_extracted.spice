* The cells of bench core_loop
* tidbuf_bias
.subckt tidbuf_bias VDD VSS IREF VBN VBNC VBP VBPC
XMN1 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends
* tidbuf_core
.subckt tidbuf_core VDD VSS INP INM VOUT VBN VBNC VBP VBPC
X0 xstage1_tail INP xstage1_folda VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=2u pre_layout=0
X1 VSS VBN xstage1_folda VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=8u
X2 v1 VOUT cap_cmim l=61u w=61u
Cw0 INM INP 3.65546e-15
Cw1 v1 VSS 2.1e-15
.ends
