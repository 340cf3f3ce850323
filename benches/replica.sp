tidbuf range replica kicked through its hold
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

* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

* 0.5 uA into the replica's v1 node at 20 us, in the low range with Cm2 on it
ikick 0 xdut.xcore.v1rep pwl(0 0 20u 0 20.01u 0.5u)

.control
save v(xdut.xcore.v1rep)
tran 2n 30u
wrdata replica.txt v(xdut.xcore.v1rep)
.endc
.end
