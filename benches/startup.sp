Start-up: power-up from 0 V with every tap at 0 V, input held at +150 mV
.include $ROOT/circuits/quantizer.spice
.param period = 31.25u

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

* INPUT between the +75 and +225 mV thresholds, so the right code is 5
Vinp INPS 0 pwl(0 0 1u {vcm+0.075})
Vinn INNS 0 pwl(0 0 1u {vcm-0.075})
Rinp INPS VINP 20k
Rinn INNS VINN 20k
Cinp VINP 0 0.5p
Cinn VINN 0 0.5p

* CLOCK
Vclk CLKS 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk CLKS CLK 1k

XQ VINP VINN VREFP VREFN VCM CLK T1 T2 T3 T4 T5 T6 T7 T8 VDD VDD 0 quantizer
CT1 T1 0 10f
CT2 T2 0 10f
CT3 T3 0 10f
CT4 T4 0 10f
CT5 T5 0 10f
CT6 T6 0 10f
CT7 T7 0 10f
CT8 T8 0 10f

* Device bypass took a third off this bench at tt for the same count of cycles
* (doc/records.md); the taps and power benches keep it off. xmu=0.45 damps the trapezoidal
* ringing that once flipped an idle latch with bypass on (doc/design_notes.md).
.option bypass=1 xmu=0.45
.tran 0.1u {17*period + period/2} 0 0.5u
.control
set filetype=binary
save v(clk) v(vdd) v(vrefp) v(vrefn) v(vcm) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(xq.rp1) v(xq.rp2) v(xq.rp3) v(xq.rp4) v(xq.rp5) v(xq.rp6) v(xq.rp7) v(xq.rp8)
+ v(xq.rn1) v(xq.rn2) v(xq.rn3) v(xq.rn4) v(xq.rn5) v(xq.rn6) v(xq.rn7) v(xq.rn8)
run
write startup.raw v(clk) v(vdd) v(vrefp) v(vrefn) v(vcm) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(xq.rp1) v(xq.rp2) v(xq.rp3) v(xq.rp4) v(xq.rp5) v(xq.rp6) v(xq.rp7) v(xq.rp8)
+ v(xq.rn1) v(xq.rn2) v(xq.rn3) v(xq.rn4) v(xq.rn5) v(xq.rn6) v(xq.rn7) v(xq.rn8)
.endc
.end
