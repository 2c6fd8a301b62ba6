Power: VDD and reference charge over five settled cycles, phase generator apart
* The top level is wired out here rather than included, so that the phase generator can run
* from its own supply source. Keep it in step with circuits/quantizer.spice.
.param period = 31.25u
.param tstart = {5*period + period/2}
.param tstop = {10*period + period/2}

* SUPPLIES AND REFERENCES (power-up from 0 V in 1 us)
Vdd VDD 0 pwl(0 0 1u {vdd})
Vddpg VDDPG 0 pwl(0 0 1u {vdd})
Vrefp REFPS 0 pwl(0 0 1u {vrefp})
Vrefn REFNS 0 pwl(0 0 1u {vrefn})
Vcm CMS 0 pwl(0 0 1u {vcm})
Rrefp REFPS VREFP 1k
Rrefn REFNS VREFN 1k
Rcm CMS VCM 1k
Crefp VREFP 0 10p
Crefn VREFN 0 10p
Ccm VCM 0 10p

* INPUT: a slow ramp from -0.5 to +0.5 V, so the decisions change from cycle to cycle
Vinp INPS 0 pwl(0 0 1u {vcm-0.25} {tstop} {vcm+0.25})
Vinn INNS 0 pwl(0 0 1u {vcm+0.25} {tstop} {vcm-0.25})
Rinp INPS VINP 20k
Rinn INNS VINN 20k
Cinp VINP 0 0.5p
Cinn VINN 0 0.5p

* CLOCK
Vclk CLKS 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk CLKS CLK 1k


* REFERENCE STRING
XREF VREFP VREFN VCM PH1 PH1B PH2 PH2B RP1 RP2 RP3 RP4 RP5 RP6 RP7 RP8
+ RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 VDD 0 csref

* COMPARATORS
XC1 VINP VINN RP1 RN1 STROBE OP1 ON1 VDD 0 cmp
XC2 VINP VINN RP2 RN2 STROBE OP2 ON2 VDD 0 cmp
XC3 VINP VINN RP3 RN3 STROBE OP3 ON3 VDD 0 cmp
XC4 VINP VINN RP4 RN4 STROBE OP4 ON4 VDD 0 cmp
XC5 VINP VINN RP5 RN5 STROBE OP5 ON5 VDD 0 cmp
XC6 VINP VINN RP6 RN6 STROBE OP6 ON6 VDD 0 cmp
XC7 VINP VINN RP7 RN7 STROBE OP7 ON7 VDD 0 cmp
XC8 VINP VINN RP8 RN8 STROBE OP8 ON8 VDD 0 cmp

* OUTPUT LATCHES
XL1 OP1 ON1 T1 TB1 DEC1 VDD 0 srlatch
XL2 OP2 ON2 T2 TB2 DEC2 VDD 0 srlatch
XL3 OP3 ON3 T3 TB3 DEC3 VDD 0 srlatch
XL4 OP4 ON4 T4 TB4 DEC4 VDD 0 srlatch
XL5 OP5 ON5 T5 TB5 DEC5 VDD 0 srlatch
XL6 OP6 ON6 T6 TB6 DEC6 VDD 0 srlatch
XL7 OP7 ON7 T7 TB7 DEC7 VDD 0 srlatch
XL8 OP8 ON8 T8 TB8 DEC8 VDD 0 srlatch

* PHASES
XPG CLK DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 PH1 PH1B PH2 PH2B STROBE STROBEB VDDPG 0 phasegen

* ESTIMATED WIRE LOAD (as in the top level)
CWINP VINP 0 10f
CWINN VINN 0 10f
CWSTB STROBE 0 20f
CWPH1 PH1 0 30f
CWPH1B PH1B 0 30f
CWPH2 PH2 0 30f
CWPH2B PH2B 0 30f
CWD1 DEC1 0 5f
CWD2 DEC2 0 5f
CWD3 DEC3 0 5f
CWD4 DEC4 0 5f
CWD5 DEC5 0 5f
CWD6 DEC6 0 5f
CWD7 DEC7 0 5f
CWD8 DEC8 0 5f
CT1 T1 0 10f
CT2 T2 0 10f
CT3 T3 0 10f
CT4 T4 0 10f
CT5 T5 0 10f
CT6 T6 0 10f
CT7 T7 0 10f
CT8 T8 0 10f

* Gear integration: trapezoidal steps ring in the source currents, and the positive part of a
* ringing current would be counted as delivered charge.
.option method=gear
.tran 0.1u {tstop + 1u} 0 0.5u
.control
run

* reference charge delivered by each source is counted at 1.8 V; charge it absorbs is not credited
let out_refp = -i(vrefp)
let out_refn = -i(vrefn)
let out_cm = -i(vcm)
let del_refp = (out_refp + abs(out_refp))/2
let del_refn = (out_refn + abs(out_refn))/2
let del_cm = (out_cm + abs(out_cm))/2
meas tran q_refp integ del_refp from=171.875u to=328.125u
meas tran q_refn integ del_refn from=171.875u to=328.125u
meas tran q_cm integ del_cm from=171.875u to=328.125u
meas tran i_vdd avg i(vdd) from=171.875u to=328.125u
meas tran i_pg avg i(vddpg) from=171.875u to=328.125u
* window: cycles 6 to 10, CLK rising at 5.5 and 10.5 periods
meas tran supply avg v(vdd) from=171.875u to=328.125u
let window = 156.25u
let reference_uw = (q_refp + q_refn + q_cm)/window*1.8*1e6
let core_uw = -i_vdd*supply*1e6
let phasegen_uw = -i_pg*supply*1e6
let power_uw = core_uw + phasegen_uw + reference_uw
print reference_uw
print core_uw
print phasegen_uw
print power_uw
.endc
.end
