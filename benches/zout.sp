tidbuf closed-loop output impedance in unity gain
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester on VREF_IN, referred to ground
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p

* tester levels and idle screen inputs
.include benches/tester.inc

* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

* test current into VOUT, so that v(vout) reads in ohms
itest 0 vout dc 0 ac 1

.control
op
ac dec 40 1 1g
let z = v(vout)
wrdata zout.txt z
.endc
.end
