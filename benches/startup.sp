tidbuf start-up from a supply ramp
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and reference current ramp together in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 5u)
riref 0 iref 100meg

* tester holds VREF_IN at the reference level
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p

* tester levels and idle screen inputs
.include benches/tester.inc

* load range, valid as the supply comes up
vrange range_src 0 pwl(0 0 1u {range * vdd})
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

.control
tran 5n 30u
wrdata startup.txt v(vdd) v(vout)
.endc
.end
