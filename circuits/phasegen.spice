* Non-overlapping phases, comparator strobe and DONE handshake
.subckt phasegen CLK DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 PH1 PH1B PH2 PH2B STROBE STROBEB VDD VSS

* CLOCK INPUT
XCN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DONE = DEC1..DEC8 all high
XAN1 NA DEC1 NA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2 NA1 DEC2 NA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN3 NA2 DEC3 NA3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN4 NA3 DEC4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP1 NA DEC1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP2 NA DEC2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP3 NA DEC3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP4 NA DEC4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 NB DEC5 NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 NB1 DEC6 NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN3 NB2 DEC7 NB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN4 NB3 DEC8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 NB DEC5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 NB DEC6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP3 NB DEC7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP4 NB DEC8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1 DONE NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 DONE NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 DONEP NA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP2 DONE NB DONEP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DONE LATCH
* E is set by DONE while CLK is high and cleared while CLK is low, so that STROBE stays low
* after the comparators reset and DONE drops again.
XEN1 E CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 E EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP1 EP1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEP2 E EB EP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN1 EB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 EB E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP1 EP2 DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2 EB E EP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DONE DELAY (starved, as the request delay)
* Keeps STROBE up for a few ns after DONE, so every comparator's decision stands at its
* outputs for that long rather than for a fraction of a ns.
XES1A ESPA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES1B ESPB VSS ESPA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES1C ESPC VSS ESPB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES1D ESP1 VSS ESPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP3 ED1 E ESP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN3 ED1 E ESN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES2A ESNA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES2B ESNB VDD ESNA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES2C ESNC VDD ESNB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES2D ESN1 VDD ESNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEC1 ED1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XES3 ESP2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP4 ED ED1 ESP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN4 ED ED1 ESN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XES4 ESN2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN5 EDB ED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP5 EDB ED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STROBE = CLK and not ED
XSN1 STROBEB0 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 STROBEB0 ED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1 SP1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 STROBEB0 ED SP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* STROBEB0 is the NOR output (active high); two inverters drive the eight comparators
XSN3 STROBEB STROBEB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3 STROBEB STROBEB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN4 STROBE STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L = 0.18 against leakage, 1.2 times wider for the same edge
XSP4 STROBE STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.5858 as=0.5858 pd=4.62 ps=4.62

* RESET REQUEST = CLK and ED
XRN1 REQ CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 REQ EDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1 RP1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 REQ EDB RP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REQUEST DELAY
* Holds PH2 at least 10 ns past the fall of STROBE, so the comparators are reset before the
* taps are released. The first stage of each delay is starved by four L = 15 um devices in series (L = 20 um gives
* NaN at ss), the second by one L = 15 um device to keep its crowbar current small, and its slow node
* drives only the next starved stage.
XQS1A QSPA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS1B QSPB VSS QSPA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS1C QSPC VSS QSPB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS1D QSP1 VSS QSPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP1 QD1 REQ QSP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN1 QD1 REQ QSN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS2A QSNA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS2B QSNB VDD QSNA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS2C QSNC VDD QSNB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS2D QSN1 VDD QSNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQC1 QD1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XQS3 QSP2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP2 REQD QD1 QSP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN2 REQD QD1 QSN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS4 QSN2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN3 REQDB REQD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP3 REQDB REQD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NON-OVERLAP
* P2 = NOR(REQD, PH1 delayed), P1 = NOR(REQDB, PH2 delayed); the delayed phases are taken
* from the output drivers, so t_nov is counted at the switches' gates.
XMN1 P2 REQD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 P2 P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 MP1 REQD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 P2 P1D MP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 P1 REQDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 P1 P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 MP2 REQDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 P1 P2D MP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PH1 DELAY (starved, as the request delay)
XTS1A TSPA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS1B TSPB VSS TSPA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS1C TSPC VSS TSPB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS1D TSP1 VSS TSPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 TD1 PH1 TSP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 TD1 PH1 TSN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS2A TSNA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS2B TSNB VDD TSNA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS2C TSNC VDD TSNB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS2D TSN1 VDD TSNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC1 TD1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTS3 TSP2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 P1D TD1 TSP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 P1D TD1 TSN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS4 TSN2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PH2 DELAY (starved, as the request delay)
XUS1A USPA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS1B USPB VSS USPA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS1C USPC VSS USPB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS1D USP1 VSS USPC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP1 UD1 PH2 USP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN1 UD1 PH2 USN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS2A USNA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS2B USNB VDD USNA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS2C USNC VDD USNB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS2D USN1 VDD USNC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUC1 UD1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XUS3 USP2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2 P2D UD1 USP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUN2 P2D UD1 USN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS4 USN2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PHASE DRIVERS
* Each phase line carries about 0.3 pF of switch gates in the string, so the last stage is
* sized for edges of a few ns there.
* Each complement must switch with its phase. An inverter after PH1 made PH1B lag by 0.4 ns at
* ff_hot, and while the PMOS half of each reset switch was still on, the NMOS half's channel
* charge spread over the whole tap instead of splitting against its dummy. PH2B lagged PH2 in
* the same way and left charge on B at the end of redistribution. Both drivers of a phase
* therefore follow its first inverter through two stages, an always-on transmission gate
* matching the extra inverter of the complement's path.
* Every driver PMOS is 0.18 long and 1.2 times wider. An off pfet_01v8 at L = 0.15 leaks about
* 24 nA/um at ff_hot and 0.7 nA/um at L = 0.18; the wider gate keeps the rise times within 4 %
* and each phase's skew against its complement within 50 ps of the L = 0.15 drivers.
XON1 PH1B0 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP1 PH1B0 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XOT1 PH1B0 VDD PH1BD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1 PH1B0 VSS PH1BD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON7 P1D0 PH1B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP7 P1D0 PH1B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
XON2 PH1 PH1BD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOP2 PH1 PH1BD VDD VDD sky130_fd_pr__pfet_01v8 w=4.03 l=0.18 ad=1.169 as=1.169 pd=8.64 ps=8.64
XON3 PH1B P1D0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOP3 PH1B P1D0 VDD VDD sky130_fd_pr__pfet_01v8 w=4.03 l=0.18 ad=1.169 as=1.169 pd=8.64 ps=8.64
XON4 PH2B0 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP4 PH2B0 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XOT2 PH2B0 VDD PH2BD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2 PH2B0 VSS PH2BD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON8 P2D0 PH2B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP8 P2D0 PH2B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
XON5 PH2 PH2BD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOP5 PH2 PH2BD VDD VDD sky130_fd_pr__pfet_01v8 w=4.03 l=0.18 ad=1.169 as=1.169 pd=8.64 ps=8.64
XON6 PH2B P2D0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOP6 PH2B P2D0 VDD VDD sky130_fd_pr__pfet_01v8 w=4.03 l=0.18 ad=1.169 as=1.169 pd=8.64 ps=8.64

* ESTIMATED WIRE LOAD
CWCLK CLKB VSS 1f
CWDONE DONE VSS 2f
CWE E VSS 1f
CWEB EB VSS 1f
CWREQ REQ VSS 1f
CWP1 P1 VSS 1f
CWP2 P2 VSS 1f
CWPH1BD PH1BD VSS 1f
CWP1D0 P1D0 VSS 1f
CWPH2BD PH2BD VSS 1f
CWP2D0 P2D0 VSS 1f
.ends phasegen
