tidbuf settling screen with the sequencer co-simulated
.param vref=0.25 cload=150p range=0
.include spice/tidbuf_core.spice
.include spice/tidbuf.spice

* supply and bench reference current
vdd vdd 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester levels, VREF_IN held low during the screen
vsrc src 0 0.15
rtester src vref_in 1k
ctester vref_in 0 2p
vvtest vtest_src 0 0.35
rvtest vtest_src vtest 1k
cvtest vtest 0 2p

* Tester sample-and-hold: the threshold follows the output level held at the
* operating point with TEST high, 10 mV below for the first screen and 10 mV
* above for the second.
esense vout_copy 0 vout 0 1
vsample sample 0 pwl(0 1 50n 1 51n 0)
ssample vout_copy held sample 0 sample_switch
.model sample_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
cheld held 0 1p
ehold held_copy 0 held 0 1
vvth vth_src held_copy pwl(0 -0.01 14.5u -0.01 14.6u 0.01)
rvth vth_src vth 1k
cvth vth 0 2p

* 10 MHz clock, stopped from 14.2 to 15.5 us while TEST is low
vclk_first clk_mid 0 pulse(0 {vdd} 0.2u 1n 1n 49n 100n 140)
vclk_second clk_src clk_mid pulse(0 {vdd} 15.5u 1n 1n 49n 100n 55)
rclk clk_src clk 50
cclk clk 0 0.1p

* TEST high for each screen, and high at the operating point that sets the threshold
* Hold TEST low for 9 us before the first screen, so a part that settles slowly still starts from
* the low level. A short wait leaves such a part near the threshold, and it passes.
vtest_drive test_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 9.05u 0 9.051u {vdd}
+ 14.05u {vdd} 14.051u 0 16.05u 0 16.051u {vdd})
rtest test_src test 50
ctest test 0 0.1p
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst rst_src rst_n 50
crst rst_n 0 0.1p

* whole circuit
* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

xdut vdd 0 iref vref_in vtest test range vth vout strobe decision tidbuf
cline vout 0 {cload}

* sequencer bridges, every delay stated
ainputs [clk rst_n test decision] [clk_d rst_n_d test_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
aseq [clk_d rst_n_d test_d decision_d] [strobe_d pass_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tidbuf_seq_cosim.vvp"] delay=1n
aoutputs [strobe_d pass_d done_d] [strobe pass done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
cpass pass 0 0.1p
cdone done 0 0.1p

.control
save v(vout) v(vth) v(held) v(vdd) v(test) v(pass) v(done) v(xdut.strobe_local) v(vtest) v(vref_in)
tran 1n 21u
wrdata screen.txt v(vout) v(vth) v(xdut.strobe_local) v(pass)
let half = v(vdd)[0] / 2
let settled = v(held)[0]
let low_level = settled - (v(vtest)[0] - v(vref_in)[0])
meas tran test_first when v(test)=$&half rise=1
meas tran strobe_first when v(xdut.strobe_local)=$&half rise=1
meas tran pass_below_v find v(pass) at=13.8u
meas tran done_below_v find v(done) at=13.8u
meas tran pass_above_v find v(pass) at=20.8u
meas tran done_above_v find v(done) at=20.8u
let before = strobe_first - 2n
let after = strobe_first + 200n
meas tran vth_before find v(vth) at=$&before
meas tran vth_low min v(vth) from=$&strobe_first to=$&after
meas tran vth_high max v(vth) from=$&strobe_first to=$&after
meas tran vout_strobe find v(vout) at=$&strobe_first
let start = test_first - 2n
meas tran vout_start find v(vout) at=$&start

* Screens start at 9.05 and 16.05 us, and PASS is read after each strobe has fallen.
* The first screen counts only if the output started within 2 mV of the level that VREF_IN sets.
let pass_below = pass_below_v gt half
let pass_above = pass_above_v gt half
let done_both = (done_below_v gt half) and (done_above_v gt half)
let kick_mv = 1000 * max(abs(vth_low - vth_before), abs(vth_high - vth_before))
let error_mv = 1000 * (vout_strobe - settled)
let margin_mv = 1000 * (vout_strobe - vth_before)
let start_mv = 1000 * (vout_start - low_level)
let started = abs(start_mv) lt 2
let strobe_us = (strobe_first - test_first) * 1e6
let ok = pass_below and (not pass_above) and done_both and started
print settled pass_below pass_above done_both kick_mv error_mv margin_mv start_mv strobe_us ok
if ok
  echo "screen: PASS latched 10 mV below the settled level, and not 10 mV above"
else
  if started
    echo "screen: FAIL"
  else
    echo "screen: FAIL, the output started the screen $&start_mv mV from its low level"
  end
end
.endc
.end
