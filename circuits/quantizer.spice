* Whole quantizer: string, eight comparators, eight output latches and phase generator
* VDDPG supplies the phase generator alone, so that its share of the power can be measured.
.subckt quantizer VINP VINN VREFP VREFN VCM CLK T1 T2 T3 T4 T5 T6 T7 T8 VDD VDDPG VSS

* REFERENCE STRING
XREF VREFP VREFN VCM PH1 PH1B PH2 PH2B RP1 RP2 RP3 RP4 RP5 RP6 RP7 RP8
+ RN1 RN2 RN3 RN4 RN5 RN6 RN7 RN8 VDD VSS csref

* COMPARATORS
XC1 VINP VINN RP1 RN1 STROBE OP1 ON1 VDD VSS cmp
XC2 VINP VINN RP2 RN2 STROBE OP2 ON2 VDD VSS cmp
XC3 VINP VINN RP3 RN3 STROBE OP3 ON3 VDD VSS cmp
XC4 VINP VINN RP4 RN4 STROBE OP4 ON4 VDD VSS cmp
XC5 VINP VINN RP5 RN5 STROBE OP5 ON5 VDD VSS cmp
XC6 VINP VINN RP6 RN6 STROBE OP6 ON6 VDD VSS cmp
XC7 VINP VINN RP7 RN7 STROBE OP7 ON7 VDD VSS cmp
XC8 VINP VINN RP8 RN8 STROBE OP8 ON8 VDD VSS cmp

* OUTPUT LATCHES
XL1 OP1 ON1 T1 TB1 DEC1 VDD VSS srlatch
XL2 OP2 ON2 T2 TB2 DEC2 VDD VSS srlatch
XL3 OP3 ON3 T3 TB3 DEC3 VDD VSS srlatch
XL4 OP4 ON4 T4 TB4 DEC4 VDD VSS srlatch
XL5 OP5 ON5 T5 TB5 DEC5 VDD VSS srlatch
XL6 OP6 ON6 T6 TB6 DEC6 VDD VSS srlatch
XL7 OP7 ON7 T7 TB7 DEC7 VDD VSS srlatch
XL8 OP8 ON8 T8 TB8 DEC8 VDD VSS srlatch

* PHASES
XPG CLK DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 PH1 PH1B PH2 PH2B STROBE STROBEB VDDPG VSS phasegen

* ESTIMATED WIRE LOAD
* The input and strobe lines run past all eight comparators. The phase lines are drawn with
* the string, and its extracted netlist carries their wiring.
CWINP VINP VSS 10f
CWINN VINN VSS 10f
CWSTB STROBE VSS 20f
CWD1 DEC1 VSS 5f
CWD2 DEC2 VSS 5f
CWD3 DEC3 VSS 5f
CWD4 DEC4 VSS 5f
CWD5 DEC5 VSS 5f
CWD6 DEC6 VSS 5f
CWD7 DEC7 VSS 5f
CWD8 DEC8 VSS 5f
.ends quantizer
