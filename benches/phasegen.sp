Phase generator timing: STROBE margin, non-overlap and PH1 width
* The comparators' DEC flags are stood in for by a 20 ns RC delay of STROBE.
Vdd VDD 0 pwl(0 0 0.5u {vdd})
* power-up from 0 V, so the latches need no operating point at full supply
Vclk CLKS 0 pulse(0 {vdd} 1u 2n 2n 15.623u 31.25u)
Rclk CLKS CLK 1k
Edec DECS 0 STROBE 0 1
Rdec DECS DEC 1k
Cdec DEC 0 20p
X1 CLK DEC DEC DEC DEC DEC DEC DEC DEC PH1 PH1B PH2 PH2B STROBE STROBEB VDD 0 phasegen

* string and comparator loads
Cph1 PH1 0 300f
Cph1b PH1B 0 300f
Cph2 PH2 0 300f
Cph2b PH2B 0 300f
Cstb STROBE 0 50f

* Step limit 2 ns: half the run of 1 ns, every timing within 0.04 ns of it at tt and ff_hot.
* 5 ns moved t_nov_rise at ff_hot by 0.54 ns (doc/records.md).
.tran 1n 66u 0 2n
.control
run
meas tran supply find v(vdd) at=30u
let half = supply/2
meas tran tstrobe_fall when v(strobe)=half fall=1 from=32u
meas tran tph2_fall when v(ph2)=half fall=1 from=32u
meas tran tclk_fall when v(clk)=half fall=1 from=32u
* A PH1 that never rises has no edges to measure; its width is then 0 us.
meas tran ph1_peak max v(ph1) from=32.25u to=63.5u
if ph1_peak > half
  meas tran tph1_rise when v(ph1)=half rise=1 from=32u
  meas tran tph1_fall when v(ph1)=half fall=1 from=33u
  meas tran tph2_rise when v(ph2)=half rise=1 from=33u
  let t_nov_fall_ns = (tph1_rise - tph2_fall)*1e9
  let t_nov_rise_ns = (tph2_rise - tph1_fall)*1e9
  let ph1_width_us = (tph1_fall - tph1_rise)*1e6
  print t_nov_fall_ns
  print t_nov_rise_ns
else
  let ph1_width_us = 0
end
let strobe_margin_ns = (tph2_fall - tstrobe_fall)*1e9
meas tran ivdd avg i(vdd) from=33.25u to=64.5u
* supply power including the stand-in phase-line loads
let phasegen_nw = -ivdd*supply*1e9
print strobe_margin_ns
print ph1_width_us
print phasegen_nw
.endc
.end
