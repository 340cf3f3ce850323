tidbuf untrimmed input offset
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester on the inputs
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

.control
op
let vos_mv = (v(vout) - v(src)) * 1000
print vos_mv
.endc
.end
