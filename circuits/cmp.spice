* Sumanen-style dynamic comparator with outputs reset low
.subckt cmp INP INN REFP REFN STROBE OUTP OUTN VDD VSS

* INPUT AND REFERENCE PAIRS
* Sources stay at VSS through reset, so the channels already exist when the strobe fires.
XMIP X INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um2 for offset, weak against the latch
XMRN X REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMIP
XMIN Y INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMIP
XMRP Y REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMIP

* LATCH
XMNP LATP LATN Y VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so it conducts early in the rise
XMNN LATN LATP X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMNP
XMPP LATP LATN TAIL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slows the common-mode rise
XMPN LATN LATP TAIL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMPP

* STROBE SWITCH AND RESETS
XMT TAIL STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop against the latch PMOS
XMRSP LATP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has microseconds
XMRSN LATN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* STROBE INVERTER
XMSN STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSP STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* OUTPUT BUFFERS
* The latch nodes drive only these buffers. Loaded directly, the output latch's state-dependent
* input capacitance decided the comparator. The first stage trips high, so the common-mode rise
* of the latch nodes does not pulse both outputs.
XMB1PP BUFP LATP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-up for a high trip point
XMB1NP BUFP LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down for a high trip point
XMB1PN BUFN LATN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMB1PP
XMB1NN BUFN LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMB1NP
XMB2PP OUTP BUFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB2NP OUTP BUFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB2PN OUTN BUFN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB2NN OUTN BUFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* REFERENCE INPUT CAPACITORS
* About ten times the reference device's gate capacitance, to dilute its kick into the tap.
XCRP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCRN REFN VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ESTIMATED WIRE LOAD
CWX X VSS 1f
CWY Y VSS 1f
CWLP LATP VSS 1f
CWLN LATN VSS 1f
CWBP BUFP VSS 0.5f
CWBN BUFN VSS 0.5f
CWOP OUTP VSS 2f
CWON OUTN VSS 2f
CWT TAIL VSS 0.5f
CWS STROBEB VSS 1f
CWRP REFP VSS 1f
CWRN REFN VSS 1f
CWIP INP VSS 1f
CWIN INN VSS 1f
.ends cmp
