tidbuf input-referred noise
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester on VREF_IN, kept silent so that only the buffer counts
vsrc src 0 dc {vref} ac 1
rtester src vref_in 1k noisy=0
ctester vref_in 0 2p

* buffer in unity gain
xbias vdd 0 iref vbn vbnc vbp vbpc tidbuf_bias
xtgate vdd 0 vref_in vtest 0 vinp tidbuf_tgate
vtest vtest 0 0.35
* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

xcore vdd 0 vinp vout vout vbn vbnc vbp vbpc range tidbuf_core

* loads on VOUT
xcomp vdd 0 vout vth 0 0 decision tidbuf_comp
vth vth 0 {vref - 0.01}
cline vout 0 {cload}

.control
noise v(vout) vsrc dec 40 10 100k
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
.end
