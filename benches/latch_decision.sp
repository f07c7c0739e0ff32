* Latch decision time from 1 mV
* The input steps -1 mV, +1 mV, -1 mV at the start of each clock, while STROBE is low, so that each measured
* decision follows one of the opposite sign and the RS latch changes state. STROBE rises at the middle of the clock.

.param tper = {1/fclk}
.param tedge = 50p
.param step = 1m
.param load = 10f
.param half = {vdd/2}

* Supplies and strobe
Vdd vdd 0 {vdd}
Vss vss 0 0
Vstrobe strobe 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2 - tedge} {tper})

* Differential input about the common mode
Vinp inp 0 PWL(0 {vcm - step/2} {tper - 1n} {vcm - step/2} {tper} {vcm + step/2}
+ {2*tper - 1n} {vcm + step/2} {2*tper} {vcm - step/2})
Vinn inn 0 PWL(0 {vcm + step/2} {tper - 1n} {vcm + step/2} {tper} {vcm - step/2}
+ {2*tper - 1n} {vcm - step/2} {2*tper} {vcm + step/2})

* Latch with a gate load on each output
Xdut inp inn strobe outp outn vdd vss latch
Coutp outp 0 {load}
Coutn outn 0 {load}

.tran 20p {3*tper}

* Start the RS latch in the state of the first decision, so that no output starts at half supply
.ic v(outp)=0 v(outn)={vdd}

* Strobe edge to the held output at half supply, +1 mV then -1 mV
.meas tran t_pos TRIG v(strobe) VAL={half} TD={tper} RISE=1 TARG v(outp) VAL={half} TD={tper} RISE=1
.meas tran t_neg TRIG v(strobe) VAL={half} TD={2*tper} RISE=1 TARG v(outn) VAL={half} TD={2*tper} RISE=1

* Regeneration time constant from the growth of XN - XP between 40 mV and 400 mV
.meas tran t_small WHEN par('v(xdut.xn) - v(xdut.xp)') = 0.04 RISE=1 TD={1.5*tper}
.meas tran t_large WHEN par('v(xdut.xn) - v(xdut.xp)') = 0.4 RISE=1 TD={1.5*tper}

* Held decisions near the end of the second and third strobes, +1 for OUTP high
.meas tran held_pos FIND par('v(outp) - v(outn)') AT={1.95*tper}
.meas tran held_neg FIND par('v(outp) - v(outn)') AT={2.95*tper}

* Figures
.meas tran wrong param = '(held_pos < 0) + (held_neg > 0)'
.meas tran t_pos_ns param = 't_pos * 1e9'
.meas tran t_neg_ns param = 't_neg * 1e9'
.meas tran t_ns param = 'max(t_pos, t_neg) * 1e9'
.meas tran tau_ps param = '(t_large - t_small) / ln(10) * 1e12'
.end
