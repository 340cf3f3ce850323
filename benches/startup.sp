tidbuf start-up from a supply ramp
.param vref=0.25 cload=150p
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
vvtest vtest_src 0 0.35
rvtest vtest_src vtest 1k
cvtest vtest 0 2p
vvth vth_src 0 {vref - 0.01}
rvth vth_src vth 1k
cvth vth 0 2p

* screen idle
vtest_drive test_src 0 0
rtest test_src test 50
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50

xdut vdd 0 iref vref_in vtest test vth vout strobe decision tidbuf
cline vout 0 {cload}

.control
tran 5n 30u
wrdata startup.txt v(vdd) v(vout)
.endc
.end
