* Comparator offset by trip-point search
.param vin=0.25

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* TEST from the tester at 100 ns behind 50 Ohm, so the latch starts each trial at FAIL
vtest_drive test_src 0 pwl(0 0 100n 0 101n {vdd})
rtest test_src test 50

* one strobe at 200 ns from a 10 MHz-class pulse behind 50 Ohm
vstrobe strobe_src 0 pulse(0 {vdd} 200n 1n 1n 99n 1u)
rstrobe strobe_src strobe_in 50
xbuf vdd 0 strobe_in strobe tidbuf_strobe

* VIN from a 1 kOhm driver on the 150 pF reference line
vvin vin_src 0 {vin}
rvin vin_src vin 1k
cvin vin 0 150p

* VTH from the tester, moved by the search
vvth vth_src 0 {vin}
rvth vth_src vth 1k
cvth vth 0 2p

* device under test, loaded by the sequencer bridge
xdut vddc 0 vin vth strobe test decision tidbuf_comp
cdec decision 0 5f

.control
* Bracket the trip point, then halve the bracket. diff is VIN - VTH, and DECISION is high once diff
* exceeds the offset. Every trial starts from an operating point at its own VTH, strobes once and
* reads DECISION after the strobe has fallen, so no trial inherits the state of the one before.
let level = @vvin[dc]
let low = -20m
let high = 20m
let trials = 11
let trial = 0
let failed = 0

while trial lt trials
  * pick the input difference
  let diff = (low + high) / 2
  if trial eq 0
    let diff = low
  end
  if trial eq 1
    let diff = high
  end

  * strobe once at this threshold
  let threshold = level - diff
  alter vvth dc = $&threshold
  tran 0.1n 400n
  meas tran decided find v(decision) at=390n
  meas tran supply find v(vdd) at=390n
  let ratio = decided / supply
  set ratio = "$&ratio"
  setplot const
  destroy all
  let shown = 1000 * diff

  * narrow the bracket
  if $ratio gt 0.9
    echo "trial $&trial: VIN - VTH $&shown mV, DECISION high"
    if trial eq 0
      echo "Error: DECISION is high at the lower bound of -20 mV"
      let failed = 1
    end
    let high = diff
  else
    if $ratio lt 0.1
      echo "trial $&trial: VIN - VTH $&shown mV, DECISION low"
      if trial eq 1
        echo "Error: DECISION is low at the upper bound of +20 mV"
        let failed = 1
      end
      let low = diff
    else
      echo "Error: DECISION sits at $ratio of the supply after trial $&trial"
      let failed = 1
    end
  end
  let trial = trial + 1
end

* report the midpoint of the last bracket
let vos_mv = 500 * (low + high)
if failed eq 0
  echo "vos_mv = $&vos_mv"
end
.endc
.end
