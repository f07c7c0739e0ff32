* Latch input offset by binary search
* Each step resets the latch, applies VDIFF = INP - INN, fires one strobe and reads the held outputs. After 17 steps
* over +-200 mV the interval is 3 uV wide, and its middle is the offset. The kit's mismatch gives the latch alone a
* sigma near 18 mV, so the range spans 10 sigma.

.param vdiff = 0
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

.tran 50p {0.9*tper}

.control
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
let vos_mV = (low + high) / 2 * 1000
let vos_abs_mV = abs(vos_mV)
print vos_mV
print vos_abs_mV
.endc
.end
