tidbuf load range change with the output settled
.param vref=0.25 cload=150p
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and reference current ramp together in 1 us, RANGE low
* The run starts from the ramp, never from an operating point, because a plate
* behind an open switch floats in silicon while .op ties it to a level.
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 5u)
riref 0 iref 100meg

* tester holds VREF_IN at the reference level
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p

* tester levels and idle screen inputs
.include benches/tester.inc

* RANGE rises at 80 us and falls at 90 us
* Cm2's held plate creeps for tens of us after the ramp, and the closing
* switch puts its settled offset from v1 on v1, so an earlier edge reads low.
vrange range_src 0 pwl(0 0 80u 0 80.005u {vdd} 90u {vdd} 90.005u 0)
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

.control
save v(range) v(vout)
tran 5n 100u
wrdata range.txt v(range) v(vout)
.endc
.end
