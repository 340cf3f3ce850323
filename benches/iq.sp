tidbuf supply current in normal mode
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current, which stays off the VDD pin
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
tran 10n 20u
* Average over the last 5 us, after any start-up transient of the latch.
meas tran idd_avg avg i(vdd) from=15u to=20u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
