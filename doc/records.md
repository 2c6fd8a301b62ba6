# Recorded runs

Runs made outside CI, with the command and the commit that each was made on, and the figures
of the last clean-clone CI run. Unless a line says otherwise they are without mismatch, and
"schematic string" or "extracted string" says which capacitor string was simulated; the other
blocks are always schematics with estimated wire loads. Scratch runs were made with
`measure.search` on copies of the cells in a folder outside the repository:

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... .venv/bin/python -m measure.search

The commits 81fa5b9, 5a62d88, c592673, 3e2d948, 9160170, f310e16 and e9e903e named below were
made in a working copy whose commits were lost before they reached the repository; its files
were recovered and committed again as d28bf20 to 5ab7772, which hold the design of e9e903e.
The records made on those commits stand as they were made, and the commit names say which
design they measured; the earlier designs are no longer in the history. Commit c50477a draws
the phase lines apart from their complements and changes the extracted string; the records
that it moves are marked with it. Commit 3614837 draws every device of the string as one
finger and merges its two tap-side dummies, so the extracted string changes again; the records
made on it or after are marked with their commits (2d3fb12 adds xmu=0.45 to the ramp, start-up
and search benches).

## Comparator: thresholds with no mismatch (F1)

Search with the one-eighth share per comparator. The first line is the double-tail comparator
that was replaced; the others are the variants of the new one, in the order they were tried,
all scratch runs except where a command is named. Each figure is the threshold error in mV
(found minus ideal, at the threshold farthest off, + is outward).

| comparator | string and phase generator | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| double-tail (commit 0ab2f55) | schematic, at 0ab2f55 | -35.75 (`signoff sim`) | -28.25 (`signoff sim`) | | |
| one tail switched by STROBE, 15 um input capacitors (81fa5b9 without its neutralising devices) | schematic, before the phase drivers were matched | | -51.75 | | |
| as above with neutralising devices, 16 um (81fa5b9) | schematic, before the phase drivers were matched | +3.75 | -7.25 | -2.75 | +21.25 |
| slow tail edge, 15 um | schematic, 5a62d88 | -18.25 | -15.25 | -13.75 | -22.25 |
| slow tail edge, two starving devices, 15 um | schematic, 5a62d88, trapezoidal | search stopped: no output pulse seen | | | |
| slow tail edge, 12.75 um (c592673) | schematic, 5a62d88 | -0.75 | -1.75 | -0.75 | +3.25 |
| slow tail edge, 12.75 um (c592673) | extracted, 3e2d948 | | +8.25 (`signoff sim`) | | +19.25 |
| slow tail edge, 14.25 um | extracted, 3e2d948 | | -1.75 | | +5.25 |
| slow tail edge, 14.5 um (e9e903e, before the phase lines were redrawn) | extracted, e9e903e | -2.25 | -3.25 | | |
| slow tail edge, 14.5 um (in use) | extracted, c50477a (phase lines redrawn); search with bypass and 4 settle cycles, before its ERR nodes were started at zero (1d4631b) | -1.75 (`signoff sim`) | -3.25 (`signoff sim`) | -2.75 (`signoff sim`) | +2.75 (`signoff sim`) |
| slow tail edge, 14.5 um (in use) | extracted, 2d3fb12 (one finger a device); search with bypass, xmu=0.45 and 4 settle cycles | -1.75 (`signoff sim`) | -2.75 (`signoff sim`) | -2.25 (`signoff sim`) | +3.75 (`signoff sim`) |

The neutralising devices were dropped for their cost (0.425 uW at tt in the power bench at
81fa5b9) and for moving the drawn taps before the strobe; the slow edge with two starving
devices for the solver's steps across the regeneration (doc/design_notes.md). The design in
use has 14.5 um input capacitors, set between the two lines before it. At 2d3fb12 its
thresholds are (mV, comparators 1 to 8): tt -524.25 -375.25 -225.25 -75.75 +75.25 +225.25
+374.25 +523.25; ss_cold -524.25 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75; ss_hot
-523.75 -372.75 -223.75 -74.75 +74.25 +223.75 +372.75 +522.75; ff_hot -528.75 -377.75 -227.25
-76.25 +75.75 +227.25 +377.25 +526.75. With mismatch, see the CI section below.

## Comparator: mismatch at the slow corners (schematic string)

    signoff sim signoff/quantizer.toml search --corner ss_cold    # and ss_hot; 30 samples each

At commit c592673, with the schematic string and 12.75 um input capacitors (since changed; the
CI section has the same row on the design in use): every sample passes at both corners. The worst
is 16.25 mV at ss_cold (sample 29) and 15.75 mV at ss_hot (sample 17); the samples range from
5.75 to 16.25 mV and from 3.75 to 15.75 mV. The double-tail comparator gave 51.75 mV at
ss_cold (4 of 30 samples missed). At 81fa5b9 (neutralising devices) one ss_hot sample stopped:
comparator 3's latch changed state between two strobes with no comparator output, so the
search's own ERR node disagreed with it, and the search exited. The same sample, rerun with
the same circuit in a scratch folder, and with Gear integration, did not stop.

## Kick table, before and after (F1)

Scratch runs of the search deck at the last search step of comparators 8 and 5, with each
comparator's input and taps saved. The old comparator (from 0ab2f55) ran with the string and
phase generator of c592673 (schematic string); the new one is the design in use, e9e903e, on the
extracted string. "Input" and "taps" are the largest step of the input's and of the taps'
differential between the strobe and the first output crossing VDD/2, in mV and in % of the
threshold; "at the decision" is the step 1 ns before that crossing.

| comparator | corner | theta | input, peak | taps, peak | input at the decision | taps at the decision | decision (ns) |
|---|---|---|---|---|---|---|---|
| double-tail | tt | theta8 | +44.0 (+8.4 %) | +10.3 (+2.0 %) | -0.4 | +0.1 | 6.4 |
| double-tail | tt | theta5 | +7.4 (+10.0 %) | +1.6 (+2.2 %) | -0.2 | +0.0 | 6.3 |
| double-tail | ss_cold | theta8 | +31.8 (+6.1 %) | +7.1 (+1.4 %) | -1.5 | -0.1 | 12.8 |
| double-tail | ss_cold | theta5 | +4.8 (+6.5 %) | +1.3 (+1.8 %) | -0.0 | -0.0 | 13.4 |
| new | tt | theta8 | -48.3 (-9.2 %) | -39.7 (-7.6 %) | -47.3 | -29.1 | 19.2 |
| new | tt | theta5 | -14.3 (-19.1 %) | -5.5 (-7.3 %) | -13.9 | +1.9 | 20.2 |
| new | ss_cold | theta8 | -39.9 (-7.6 %) | -36.5 (-7.0 %) | -37.9 | -30.9 | 35.4 |
| new | ss_cold | theta5 | -9.7 (-13.0 %) | -5.2 (-6.9 %) | -7.7 | -2.4 | 33.4 |

The new comparator kicks harder, not less: its 8 um2 pairs form their channels at the strobe
and every gate drops by 7 to 19 % of its threshold. What changed is the balance. The
double-tail's input moved four to five times as far as its taps, in the same direction, and
every threshold sat 6 to 7 % in. In the new one the thresholds of these same runs are within
2.25 mV of ideal at tt and 3.25 mV at ss_cold. The step 1 ns before the output crossing is not
where the latch decides (it regenerates several ns earlier), so the columns "at the decision"
differ by more than the thresholds show. The table was not made again after c50477a, which
redrew the string's phase lines, nor after 3614837, which drew the string's devices as one
finger each; both left the comparator as it was.

## Shared input against the one-eighth share (S1)

    signoff sim signoff/quantizer.toml shared --corner ss_cold    # since split into shared5 and shared8

At commit 9160170 (schematic string, 12.75 um input capacitors; the CI section has the design
in use): theta5 74.25 mV on the one-eighth share and 73.25 mV on
the shared input (-1.0 mV), theta8 521.75 and 531.25 mV (+9.5 mV), so the row (3 mV) is
missed. A scratch variant that cut each comparator's tail off once an output rose gave +6.5 mV
at ss_cold. With the double-tail comparator the same comparison at tt gave +1.5 and +8.5 mV.

At commit 1d4631b (extracted string), `signoff sim signoff/quantizer.toml shared5 --corner tt`
and `shared8 --corner tt`: theta5 75.75 mV on the one-eighth share and 75.25 mV on the shared
input (-0.5 mV), theta8 523.25 and 529.25 mV (+6.0 mV), the same shifts as at ss_cold in CI.
At commit 2d3fb12 (string drawn one finger a device) the same runs give theta5 75.25 and
74.75 mV (-0.5 mV) and theta8 523.25 and 528.75 mV (+5.5 mV).

## Comparator decision time at every corner and crossing

    signoff sim signoff/quantizer.toml comparator --corner CORNER
    signoff sim records/crossings.toml comparator --corner CORNER

At commit 1d4631b (extracted string, as drawn at c50477a), 5 mV past the ideal threshold after a
decision 150 mV the other way, worst of +-75 and +-525 mV (ss_cold from the CI run). At e9e903e
the same runs gave the same figures but 0.0217 us at ff_low:

| corner | tt | ss_cold | ss_hot | ff_hot | ff_low | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| decision_time_us | 0.0185 | 0.0299 | 0.0296 | 0.0129 | 0.0218 | 0.0301 | 0.0128 |

## Power shares at tt (F2)

    signoff sim signoff/quantizer.toml power --corner tt

| share | schematic string, c592673 (12.75 um input capacitors) | extracted string, e9e903e (CI run) | extracted string, 05fa35e (one finger a device, CI run) |
|---|---|---|---|
| references (VREFP, VREFN, VCM, counted at 1.8 V) | 0.024 uW | 0.038 uW | 0.032 uW |
| VDD: comparators, latches and the string's switch wells | 0.177 uW | 0.178 uW | 0.178 uW |
| VDDPG: phase generator, its phase lines and STROBE | 0.149 uW | 0.309 uW | 0.216 uW |
| total | 0.350 uW | 0.526 uW | 0.426 uW |

The bench does not split the comparators from the latches, nor the phase lines from the rest of
the phase generator. From the string's switch gates (193, 194, 153 and 156 fF on PH1, PH1B,
PH2 and PH2B) and 30 fF of estimated wire each, the phase lines take about 0.08 uW on the
schematic; the drawn lines add about 280 fF of wiring each, which accounts for most of the
0.16 uW that the extracted string adds.

## Comparator charge a decision (study)

Made on 7a20e7f with the extracted string and no mismatch. The power bench puts 0.170 uW on
VDD at tt, which is 369 fC for each of the 40 decisions in its five-cycle window.

### Split at tt

The deck holds the search bench's arrangement: the extracted string and the phase generator
with eight comparators and latches, each comparator on its own taps and on a one-eighth share
of the input (160 kOhm and 62.5 fF a side). Every group of PMOS in a comparator and a latch
takes its source and well from its own 0 V source on VDD, the string and the phase generator
have supplies of their own, and a 0 V source sits in each comparator's STROBE pin. Each input
is held 75 mV from its ideal threshold, below for cycles 1 to 3, above for 4 and 5 and below
for 6 and 7, with the step made 5 us after a strobe. A PWL source places breakpoints every
0.1 ns from 20 ns before to 0.3 us after each rising CLK edge of cycles 4 to 7, which spans
the decision, the precharge and both phase edges that follow. Elsewhere the step is at most
50 ns. Each cycle's charge is integrated from 0.5 us before its strobe to 0.5 us before the
next, so leakage is counted. The deck was built from the cells of the power bench's run
folder, with `.option method=gear` and the bench's trtol=1, and run as
`taskset -c 7 ngspice -b split.sp` (about 12 minutes, 65538 time points). With KLU the
zero-volt sources stalled the transient, so the deck uses the sparse solver.

Mean of the eight comparators, fC a decision. A decision is high when the input is above the
threshold (T[k] = 1), and flipped when the latch changes state:

| part | high, held | high, flipped | low, held | low, flipped |
|---|---|---|---|---|
| precharge of A and B (XRA, XRB) | 50.6 | 50.6 | 50.6 | 50.6 |
| precharge of X and Y (XRX, XRY) | 121.3 | 121.5 | 121.3 | 121.5 |
| precharge of S (XRS) | 72.9 | 73.0 | 72.9 | 73.0 |
| latch PMOS (XMP1, XMP2) | 31.2 | 31.2 | 31.2 | 31.3 |
| output inverters (XOPP, XONP) | 10.4 | 10.4 | 10.4 | 10.4 |
| tail drive, strobe inverter (XTI1P) | 3.4 | 3.4 | 3.4 | 3.4 |
| tail drive, starved stage (XTI2P, XTS) | 34.9 | 35.4 | 34.9 | 35.4 |
| SR latch, input inverters | 9.7 | 9.8 | 9.8 | 9.8 |
| SR latch, second inverters | 4.2 | 4.2 | 4.2 | 4.1 |
| SR latch, request gates | 8.4 | 9.1 | 8.4 | 9.0 |
| SR latch, NAND latch | 0.4 | 27.3 | 0.4 | 27.3 |
| SR latch, DEC gate | 10.4 | 10.2 | 12.7 | 12.7 |
| comparator | 324.7 | 325.5 | 324.8 | 325.7 |
| SR latch | 33.1 | 60.6 | 35.5 | 62.8 |
| total | 357.9 | 386.1 | 360.3 | 388.5 |
| STROBE pin, from VDDPG | 6.4 | 6.4 | 6.4 | 6.4 |

- The eight comparators agree within 5 fC of each other, and the groups add up to the VDD
  source's charge exactly. The string's wells take a further 1.2 fC a decision.
- The reset devices of A and B draw 79 fC on the side that fell and return 29 fC on the side
  that stayed high. A's rise couples into B through the latch devices' gate-drain
  capacitance, and B's reset device, which is on, passes that charge back to VDD. The pair
  is therefore given as one line.
- X, Y and S together take 194 fC, more than half of the total. It is the channel charge of
  the four 4/2 um input devices, which turn off as their sources and drains are pulled to VDD,
  and the junctions and wiring of those nodes. We did not separate the two. The input
  devices' size is set by the offset.
- The starved stage takes 35 fC. The starving device (XTS, 0.42/15 um) has about 50 fF of
  gate, so most of it is likely that device's channel, which forms at the strobe and is
  discharged at reset.
- The SR latch takes 33 to 36 fC for a repeated decision and 61 to 63 fC when it flips, the
  NAND latch itself 27 fC of the difference.
- The comparator's STROBE pin takes 6.4 fC a decision from the phase generator's supply,
  which the power bench books under VDDPG.

In the power bench's window the ramp crosses thresholds 5, 6 and 7, so 3 of its 40 decisions
flip a latch. Weighted so, the split gives 361 fC, and 362 fC with the string's wells. The
bench gives 369 fC, 7 fC (1.9 %) more. Its inputs pass closer to the thresholds than 75 mV,
where the pairs take longer to resolve, and its steps are up to 0.5 us.

At ss_cold (1.62 V, 0 C) the same deck, built from the comparator bench's run folder with
breakpoints to 0.12 us after each edge, gives:

| part | high, held | high, flipped | low, held | low, flipped |
|---|---|---|---|---|
| precharge of A and B (XRA, XRB) | 46.2 | 46.2 | 46.2 | 46.2 |
| precharge of X and Y (XRX, XRY) | 113.5 | 113.6 | 113.5 | 113.6 |
| precharge of S (XRS) | 67.5 | 67.6 | 67.5 | 67.6 |
| latch PMOS (XMP1, XMP2) | 26.5 | 26.5 | 26.5 | 26.5 |
| output inverters (XOPP, XONP) | 9.1 | 9.1 | 9.1 | 9.1 |
| tail drive, strobe inverter (XTI1P) | 2.8 | 2.9 | 2.8 | 2.8 |
| tail drive, starved stage (XTI2P, XTS) | 30.6 | 31.0 | 30.7 | 31.1 |
| SR latch, input inverters | 6.2 | 6.1 | 6.1 | 6.1 |
| SR latch, second inverters | 3.6 | 3.6 | 3.7 | 3.7 |
| SR latch, request gates | 7.3 | 7.8 | 7.2 | 7.7 |
| SR latch, NAND latch | 0.3 | 24.3 | 0.3 | 24.3 |
| SR latch, DEC gate | 8.9 | 8.8 | 11.1 | 10.9 |
| comparator | 296.1 | 296.9 | 296.4 | 297.0 |
| SR latch | 26.3 | 50.7 | 28.4 | 52.8 |
| total | 322.4 | 347.6 | 324.8 | 349.7 |
| STROBE pin, from VDDPG | 5.3 | 5.3 | 5.3 | 5.3 |

The lower supply takes about a tenth off the total, and the parts keep roughly their shares. The
datasheet's power row at ss_cold (0.138 uW on VDD, CI run at 38644b9) is 333 fC a decision,
against 327 fC from the split weighted as above, 6 fC (1.9 %) more.

### Sizing options

Three options reduce the latch devices, which load A and B and whose channels are drawn from
the precharge. Each was evaluated with circuits/cmp.spice edited and then restored:

- p: latch PMOS (XMP1, XMP2) 4/0.5 um to 1/0.5 um (ad=as=0.29, pd=ps=2.58)
- n: latch NMOS (XMN1, XMN2) 4/1 um to 2/1 um (ad=as=0.58, pd=ps=4.58)
- pn: both

The four benches were run for each option as follows (shown for pn), and for the current
design in the same way:

    taskset -c 6,7 signoff sim signoff/quantizer.toml power --corner tt --samples 0 --out build/study/opt_pn_power_tt
    taskset -c 6,7 signoff sim signoff/quantizer.toml search --corner ss_cold --samples 0 --out build/study/opt_pn_search_ss_cold
    taskset -c 6,7 signoff sim signoff/quantizer.toml search --corner ff_hot --samples 0 --out build/study/opt_pn_search_ff_hot
    taskset -c 6,7 signoff sim signoff/quantizer.toml comparator --corner ss_cold --samples 0 --out build/study/opt_pn_comparator_ss_cold

| figure | current | p | n | pn |
|---|---|---|---|---|
| power at tt | 0.4158 uW | 0.4081 uW | 0.3996 uW | 0.3916 uW |
| VDD share at tt | 0.1701 uW | 0.1625 uW | 0.1540 uW | 0.1463 uW |
| VDD charge a decision, power bench | 369 fC | 353 fC | 334 fC | 318 fC |
| charge a decision, split deck (repeated, flipped) | 358 to 360, 386 to 389 fC | not run | not run | 305 to 308, 334 to 336 fC |
| thresholds at ss_cold, 1 to 8 (mV) | -524.25, -373.25, -222.75, -74.75, 73.75, 222.75, 372.75, 523.25 | -524.25, -372.25, -222.25, -74.25, 73.75, 222.25, 372.25, 522.25 | -524.75, -372.75, -222.75, -74.25, 73.75, 222.25, 372.75, 522.75 | -524.25, -372.75, -222.25, -74.25, 73.75, 222.25, 372.75, 522.75 |
| threshold error at ss_cold | 2.25 mV | 2.75 mV | 2.75 mV | 2.75 mV |
| thresholds at ff_hot, 1 to 8 (mV) | -528.75, -378.25, -227.25, -76.25, 75.75, 227.25, 377.25, 526.75 | -528.75, -376.75, -226.75, -76.25, 75.75, 226.75, 376.75, 526.75 | -528.25, -378.25, -227.25, -76.75, 75.75, 227.25, 377.25, 526.25 | -528.25, -377.75, -226.75, -76.75, 75.75, 226.75, 376.75, 526.25 |
| threshold error at ff_hot | 3.75 mV | 3.75 mV | 3.25 mV | 3.25 mV |
| decision time at ss_cold, 5 mV | 0.0299 us | 0.0295 us | 0.0290 us | 0.0285 us |

The phase generator's and the references' shares do not move. In the split deck (built from
option pn's power run folder, breakpoints to 0.12 us after each edge) pn takes 53 fC less than
the current design: 20 fC from the precharge of X and Y, 17 fC from A and B, 14 fC from the
latch PMOS and 2 fC from S. The power bench gives 51 fC. No threshold moves by more than
1.5 mV at ss_cold or ff_hot, which is within a few steps of the search, so the kick balance
holds. The smaller latch regenerates sooner.

### Offset

The sky130 models give each device a threshold sigma of A / sqrt(W L) with A = 3.356 mV um
(nfet_01v8), 5.856 mV um (pfet_01v8) and 5.456 mV um (nfet_01v8_lvt), from models_global.spice.
We measured how far a device's gate offset moves the thresholds with a DC source in series with
one gate, in scratch edits of circuits/cmp.spice that were reverted, each searched with
`signoff sim signoff/quantizer.toml search --corner ss_cold --samples 0` against the current
design's thresholds above:

| device and offset | threshold shift | per mV at the gate |
|---|---|---|
| XMP1, 50 mV | -1.0 to -2.0 mV | 0.02 to 0.04 |
| XMN1, 20 mV | -4.0 (thresholds 4, 5) to -7.5 mV (1, 8) | 0.20 to 0.38 |
| XM1, 20 mV | -41.5 mV (7, 8), -26 mV (5), within 2 mV (1 to 3) | 2.1 at the outer positive thresholds |

A gate offset on XM1 counts twice in the differential input, so the input devices dominate:
at thresholds 1 and 8 the two devices that conduct give 2.1 x 1.93 mV each (XM4 taken as XM1),
5.7 mV together.
The latch NMOS pair gives 0.9 mV there and the latch PMOS pair 0.2 mV, 5.74 mV in all. The
measured 6.7 mV therefore holds about 3.4 mV from the string and the rest of the circuit. With
the sensitivities kept as measured:

| | latch NMOS pair | latch PMOS pair | sigma, thresholds 1 and 8 | sigma, thresholds 4 and 5 |
|---|---|---|---|---|
| current | 0.89 mV | 0.23 mV | 6.7 mV (measured) | 4.1 mV (measured) |
| p | 0.89 mV | 0.47 mV | 6.71 mV | 4.10 mV |
| n | 1.26 mV | 0.23 mV | 6.76 mV | 4.13 mV |
| pn | 1.26 mV | 0.47 mV | 6.77 mV | 4.13 mV |

The budget's random line (4.6 mV) is already exceeded at the outer thresholds (6.7 mV
measured), and no option moves the sigma by more than 0.07 mV. Scaled with the sigma, the worst sample's
16.25 mV would grow by about 0.2 mV, plus the shifts without mismatch (under 1.5 mV), well
inside 45 mV. The sensitivities were measured on the current sizes and would change somewhat
with a smaller latch. No mismatch run was made for the options.

### Recommendation

We take option pn (latch NMOS 2/1 um, latch PMOS 1/0.5 um). It cuts about 51 fC a decision,
brings power at tt to 0.392 uW (under the 0.4 uW limit by 8 nW), keeps every threshold
within 1.5 mV at ss_cold and ff_hot and shortens the decision. The 0.34 uW aim is still
0.05 uW away. The rest of the comparator's charge sits in the precharge of X, Y and S, which
the input devices' size sets, and in the starving device's channel (35 fC), which sets the
tail's edge and with it the kick balance. The phase generator's 0.214 uW is the larger share.
Before the change goes in, the search with mismatch at ss_cold and ss_hot should confirm the
offset estimate, and the power bench at ff_hot and the phase generator bench should be rerun.

## Phase-line wiring by neighbour

The extracted string of the CI run at 65a6d25 (`build/signoff/quantizer/netlists/csref.spice`,
Magic's capacitors summed by the net at the other end; gates not included), fF:

| line | wiring | VSS | VDD | other phase lines | taps and B nodes | references |
|---|---|---|---|---|---|---|
| PH1 | 195.2 | 79.1 | 33.2 | 59.9 (PH2 39.4, PH1B 12.5, PH2B 8.0) | 18.4 | 4.6 |
| PH1B | 214.7 | 82.6 | 9.0 | 98.8 (PH2B 43.5, PH2 42.8, PH1 12.5) | 19.2 | 4.9 |
| PH2 | 186.3 | 60.4 | 12.7 | 94.7 (PH1B 42.8, PH1 39.4, PH2B 12.5) | 12.3 | 6.2 |
| PH2B | 206.6 | 105.3 | 14.3 | 64.0 (PH1B 43.5, PH2 12.5, PH1 8.0) | 14.8 | 8.1 |

The 803 fF of wiring on the four lines costs about 83 nW at tt (C V^2 f at 1.8 V and 32 kHz),
a fifth of the power. A complement pair switches at the same moment and so costs twice, but
PH1 to PH1B and PH2 to PH2B are only 12.5 fF each. The pairs that couple most (PH1 to PH2,
PH1B to PH2 and PH1B to PH2B, about 40 fF each) never switch together, so each costs what the
same capacitance to ground would. Spacing has already been tried, so what is left is the
lines' length and their capacitance to the substrate and the supply rails.

## Static current at ff_hot, by block (H3)

The power bench's deck at ff_hot with each block on a supply of its own (the string's wells,
the comparators, the latches and the phase generator), extracted string, circuits of 3067b5c,
run as plain `ngspice -b`. Average currents over a quiet window of each phase in the ninth
cycle (PH1 268.6 to 280.0 us, PH2 253.5 to 264.5 us):

| supply | ff_hot, PH1 | ff_hot, PH2 | tt models, 27 C, 1.98 V, either phase |
|---|---|---|---|
| eight latches | 450 nA | 450 nA | 7.4 nA |
| eight comparators | 6.5 nA | 6.5 nA | 0.4 nA |
| string (switch wells) | 0.34 nA | 0.34 nA | 0.31 nA |
| phase generator | 386 nA | 292 nA | 5.0 and 3.4 nA |
| VREFP, VREFN, VCM | under 0.1 nA | under 0.1 nA | under 0.1 nA |

The same deck gave 2.11 uW in all at ff_hot, as the bench does. About 1.6 uW of it is the
latches' and the phase generator's leakage; each latch holds 56 nA in either state. At tt the
static current is under 0.02 uW, so the power row at tt is all charge.

## Output latch leakage at ff_hot (H3)

    signoff sim signoff/quantizer.toml BENCH --corner CORNER --samples 0

Before is 3067b5c, after is 4f061c2 (a clone's commit, the same circuit as 30a0e31 on main), which gives L = 0.25 um to the eight PMOS of the latch that
are off while a decision is held. All runs are on the extracted string. The split deck is the
power bench's run.sp with the quantizer's VDD split into four supplies (VDDS for the string's
switch wells, VDDC for the comparators, VDDL for the latches and VDDPG as before), each
averaged over a quiet window of PH1 (268.6 to 280.0 us) and of PH2 (253.5 to 264.5 us), run with
plain `ngspice -b`.

Static current by supply at ff_hot (nA):

| supply | PH1, before | PH1, after | PH2, before | PH2, after |
|---|---|---|---|---|
| VDDL, eight srlatch | 450.4 | 0.90 | 450.4 | 0.89 |
| VDDC, eight cmp | 6.50 | 6.50 | 6.50 | 6.50 |
| VDDS, string wells | 0.34 | 0.34 | 0.34 | 0.34 |
| VDDPG, phase generator | 385.8 | 385.8 | 291.9 | 291.9 |

At tt the latches drew 7.38 nA in the same windows before and 0.42 nA after.

One latch with S = R = 0 from ideal sources (operating point, either state) drew 56.29 nA at
ff_hot, of which 21 nA came from each of SJP and RJP (0.84/0.15), 9.9 nA from DP1 or DP3 and
3.9 nA from the NAND latch's pull-ups; every NMOS leaked under 0.03 nA. After the change the
latch draws 0.112 nA at ff_hot and 0.034 nA at tt.

Power bench (uW):

| corner | references | VDD (comparators, latches, wells) | phase generator | total |
|---|---|---|---|---|
| tt, before | 0.0319 | 0.1780 | 0.2164 | 0.4263 |
| tt, after | 0.0321 | 0.1701 | 0.2166 | 0.4188 |
| ff_hot, before | 0.0289 | 1.1046 | 0.9782 | 2.1117 |
| ff_hot, after | 0.0290 | 0.2243 | 0.9783 | 1.2316 |

At tt the VDD share fell by 7.9 nW, while the latches' leakage fell by 12.5 nW (6.96 nA at
1.8 V), so by this bench the charge drawn a cycle grew by 4.7 nW, 3 % of the share. These
averages of the supply current over 0.5 us steps scatter by more than that: the split deck,
the same circuit with its supplies apart, averages 109.3 nA on VDD at tt where the bench gives
98.9 nA. A scratch deck of one comparator and its latch at tt, strobed every 1 us with a
0.1 ns step limit, gives the latch's charge a cycle as 61.9 fC before and 62.5 fC after when
the latch flips every cycle, and 41.4 and 42.8 fC when it holds, against 364 fC for the
comparator. Less the leakage over the cycle, the longer gates on SB, RB, SETB and RSTB add
1.2 fC a cycle when the latch flips and 2.0 fC when it holds, 0.3 to 0.5 % of a slice.

Comparator bench, decision time (us) at -525, -75, +75 and +525 mV and the worst; every latch
flipped both ways:

| corner | before | after |
|---|---|---|
| tt | 0.0180, 0.0185, 0.0184, 0.0179; 0.0185 | the same |
| ss_cold | 0.0294, 0.0299, 0.0298, 0.0292; 0.0299 | the same |
| ss_hot | 0.0291, 0.0296, 0.0295, 0.0289; 0.0296 | 0.0291, 0.0296, 0.0295, 0.0290; 0.0296 |
| ff_hot | 0.0127, 0.0129, 0.0129, 0.0126; 0.0129 | the same |

Search with no mismatch, thresholds in mV, comparators 1 to 8:

| corner | before | after | threshold_error_mv | sqnr_db |
|---|---|---|---|---|
| ss_cold | -523.75 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75 | -523.75 -373.25 -222.75 -74.25 +73.75 +222.75 +372.75 +523.25 | 2.75, then 2.25 | 90.89, then 90.89 |
| ff_hot | -528.75 -378.25 -227.25 -76.25 +75.75 +227.25 +377.75 +526.75 | -528.25 -378.25 -226.75 -76.25 +75.75 +226.75 +376.75 +526.25 | 3.75, then 3.25 | 90.47, then 90.47 |

Threshold 7 at ff_hot moved by 1.0 mV, twice the search's resolution, and the others by
0.5 mV or less. Copies of both ff_hot decks were run again with other solver settings:

| setting | before | after |
|---|---|---|
| bypass=0 | -528.25 -377.25 -227.25 -76.25 +75.75 +226.25 +376.25 +526.25 | -527.75 -377.25 -227.25 -76.25 +75.75 +227.25 +377.25 +526.25 |
| bypass=0, reltol=1e-4 | -528.75 -378.25 -227.25 -76.75 +75.75 +227.25 +377.25 +526.75 | the same |

Without bypass, thresholds 6 and 7 moved by +1.0 mV where the setting in use moved them by
-0.5 and -1.0 mV, and with the tighter tolerance the two designs give the same eight
thresholds. The shift is therefore the solver's scatter (Numerical settings of the search),
and the latch does not move the thresholds.

Start-up: 3 cycles before and after, at ss_cold and at ff_hot.

The ramp at ff_hot after the change (with the encoder co-simulated) gave 0 code faults and 0
encoder errors, with transitions at -535.01, -380.01, -225.01, -75.01, +74.99, +224.99, +379.99
and +529.99 mV, the brackets of the run on e7a6860 (Encoder). It was not run before the change.

One latch driven from ideal sources (scratch decks): trip points from DC sweeps, and delays
from the split of S and R after both sat 5 ns at 0.7 V, each edge 2 ns, with 10 fF on Q and QB
and 6 fF on DEC. "S to set" is the level of S that brings SETB to mid-rail with R = 0. "Lowest
SETB" is its minimum, and "highest DEC" the maximum of DEC, while S = R sweep the supply.

| figure | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| first inverters' trip point (S to SB) | 0.802 V | 0.802 V | 0.961 V | 0.961 V |
| second inverters' trip point (SB to SH) | 0.802 V | 0.729 V | 0.961 V | 0.833 V |
| S to set | 0.802 V | 0.807 V | 0.963 V | 0.978 V |
| lowest SETB, S = R swept | 0.766 V | 1.607 V | 1.160 V | 1.816 V |
| highest DEC, S = R swept | 0.122 V | 0 V | 0.092 V | 0 V |
| split to Q at mid-rail | 1.17 ns | 1.49 ns | 0.73 ns | 0.91 ns |
| split to DEC at mid-rail | 1.89 ns | 2.37 ns | 1.02 ns | 1.24 ns |

At tt the lowest SETB was 0.703 V before and 1.732 V after, and the highest DEC 0.422 V and
0 V. With a 10 ns or 30 ns split in place of 2 ns, DEC rose after Q every time, 0.28 to
0.89 ns later, in both designs.

## Taps at ss_cold (R3)

    signoff sim signoff/quantizer.toml taps --corner ss_cold

At commit c592673 (schematic string, 12.75 um input capacitors, a design since changed):
tap_error_mv 0.63, worst differential reference error 2.03 mV (comparators 1 and 8), B2
excursion during the strobe 14.2 mV. At commit c50477a (extracted string as then drawn):
tap_error_mv 0.89, worst differential reference error 1.16 mV (comparator 3), B2 excursion
11.5 mV. At commit 2d3fb12 (one finger a device, the design in use): tap_error_mv 1.10, worst
differential reference error 1.08 mV (comparator 8), B2 excursion 11.1 mV; at the crossings
below the B2 excursion is 9.6 to 10.5 mV. The B2 excursion misses
the plan's 1 mV by far: the new comparator's kick is larger, and its balance against the input
(kick table above) depends on the tap's B nodes following it, so the threshold search, not the
excursion, is the figure that counts.

## Tap error at ff_hot, separated

Made at commits 0ab2f55 to f310e16, with the double-tail comparator and the schematic string.
The comparator and the string have changed since, and the runs were not repeated; they stand
as the record of how the cause was separated. The row's figure on the design in use is in
the CI section. The row's own figure, before and after the phase drivers were matched:

    signoff sim signoff/quantizer.toml taps --corner ff_hot

The other lines are scratch runs of the taps bench's decks (measure.taps) at ff_hot, with the
option or circuit named, and saved outside the repository. "Ideal PH1B" drives PH1B from a
controlled source as VDD - PH1, and "ideal PH2B" does the same for PH2B.

| phase generator | simulation | tap_error_mv |
|---|---|---|
| before the DONE delay | default trtol | 0.633 |
| PH1B from PH1 | default trtol | 0.633 |
| PH1B from PH1 | trtol=1 (signoff sim) | 2.663 |
| PH1B from PH1 | trtol=0.3 | 2.670 |
| PH1B from PH1 | trtol=1, reltol=1e-4 | 2.674 |
| PH1B from PH1, ideal PH1B | trtol=1 | 0.336 |
| PH1B from PH1, ideal PH2B | trtol=1 | 2.603 |
| matched PH1 drivers | trtol=1 (signoff sim) | 0.584 |
| matched PH1 drivers, without the two 1 fF wire loads | trtol=0.3 | 0.604 |
| matched PH1 drivers | default trtol | 0.631 |
| matched PH1 and PH2 drivers | trtol=1 (signoff sim) | 0.584 |

With the PH1 drivers matched alone, `signoff sim signoff/quantizer.toml startup --corner ff_hot`
gave 21 cycles (never settled, worst tap RP8 4.66 mV from the ideal tap). With both pairs
matched it gives 8 cycles at ff_hot, and 8 at tt and ss_cold.

## Crossings of the operating range

records/crossings.toml adds three corners to the project's configuration, kept outside signoff/
so that CI does not run them. Each bench was run once a corner: the phase generator at f310e16
(circuits/phasegen.spice has not changed since, and its bench loads it with fixed stand-ins),
the comparator again at 1d4631b (circuits/cmp.spice and circuits/srlatch.spice have not
changed since) and the taps at 2d3fb12, whose extracted string has every device drawn as one
finger (at c50477a they gave 1.44, 1.13 and 1.06 mV of tap error, at e9e903e 1.45, 1.12 and
1.03 mV).

    signoff sim records/crossings.toml phasegen --corner CORNER
    signoff sim records/crossings.toml taps --corner CORNER

| corner | process, res and cap | VDD, temperature |
|---|---|---|
| ff_low | ff, low | 1.62 V, 70 C |
| ss_cold_low_rc | ss, low | 1.62 V, 0 C |
| ff_hot_high_rc | ff, high | 1.98 V, 70 C |

| figure | ff_low | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|
| strobe_margin_ns | 20.44 | 23.86 | 29.04 |
| t_nov_fall_ns | 29.62 | 47.80 | 24.47 |
| t_nov_rise_ns | 29.60 | 47.83 | 24.37 |
| ph1_width_us | 15.616 | 15.637 | 15.597 |
| phasegen_nw | 431.1 | 129.0 | 1001 |
| tap_error_mv | 1.73 | 1.39 | 1.27 |
| worst differential reference error, mV | 1.16 (comparator 8) | 1.43 (comparator 8) | 1.11 (comparator 8) |
| tap_settle_us | 0.072 | 0.075 | 0.074 |
| b2_excursion_mv | 9.61 | 10.54 | 10.03 |
| decision_time_us | 0.0218 | 0.0301 | 0.0128 |

Every block works at the three crossings and every figure is inside its row's limit. Scratch
runs of the taps bench with the phase generator from before the drivers were matched (and the
double-tail comparator) gave tap_error_mv of 3.63, 2.05 and 1.91, ff_low over the 3 mV limit.

## Phase generator leakage at ff_hot

At ff_hot a pfet_01v8 at L = 0.15 um leaks about 24 nA per um of width when off, and at
L = 0.18 um about 0.7 nA/um; the nfet_01v8 leaks 0.02 nA/um, so the phase generator's static
current was almost all off PMOS. In use: the driver PMOS of the four phase lines, their first
stages and STROBE (XOP1 to XOP8, XSP4) are 0.18 um long and 1.2 times wider, which keeps their
rise times within 4 % of the L = 0.15 drivers at every corner. No device was added, and no
NMOS changed. A first version, 6cdd134 (built in a separate clone, not on main), also made the
logic and delay PMOS 0.18 um long; its start-up at ss_cold failed (doc/design_notes.md, Phase
generator). Its tables follow the one for the version in use.

The version in use, against 3067b5c, extracted string (`signoff sim
signoff/quantizer.toml BENCH --corner C --samples 0`, the latches as at 3067b5c):

| figure | corner | 3067b5c | drivers at L = 0.18 |
|---|---|---|---|
| strobe_margin_ns, t_nov_fall_ns, t_nov_rise_ns, ph1_width_us | tt | 22.25, 31.25, 31.22, 15.618 | 22.37, 31.29, 31.27, 15.619 |
| the same | ss_cold | 39.01, 83.82, 83.83, 15.660 | 39.24, 84.03, 83.93, 15.66 |
| the same | ss_hot | 43.05, 77.96, 78.00, 15.646 | 43.23, 78.20, 78.13, 15.646 |
| the same | ff_hot | 16.13, 14.71, 14.75, 15.604 | 16.21, 14.73, 14.71, 15.603 |
| power_uw (references, VDD, VDDPG) | tt | 0.426 (0.032, 0.178, 0.216) | 0.424 (0.032, 0.178, 0.214) |
| power_uw (references, VDD, VDDPG) | ff_hot | 2.112 (0.029, 1.105, 0.978) | 1.584 (0.029, 1.105, 0.450) |
| thresholds 1 to 8, mV | ss_cold | -523.75 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75 | -524.25 -373.25 -222.75 -74.75 +73.75 +222.75 +372.75 +523.25 |
| thresholds 1 to 8, mV | ff_hot | -528.75 -378.25 -227.25 -76.25 +75.75 +227.25 +377.75 +526.75 | -528.25 -378.25 -227.75 -76.75 +75.75 +227.25 +377.75 +526.25 |
| tap_error_mv | ff_hot | 1.68 (CI at 8b295dc, same circuits) | 1.66 |
| startup_cycles | ss_cold, ff_hot | 3, 3 | 3, 3 |

Every threshold moved by 0.5 mV at most, the search's resolution being 0.25 mV. The PMOS of the
logic and delay stages still leak about 110 nA in PH1 and 20 nA in PH2 at ff_hot (the split
below, less the drivers' rows).

The split is a scratch deck outside the repository: the phase generator's bench at ff_hot with
a 0 V source on the rail terminal of every device, currents averaged over 34 to 47 us (PH1)
and 49 to 62 us (PH2). Its totals equal the VDDPG currents of the whole quantizer's split power
deck at 3067b5c (386 and 292 nA, extracted string, with each block on its own supply). Currents
are in nA, and each row names the PMOS that are off:

| stage | PH1, 3067b5c | PH2, 3067b5c | PH1, 6cdd134 | PH2, 6cdd134 |
|---|---|---|---|---|
| PH1 and PH1B output drivers (XOP2, XOP3) | 78.8 | 78.8 | 0.4 | 0.4 |
| PH2 and PH2B output drivers (XOP5, XOP6) | 78.8 | 78.8 | 0.4 | 0.4 |
| PH1B0 and PH2B0 inverters (XOP1, XOP4) | 46.8 | 46.8 | 0.5 | 0.5 |
| STROBE output inverter (XSP4) | 46.8 | 46.8 | 0.5 | 0.5 |
| P1D0 and P2D0 inverters (XOP7, XOP8) | 21.0 | 21.0 | 0.6 | 0.6 |
| DONE delay output inverter (XEP5) | 21.0 | 0 | 0.6 | 0 |
| request delay output inverter (XQP3) | 21.0 | 0 | 0.6 | 0 |
| clock inverter (XCP1) | 21.0 | 0 | 0.6 | 0 |
| STROBE NOR (XSP2 in PH1, XSP1 in PH2) | 21.0 | 9.9 | 0.6 | 0.4 |
| DONE latch, EB side (XFP2) | 21.0 | 0 | 0.6 | 0 |
| four starved delays | 7.3 | 7.7 | 1.2 | 1.5 |
| other gates | 1.3 | 2.3 | 1.3 | 2.0 |
| total | 385.8 | 292.1 | 7.9 | 6.3 |

The phase generator's bench, before and after:

    signoff sim signoff/quantizer.toml phasegen --corner C

| figure | corner | 3067b5c | 6cdd134 |
|---|---|---|---|
| strobe_margin_ns | tt, ss_cold, ss_hot, ff_hot | 22.25, 39.01, 43.05, 16.13 | 23.95, 41.52, 45.42, 17.54 |
| t_nov_fall_ns | tt, ss_cold, ss_hot, ff_hot | 31.25, 83.82, 77.96, 14.71 | 30.55, 83.26, 76.91, 13.98 |
| t_nov_rise_ns | tt, ss_cold, ss_hot, ff_hot | 31.22, 83.83, 78.00, 14.75 | 30.52, 83.28, 76.93, 13.96 |
| ph1_width_us | tt, ss_cold, ss_hot, ff_hot | 15.618, 15.660, 15.646, 15.604 | 15.616, 15.657, 15.644, 15.602 |
| phasegen_nw (bench's own loads) | tt, ss_cold, ss_hot, ff_hot | 187.7, 133.8, 148.1, 958.8 | 180.1, 133.8, 141.6, 293.0 |

Edges of the phase lines in a scratch copy of the same bench (300 fF loads, 0.5 ns step
limit), in ps. The rise is 10 to 90 % on the four phase lines. The
skew is the complement's 50 % crossing less the phase's, at the phase's rise (switch on) and
at its fall (switch off).

| corner | rise, 3067b5c | rise, 6cdd134 | skew on, 3067b5c | skew on, 6cdd134 | skew off, 3067b5c | skew off, 6cdd134 |
|---|---|---|---|---|---|---|
| tt | 1050 to 1070 | 1060 | -120 | -110 | +70 | +80 to +90 |
| ss_cold | 1480 to 1490 | 1500 to 1520 | -250 | -250 to -260 | +140 to +150 | +180 to +190 |
| ss_hot | 1370 to 1380 | 1400 to 1410 | -150 to -160 | -170 | +50 to +60 | +80 to +90 |
| ff_hot | 870 to 880 | 840 to 850 | -60 | -40 to -50 | +40 to +50 | +40 |

Whole-quantizer benches, extracted string, before (3067b5c) and after (6cdd134):

    signoff sim signoff/quantizer.toml power --corner C --samples 0
    signoff sim signoff/quantizer.toml search --corner C --samples 0
    signoff sim signoff/quantizer.toml taps --corner ff_hot --samples 0
    signoff sim signoff/quantizer.toml startup --corner C --samples 0

| figure | corner | 3067b5c | 6cdd134 |
|---|---|---|---|
| power_uw (references, VDD, VDDPG) | tt | 0.426 (0.032, 0.178, 0.216) | 0.419 (0.032, 0.178, 0.209) |
| power_uw (references, VDD, VDDPG) | ff_hot | 2.112 (0.029, 1.105, 0.978) | 1.445 (0.029, 1.105, 0.310) |
| thresholds 1 to 8, mV | ss_cold | -523.75 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75 | -523.25 -372.25 -222.25 -74.25 +73.75 +222.25 +372.25 +522.25 |
| threshold_error_mv | ss_cold | 2.75 | 2.75 |
| thresholds 1 to 8, mV | ff_hot | -528.75 -378.25 -227.25 -76.25 +75.75 +227.25 +377.75 +526.75 | -528.25 -377.25 -226.25 -76.25 +75.75 +226.25 +376.25 +526.25 |
| threshold_error_mv | ff_hot | 3.75 | 3.25 |
| tap_error_mv | ff_hot | 1.68 (CI run at 8b295dc, same circuits) | 1.67 |
| startup_cycles | ss_cold | 3 | 18 (missed, limit 16) |
| startup_cycles | ff_hot | 3 (CI run at 8b295dc, same circuits) | 3 |

Start-up at ss_cold fails on 6cdd134 (doc/design_notes.md, Phase generator). At ss_cold every threshold is within 0.5 mV of before. At ff_hot thresholds 2, 3, 6 and 7 moved
inward by 1.0 to 1.5 mV, which is more than the 0.5 mV aimed at (doc/design_notes.md, Phase
generator). The VDDPG power at tt fell by 7 nW: the wider driver gates cost less than the
leakage saved at 1.8 V.

Searches at ff_hot on variants of 6cdd134 (`signoff sim`, scratch copies of the project), as
the same thresholds:

| variant | thresholds 1 to 8, mV |
|---|---|
| 6cdd134 with the STROBE driver as at 3067b5c | -526.75 -376.25 -226.25 -76.25 +75.25 +226.25 +376.25 +526.25 |
| 6cdd134 with every driver PMOS as at 3067b5c (logic and delays alone changed) | -528.25 -377.75 -227.25 -76.25 +75.75 +227.25 +377.25 +526.25 |
| driver PMOS at L = 0.17 and their old widths (same on-current at ff_hot) | -527.75 -377.75 -227.25 -76.25 +75.75 +227.25 +377.25 +525.75 |

The last variant gave -523.75 -372.75 -222.75 -74.25 +73.75 +222.25 +371.75 +521.75 at ss_cold.

Start-up at ss_cold on parts of the change (`signoff sim`, scratch copies of the project):
3 cycles with the logic and delay PMOS of 6cdd134 alone (driver and STROBE PMOS as at 3067b5c),
3 cycles with its driver and STROBE PMOS alone, and 18 cycles with 6cdd134 less the longer XFP2.

## Run cost (R9)

A search run (about 18.6 cycles of the whole string, eight comparators and the phase generator)
took 85 to 110 s on the schematic string with four to six runs sharing the machine, and 163 to
213 s on the extracted string, about 5 and 10 s a simulated cycle. The extracted string has 180
MIM units (52 of them dummies), 384 transistor fingers and 1131 capacitors; since 3614837 it
has 288 transistors (one finger each) and 1296 capacitors. Gear integration
cost a third more than the trapezoidal rule on the same search, and KLU saved 13 %.

At c50477a, a scratch copy of the ramp's deck at tt cut to 8 cycles (250 us) and run by
ngspice alone with `rusage all`: 5167 equations, 3520 accepted and 1109 rejected time points,
21738 iterations, 47.4 s of analysis of which 35.0 s is device evaluation, 6.8 s factoring and
1.8 s solving, and 8.7 s of subcircuit and parameter expansion before it. A cycle has about 423
time points: about 150 in the 30 ns after CLK rises (the decisions), about 110 in the 500 ns
after CLK falls (the string's phases), and about 60 from the 0.5 us step limit between. Seven
copies run side by side with the ramp took 57 to 75 s each against 71.5 s for one copy alone,
so eight single-thread runs sharing the 8 cores did not slow each other in this test.

Device bypass (`.option bypass=1`: a device is not evaluated again while its terminal voltages
stay within the solver's tolerances) cut the device evaluation of the same copy from 35.0 to
23.6 s with the same points and iterations. On whole benches, each run once with `signoff sim
... --samples 0` while four to seven other runs shared the machine (the search also with 4
settle cycles in place of 6, since the string settles within 3 cycles at every corner):

| bench, corner | before (c50477a) | bypass | bypass, 4 settle cycles |
|---|---|---|---|
| ramp, tt | 1949 s (7.8 s a cycle), code faults 0 | 1340 s (5.4 s a cycle), the same eight transitions | |
| ramp, ss_hot | | 1331 s, code faults 0 | |
| search, tt | 147 s | 108 s | 92 s |
| search, ss_cold | 151 s | 121 s | 89 s |
| search, ss_hot | 142 s | 115 s | 77 s |
| startup, tt | 195 s, 3 cycles | 131 s, 3 cycles | |

The thresholds moved by no more than the search's resolution. At ss_hot (mV, comparators 1
to 8):

| setting | thresholds |
|---|---|
| trtol=1 (before) | -522.75 -372.75 -222.75 -74.75 +74.25 +222.25 +372.25 +521.75 |
| trtol=0.5, no bypass (reference) | -523.75 -373.25 -222.75 -74.75 +74.25 +222.75 +372.75 +522.25 |
| trtol=1, bypass, 4 settle cycles (in use until 2d3fb12) | -523.75 -373.25 -222.75 -74.75 +74.75 +222.75 +372.75 +522.25 |

The bypass setting lay within 0.5 mV of the finer-tolerance reference at every threshold, and
trtol=1 without bypass within 1 mV of it. At tt and ss_cold the three settings agree within
0.5 mV. The taps bench keeps bypass off: at ff_hot it moved the taps by up to 0.5 mV and the
change of a tap from cycle to cycle from 0.004 to 0.19 mV, figures that its row reads to a
tenth of a mV. The power bench keeps it off too.

A step limit of 2 us in place of 0.5 us in the ramp (with bypass) gave one code fault at tt
(comparator 1 at -565 mV) and moved transition 8 at ss_hot by 5 mV, so the limit stays.

## Numerical settings of the search

    signoff sim signoff/quantizer.toml search --corner tt    # --samples 0, the option line of benches/search.sp edited in a copy

At commit 05fa35e plus the bench option named (extracted string drawn one finger a device),
thresholds in mV, comparators 1 to 8. The first line is the reference: the trapezoidal rule
undamped and every device evaluated at every iteration.

| setting | thresholds at tt | worst distance from the first line |
|---|---|---|
| trtol=1, no bypass (reference, 94.6 s) | -524.75 -375.25 -226.25 -76.25 +75.25 +225.75 +374.75 +522.75 | |
| bypass (setting of the CI run at 05fa35e, 63.7 s) | -524.75 -374.75 -225.75 -76.25 +75.25 +225.75 +374.75 +522.75 | 0.5 |
| xmu=0.45, no bypass (83.1 s) | -524.75 -374.75 -224.75 -76.25 +75.75 +224.75 +374.75 +523.25 | 1.5 |
| bypass and xmu=0.45 (in use, 69.7 s) | -524.25 -375.25 -225.25 -75.75 +75.25 +225.25 +374.25 +523.25 | 1.0 |

At ss_cold the setting in use gives -524.25 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75
+522.75 against -524.75 -372.75 -222.75 -74.25 +73.75 +222.75 +372.75 +522.75 for the
reference (0.5 mV at most). The settings scatter by up to 1.5 mV, three times the search's
resolution, which is the numerical uncertainty of a threshold here. The run times were taken
with seven other simulations sharing the machine.

ss_hot sample 11 of the CI run at 05fa35e, rerun from its run folder with signoff's own
ngspice start-up file: with bypass alone its comparator 4 latch flips after a decision and the
search stops (doc/design_notes.md); without bypass, and with bypass and xmu=0.45, it gives
-529.25 -367.75 -224.25 -73.25 +74.25 +220.75 +368.75 +513.75 mV in both, with 6486 and 6455
time points against 6288.

The ramp with bypass and xmu=0.45 (`signoff sim signoff/quantizer.toml ramp --corner CORNER` at
2d3fb12, and again in CI) gave 0 code faults at every corner and the same transition brackets
as the CI run at 05fa35e with bypass alone, except transition 8 at ss_hot: 524.98 mV against
529.99 mV, one ramp step, its threshold lying close to the ramp point at 527.5 mV.

## Encoder

    signoff sim signoff/quantizer.toml encoder --corner tt
    signoff sim signoff/quantizer.toml flow --corner tt
    signoff sim signoff/quantizer.toml ramp --corner CORNER --samples 0

The Icarus bench on 56e0821 printed failures = 0 and unknown_outputs = 0 in under a second.
With tests/faults/encoder_count_short.patch applied to a copy of the project, the same
command gave 128 failing words (every word with T[8] high) and 0 unknown bits, so the
encoder_bench row fails on it. That check was made with `signoff sim` on the patched copy;
`signoff run --only faults` was not used, because it first runs every row of the
configuration on a clean copy.

The flow on 20d52c0 (2 cores) took 63 s and the whole bench 65 s. The design has 24 cells
(4 flip-flops, 7 adders) and 277 um2 after synthesis, on a 40 x 40 um core.

| figure | slow (ss, 1.60 V, -40 C) | fast (ff, 1.95 V, -40 C) |
|---|---|---|
| setup slack, 5 % derate (ns) | 23.192 | 28.134 |
| hold slack, 5 % derate (ns) | 68.624 | 69.468 |
| slack figure (ns) | 23.192 | 28.134 |

route_violations = 0 (0 DRC after detailed routing, 0 antenna nets). The hold slack is large
because every register takes its data on the falling edge, half a period after the inputs
and the reset move.

The ramp on e7a6860 co-simulated the RTL through d_cosim (extracted string, no mismatch):

| corner | code_faults | encoder_errors | transitions (mV) | wall time, 243 cycles |
|---|---|---|---|---|
| tt | 0 | 0 | -530.01, -375.01, -225.01, -75.01, +74.99, +224.99, +374.99, +529.99 | 868 s, 3.57 s a cycle |
| ff_hot | 0 | 0 | -535.01, -380.01, -225.01, -75.01, +74.99, +224.99, +379.99, +529.99 | 828 s, 3.41 s a cycle |

ss_cold and ss_hot were not run with the encoder. The transitions are those of the CI run
below but for transition 6 at tt (+224.99 against +224.98 mV). To price the co-simulation, a
20-cycle copy of the ramp deck at tt was run with plain ngspice on signoff's netlists, with and
without the encoder, side by side: 64.4 s without it and 64.0 s with it, 3.2 s a cycle either way.

## Model

    signoff sim signoff/quantizer.toml model --corner CORNER --samples 0
    signoff sim signoff/quantizer.toml search --corner ss_cold --samples 2

The model bench as first written (never committed) built the model on the one-eighth-share
search alone and ramped +-13 mV about each ideal threshold; it gave model_ramp_mv 8.40 at tt
and 8.12 at ss_cold, thresholds 1 and 8 lying about 7 mV further out in the ramp than in the
model. Its noise deck held the latch at its metastable point and estimated 12 mV rms at tt and
92 mV rms at ss_cold (doc/design_notes.md).

With the shared input's kick in the model (thresholds 1 and 8 searched with all eight
comparators on one input) and the ramp stepped 2 mV at a time about each model threshold:

| commit | corner | model_ramp_mv | comparator noise (mV rms, estimate) | model SQNR (dB, no mismatch) | wall time |
|---|---|---|---|---|---|
| b6c7dbc | tt | 3.00 | 0.194 | 90.52 | 8.3 min |
| b6c7dbc | ss_hot | 3.00 | 0.243 | 90.66 | 7.6 min |
| 2caf657 | ss_cold | 3.00 | 0.329 | 90.86 | 7.8 min |
| 2caf657 | ff_hot | 3.00 | 0.199 | 90.52 | 8.4 min |
| 1ac78aa | ss_cold | 3.00 | 0.329 | 90.86 | 2.5 min (9.5 core-minutes) |

At b6c7dbc the offset was searched on ideal taps with the one-eighth input share, which ran
off the search's span at ff_hot; the model's thresholds do not depend on that split, since
offset and kick add up to the search on the string. From 2caf657 the offset search also holds
the input from its source, and gives offsets within 0.25 mV at ff_hot. 1ac78aa runs the blocks
and four pieces of the ramp side by side, with windows of +-7 mV in place of +-9 mV.

From b730366 the model bench takes the tap error from the taps saved in its own search on the
string, where it had run an 11-cycle taps transient. On that commit the model's thresholds moved
by at most 0.2 mV at ss_cold and 0.5 mV at ff_hot, and model_ramp_mv stayed 3.00 at both (2.2
and 2.5 minutes). From c2b7e90 the bench also prints the shared input's shift at thresholds 1
and 8; at ss_cold both read 5.50 mV, as the shared8 bench it replaces did.

The search at ss_cold with two mismatch samples on 1ac78aa gave sqnr_db 91.04 and 90.34 (the
row's limit is 85 dB), with the corner's noise estimate of 0.329 mV rms, in 66 s.

## Input common mode and source (G1, G6)

    signoff sim signoff/quantizer.toml input --corner CORNER --samples 0 --out build/in_CORNER

At commit 14bf507 (a clone's commit, the same code as 1deed00 on main; extracted string, the circuits of 3067b5c). The bench runs the search with the one-eighth share four
times side by side: as specified, with the input's two sources 25 mV below and above VCM (the
string's VCM unchanged), and with 625 fF a side in place of 62.5 fF (a 5 pF source). Thresholds
at ss_cold, the corner of the row, in mV:

| comparator | nominal | VCM - 25 mV | VCM + 25 mV | 5 pF source | mV per mV of common mode |
|---|---|---|---|---|---|
| 1 | -523.75 | -576.25 | -471.25 | -503.25 | +2.10 |
| 2 | -372.75 | -426.25 | -319.25 | -350.75 | +2.14 |
| 3 | -222.75 | -272.75 | -178.75 | -202.75 | +1.88 |
| 4 | -74.25 | -92.75 | -59.75 | -67.25 | +0.66 |
| 5 | 73.75 | 92.25 | 59.25 | 66.75 | -0.66 |
| 6 | 222.25 | 272.25 | 178.25 | 202.75 | -1.88 |
| 7 | 372.75 | 426.25 | 318.25 | 350.75 | -2.16 |
| 8 | 522.75 | 574.25 | 470.25 | 502.25 | -2.08 |

Every threshold moves away from zero as the common mode falls and toward it as the common mode
rises, so the common mode acts as a gain error of the quantizer, about 10 % at the outer
thresholds for 25 mV. The 5 pF source pulls every threshold in. The other corners:

| corner | slope at theta 1, 4, 5, 8 (mV/mV) | worst shift, VCM - 25, VCM + 25, 5 pF (mV) | SQNR nominal, VCM - 25, VCM + 25, 5 pF (dB) | sqnr_worst_db | noise (mV rms) | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | +2.10, +0.66, -0.66, -2.08 | 53.50, 54.50, 22.00 | 90.89, 88.93, 91.75, 90.63 | 88.93 | 0.329 | 263 |
| tt | +2.14, +0.48, -0.47, -2.15 | 55.00, 54.50, 29.50 | 90.78, 89.78, 91.98, 91.06 | 89.78 | 0.194 | 236 |
| ff_hot | +2.17, +0.35, -0.35, -2.17 | 54.00, 54.50, 41.50 | 90.47, 89.34, 91.83, 91.57 | 89.34 | 0.199 | 224 |
| ss_hot | +2.12, +0.55, -0.54, -2.12 | 54.00, 54.00, 23.00 | 90.82, 89.51, 92.10, 90.86 | 89.51 | 0.243 | 245 |

The row input_sqnr (85 dB or more at ss_cold) is met with 88.93 dB; at every corner the
common mode 25 mV low gives the worst SQNR. The farthest threshold from its ideal value is
theta1 at ff_hot with the common mode low (-582.75 mV, 57.75 mV out), so 25 mV leaves about 6 mV
of the search's +-64 mV span at every corner, the slow ones included. At tt the search agrees
with the whole quantizer's ramps of the design review (G1, G6): -2.15 against -2.1 mV per mV at
theta8 and -0.47 at theta5, and theta8 at 493.75 against 495 mV with the 5 pF source.

CPU s is the user and system time of the whole `signoff sim` command under /usr/bin/time -v
(netlisting, the four searches side by side and the noise estimate), with other work on the
machine; each run took 60 to 75 s of wall time on 8 cores. In CI the row adds one such run at
ss_cold, about 4.4 CPU-minutes.

With the latches' and the phase generator's off PMOS lengthened, and the bench also running
threshold 5 on the shared input, at 6285e79 (`signoff sim signoff/quantizer.toml input
--corner C --samples 0`, extracted string):

| corner | slope at theta 1, 2, 3, 4 (mV/mV) | worst shift, VCM - 25, VCM + 25, 5 pF (mV) | SQNR nominal, VCM - 25, VCM + 25, 5 pF (dB) | shared_shift_5_mv |
|---|---|---|---|---|
| ss_cold | +2.09, +2.14, +1.86, +0.66 | 53.50, 54.00, 22.00 | 90.89, 88.91, 91.95, 90.66 | 0.50 |
| tt | +2.14, +2.15, +1.59, +0.49 | 54.00, 54.00, 30.50 | 90.96, 89.54, 91.84, 91.05 | 0.50 |
| ff_hot | +2.17, +1.99, +1.19, +0.35 | 54.00, 54.50, 42.00 | 90.50, 89.42, 91.84, 91.44 | 0.00 |

Thresholds 5 to 8 mirror 4 to 1 within 0.05 mV/mV. The shared-input search at threshold 5
gives the same shift as the shared5 bench it replaces (1.0 mV at 470b0e1, 0.5 mV here).

At 65a6d25, with the comparator's latch at 2/1 and 1/0.5 um (tt and ff_hot by `signoff sim`,
ss_cold from the clean-clone CI run): slopes at theta 1, 2, 3, 4 of +2.15, +2.20, +1.65, +0.51
(tt), +2.06, +2.16, +1.96, +0.71 (ss_cold) and +2.21, +2.05, +1.30, +0.39 mV/mV (ff_hot); worst
shift with the 5 pF source 29.0, 21.5 and 39.0 mV; SQNR nominal and worst 90.87 and 89.47,
90.86 and 88.57, 90.54 and 89.42 dB; shared_shift_5_mv 1.00 at ss_cold.

## Threshold error with the input's common mode off VCM (H5)

    make input-range    # signoff sim signoff/quantizer.toml input_low input_high --corner ss_cold --samples 30 -j 2

At commit 66ab2b6 (a clone's commit, the same code as ef135ef on main; extracted string, the circuits of 3067b5c; the benches are those of 14bf507). The search with
mismatch, the same 30 seeds as the search bench, at ss_cold, with the input's two sources 10 mV
below and 10 mV above VCM:

| common mode | threshold_error_mv, worst of 30 | median | sqnr_db (model), worst and best | every sample within 45 mV |
|---|---|---|---|---|
| VCM - 10 mV | 34.75 (sample 3) | 25.25 | 89.74, 90.98 | yes |
| VCM + 10 mV | 35.75 (sample 3) | 30.50 | 90.15, 91.69 | yes |

With the common mode at VCM the same seeds give 16.25 mV (CI at 8b295dc), so 10 mV of common
mode costs about 19 mV of the 45 mV, the outer thresholds' 2 mV per mV. The budget's
common-mode line is 10 mV of threshold, for 5 mV of loop-filter error; at 10 mV the worst
sample still leaves 9.25 mV. Each threshold's sigma over the samples is 4.1 to 6.6 mV. Every
search ended inside its span and passed its check strobes. The run took 31 minutes of wall time
and 61 CPU-minutes, two simulations at a time; `make input-range` printed each sample's figure.

Run again at 6285e79, with the latches' and the phase generator's off PMOS lengthened (the
same command with -j 4, the summary by `python -m measure.input --range`): the worst samples
are the same, 34.75 mV at VCM - 10 mV and 35.75 mV at VCM + 10 mV (sample 3 both times), and
every sample passes. Threshold sigma over the 30 samples, thresholds 1 to 8: 6.51, 5.47, 5.26,
4.43, 5.07, 4.40, 5.46, 5.88 mV at VCM - 10 mV and 6.58, 5.49, 4.89, 4.05, 4.49, 4.11, 5.46,
5.81 mV at VCM + 10 mV, so the outer thresholds are above the budget's 4.6 mV; the terms that
the budget holds at 3, 8 and 5 mV came out smaller, and the total stays inside 45 mV.

Run a third time at 529cb94 (the comparator's latch at 2/1 and 1/0.5 um, `-j 7`): worst 34.75 mV
at VCM - 10 mV and 36.25 mV at VCM + 10 mV (sample 3 both times), every sample passing.

## CI time budget (G3, H4)

    python3 scripts/run_cost.py build/signoff/quantizer    # after a whole run; one line a bench

CI must fit a design machine of two cores: under 100 minutes of wall time pinned to two cores
(`taskset -c 0,1 bash .ci/run`) and at most 170 CPU-minutes. The budget is the runs that CI makes
times the CPU time of one run, measured with at most three simulations on the machine at once.
Before is 5ac3510, after is 8b295dc (470b0e1 with the phase generator's step limit at 2 ns).

| bench | runs in CI | cycles a run | CPU s a run | CPU minutes |
|---|---|---|---|---|
| ramp | 4 | 243 | 868 (tt alone, e7a6860) | 57.9 |
| search, 30 samples at ss_cold and ss_hot | 60 | 15, then 13 | 64.5, then 50.9 (tt, side by side) | 64.5, then 50.9 |
| model | 4 | 138, then 122 (a) | 572, then 433 (b) | 38.1, then 28.9 |
| model fault | 4, then 1 | as model | as model | 38.1, then 7.2 |
| startup | 4 | 17.5 | 73 (tt alone) | 4.9 |
| shared5 (ss_cold) | 1 | 2 x 15, then 2 x 13 | 129, then 102 | 2.2, then 1.7 |
| phase generator and the PH1 fault | 4 + 4 | 2 | 25 to 34, then 13 to 17 (1 ns, then 2 ns step limit) | 4.0, then 2.0 |
| power (tt) | 1 | 10.5 | 82 | 1.4 |
| taps (ff_hot, both configurations) | 2 | 11 | 74 | 2.5 |
| comparator (ss_cold) | 1 | 8 | 42 | 0.7 |
| encoder, flow, drawn checks, layout fault, tests, set-up | | | | about 6 |
| all | | | | 220, then 164 |

(a) Before: four searches of 15 cycles and four ramp pieces of 19 or 20 cycles, each from
power-up. After: three searches of 13 cycles, the search on ideal taps without the string, and
two ramp pieces of 35 cycles.
(b) Four searches at 64.5 s and 78 ramp cycles at 3.9 s, then three searches at 50.9 s, the
ideal-tap search at 20 s and 70 ramp cycles at 3.6 s. The model bench run whole at tt took 857 s
of CPU at 5ac3510 with the ramp and start-up benches beside it, and 546 s at 470b0e1 alone with
its own six processes.

The changes, each measured on its own:

- The model fault fails a project row, model_agreement_typical, that holds the model's
  agreement at tt alone, so it reruns one model bench in place of four. On a patched copy,
  `signoff sim signoff/quantizer.toml model --corner tt --samples 0` gave model_ramp_mv
  292.34 mV against the 8 mV limit.
- The model bench's search on ideal taps leaves the string out of its deck: 28 s against 75 to
  80 s for each of the three searches on the string beside it, at tt. The model's thresholds do
  not depend on that search; it splits the comparator's offset from the kick.
- The model's ramp runs in two pieces of four thresholds in place of four of two.
- The threshold search starts with the supplies up, every tap at its ideal value and every latch
  reset, and keeps two settle cycles in place of four from 0 V. At tt, with three runs side by
  side: 64.5 s before, 50.9 s after. The model bench's ramp starts the same way, with two settle
  cycles in place of three. The model bench at tt then took 546 s of CPU (616 s with the
  first three changes alone, 857 s at 5ac3510 with two other benches running).
- The phase generator's bench steps at most 2 ns in place of 1 ns: 13 s against 25 s at
  ff_hot and 17 s against 28 s at tt, run with signoff's ngspice start-up file. Every timing
  stayed within 0.04 ns (ff_hot: t_nov 14.71 and 14.75 ns against 14.73 and 14.74, STROBE
  margin 16.13 against 16.16 ns, PH1 15.604 against 15.602 us; tt: 31.25, 31.22, 22.25 ns and
  15.618 us against 31.22, 31.20, 22.29 ns and 15.618 us). A 5 ns limit took four fifths off
  but moved t_nov_rise at ff_hot to 14.20 ns. The CI runs at 470b0e1 below were made with the
  5 ns limit; 8b295dc has 2 ns.
- Tried and not kept: trtol=2 (a third less time, thresholds up to 2 mV further out), trtol=3
  (comparators failed their check strobes), a 1 us step limit in the search (0 to 15 % less,
  thresholds within 0.5 mV), newtrunc, rshunt=1e12, gmin=1e-11 and vntol=1e-5 (no gain).

Differential taps (mV, comparators 1 to 8) just before the strobes of the search at tt, from
the taps that the model bench's search saves:

| strobe | from 0 V (5ac3510) | from ideal taps (470b0e1) |
|---|---|---|
| 1 | -459.69 -330.12 -198.32 -67.50 +65.36 +198.29 +327.20 +461.41 | -524.90 -374.92 -224.95 -74.99 +74.99 +224.95 +374.92 +524.89 |
| 2 | -518.65 -370.00 -221.78 -74.46 +74.05 +222.84 +369.61 +518.41 | -524.09 -374.21 -224.38 -75.28 +74.80 +225.34 +374.35 +523.76 |
| 3 | -523.56 -373.69 -224.05 -75.25 +74.73 +224.92 +373.72 +523.12 | -524.06 -374.07 -224.20 -75.38 +74.79 +225.32 +374.25 +523.65 (first decision) |
| 4 | -523.91 -373.93 -224.18 -75.38 +74.78 +225.18 +373.96 +523.42 | -524.15 -374.18 -224.23 -75.41 +74.86 +225.51 +374.31 +523.82 |
| 5 | -523.82 -373.93 -224.06 -75.31 +74.76 +225.26 +373.96 +523.36 (first decision) | -523.91 -374.00 -224.28 -75.33 +74.84 +225.34 +374.06 +523.49 |

From the second strobe on, each tap moves 0.1 to 0.2 mV from strobe to strobe with the
decisions before it, which is as settled as the search can see.

Thresholds with no mismatch (mV, comparators 1 to 8):

| corner | from 0 V, four settle cycles (5ac3510) | from ideal taps, two settle cycles (470b0e1) |
|---|---|---|
| tt | -524.25 -375.25 -225.25 -75.75 +75.25 +225.25 +374.25 +523.25 | -524.75 -374.75 -224.75 -75.75 +75.25 +224.75 +374.25 +523.25 |
| ss_cold | -524.25 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75 | -523.75 -372.75 -222.75 -74.25 +73.75 +222.25 +372.75 +522.75 |
| ss_hot | -523.75 -372.75 -223.75 -74.75 +74.25 +223.75 +372.75 +522.75 | the same |
| ff_hot | -528.75 -377.75 -227.25 -76.25 +75.75 +227.25 +377.25 +526.75 | -528.75 -378.25 -227.25 -76.25 +75.75 +227.25 +377.75 +526.75 |

Seven thresholds of 32 moved by 0.5 mV, the search's resolution, in both directions. With
mismatch, `signoff sim signoff/quantizer.toml search --corner ss_cold` and `--corner ss_hot`
(30 samples each) at 470b0e1 gave the CI's worst figures of c2b7e90 exactly: 16.25 mV at
ss_cold sample 22, 15.25 mV at ss_hot sample 22, every sample passing, SQNR 89.86 dB at ss_hot
sample 19 (90.11 dB at ss_cold sample 28).

Model agreement at ss_cold read 5 mV at 470b0e1 against 3 mV before. Run at 5ac3510 and
470b0e1 (`signoff sim signoff/quantizer.toml model --corner ss_cold`), comparator 3's model
threshold moved from -224.43 to -224.50 mV, and with it every level of its ramp window. Its
transition lies at about -221.45 mV: the level at -221.43 mV read 1 before and the one at
-221.50 mV read 0 after, so the bracket moved one 2 mV step and the far edge from 3 to 5 mV.
The transition and the model are where they were; the figure steps by 2 mV where a
transition sits on a level.

CPU time grows with the load. The search deck at tt (5ac3510) took 68 s of CPU alone, 61 to
67 s with two copies side by side, 77 to 81 s with four and 104 to 111 s with eight, so a run
on eight busy cores costs about 1.6 times its CPU time alone. The same deck took 53 to 68 s
alone at different hours of the same day. (An earlier record, at c50477a, found no slowdown
with eight copies.) CPU minutes from a run on eight cores are therefore not comparable with a
run on two.

Where a search's time goes (tt, 5ac3510, one run each, `rusage all`): the deck took 68 s with
39952 iterations over 6722 time points, 430 a cycle, of which about 240 fall in the 100 ns after
CLK rises and 130 to 150 in the 2 us after it falls. With the comparators on ideal taps and no
string it took 23 s; with the extracted string beside them, driving nothing, 79 s; with the
schematic string 47 s; with the extracted string less its 1296 coupling capacitors 43 s, and
less the 379 of them under 0.1 fF, 60 s. The extracted string is therefore about 70 % of every
whole-quantizer cycle, and its coupling capacitors about half of that. Eight more latches
hanging on the comparators' outputs added about a third in one run, but that run's reference
was itself slow, so the latches' share was not settled.

What CI measured. The CPU minutes are the user and system time that .ci/run prints; the
minutes per bench are the spans of each ngspice process in the run folders
(`scripts/run_cost.py`), which equal CPU time where every process had a core and overstate it
for the model and shared-input benches, whose processes ran more than one to a core.

| run | wall time | CPU minutes | ramp | search | model | model fault | start-up | rest |
|---|---|---|---|---|---|---|---|---|
| 5ac3510, 8 cores | 2320 s | 296 | 82 | 84 | 142 (spans) | in 417 s of faults | | 32 |
| 470b0e1, 8 cores | 1794 s | 215.9 | 84.9 | 68.3 | 65.3 (spans) | 7.0 (spans) | 7.2 | 16.4 |
| 470b0e1, pinned to 2 cores | 5897 s | 195.5 | 63.8 | 58.2 | 104.3 (spans) | 15.4 (spans) | 5.3 | 18.2 |

The two runs at 470b0e1 gave the same value in every row of spec/values.csv. On two cores the
ramps took 16.0 minutes each and a search sample 58 s, 10 to 15 % more than the runs that the
budget was made from, so CI used 195.5 CPU-minutes against the 164 of the budget and 170 of
the aim, and finished 1.7 minutes inside the 100. The budget does not close with margin. What
is left is the cost of a whole-quantizer cycle, most of it the extracted string's devices and
coupling capacitors; fewer coupled pairs in the drawn array (units shielded from their
neighbours) is the lever that this work did not take.

### Where a cycle's time goes, measured again (3067b5c)

The search deck at tt, run as plain `ngspice -b` with `rusage all`, up to four copies on the
machine at once. Its times spread by 10 to 15 % from run to run, so each variant was run beside
the unchanged deck. This corrects the record above, whose reference run was slow.

| variant of the search deck | s | iterations | accepted + rejected points |
|---|---|---|---|
| as in CI, extracted string | 48 to 57 | 33548 | 5679 + 1728 |
| no string, taps held by sources | 23 | 30258 | 4934 + 1483 |
| schematic string | 43 | 31976 | 5300 + 1653 |
| extracted string less its 1205 coupling capacitors between signal nodes | 43 | 32256 | 5492 + 1640 |
| schematic string less its 144 PMOS (a cost probe, not a working string) | 34 | 31836 | 5249 + 1625 |
| eight more latches on the comparators' outputs | 74 (48 beside it) | 34827 | 5818 + 1729 |
| eight more comparators on the same inputs and taps | 63 (48) | 34618 | 5766 + 1800 |
| a second phase generator | 71 (48) | 38103 | 6244 + 1859 |
| latches of 24 devices (input buffers left out, DEC from a NAND; a cost probe) | 46 and 50 (49 and 57) | 33039 | |

The string is about half of a cycle and its coupling capacitors about an eighth, not the 70 %
and half of it recorded above. The rest is shared by the latches, the comparators and the phase
generator, at roughly the same cost per device as the string (0.08 to 0.1 s a device in this
deck). Nearly all of the time is device evaluation (26 s of load against 9 s of
factoring). Loading the netlist takes 6.5 s of each run.

Settings tried again, and not kept:
- itl4=30 gave the same 33548 iterations. Every rejected time point is rejected for its
  truncation error, not for a Newton failure.
- method=gear took 57 s and 44132 iterations and moved thresholds by up to 1 mV.
- One settle cycle in place of two (`signoff sim signoff/quantizer.toml search --corner C
  --samples 0` at all four corners) moved 14 of the 32 thresholds by 0.5 mV and comparators 3
  and 6 at tt by 1.0 mV. Their thresholds lie within 0.25 mV of the ideal value, where the first
  decision is made, and one cycle from the ideal taps leaves the taps 0.1 to 0.2 mV from where
  the third strobe finds them.

Under signoff every ngspice run reads signoff's start-up file, which selects `ngbehavior=hsa`;
the benches' own ngspice processes inherit it. Three pairs of the search deck side by side took
63 to 67 s with that file and 54 to 58 s without it (transient load 37 to 42 s against 30 to
31 s, loading 1.3 s against 6.6 s), with the same thresholds. The project runs every bench as
signoff sets it up and leaves the start-up file as it is.

Fewer devices a cycle is the lever left. The two halves of the reference switches and their
dummies that pass nothing (the NMOS on VREFP, the PMOS on VREFN) are 32 of the string's 288
devices; the latches have 256.

### Step limit, the power bench's integration and the encoder's share (dd2b1c3)

Decks taken from the run folders of the CI run at 65a6d25 (same circuits as dd2b1c3), run as
plain `ngspice -b` with signoff's start-up file, up to seven at once on the otherwise idle
machine (`/usr/bin/time`, seconds of user time):

| deck | variant | s | figures |
|---|---|---|---|
| search, ss_cold sample 1 | step limit 0.5 us (in use) | 56.9 | |
| search, ss_cold sample 1 | step limit 1 us | 59.9 | |
| search, ss_cold sample 1 | step limit 2 us | 62.4 | |
| search, ss_hot sample 1 | step limit 0.5 us (in use) | 67.1 | |
| search, ss_hot sample 1 | step limit 2 us | 61.5 | |
| power, tt | gear, no bypass (in use) | 102.5 | 0.3916 uW |
| power, tt | trapezoidal with xmu=0.45, no bypass | 75.6 | 0.3950 uW |
| ramp cut to 24 cycles, tt | with the encoder's co-simulation (in use) | 126.6, 96.3 | |
| ramp cut to 24 cycles, tt | without the encoder | 106.1, 110.1 | |
| ramp cut to 24 cycles, tt | adc_bridge and d_cosim, no dac_bridge | 108.1 | |
| ramp cut to 24 cycles, tt | adc_bridge alone | 95.4 | |

- A longer step limit gains nothing: a search cycle has about 437 time points, of which the
  limit sets about 50 in the quiet parts of PH1 and PH2, where bypass leaves most devices
  unevaluated. The rest follow the events: about 31 points in the 5 ns after CLK rises and 26
  after it falls (the clock edge and the first logic stages, steps from 7 to 400 ps), 165 in
  the 20 to 100 ns after CLK rises (the eight decisions, the latches, DONE and STROBE's fall,
  steps of 25 to 300 ps) and 54 in the 100 to 300 ns after CLK falls (PH2 falling and PH1
  rising on the string).
- The trapezoidal rule takes a quarter off the power bench and moves its figure by 0.9 %, so
  gear stays: the power row is read to the nW.
- The encoder's co-simulation costs nothing that these runs can tell: both decks took nearly the same
  number of time points (10367 and 10392), and two runs of the same deck differed by up to 30 s.

## CI run (R9)

    env -i PATH=... PDK_ROOT=... PDK=... PYTHON_EXE=... FLOW_HOME=... HOME=<empty> CI=true bash .ci/run    # clean clone, 8 cores
    env -i ... CI=true taskset -c 0,1 bash .ci/run    # the same, pinned to two cores

The newest record, made on commit c0b7989 (documents after 5a6cd7e, the design of 65a6d25),
on a clean clone with 8 cores and nothing else running on the machine (the command above
without CI=true, which neither .ci/run nor the Makefile reads). It exited 0 in 2217 s
(37.0 minutes) and 263.8 CPU-minutes: csref SIGNOFF PASS (layout fault caught), quantizer
SIGNOFF OPEN with shared_input_8 (5.0 mV) and power_margin (0.3916 uW) failing, both on
signoff/pending, three faults caught in 252 s, pytest 206 passed. scripts/datasheet.py run on
its build folder changed no figure of doc/datasheet.md, only the run's name. Minutes a bench
(`scripts/run_cost.py`): ramp 93.2, search 78.4, model 96.4 (spans), input 16.0 (spans),
power 8.5, startup 7.5, flow 3.5, phasegen 4.0, comparator 2.7, taps 2.4, model fault 9.7
(spans), PH1 fault 0.4.

The previous 8-core record, made on commit f383a15 (documents after 95dcbc0), on a clean clone
with 8 cores and nothing else running on the machine. It exited 0 in 2044 s (34.1 minutes) and 239.2
CPU-minutes, with the same verdicts and the same value in every row of both configurations'
spec/values.csv as the two-core run below; three faults caught in 262 s; pytest 206 passed.
Minutes a bench (`scripts/run_cost.py`): ramp 85.7 (four runs of 17.6 to 24.1 minutes), search
70.7, model 88.1 (spans), input 13.7 (spans), power 8.6, startup 6.8, flow 2.7, phasegen 2.5,
comparator 2.2, taps 2.1, model fault 9.8 (spans), PH1 fault 0.4. The same decks cost more CPU
with eight runs on the machine than with two (ramp 85.7 against 69.9 minutes, search 70.7
against 54.1), as the CI time budget above found.

The two-core record, made on commit 95dcbc0 (the design of 65a6d25 with the project row
power_margin added), on a clean clone pinned to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`)
with nothing else running on the machine. It exited 0 in 6352 s (105.9 minutes) and 210.6
CPU-minutes: csref SIGNOFF PASS (layout fault caught), quantizer SIGNOFF OPEN with
shared_input_8 (5.0 mV) and power_margin (0.3916 uW against 0.34) failing, both on
signoff/pending, three faults caught in 335 s. Every value of spec/values.csv equals that of
the run at 65a6d25 below. The four ramps took 17.0, 20.4, 15.3 and 17.2 minutes (tt, ss_cold,
ss_hot, ff_hot; two at a time on the two cores), and the 60 search samples 41 to 69 s each,
51.7 s on average. Minutes a bench (`scripts/run_cost.py`): ramp 69.9, search 54.1, model
109.1 (spans of processes sharing two cores), input 27.0 (spans), power 9.2, startup 4.3,
flow 2.4, phasegen 1.6, taps 1.3, comparator 0.9, model fault 15.1 (spans), PH1 fault 1.2.
Against the 100 minutes and 170 CPU-minutes that CI should fit on two cores, it is 6 minutes
and 41 CPU-minutes over. The ramps and the search samples, fixed by the specification's rows
at these cycle costs, take 124 of the 210.6 minutes.

The record before, made on commit 65a6d25 (the comparator's latch at 2/1 and 1/0.5 um), on a
clean clone pinned to six cores (`taskset -c 2-7`), while the two-core run below still used
cores 0 and 1. It exited 0 in 2559 s and 235.7 CPU-minutes: csref SIGNOFF PASS (layout fault
caught), quantizer SIGNOFF OPEN with shared_input_8 (5.0 mV) its one failing row, on
signoff/pending; the power row is met at 0.3916 uW (references 0.0318, VDD 0.1463, VDDPG
0.2135); three faults caught in 247 s; pytest 206 passed. Against 38644b9 the figures that
moved: threshold_error 16.75 mV at ss_cold sample 22 and 16.25 mV at ss_hot sample 22 (16.25
and 15.25), SQNR worst 89.81 dB (89.88), decision time 0.0285 us (0.0299), model agreement
3, 5, 5, 3 mV (3, 5, 3, 3), shared_input_5 1.0 mV (0.5), shared_input_8 5.0 mV (4.5),
input_sqnr 88.57 dB (88.91), power at ff_hot 0.672 uW (0.703). Minutes a bench
(`scripts/run_cost.py`): ramp 76.7, search 72.4, model 109.6 (spans), input 19.0 (spans), power
10.4, startup 6.6, flow 3.1, phasegen 2.5, comparator 2.0, taps 2.1, faults 9.9. Power at
ss_cold and ss_hot on the same commit (`signoff sim ... power --corner C`): 0.315 uW
(0.037, 0.121, 0.157) and 0.337 uW (0.038, 0.127, 0.172).

The two-core run, on commit 38644b9, a clean clone pinned to cores 0 and 1 (`taskset -c 0,1
bash .ci/run`), exited 0 in 7040 s (117.3 minutes) and 232.6 CPU-minutes, with the same
verdicts and the same value in every row as the 8-core run of 38644b9 below. It misses the
100 minutes. Its four ramps took 20 to 23 minutes each against 16.0 at 470b0e1, and its
search samples 59 to 69 s against 58. The ramp deck with the circuits of 3067b5c and of 38644b9
took 66.4 and 65.9 s for 15.5 cycles on one core, one after the other, so the circuits did not
make it slower; other simulations ran on the other cores for most of the run (a study on two of
them from 12:05, and the six-core run above from 13:08).

The 8-core record on commit 38644b9 (the latches' and the phase generator's off PMOS
lengthened, the input bench with its row, power_fast_hot, the PH1 fault on reset_width_typical,
the shared5 bench folded into the input bench), on 8 cores, a clean clone with an empty HOME and
a copy of shared/ beside it. It exited 0 in 2190 s and 259.0 CPU-minutes: `signoff run
signoff/csref.toml` ended SIGNOFF PASS (layout fault caught) and `signoff run
signoff/quantizer.toml` SIGNOFF OPEN, with power (0.416 uW at tt) and shared_input_8 (4.5 mV)
failing, both on signoff/pending, and its three faults caught in 250 s. pytest: 206 passed.
Against 8b295dc:

| figure | 8b295dc | 38644b9 |
|---|---|---|
| power_uw at tt (references, VDD, VDDPG) | 0.426 (0.032, 0.178, 0.216) | 0.416 (0.032, 0.170, 0.214) |
| power_uw at ff_hot (power_fast_hot, new) | 2.112 (`signoff sim`) | 0.703 (0.029, 0.224, 0.450) |
| tap_error_mv at ff_hot, both configurations | 1.68 | 1.66 |
| threshold_error_mv, worst of 30 | 16.25 (ss_cold sample 22), 15.25 (ss_hot sample 22) | the same |
| sqnr_db (model), worst | 89.86 (ss_hot sample 19) | 89.88 (ss_hot sample 19) |
| model_ramp_mv, tt, ss_cold, ss_hot, ff_hot | 3, 5, 3, 3 | 3, 5, 3, 3 |
| shared_input_5 (now from the input bench) | 1.0 | 0.5 |
| shared_input_8 | 6.0 | 4.5 |
| input_sqnr at ss_cold (new) | | 88.91 |
| phase generator at ff_hot: STROBE margin, t_nov fall and rise, PH1 | 16.13, 14.71, 14.75 ns, 15.604 us | 16.21, 14.73, 14.71 ns, 15.603 us |
| ramp code faults and encoder errors, startup cycles | 0, 0, 3 at every corner | 0, 0, 3 at every corner |

Minutes a bench from the run folders (`scripts/run_cost.py`, spans of the ngspice processes):
ramp 94.7 (four runs of 23.7 minutes), search 78.0, model 91.5, model fault 9.7, input 15.5
(one run of 3.3 minutes with five searches side by side), power 9.2 (two runs), startup 6.2,
phasegen 3.2, PH1 fault 0.4, comparator 2.1, taps 2.0, flow 2.7. The ramps took 23.7 minutes
each against 22.5 at 8b295dc and 21.2 at 470b0e1, and the CPU minutes rose from 225.4 to
259.0, of which the new benches (the input bench less the shared5 bench it replaces, and the
power bench at ff_hot) account for about 6. The search deck on the new circuits takes 3 % more
iterations than on 3067b5c (34585 against 33548 at tt, the latches' change); runs of the two
side by side differed by 5 to 20 % in time from one pair to the next, so no change of the
time an iteration takes could be told from the machine's own spread.

The record on commit 470b0e1, once on 8 cores and once pinned to two cores, each on a clean clone
with an empty HOME and a copy of shared/ beside it. Both exited 0: `signoff run
signoff/csref.toml` ended SIGNOFF PASS and `signoff run signoff/quantizer.toml` SIGNOFF OPEN,
with power and shared_input_8 failing and on signoff/pending. On 8 cores: 1794 s and 215.9
CPU-minutes, the quantizer's rows 1593 s and its three faults 180 s. Pinned to two cores:
5897 s (98.3 minutes) and 195.5 CPU-minutes, rows 5532 s and faults 346 s. Every value of
spec/values.csv was the same in the two runs. Against c2b7e90 (below) every row gave the same
figure except:

| figure | c2b7e90 | 470b0e1 |
|---|---|---|
| model_ramp_mv at ss_cold | 3.00 | 5.00 (comparator 3's transition on a level of its window, see CI time budget) |
| shared_input_5 at ss_cold | 0.5 | 1.0 |
| shared_input_8 at ss_cold | 5.5 | 6.0 |
| phase generator at ff_hot: STROBE margin, t_nov fall and rise, PH1 width | 16.16, 14.73, 14.74 ns, 15.602 us | 16.08, 14.73, 14.20 ns, 15.606 us (5 ns step limit; 16.13, 14.71, 14.75 ns, 15.604 us with the 2 ns of 8b295dc, `signoff sim`) |

The 30 samples at each slow corner gave the same worst threshold error (16.25 mV at ss_cold,
15.25 mV at ss_hot, both sample 22) and the same worst SQNR (89.86 dB at ss_hot sample 19).

A third clean-clone run, on 8b295dc (the phase generator's bench at 2 ns) with 8 cores, exited 0
in 1884 s and 225.4 CPU-minutes (rows 1650 s, faults 213 s; the ramps 22.5 minutes each against
21.2 at 470b0e1, the machine being slower that hour). Its values equal those of 470b0e1 except
the phase generator's rows, which equal the `signoff sim` runs at 2 ns in the table above (worst
at ff_hot: STROBE margin 16.13 ns, t_nov 14.71 and 14.75 ns, PH1 15.604 us). README and
doc/datasheet.md are generated from, or quote, this run.

The earlier record, made on commit c2b7e90. It exited 0 in 2025 s (33.8 minutes): `signoff run
signoff/csref.toml` ended SIGNOFF PASS and `signoff run signoff/quantizer.toml` SIGNOFF OPEN,
every failing item on signoff/pending. The quantizer's spec rows took 1657 s and its three
faults 348 s; the two configurations ran side by side, and the quantizer benches simulated the
extracted string.

| figure | value |
|---|---|
| ramp code faults, tt, ss_cold, ss_hot, ff_hot | 0, 0, 0, 0 |
| ramp encoder_errors, every corner | 0 |
| tap_error_mv at ff_hot (csref.toml and quantizer.toml) | 1.68 |
| startup_cycles, every corner | 3 |
| threshold_error_mv, worst of 30 samples | 16.25 at ss_cold (sample 22), 15.25 at ss_hot (sample 22), every sample passes (pass fraction 1 at both) |
| sqnr_db (model), 30 samples at ss_cold and at ss_hot | 89.86 worst (ss_hot sample 19), 91.56 best |
| model_ramp_mv, tt, ss_cold, ss_hot, ff_hot | 3.00 at each |
| comparator noise (estimate), tt, ss_cold, ss_hot, ff_hot | 0.194, 0.329, 0.243, 0.199 mV rms |
| decision_time_us at ss_cold | 0.0299 |
| power_uw at tt | 0.426 (references 0.032, VDD 0.178, phase generator 0.216) |
| shared-input shift at ss_cold | theta8 5.5 (model bench), theta5 0.5 (shared5) |
| phase generator, worst at ff_hot | strobe margin 16.16 ns, non-overlap 14.73 and 14.74 ns, PH1 15.60 us |
| encoder | 0 failing words, 0 unknown bits; routed with 0 violations, slack 23.19 ns slow and 28.13 ns fast (5 % derate) |
| layout fault (unit strapped to the wrong tap) | caught by LVS |
| PH1 fault | caught by the reset-width row |
| encoder fault (T[8] left out of the count) | caught by the encoder bench |
| model fault (comparator 7 on comparator 6's taps in the top level) | caught by model_agreement |

The same figures came out of the runs at 1ac78aa (1788 s) and b730366 (1859 s), except the
model's thresholds, which moved by under 0.5 mV when the model took its taps from its own search
(b730366). Those runs are as long as they are because the machine is busy throughout: at
c2b7e90 the four ramps took 16.0 to 18.4 minutes, 60 search samples 74.5 slot-minutes, the four
model benches 34 slot-minutes (each runs up to five ngspice processes), and the model fault's
four runs, two at a time, most of the fault phase. The same design took 14 to 16 minutes per
ramp in the runs before, so this run's machine was about a tenth slower. The runs at 7bc9e4b
(2727 s, failed) and 4c3510b (1059 s, before the model and the encoder) are described in
doc/design_notes.md and below.

At 4c3510b:

The worst sample fell from 22.75 to 16.25 mV, and sample 3, the worst before, went from 22.25
and 22.75 to 14.25 mV at both corners, while the string's change moved no threshold without
mismatch by more than about 1 mV (F1 table). The samples are most likely new draws rather than
a better design: ngspice draws each device's mismatch in netlist order, and the extracted
string, expanded ahead of the comparators, now has 288 transistors where it had 384, so every
seed reaches the comparators at another point of its sequence. No run was made to confirm it.

Core-minutes per bench of the quantizer configuration, from the run folders' times: ramp 58.5
(four runs, the longest 15.5 minutes, inside its 60-minute allowance), search 57.5 (60 runs of
up to 1.3 minutes), startup 5.2, phase generator 2.6, shared5 and shared8 4.2 (two searches
each, side by side), taps 1.7, power 1.5, comparator 0.8; 132 in all, against 200 at 1d4631b.
The rows took 1002 s and the PH1 fault, which now reruns the phase generator's bench at four
corners, 39 s. A ramp cycle costs about 3.8 s of one core and a search sample about 58 s.

A second clean-clone run, on 136c507 (documents and the demo's time message after 4c3510b),
exited 0 in 988 s with the same figures in every row.

A run on 05fa35e, with the same design and benches but bypass without xmu, took 1198 s and
failed: ss_hot sample 11 stopped when its comparator 4 latch flipped with no comparator output
(doc/design_notes.md, Simulation accuracy). Its benches cost 147 core-minutes.

Earlier runs, before the string's devices were drawn as one finger and the benches were
shortened: on 1d4631b 1672 s (200 core-minutes, the ramp 86.8 and its longest run 23.0 minutes,
the search 86.5), on df7a9ca 1760 s and on 418cc1a 1813 s, with the same figures as each other
(threshold error 22.25 mV at ss_cold and 22.75 mV at ss_hot, both sample 3; taps 1.41 mV; power
0.433 uW; shared8 +6.0 mV). The shared-input benches of those runs ran their two searches one
after the other, although this record said side by side, and took the last 4.5 minutes with
the PH1 fault, which then reran the start-up bench. On 13b6fd4 a run took 1846 s and failed on
an ERR node that started 0.49 mV off zero; on e9e903e, before device bypass, a run took
3424 s (about 380 core-minutes).
