* Threshold search: eight comparators bisected at once in one transient
.include ${header}
.include ${netlist}
.param ${thetas}

* SUPPLY AND REFERENCES (up from the start; power-up is the start-up bench's)
Vdd VDD 0 {vdd}
Vrefp REFP_SRC 0 {vrefp}
Rrefp REFP_SRC VREFP 1k
Crefp VREFP 0 10p
Vrefn REFN_SRC 0 {vrefn}
Rrefn REFN_SRC VREFN 1k
Crefn VREFN 0 10p
Vvcm VCM_SRC 0 {vcm}
Rvcm VCM_SRC VCM 1k
Cvcm VCM 0 10p

* CLOCK (high for the first half of each cycle)
Vclk CLK_SRC 0 pulse(0 {vdd} ${delay} 2n 2n ${high} ${period})
Rclk CLK_SRC CLK 1k

* STRING AND PHASES
XPG CLK DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 PH1 PH1B PH2 PH2B STROBE STROBEB VDD 0 phasegen
XREF VREFP VREFN VCM PH1 PH1B PH2 PH2B RP1 RP2 RP3 RP4 RP5 RP6 RP7 RP8
+ RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 VDD 0 csref

* BISECTION STEPS
* Step size over window length, so that each window moves an ERR node by one step (in V).
* The last step takes every ERR node to the middle of its final bracket.
Vstep STEP 0 pwl(${schedule})

* CHECK STROBES
* The same offset on every input after the search, above then below each found threshold.
* A comparator whose decision follows its last one rather than its input fails here.
Vprobe PROBE 0 pwl(${probe})

* SLICE 1
Bsp1 SP1 0 V = {vcm + theta1/2} + (v(err1) + v(probe))/2
Rsp1 SP1 INP1 160k
Cin1p INP1 0 62.5f
Bsn1 SN1 0 V = {vcm - theta1/2} - (v(err1) + v(probe))/2
Rsn1 SN1 INN1 160k
Cin1n INN1 0 62.5f
XC1 INP1 INN1 RP1 RN1 STROBE OUTP1 OUTN1 VDD 0 cmp
XL1 OUTP1 OUTN1 Q1 QB1 DEC1 VDD 0 srlatch
CQ1 Q1 0 10f
Berr1 0 ERR1 I = v(step) * (v(q1) > {vdd/2} ? -1 : 1)
Cerr1 ERR1 0 1
Rerr1 ERR1 0 1e12

* SLICE 2
Bsp2 SP2 0 V = {vcm + theta2/2} + (v(err2) + v(probe))/2
Rsp2 SP2 INP2 160k
Cin2p INP2 0 62.5f
Bsn2 SN2 0 V = {vcm - theta2/2} - (v(err2) + v(probe))/2
Rsn2 SN2 INN2 160k
Cin2n INN2 0 62.5f
XC2 INP2 INN2 RP2 RN2 STROBE OUTP2 OUTN2 VDD 0 cmp
XL2 OUTP2 OUTN2 Q2 QB2 DEC2 VDD 0 srlatch
CQ2 Q2 0 10f
Berr2 0 ERR2 I = v(step) * (v(q2) > {vdd/2} ? -1 : 1)
Cerr2 ERR2 0 1
Rerr2 ERR2 0 1e12

* SLICE 3
Bsp3 SP3 0 V = {vcm + theta3/2} + (v(err3) + v(probe))/2
Rsp3 SP3 INP3 160k
Cin3p INP3 0 62.5f
Bsn3 SN3 0 V = {vcm - theta3/2} - (v(err3) + v(probe))/2
Rsn3 SN3 INN3 160k
Cin3n INN3 0 62.5f
XC3 INP3 INN3 RP3 RN3 STROBE OUTP3 OUTN3 VDD 0 cmp
XL3 OUTP3 OUTN3 Q3 QB3 DEC3 VDD 0 srlatch
CQ3 Q3 0 10f
Berr3 0 ERR3 I = v(step) * (v(q3) > {vdd/2} ? -1 : 1)
Cerr3 ERR3 0 1
Rerr3 ERR3 0 1e12

* SLICE 4
Bsp4 SP4 0 V = {vcm + theta4/2} + (v(err4) + v(probe))/2
Rsp4 SP4 INP4 160k
Cin4p INP4 0 62.5f
Bsn4 SN4 0 V = {vcm - theta4/2} - (v(err4) + v(probe))/2
Rsn4 SN4 INN4 160k
Cin4n INN4 0 62.5f
XC4 INP4 INN4 RP4 RN4 STROBE OUTP4 OUTN4 VDD 0 cmp
XL4 OUTP4 OUTN4 Q4 QB4 DEC4 VDD 0 srlatch
CQ4 Q4 0 10f
Berr4 0 ERR4 I = v(step) * (v(q4) > {vdd/2} ? -1 : 1)
Cerr4 ERR4 0 1
Rerr4 ERR4 0 1e12

* SLICE 5
Bsp5 SP5 0 V = {vcm + theta5/2} + (v(err5) + v(probe))/2
Rsp5 SP5 INP5 160k
Cin5p INP5 0 62.5f
Bsn5 SN5 0 V = {vcm - theta5/2} - (v(err5) + v(probe))/2
Rsn5 SN5 INN5 160k
Cin5n INN5 0 62.5f
XC5 INP5 INN5 RP5 RN5 STROBE OUTP5 OUTN5 VDD 0 cmp
XL5 OUTP5 OUTN5 Q5 QB5 DEC5 VDD 0 srlatch
CQ5 Q5 0 10f
Berr5 0 ERR5 I = v(step) * (v(q5) > {vdd/2} ? -1 : 1)
Cerr5 ERR5 0 1
Rerr5 ERR5 0 1e12

* SLICE 6
Bsp6 SP6 0 V = {vcm + theta6/2} + (v(err6) + v(probe))/2
Rsp6 SP6 INP6 160k
Cin6p INP6 0 62.5f
Bsn6 SN6 0 V = {vcm - theta6/2} - (v(err6) + v(probe))/2
Rsn6 SN6 INN6 160k
Cin6n INN6 0 62.5f
XC6 INP6 INN6 RP6 RN6 STROBE OUTP6 OUTN6 VDD 0 cmp
XL6 OUTP6 OUTN6 Q6 QB6 DEC6 VDD 0 srlatch
CQ6 Q6 0 10f
Berr6 0 ERR6 I = v(step) * (v(q6) > {vdd/2} ? -1 : 1)
Cerr6 ERR6 0 1
Rerr6 ERR6 0 1e12

* SLICE 7
Bsp7 SP7 0 V = {vcm + theta7/2} + (v(err7) + v(probe))/2
Rsp7 SP7 INP7 160k
Cin7p INP7 0 62.5f
Bsn7 SN7 0 V = {vcm - theta7/2} - (v(err7) + v(probe))/2
Rsn7 SN7 INN7 160k
Cin7n INN7 0 62.5f
XC7 INP7 INN7 RP7 RN7 STROBE OUTP7 OUTN7 VDD 0 cmp
XL7 OUTP7 OUTN7 Q7 QB7 DEC7 VDD 0 srlatch
CQ7 Q7 0 10f
Berr7 0 ERR7 I = v(step) * (v(q7) > {vdd/2} ? -1 : 1)
Cerr7 ERR7 0 1
Rerr7 ERR7 0 1e12

* SLICE 8
Bsp8 SP8 0 V = {vcm + theta8/2} + (v(err8) + v(probe))/2
Rsp8 SP8 INP8 160k
Cin8p INP8 0 62.5f
Bsn8 SN8 0 V = {vcm - theta8/2} - (v(err8) + v(probe))/2
Rsn8 SN8 INN8 160k
Cin8n INN8 0 62.5f
XC8 INP8 INN8 RP8 RN8 STROBE OUTP8 OUTN8 VDD 0 cmp
XL8 OUTP8 OUTN8 Q8 QB8 DEC8 VDD 0 srlatch
CQ8 Q8 0 10f
Berr8 0 ERR8 I = v(step) * (v(q8) > {vdd/2} ? -1 : 1)
Cerr8 ERR8 0 1
Rerr8 ERR8 0 1e12

* Device bypass took a fifth to a quarter off this bench. Every threshold stayed within 0.5 mV
* of the search without it at tt and ss_cold, and of a search at trtol=0.5 at ss_hot
* (doc/records.md). The taps and power benches keep it off. xmu=0.45 damps the trapezoidal
* ringing that once flipped an idle latch with bypass on (doc/design_notes.md).
.option bypass=1 xmu=0.45

* Each ERR node hangs on 1 F and 1 TOhm alone, so the operating point leaves it wherever the
* solver's current tolerance allows (0.49 mV once, at ss_hot sample 4). It starts at zero.
.ic v(ERR1)=0 v(ERR2)=0 v(ERR3)=0 v(ERR4)=0 v(ERR5)=0 v(ERR6)=0 v(ERR7)=0 v(ERR8)=0

* Every latch starts reset, so the operating point at full supply has one state to find.
.ic v(Q1)=0 v(QB1)={vdd} v(Q2)=0 v(QB2)={vdd} v(Q3)=0 v(QB3)={vdd} v(Q4)=0 v(QB4)={vdd}
.ic v(Q5)=0 v(QB5)={vdd} v(Q6)=0 v(QB6)={vdd} v(Q7)=0 v(QB7)={vdd} v(Q8)=0 v(QB8)={vdd}

* TAPS START AT THEIR IDEAL VALUES
* From there two cycles bring every tap within 0.2 mV of its fixed point, as four did from 0 V,
* and the search starts two cycles sooner (doc/records.md).
.ic v(RP1)={vcm + theta1/2} v(RN1)={vcm - theta1/2} v(RP2)={vcm + theta2/2} v(RN2)={vcm - theta2/2} v(RP3)={vcm + theta3/2} v(RN3)={vcm - theta3/2} v(RP4)={vcm + theta4/2} v(RN4)={vcm - theta4/2}
.ic v(RP5)={vcm + theta5/2} v(RN5)={vcm - theta5/2} v(RP6)={vcm + theta6/2} v(RN6)={vcm - theta6/2} v(RP7)={vcm + theta7/2} v(RN7)={vcm - theta7/2} v(RP8)={vcm + theta8/2} v(RN8)={vcm - theta8/2}

.control
set num_threads=1
set filetype=binary
save ${saved}
tran ${tstep} ${tstop} 0 ${tmax}
write ${raw}
.endc
.end
