tidbuf supply current by block
.param vref=0.25 cload=150p range=0
.include build/cells/tidbuf_stage1.spice
.include build/cells/tidbuf_stage2.spice
.include build/cells/tidbuf_stage3.spice
.include build/cells/tidbuf_iac.spice
.include build/cells/tidbuf_range.spice
.include build/cells/tidbuf_bias.spice
.include build/cells/tidbuf_tgate.spice
.include build/cells/tidbuf_strobe.spice
.include build/cells/tidbuf_comp.spice

* one supply source per block, all at the same level
vbias vdd_bias 0 {vdd}
vstage1 vdd_stage1 0 {vdd}
vstage2 vdd_stage2 0 {vdd}
vstage3 vdd_stage3 0 {vdd}
vreplica vdd_replica 0 {vdd}
vscreen vdd_screen 0 {vdd}
iref 0 iref 5u
riref 0 iref 100meg

* tester on the inputs
vsrc src 0 {vref}
rtester src vref_in 1k
ctester vref_in 0 2p
.include benches/tester.inc

* load range, held for the run
vrange range_src 0 {range * vdd}
rrange range_src range 50

* buffer as in spice/tidbuf.spice, with the core's leaves placed here
xbias vdd_bias 0 iref vbn vbnc vbp vbpc tidbuf_bias
xtgate vdd_screen 0 vref_in vtest test vinp tidbuf_tgate
xstage1 vdd_stage1 0 vinp vout v1 vbn vbnc vbp vbpc tidbuf_stage1
xstage2 vdd_stage2 0 v1 v2 vbn tidbuf_stage2
xstage3 vdd_stage3 0 v1 v2 vout vbn vbp vb30 tidbuf_stage3
xiac 0 v1 v2 vout rac cm2 ca2 tidbuf_iac
xrange vdd_replica 0 range vbn vb30 v1 rac cm2 ca2 v1rep tidbuf_range
xstrobe vdd_screen 0 strobe strobe_local tidbuf_strobe
xcomp vdd_screen 0 vout vth strobe_local test decision tidbuf_comp
cline vout 0 {cload}

.control
tran 10n 20u
* Average over the last 5 us, as the iq bench does.
meas tran bias avg i(vbias) from=15u to=20u
meas tran stage1 avg i(vstage1) from=15u to=20u
meas tran stage2 avg i(vstage2) from=15u to=20u
meas tran stage3 avg i(vstage3) from=15u to=20u
meas tran replica avg i(vreplica) from=15u to=20u
meas tran screen avg i(vscreen) from=15u to=20u
let bias_ua = -bias * 1e6
let stage1_ua = -stage1 * 1e6
let stage2_ua = -stage2 * 1e6
let stage3_ua = -stage3 * 1e6
let replica_ua = -replica * 1e6
let screen_ua = -screen * 1e6
let total_ua = bias_ua + stage1_ua + stage2_ua + stage3_ua + replica_ua + screen_ua
print bias_ua stage1_ua stage2_ua stage3_ua replica_ua screen_ua total_ua
.endc
.end
