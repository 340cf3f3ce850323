* Strobe buffer edges into the comparator
.param vin=0.25

* supply
vdd vdd 0 {vdd}

* strobe from a 10 MHz pulse behind 50 Ohm
vstrobe strobe_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rstrobe strobe_src strobe_in 50

* device under test, loaded by the comparator it drives
xdut vdd 0 strobe_in strobe tidbuf_strobe

* comparator inputs, VIN from a 1 kOhm driver on the reference line, VTH and TEST from the tester
vvin vin_src 0 {vin}
rvin vin_src vin 1k
cvin vin 0 150p
vvth vth_src 0 {vin-10m}
rvth vth_src vth 1k
cvth vth 0 2p
vtest_drive test_src 0 pwl(0 0 50n 0 51n {vdd})
rtest test_src test 50
xcomp vdd 0 vin vth strobe test decision tidbuf_comp
cdec decision 0 5f

.control
tran 0.02n 500n

* time the second pulse, clear of the operating point
meas tran supply find v(vdd) at=10n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
meas tran delay_rise trig v(strobe_in) val=$&half rise=2 targ v(strobe) val=$&half rise=2
meas tran delay_fall trig v(strobe_in) val=$&half fall=2 targ v(strobe) val=$&half fall=2
meas tran rise trig v(strobe) val=$&low rise=2 targ v(strobe) val=$&high rise=2
meas tran fall trig v(strobe) val=$&high fall=2 targ v(strobe) val=$&low fall=2

* report in ns, both delays under one name
let delay_rise_ns = 1e9 * delay_rise
let delay_fall_ns = 1e9 * delay_fall
let rise_ns = 1e9 * rise
let fall_ns = 1e9 * fall
echo "delay_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
