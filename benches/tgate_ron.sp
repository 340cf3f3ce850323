* Transmission gate on-resistance
.param vhigh=0.35
.param vlow=0.15

* supply
vdd vdd 0 {vdd}

* tester levels, 1 kOhm and 2 pF each
vref ref_src 0 pwl(0 {vhigh} 2u {vhigh} 2.001u {vlow})
rref ref_src vref_in 1k
cref vref_in 0 2p
vtest test_src 0 {vhigh}
rtest test_src vtest 1k
ctest vtest 0 2p

* TEST from the tester, high between 1 and 3 us
vmode mode_src 0 pulse(0 {vdd} 1u 1n 1n 2u 10u)
rmode mode_src test 50

* device under test, loaded by the buffer input and a 1 uA probe current
xdut vdd 0 vref_in vtest test vinp tidbuf_tgate
cinp vinp 0 1.5p
iprobe vinp 0 1u

.control
tran 1n 4u

* read the pin voltages of each path
meas tran ref_on find v(vref_in) at=0.95u
meas tran inp_ref find v(vinp) at=0.95u
meas tran test_on find v(vtest) at=2.95u
meas tran inp_test find v(vinp) at=2.95u
meas tran ref_low find v(vref_in) at=3.95u
meas tran inp_low find v(vinp) at=3.95u

* report each path under one name
let probe = @iprobe[dc]
let ron_ref = (ref_on - inp_ref) / probe / 1k
let ron_test = (test_on - inp_test) / probe / 1k
let ron_low = (ref_low - inp_low) / probe / 1k
echo "ron_kohm = $&ron_ref"
echo "ron_kohm = $&ron_test"
echo "ron_low_kohm = $&ron_low"
.endc
.end
