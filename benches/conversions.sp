* Comparator over back-to-back conversions from power-up
* The comparator holds the decision bench's input network and clock. The operating point is taken with RESET low,
* so no switch has set the inner inputs, as at power-up. Then several conversions follow back to back, each a RESET
* of three clocks less a quarter and seven decisions: +1 mV, -FS, +1 mV, +FS, -1 mV, -FS, +FS, each input at a
* falling edge of STROBE, half a clock before the strobe that decides it. Each full-scale input follows a decision
* of the opposite sign, and each 1 mV input follows a full-scale one. The last +FS stays on the bottom plates into
* the next RESET, and the input returns to zero once RESET has risen.

.param tper = {1/fclk}
.param tedge = 100p
.param half = {vdd/2}
.param fs = {vref_top - vref_bot}
.param step = 1m
.param treset = {3*tper - tper/4}
.param tconv = {10*tper}
.param conversions = 3

* Top-plate load: the array's 2.54 pF and its wiring, and the switch resistance that settles it in 120 ns
.param cload = 2.7p
.param rswitch = 4.4k

* Supplies, common mode, bias and clocks
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {vcm}
Ibias vdd ibias {5u*ibias_scale}
Vstrobe strobe 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Vreset reset 0 PULSE(0 {vdd} 0 {tedge} {tedge} {treset - tedge} {tconv})

* Differential input of each conversion, one pulse a decision in series, applied to the bottom plates about the
* common mode. Each pulse falls while the next rises; the last lasts into the next RESET.
Vinput0 dif in1 PULSE(0 {step} {3*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput1 in1 in2 PULSE(0 {-fs} {4*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput2 in2 in3 PULSE(0 {step} {5*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput3 in3 in4 PULSE(0 {fs} {6*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput4 in4 in5 PULSE(0 {-step} {7*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput5 in5 in6 PULSE(0 {-fs} {8*tper} {tedge} {tedge} {tper - tedge} {tconv})
Vinput6 in6 0 PULSE(0 {fs} {9*tper} {tedge} {tedge} {tper + tedge} {tconv})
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

* Hand the timing to the control section
.csparam tper = {tper}
.csparam tedge = {tedge}
.csparam tconv = {tconv}
.csparam treset = {treset}
.csparam half = {half}
* The control section would read a name vcm as the node's vector, so the level has a name of its own
.csparam restore = {vcm}
.csparam conversions = {conversions}

.tran 0.1n {conversions*tconv}

.control
run

* Refuse a transient that stopped short, where every reading after its end would be stale
let finish = time[length(time) - 1]
let planned = conversions * tconv
if finish < planned * 0.999
  echo Error: the transient stopped at $&finish s, before $&planned s
end

* Expected sign of each decision, +1 for OUTP high
let expected = vector(7)
let expected[0] = 1
let expected[1] = -1
let expected[2] = 1
let expected[3] = 1
let expected[4] = -1
let expected[5] = -1
let expected[6] = 1

let wrong = 0
let slowest = 0
let error = 0
let conversion = 0
while conversion < conversions
  let start = conversion * tconv

  * Read each inner input 1 ns before RESET falls. The control section prints a time to six digits, which puts a
  * reading at the edge itself up to 0.1 ns late, inside the fall, where the switches' charge moves each input.
  let at = start + treset - 1e-9
  meas tran g2p FIND v(xdut.g2p) AT=$&at
  meas tran g2n FIND v(xdut.g2n) AT=$&at
  meas tran g3p FIND v(xdut.g3p) AT=$&at
  meas tran g3n FIND v(xdut.g3n) AT=$&at
  meas tran g4p FIND v(xdut.g4p) AT=$&at
  meas tran g4n FIND v(xdut.g4n) AT=$&at
  let number = conversion + 1
  echo g2p_V_reset$&number = $&g2p
  echo g2n_V_reset$&number = $&g2n
  echo g3p_V_reset$&number = $&g3p
  echo g3n_V_reset$&number = $&g3n
  echo g4p_V_reset$&number = $&g4p
  echo g4n_V_reset$&number = $&g4n
  let levels = vector(6)
  let levels[0] = g2p
  let levels[1] = g2n
  let levels[2] = g3p
  let levels[3] = g3n
  let levels[4] = g4p
  let levels[5] = g4n
  let largest = vecmax(abs(levels - restore))
  if largest > error
    let error = largest
  end

  * Count wrong held decisions, each read just before the falling edge after its strobe
  let previous = 0
  let decision = 0
  while decision < 7
    let edge = start + (3 + decision)*tper
    let at = edge + 0.95*tper
    meas tran heldp FIND v(outp) AT=$&at
    meas tran heldn FIND v(outn) AT=$&at
    let held = heldp - heldn
    let sign = expected[decision]
    if held * sign <= 0
      let wrong = wrong + 1
    end

    * Time the 1 mV decisions that follow a full-scale one of the opposite sign, STROBE to the held output, each at
    * half supply. Where either decision is wrong the output has no edge to time, and the whole half clock counts.
    if (decision = 2) | (decision = 4)
      let strobe = edge + tper/2 + tedge/2
      let taken = tper/2
      if (held * sign > 0) & (previous * sign < 0)
        if sign > 0
          meas tran crossing WHEN v(outp)=$&half RISE=1 FROM=$&strobe TO=$&at
        else
          meas tran crossing WHEN v(outn)=$&half RISE=1 FROM=$&strobe TO=$&at
        end
        let taken = crossing - strobe
      end
      if taken > slowest
        let slowest = taken
      end
    end
    let previous = held
    let decision = decision + 1
  end
  let conversion = conversion + 1
end

* Figures
let t_ns = slowest * 1e9
let reset_error_mV = error * 1000
print wrong
print t_ns
print reset_error_mV
.endc
.end
