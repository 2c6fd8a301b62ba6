* Double-tail dynamic comparator with outputs reset low
.subckt cmp INP INN REFP REFN STROBE OUTP OUTN VDD VSS

* INPUT AND REFERENCE PAIRS
* Sources stay at VSS through reset, so the channels already exist when the strobe fires.
XMIP X INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 12 um2, 3.2 mV sigma of input offset from the four
XMRN X REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMIP
XMIN Y INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMIP
XMRP Y REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMIP

* INTEGRATION NODES
* DX and DY are precharged high and discharged by the pairs through the strobe switches. The
* switches cascode the pairs while X and Y are high, so their threshold mismatch matters only
* through the pairs' output conductance. At minimum length the offset sigma was 13 mV against 8 mV.
XMSX DX GATE X VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY DY GATE Y VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCX DX STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has microseconds
XMCY DY STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* Without this capacitance X rises only about 0.15 V, the pairs stay in triode and the offset
* exceeds 80 mV.
XCDX DX VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDY DY VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* LATCH
XMPIP PX DX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2: 7 mV input sigma; 16 um2 gave 4 mV at 100 fC more a decision
XMPIN PY DY VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMPIP
XMPLP LATP LATN PX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLN LATN LATP PY VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP LATP LATN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLN LATN LATP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATION GATE
* GATE = STROBE and no output high yet. Opening the strobe switches once an output rises stops
* DX and DY part-way instead of discharging them to VSS.
XMGN1 GATE STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 GATE OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN3 GATE OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP1 GP1 STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMGP2 GP2 OUTP GP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMGP3 GATE OUTN GP2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* LATCH RESET AND STROBE INVERTER
XMRSP LATP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSN LATN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* The first stage trips high, so a common-mode rise of the latch nodes does not pulse both outputs.
XMB1PP BUFP LATP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1NP BUFP LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1PN BUFN LATN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1NN BUFN LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2PP OUTP BUFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2NP OUTP BUFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2PN OUTN BUFN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2NN OUTN BUFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE INPUT CAPACITORS
XCRP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCRN REFN VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ESTIMATED WIRE LOAD
CWX X VSS 1f
CWY Y VSS 1f
CWDX DX VSS 1f
CWDY DY VSS 1f
CWPX PX VSS 0.5f
CWPY PY VSS 0.5f
CWLP LATP VSS 1f
CWLN LATN VSS 1f
CWBP BUFP VSS 0.5f
CWBN BUFN VSS 0.5f
CWOP OUTP VSS 2f
CWON OUTN VSS 2f
CWS STROBEB VSS 1f
CWG GATE VSS 1f
CWRP REFP VSS 1f
CWRN REFN VSS 1f
CWIP INP VSS 1f
CWIN INN VSS 1f
.ends cmp
