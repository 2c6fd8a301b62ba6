Power: VDD and reference charge over five settled cycles, phase generator apart
.include $ROOT/circuits/quantizer.spice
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

* WHOLE QUANTIZER
XQ VINP VINN VREFP VREFN VCM CLK T1 T2 T3 T4 T5 T6 T7 T8 VDD VDDPG 0 quantizer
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
