tidbuf settling of the 200 mV step into the reference line
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester steps VREF_IN 0.15 to 0.35 V and back
vsrc src 0 pwl(0 0.15 2u 0.15 2.01u 0.35 10u 0.35 10.01u 0.15)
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
tran 2n 18u
wrdata settle.txt v(src) v(vout)
wrdata supply.txt i(vdd)
.endc
.end
