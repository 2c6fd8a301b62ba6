* Dynamic comparator: input and reference pairs under an inverter latch, outputs reset low
.subckt cmp INP INN REFP REFN STROBE OUTP OUTN VDD VSS

* INPUT AND REFERENCE PAIRS
* X sinks I(INP) + I(REFN) and Y sinks I(INN) + I(REFP), so the balance is INP - INN = REFP - REFN.
* The four share one tail: separate tails put their own current mismatch straight into the
* pairs' gain ratio, about 25 mV sigma at +-525 mV against 7 mV with one tail.
XM1 X INP S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a device for the offset
XM2 Y INN S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 X REFN S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 Y REFP S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT S TG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.5 um keeps its mismatch out of the pairs' common mode

* TAIL DRIVE
* The tail's gate rises over about 20 ns through a starved stage, so that the pairs' channels
* form slowly enough for the tap's B nodes and reference lines to supply their charge. With the
* strobe straight on the tail the tap was softer than its capacitance within the first ns, its
* differential fell half again as far as the input's, and +-525 mV sat 52 mV in at ss_cold.
* A slower edge (a 9 um2 capacitor on TG) let the solver step over the regeneration.
* TG dips to about -0.7 V at the strobe's edge while the starving device's channel forms; the
* pull-down's drain junction then passes a few fC.
XTI1N SB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1P SB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2N TG SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2P TS SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS TG VSS TS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the 20 ns edge

* LATCH
* The latch devices' mismatch reaches the input at 0.2 to 0.4 mV per mV (NMOS) and under
* 0.05 mV per mV (PMOS) on the string, so they are sized for charge: 2/1 and 1/0.5 um took
* about 50 fC a decision off the 4/1 and 4/0.5 um pair and moved no threshold by over 1.5 mV.
XMN1 A B X VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 B A Y VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* S is precharged high as well as A, B, X and Y. Left floating, it held the last cycle's highest
* gate voltage less a threshold, and a decision 150 mV the other way moved the next one by 15 mV.
XRA A STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB B STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRX X STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRY Y STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS S STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* Both latch nodes sag together before the latch resolves, to 0.6 V at the metastable point at
* ss_cold. A low-threshold NMOS under a weak PMOS puts the trip point well below that, so the
* losing output stays low and exactly one output rises.
XOPP OUTP A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPN OUTP A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP OUTN B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONN OUTN B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE CAPACITORS
* The pairs' channels still take charge from every gate in proportion to its overdrive, so the
* input and the floating tap must move alike. Without XCIP and XCIN the input moves seven times
* as far as the tap. The size was set on the search with no mismatch on the extracted string:
* 12.75 um put +-525 mV 8 mV out at ss_cold and 19 mV out at ff_hot, 14.25 um 2 mV in at
* ss_cold and 5 mV out at ff_hot.
XCIP INP VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCIN INN VSS sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* The tap's own eight units already dilute the tail's clock feedthrough; this small capacitor
* takes the strobe's edge off the gate (Capacitor-String Quantizer paper, Section II, Eq. 7).
XCRP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN REFN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ESTIMATED WIRE LOAD
CWX X VSS 1f
CWY Y VSS 1f
CWS S VSS 1f
CWTG TG VSS 0.5f
CWA A VSS 1f
CWB B VSS 1f
CWOP OUTP VSS 2f
CWON OUTN VSS 2f
CWRP REFP VSS 1f
CWRN REFN VSS 1f
CWIP INP VSS 1f
CWIN INN VSS 1f
.ends cmp
