Sequencer co-simulation in d_cosim

* Run from the project root, because sim_args names the compiled sequencer by a relative path.
* ngspice lowers the case of that path, so it must stay lower case.

.param vdd=1.2
.csparam half={vdd/2}

* Tester clock and controls behind 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50
cclk clk 0 100f

vrst rst_n_source 0 pwl(0 0 300n 0 301n {vdd} 11600n {vdd} 11601n 0 11700n 0 11701n {vdd})
rrst rst_n_source rst_n 50
crst rst_n 0 100f

vtest test_source 0 pwl(0 0 1020n 0 1021n {vdd} 6020n {vdd} 6021n 0 7020n 0 7021n {vdd})
rtest test_source test 50
ctest test 0 100f

* Comparator decision, settled opposite to the verdict until the strobe is high
* The third screen starts from a reset with TEST high, so it is unarmed and its PASS must stay 0.
vdecision decision_source 0 pwl(0 0 5080n 0 5081n {vdd} 11080n {vdd} 11081n 0 15780n 0 15781n {vdd})
rdecision decision_source decision 50
cdecision decision 0 100f

* Bridge into the sequencer
ainputs [clk rst_n test decision] [clk_d rst_n_d test_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

aseq [clk_d rst_n_d test_d decision_d] [strobe_d pass_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/tidbuf_seq_cosim.vvp"] delay=1n

aoutputs [strobe_d pass_d done_d] [strobe pass done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.control
let cosim_ok = 0
tran 0.5n 16.1u 0 1n

* Time the screens
meas tran test_first when v(test)=$&half rise=1
meas tran strobe_first when v(strobe)=$&half rise=1
meas tran strobe_first_end when v(strobe)=$&half fall=1
meas tran test_second when v(test)=$&half rise=2
meas tran strobe_second when v(strobe)=$&half rise=2
meas tran reset_release when v(rst_n)=$&half rise=2
meas tran strobe_third when v(strobe)=$&half rise=3

* Read the outputs before, after and between the screens
meas tran done_early_volts find v(done) at=5u
meas tran pass_volts find v(pass) at=5.6u
meas tran done_volts find v(done) at=5.6u
meas tran idle_pass_volts find v(pass) at=6.6u
meas tran idle_done_volts find v(done) at=6.6u
meas tran second_pass_volts find v(pass) at=11.5u
meas tran second_done_volts find v(done) at=11.5u
meas tran unarmed_pass_volts find v(pass) at=16u
meas tran unarmed_done_volts find v(done) at=16u

let strobe_delay_us = (strobe_first - test_first) * 1e6
let strobe_width_ns = (strobe_first_end - strobe_first) * 1e9
let second_strobe_delay_us = (strobe_second - test_second) * 1e6
let unarmed_strobe_delay_us = (strobe_third - reset_release) * 1e6
let done_early = done_early_volts gt half
let pass = pass_volts gt half
let done = done_volts gt half
let idle_pass = idle_pass_volts gt half
let idle_done = idle_done_volts gt half
let second_pass = second_pass_volts gt half
let second_done = second_done_volts gt half
let unarmed_pass = unarmed_pass_volts gt half
let unarmed_done = unarmed_done_volts gt half

print strobe_delay_us strobe_width_ns second_strobe_delay_us unarmed_strobe_delay_us
print done_early pass done idle_pass idle_done second_pass second_done unarmed_pass unarmed_done

* Judge the figures
let timing_ok = strobe_delay_us ge 4.0 and strobe_delay_us le 4.1 and second_strobe_delay_us ge 4.0 and second_strobe_delay_us le 4.1 and unarmed_strobe_delay_us ge 4.0 and unarmed_strobe_delay_us le 4.1 and strobe_width_ns ge 95 and strobe_width_ns le 105
let levels_ok = done_early eq 0 and pass eq 1 and done eq 1 and idle_pass eq 0 and idle_done eq 0 and second_pass eq 0 and second_done eq 1 and unarmed_pass eq 0 and unarmed_done eq 1
let cosim_ok = timing_ok and levels_ok
print cosim_ok
if cosim_ok eq 1
  quit 0
end
quit 1
.endc

.end
