* Comparator resolution, kickback and idle current
.param vin=0.25
.param overdrive=2m

* supplies, the comparator on its own source
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* TEST from the tester at 200 ns behind 50 Ohm, low again from 3.7 to 3.8 us
vtest_drive test_src 0 pwl(0 0 200n 0 201n {vdd} 3.7u {vdd} 3.701u 0 3.8u 0 3.801u {vdd})
rtest test_src test 50

* strobes at 0.5, 1.5, 2.5 and 3.5 us from a 10 MHz-class pulse behind 50 Ohm
vstrobe strobe_src 0 pulse(0 {vdd} 500n 1n 1n 99n 1u)
rstrobe strobe_src strobe_in 50
xbuf vdd 0 strobe_in strobe tidbuf_strobe

* VIN from a 1 kOhm driver on the 150 pF reference line
vvin vin_src 0 {vin}
rvin vin_src vin 1k
cvin vin 0 150p

* VTH from the tester, above VIN, then below, above and below again
vvth vth_src 0 pwl(0 {vin+overdrive} 1u {vin+overdrive} 1.001u {vin-overdrive} 2u {vin-overdrive} 2.001u {vin+overdrive}
+ 3u {vin+overdrive} 3.001u {vin-overdrive})
rvth vth_src vth 1k
cvth vth 0 2p

* device under test, loaded by the sequencer bridge
xdut vddc 0 vin vth strobe test decision tidbuf_comp
cdec decision 0 5f

.control
tran 0.05n 4u
meas tran supply find v(vdd) at=10n
let half = 0.5 * supply

* check the decision after each strobe has fallen
meas tran first find v(decision) at=0.95u
meas tran second find v(decision) at=1.95u
meas tran third find v(decision) at=2.95u
let decisions_ok = (first lt 0.1 * supply) * (second gt 0.9 * supply) * (third lt 0.1 * supply)
echo "decisions_ok = $&decisions_ok"

* check that TEST low clears a held PASS, and that it stays cleared once TEST is back
meas tran fourth find v(decision) at=3.65u
meas tran during find v(decision) at=3.79u
meas tran after find v(decision) at=3.95u
let cleared_ok = (fourth gt 0.9 * supply) * (during lt 0.1 * supply) * (after lt 0.1 * supply)
echo "cleared_ok = $&cleared_ok"

* time DECISION from the strobe at the comparator, rising and falling
meas tran resolve_rise trig v(strobe) val=$&half rise=2 targ v(decision) val=$&half rise=1 td=1.4u
meas tran resolve_fall trig v(strobe) val=$&half rise=3 targ v(decision) val=$&half fall=1 td=2.4u
let rise_ns = 1e9 * resolve_rise
let fall_ns = 1e9 * resolve_fall
echo "resolve_ns = $&rise_ns"
echo "resolve_ns = $&fall_ns"

* measure the kick on VTH while the strobe is high, up and down
meas tran vth_before find v(vth) at=1.499u
meas tran vth_max max v(vth) from=1.499u to=1.6u
meas tran vth_min min v(vth) from=1.499u to=1.6u
let kick_up = 1000 * abs(vth_max - vth_before)
let kick_down = 1000 * abs(vth_before - vth_min)
echo "kick_mv = $&kick_up"
echo "kick_mv = $&kick_down"

* measure the kick on VTH in the 100 ns after the strobe falls
meas tran vth_held find v(vth) at=1.6u
meas tran fall_max max v(vth) from=1.6u to=1.7u
meas tran fall_min min v(vth) from=1.6u to=1.7u
let fall_up = 1000 * abs(fall_max - vth_held)
let fall_down = 1000 * abs(vth_held - fall_min)
echo "kick_fall_mv = $&fall_up"
echo "kick_fall_mv = $&fall_down"

* average the idle supply current with a decision held
meas tran idle avg i(vddc) from=0.7u to=0.99u
let idle_na = -1e9 * idle
echo "idle_na = $&idle_na"
.endc
.end
