* Sumanen-style dynamic comparator with outputs reset low
.subckt cmp INP INN REFP REFN STROBE OUTP OUTN VDD VSS

* INPUT AND REFERENCE PAIRS
* Sources stay at VSS through reset, so the channels already exist when the strobe fires.
XMIP X INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for random offset
XMRN X REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMIP
XMIN Y INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMIP
XMRP Y REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMIP

* LATCH
XMNP OUTP OUTN Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for latch offset
XMNN OUTN OUTP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMNP
XMPP OUTP OUTN TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the NMOS side
XMPN OUTN OUTP TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMPP

* STROBE SWITCH AND RESETS
XMT TAIL STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops little against the latch
XMRSP OUTP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset is slow
XMRSN OUTN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset is slow

* STROBE INVERTER
XMSN STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSP STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* REFERENCE INPUT CAPACITORS
* About ten times the reference device's gate capacitance, to dilute its kick into the tap.
XCRP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRN REFN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ESTIMATED WIRE LOAD
CWX X VSS 1f
CWY Y VSS 1f
CWOP OUTP VSS 2f
CWON OUTN VSS 2f
CWT TAIL VSS 0.5f
CWS STROBEB VSS 1f
CWRP REFP VSS 1f
CWRN REFN VSS 1f
CWIP INP VSS 1f
CWIN INN VSS 1f
.ends cmp
