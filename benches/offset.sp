* Comparator residual offset by binary search
* The comparator holds the decision bench's input network and clock. After one reset, a binary search of the
* differential input over +-8 mV takes 12 decisions in one transient, as in a conversion: each new input comes at a
* falling edge of STROBE, the next rising edge decides it, and the held decision is read at the following falling
* edge, where the control loop sets the next input and resumes. The final step is 4 uV. The offset is the input at
* which OUTP turns high, INP minus INN. A sample whose offset lies beyond the range decides the same way every time
* and reads the whole range with its sign, so that it fails both rows.

.param tper = {1/fclk}
.param tedge = 100p
.param t0 = {3*tper}
.param decisions = 12

* Top-plate load: the array's 2.54 pF and its wiring, and the switch resistance that settles it in 120 ns
.param cload = 2.7p
.param rswitch = 4.4k

* Supplies, common mode, bias and clocks
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Ibias vdd ibias {5u*ibias_scale}
Vstrobe strobe 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Vreset reset 0 PWL(0 {vdd} {t0 - tper/4} {vdd} {t0 - tper/4 + tedge} 0)

* Differential input, set by the search, applied to the bottom plates about the common mode
Vdiff dif 0 0
Bbottomp bottomp 0 V = {vcm} + v(dif)/2
Bbottomn bottomn 0 V = {vcm} - v(dif)/2
Rswitchp bottomp platep {rswitch}
Rswitchn bottomn platen {rswitch}
Cloadp platep inp {cload}
Cloadn platen inn {cload}

* Top-plate reset switches of the array, closed while RESET is high
Sresetp inp vcm reset 0 switch
Sresetn inn vcm reset 0 switch
.model switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e15

* Comparator with a gate load on each output
Xdut inp inn vcm ibias reset strobe outp outn vdd vss comparator
Coutp outp 0 10f
Coutn outn 0 10f

* Start the RS latch in the state of a negative decision
.ic v(outp)=0 v(outn)={vdd}

* Hand the timing to the control loop
.csparam tper = {tper}
.csparam t0 = {t0}
.csparam decisions = {decisions}

* Keep the decisions within the final step: with the default reltol the offset moves by up to 9 final steps
* between a maximum step of 1 ns and 0.1 ns, with reltol 1e-4 by at most one
.options reltol=1e-4
.tran 1n {t0 + (decisions + 1)*tper}

.control
* Search four times the limit of 2 mV either way
let range = 8e-3
let low = -range
let high = range

* Reset until the first input
* This first stop prints "doAnalyses: Too many iterations without convergence", left from the operating point's gmin
* stepping. The state at t0 is the same as in a transient that runs through without a stop.
stop when time = $&t0
run

let count = 0
while count < decisions
  * Apply the next input at a falling edge of STROBE
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  let edge = t0 + (count + 1)*tper
  stop when time = $&edge
  resume

  * Read the held decision at the following falling edge, OUTP high for an input above the offset
  let last = length(time) - 1
  let decided = v(outp)[last] - v(outn)[last]
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end

* Read the whole range where every decision went one way
let vos_mV = (low + high) / 2 * 1000
if high >= range
  let vos_mV = range * 1000
end
if low <= -range
  let vos_mV = -range * 1000
end
let vos_abs_mV = abs(vos_mV)
print vos_mV
print vos_abs_mV
.endc
.end
