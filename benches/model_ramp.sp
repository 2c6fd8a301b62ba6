* Model ramp: the whole quantizer stepped through each threshold in fine steps
.include ${header}
.include ${netlist}
.include ${root}/circuits/quantizer.spice
.param period = 31.25u

* SUPPLY AND REFERENCES (up from the start, as in the threshold search)
Vdd VDD 0 {vdd}
Vrefp REFPS 0 {vrefp}
Vrefn REFNS 0 {vrefn}
Vcm CMS 0 {vcm}
Rrefp REFPS VREFP 1k
Rrefn REFNS VREFN 1k
Rcm CMS VCM 1k
Crefp VREFP 0 10p
Crefn VREFN 0 10p
Ccm VCM 0 10p

* INPUT (loop-filter output: 20 kOhm and 0.5 pF per side)
* Each level is held from 1 us after a CLK fall until the next fall, so a strobe sees it settled.
Vinp INPS 0 pwl(${inp})
Vinn INNS 0 pwl(${inn})
Rinp INPS VINP 20k
Rinn INNS VINN 20k
Cinp VINP 0 0.5p
Cinn VINN 0 0.5p

* CLOCK (2 ns edges through 1 kOhm, high in the second half of each period)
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

* The ramp bench's numerical settings, for the same reasons (benches/ramp.sp).
.option bypass=1 xmu=0.45

* Taps at their ideal values and latches reset, so that two cycles settle the string
${start}
.control
set num_threads=1
set filetype=binary
save v(clk) v(vinp) v(vinn) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
tran 0.1u ${tstop} 0 0.5u
write ${raw} v(clk) v(vinp) v(vinn) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
.endc
.end
