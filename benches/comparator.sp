* comparator decision time at 5 mV overdrive on the string's own taps
* Comparators 1, 4, 5 and 8 decide 150 mV the other way at the seventh strobe and 5 mV past
* their ideal thresholds at the eighth. Each has its one-eighth share of the input, and the
* other four sit 150 mV clear of their thresholds so that DONE comes.
.param period = 31.25u
.param tswitch = {7*period + 0.1*period}

* SUPPLY AND REFERENCES (power-up from 0 V in 1 us)
Vdd VDD 0 pwl(0 0 1u {vdd})
Vrefp REFPS 0 pwl(0 0 1u {vrefp})
Vrefn REFNS 0 pwl(0 0 1u {vrefn})
Vcm CMS 0 pwl(0 0 1u {vcm})
Rrefp REFPS VREFP 1k
Rrefn REFNS VREFN 1k
Rcm CMS VCM 1k
Crefp VREFP 0 10p
Crefn VREFN 0 10p
Ccm VCM 0 10p

* CLOCK (2 ns edges through 1 kOhm, high in the second half of each period)
Vclk CLKS 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk CLKS CLK 1k

* ONE SLICE
.subckt slice REFP REFN STROBE Q DEC VDD first=0 second=0
Vinp INPS 0 pwl(0 0 1u {vcm+first/2} {tswitch} {vcm+first/2} {tswitch+1u} {vcm+second/2})
Vinn INNS 0 pwl(0 0 1u {vcm-first/2} {tswitch} {vcm-first/2} {tswitch+1u} {vcm-second/2})
Rinp INPS INP 160k
Rinn INNS INN 160k
Cinp INP 0 62.5f
Cinn INN 0 62.5f
XDUT INP INN REFP REFN STROBE OUTP OUTN VDD 0 cmp
XLATCH OUTP OUTN Q QB DEC VDD 0 srlatch
CQ Q 0 10f
CQB QB 0 10f
.ends slice

* STRING, PHASES AND SLICES
XREF VREFP VREFN VCM PH1 PH1B PH2 PH2B RP1 RP2 RP3 RP4 RP5 RP6 RP7 RP8
+ RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 VDD 0 csref
XPG CLK DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 PH1 PH1B PH2 PH2B STROBE STROBEB VDD 0 phasegen
XS1 RP1 RN1 STROBE Q1 DEC1 VDD slice first=-0.375 second=-0.530
XS2 RP2 RN2 STROBE Q2 DEC2 VDD slice first=-0.225 second=-0.225
XS3 RP3 RN3 STROBE Q3 DEC3 VDD slice first=-0.075 second=-0.075
XS4 RP4 RN4 STROBE Q4 DEC4 VDD slice first=0.075 second=-0.080
XS5 RP5 RN5 STROBE Q5 DEC5 VDD slice first=-0.075 second=0.080
XS6 RP6 RN6 STROBE Q6 DEC6 VDD slice first=0.075 second=0.075
XS7 RP7 RN7 STROBE Q7 DEC7 VDD slice first=0.225 second=0.225
XS8 RP8 RN8 STROBE Q8 DEC8 VDD slice first=0.375 second=0.530

* ESTIMATED WIRE LOAD (as in the top level)
CWSTB STROBE 0 20f
CWPH1 PH1 0 30f
CWPH1B PH1B 0 30f
CWPH2 PH2 0 30f
CWPH2B PH2B 0 30f

.save v(strobe) v(vdd) v(q1) v(q4) v(q5) v(q8) v(xs1.outp) v(xs1.outn) v(xs4.outp) v(xs4.outn)
.save v(xs5.outp) v(xs5.outn) v(xs8.outp) v(xs8.outn)
.tran 0.1u {8*period + 1u} 0 0.5u

.control
run
meas tran supply find v(vdd) at=100u
let half = supply/2

* FIRST DECISIONS GO THE OTHER WAY
meas tran first_m525 find v(q1) at=210u
meas tran first_m75 find v(q4) at=210u
meas tran first_p75 find v(q5) at=210u
meas tran first_p525 find v(q8) at=210u

* SECOND STROBE
meas tran second_start when v(strobe)=half rise=1 from=230u
meas tran t_m525 when v(xs1.outn)=half rise=1 from=230u
meas tran t_m75 when v(xs4.outn)=half rise=1 from=230u
meas tran t_p75 when v(xs5.outp)=half rise=1 from=230u
meas tran t_p525 when v(xs8.outp)=half rise=1 from=230u
meas tran second_m525 find v(q1) at=250u
meas tran second_m75 find v(q4) at=250u
meas tran second_p75 find v(q5) at=250u
meas tran second_p525 find v(q8) at=250u

* Each latch must hold 1 then 0 (or 0 then 1); a flip that did not happen gives no figure.
let flipped_m525 = first_m525 > half & second_m525 < half
let flipped_m75 = first_m75 > half & second_m75 < half
let flipped_p75 = first_p75 < half & second_p75 > half
let flipped_p525 = first_p525 < half & second_p525 > half
if flipped_m525 & flipped_m75 & flipped_p75 & flipped_p525
  let decision_m525_us = (t_m525 - second_start)*1e6
  let decision_m75_us = (t_m75 - second_start)*1e6
  let decision_p75_us = (t_p75 - second_start)*1e6
  let decision_p525_us = (t_p525 - second_start)*1e6
  let decision_time_us = max(max(decision_m525_us, decision_m75_us), max(decision_p75_us, decision_p525_us))
  print decision_m525_us
  print decision_m75_us
  print decision_p75_us
  print decision_p525_us
  print decision_time_us
else
  echo "a latch did not flip at the second strobe"
end
.endc
.end
