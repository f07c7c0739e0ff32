* Latch input offset and hysteresis by binary search
* The RS latch's held state loads XP and XN unequally, so the input at which the decision turns depends on it.
* The bench holds OUTP high, then OUTN high, before each strobe and finds the threshold in each state by a binary
* search of 17 decisions over +-200 mV (3 uV wide at the end). The offset is the middle of the two thresholds and
* the hysteresis half their distance, positive when the held state wins. The kit's mismatch gives the latch alone a
* sigma near 18 mV, so the range spans 10 sigma.

.param vdiff = 0
.param held = 1
.param tper = {1/fclk}
.param tedge = 50p
.param load = 10f

* Supplies and strobe
Vdd vdd 0 {vdd}
Vss vss 0 0
Vstrobe strobe 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2 - tedge} {tper})

* Differential input about the common mode
Vinp inp 0 {vcm + vdiff/2}
Vinn inn 0 {vcm - vdiff/2}

* Latch with a gate load on each output
Xdut inp inn strobe outp outn vdd vss latch
Coutp outp 0 {load}
Coutn outn 0 {load}

* Hold OUTP high for held = 1 and OUTN high for held = 0; without this the RS latch starts metastable
.ic v(outp)={held*vdd} v(outn)={(1 - held)*vdd}

.tran 50p {0.9*tper}

.control
let threshold = vector(2)
let state = 0
while state < 2
  alterparam held = $&state
  let low = -0.2
  let high = 0.2
  let count = 0
  while count < 17
    let middle = (low + high) / 2
    alterparam vdiff = $&middle
    reset
    run
    let last = length(time) - 1
    let decided = v(outp)[last] - v(outn)[last]
    if decided > 0
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let threshold[state] = (low + high) / 2 * 1000
  let state = state + 1
end

* Thresholds with OUTN held high (state 0) and OUTP held high (state 1)
let vos_outn_held_mV = threshold[0]
let vos_outp_held_mV = threshold[1]
let vos_mV = (threshold[0] + threshold[1]) / 2
let vos_abs_mV = abs(vos_mV)
let hysteresis_mV = (threshold[0] - threshold[1]) / 2
print vos_mV
print vos_abs_mV
print hysteresis_mV
print vos_outp_held_mV
print vos_outn_held_mV
.endc
.end
