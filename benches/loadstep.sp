tidbuf load step on the reference line
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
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

* 100 uA sourced from 5 to 15 us, then sunk from 25 to 35 us, 10 ns edges
vsense vout load 0
iload load 0 pwl(0 0 5u 0 5.01u 100u 15u 100u 15.01u 0 25u 0 25.01u -100u 35u -100u 35.01u 0)

.control
save v(vout) i(vsense)
tran 2n 45u
wrdata loadstep.txt v(vout)
wrdata loadcurrent.txt i(vsense)
.endc
.end
