tidbuf loop gain by voltage injection
.param vref=0.25 cload=150p range=0 iload=0
.include spice/tidbuf_core.spice
.include build/cells/tidbuf_bias.spice
.include build/cells/tidbuf_tgate.spice
.include build/cells/tidbuf_comp.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester on VREF_IN
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p

* buffer with the loop opened at the inverting input
xbias vdd 0 iref vbn vbnc vbp vbpc tidbuf_bias
xtgate vdd 0 vref_in vtest 0 vinp tidbuf_tgate
vtest vtest 0 0.35
* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

xcore vdd 0 vinp inm vout vbn vbnc vbp vbpc range tidbuf_core
vinj inm vout dc 0 ac 1

* loads on VOUT
xcomp vdd 0 vout vth 0 0 decision tidbuf_comp
vth vth 0 {vref - 0.01}
cline vout 0 {cload}
* held load, sourced by the buffer when positive
iload vout 0 {iload}

.control
op
ac dec 40 0.01 1g
* Return ratio of the opened loop, positive at DC.
let t = -v(vout)/v(inm)
wrdata loop.txt t
.endc
.end
