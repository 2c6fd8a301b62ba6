* Set-reset latch behind one comparator, with its decision flag
.subckt srlatch S R Q QB DEC VDD VSS

* INPUT INVERTERS
* Both comparator outputs rise together to about 0.7 V before they split, which is close
* to any gate threshold at ss. The latch is therefore set only when S reads high and R reads
* low (and reset the other way), so a common-mode rise read either way does nothing.
* A held latch has S = R = 0, and every PMOS that is then off has L = 0.25 um. At ff, 70 C a
* 0.84/0.15 PMOS leaks 21 nA and a 0.42/0.15 one 2 nA, so the latch drew 56 nA; at L = 0.25 um
* each leaks under 0.02 nA. The weaker SJP and RJP also put the second inverters' trip point
* below the first ones', so no common-mode level holds both inputs of a request gate mid-rail.
XSIN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRIN RB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIP RB R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSJN SH SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSJP SH SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off when held; L also lowers the trip point
XRJN RH RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRJP RH RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSJP

* SET AND RESET REQUESTS (active low)
XSTN1 SETB SH STM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTN2 STM RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP1 SETB SH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP2 SETB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN1 RSTB RH RSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN2 RSM SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSP1 RSTB RH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSP2 RSTB SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND LATCH
* The comparator's reset level (S = R = 0) is the inactive level of both requests.
XQGN1 Q SETB QGM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQGN2 QGM QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQGP1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off when held
XQGP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off when held
XBGN1 QB RSTB BGM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBGN2 BGM Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBGP1 QB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off when held
XBGP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off when held

* DECISION FLAG
* DEC = NOR(SETB, QB) + NOR(RSTB, Q) as one OAI22 gate: high once a request is asserted
* and the latch agrees with it.
XDN1 DEC SETB DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 DEC QB DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN3 DN RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN4 DN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 DP1 SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off when held
XDP2 DEC QB DP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with XDP1, which blocks when held
XDP3 DP2 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off when held
XDP4 DEC Q DP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XDP2

* ESTIMATED WIRE LOAD
CWSETB SETB VSS 0.5f
CWRSTB RSTB VSS 0.5f
CWQ Q VSS 1f
CWQB QB VSS 1f
CWD DEC VSS 1f
.ends srlatch
