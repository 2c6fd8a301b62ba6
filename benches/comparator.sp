* comparator decision time at 5 mV overdrive on floating taps

* ONE CASE
* The taps float on 400 fF (eight kit units), as in the string, with only a
* 10 GOhm path to their DC value. The input is one eighth of the shared input.
.subckt case STROBESOURCE VDD theta=0 first=0 second=0
VINP INPSOURCE 0 PWL(0 {vcm+first/2} 24u {vcm+first/2} 25u {vcm+second/2})
VINN INNSOURCE 0 PWL(0 {vcm-first/2} 24u {vcm-first/2} 25u {vcm-second/2})
RINP INPSOURCE INP 160k
RINN INNSOURCE INN 160k
CINP INP 0 62.5f
CINN INN 0 62.5f

VTAPP TAPP 0 {vcm+theta/2}
VTAPN TAPN 0 {vcm-theta/2}
RTAPP TAPP REFP 10G
RTAPN TAPN REFN 10G
XCP1 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP2 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP3 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP4 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP5 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP6 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP7 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP8 REFP TAPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN1 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN2 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN3 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN4 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN5 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN6 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN7 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN8 REFN TAPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

RSTROBE STROBESOURCE STROBE 1k
VMETER VDD VDDCMP 0
XDUT INP INN REFP REFN STROBE OUTP OUTN VDDCMP 0 cmp
XLATCH OUTP OUTN Q QB DEC VDD 0 srlatch
CQ Q 0 10f
CQB QB 0 10f
.ends case

* SUPPLY AND STROBE
VDD VDD 0 {vdd}
VSTROBE STROBESOURCE 0 PULSE(0 {vdd} 1u 2n 2n 15u 31.25u)

* CASES
* The first strobe decides 150 mV the other way, the second at 5 mV overdrive.
XM525 STROBESOURCE VDD case theta=-0.525 first=-0.375 second=-0.530
XM75 STROBESOURCE VDD case theta=-0.075 first=0.075 second=-0.080
XP75 STROBESOURCE VDD case theta=0.075 first=-0.075 second=0.080
XP525 STROBESOURCE VDD case theta=0.525 first=0.375 second=0.530

.save v(strobesource) v(xm525.strobe) v(xm75.strobe) v(xp75.strobe) v(xp525.strobe)
.save v(xm525.outp) v(xm525.outn) v(xm525.q) v(xm525.qb)
.save v(xm75.outp) v(xm75.outn) v(xm75.q) v(xm75.qb)
.save v(xp75.outp) v(xp75.outn) v(xp75.q) v(xp75.qb)
.save v(xp525.outp) v(xp525.outn) v(xp525.q) v(xp525.qb)
.save v(xp75.refp) v(xp75.refn) v(xp75.inp) v(xp75.inn) i(v.xp75.vmeter)

.tran 2n 48u

* FIRST STROBE DECIDES THE OTHER WAY
.meas tran first_m525 when v(xm525.outp)={vdd/2} rise=1 td=0.5u
.meas tran first_m75 when v(xm75.outp)={vdd/2} rise=1 td=0.5u
.meas tran first_p75 when v(xp75.outn)={vdd/2} rise=1 td=0.5u
.meas tran first_p525 when v(xp525.outn)={vdd/2} rise=1 td=0.5u

* SECOND STROBE MUST FLIP THE OUTPUT LATCH
.meas tran flip_m525 when v(xm525.qb)={vdd/2} rise=1 td=30u
.meas tran flip_m75 when v(xm75.qb)={vdd/2} rise=1 td=30u
.meas tran flip_p75 when v(xp75.q)={vdd/2} rise=1 td=30u
.meas tran flip_p525 when v(xp525.q)={vdd/2} rise=1 td=30u

* DECISION TIMES
.meas tran t_m525 trig v(xm525.strobe) val={vdd/2} rise=1 td=30u targ v(xm525.outn) val={vdd/2} rise=1 td=30u
.meas tran t_m75 trig v(xm75.strobe) val={vdd/2} rise=1 td=30u targ v(xm75.outn) val={vdd/2} rise=1 td=30u
.meas tran t_p75 trig v(xp75.strobe) val={vdd/2} rise=1 td=30u targ v(xp75.outp) val={vdd/2} rise=1 td=30u
.meas tran t_p525 trig v(xp525.strobe) val={vdd/2} rise=1 td=30u targ v(xp525.outp) val={vdd/2} rise=1 td=30u

* Each time carries its case's checks, so a wrong or missing decision fails the figure.
.meas tran decision_m525_us param='1e6*t_m525 + 0*first_m525 + 0*flip_m525'
.meas tran decision_m75_us param='1e6*t_m75 + 0*first_m75 + 0*flip_m75'
.meas tran decision_p75_us param='1e6*t_p75 + 0*first_p75 + 0*flip_p75'
.meas tran decision_p525_us param='1e6*t_p525 + 0*first_p525 + 0*flip_p525'
.meas tran decision_time_us param='max(max(decision_m525_us, decision_m75_us), max(decision_p75_us, decision_p525_us))'

* CHARGE PER DECISION
* Comparator supply only, over the second strobe and its reset edge.
.meas tran supply_charge integ i(v.xp75.vmeter) from=31u to=48u
.meas tran charge_per_decision_fc param='1e15*supply_charge'

.end
