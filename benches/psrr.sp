tidbuf supply rejection in unity gain
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply with the ripple, and the bench reference current
vdd vdd 0 dc {vdd} ac 1
iref 0 iref 5u
riref 0 iref 100meg

* tester on VREF_IN, referred to ground
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p

* tester levels and idle screen inputs
.include benches/tester.inc

* load range, driven from the supply when high
vrange range_src 0 dc {range * vdd} ac {range}
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

.control
op
ac dec 40 1 1g
let h = v(vout)
wrdata psrr.txt h
.endc
.end
