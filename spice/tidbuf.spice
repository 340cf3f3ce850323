* tidbuf reference buffer
.subckt tidbuf VDD VSS IREF VREF_IN VTEST TEST RANGE VTH VOUT STROBE DECISION
* bias lines
xbias VDD VSS IREF vbn vbnc vbp vbpc tidbuf_bias

* input select
xtgate VDD VSS VREF_IN VTEST TEST vinp tidbuf_tgate

* amplifier in unity gain
xcore VDD VSS vinp VOUT VOUT vbn vbnc vbp vbpc RANGE tidbuf_core

* settling screen comparator
xstrobe VDD VSS STROBE strobe_local tidbuf_strobe
xcomp VDD VSS VOUT VTH strobe_local TEST DECISION tidbuf_comp
.ends
