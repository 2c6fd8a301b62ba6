# 9-level capacitor-string quantizer

A 9-level fully differential quantizer for the second-order delta-sigma modulator of a wearable
biopotential chip, at transistor level on SKY130. It runs from 1.8 V (1.62 to 1.98 V, 0 to 70 C)
at a 32 kHz clock, with thresholds at +-75, +-225, +-375 and +-525 mV differential, untrimmed.
Each threshold comes from a switched-capacitor divider of eight MIM units instead of a resistor
string, so the reference draws only charging current (Capacitor-String Quantizer paper,
Section IV.A, Eq. 10 to 14). The aim is under 0.4 uW in all; it draws 0.392 uW at the typical corner.

```
            VREFP VCM VREFN                       VINP VINN
                 |   |   |                          |    |
  CLK --> phasegen --PH1,PH1B,PH2,PH2B--> csref     |    |
           ^   |                          RPk,RNk   |    |   k = 1..8
           |   +--STROBE----------------> cmp[k] <---+----+
           |                                | OUTP,OUTN
           +------------DEC[k]---------- srlatch[k] --> T[k] --> encoder --> CODE[3:0]
```

## Results

The capacitor string is drawn (doc/csref_layout.md), and every quantizer bench simulates its
extraction (capacitance only) in place of its schematic; the other blocks are schematics with
estimated wire loads. The figures come from `signoff run signoff/quantizer.toml` and
`signoff run signoff/csref.toml` in one clean-clone CI run (doc/records.md names its commit),
with the bench and corner named in each row; the run is the clean-clone CI run at 95dcbc0 (pinned to two cores), whose figures equal those of the run at 65a6d25, the last commit that changed the design. signoff's table calls them schematic figures,
because only the string is drawn; the string in them is the extracted one. The model rows come
from the Python model, whose parameters are taken from block runs at the same corner, and the
encoder rows from its RTL in Icarus and its routed layout. The limits are the specification's.
signoff/pending lists every row that is not met, with its reason. doc/datasheet.md has every
row with its minimum, typical and maximum, and the main plots.

| row | limit | figure | bench, corner | status |
|---|---|---|---|---|
| ramp codes, typical | 0 faults | 0 | ramp, tt | met |
| ramp codes, every corner | 0 faults | 0, 0, 0 | ramp, ss_cold, ss_hot, ff_hot | met |
| tap settling, drawn string | 3 mV | 1.66 mV | taps (csref.toml), ff_hot | met |
| tap settling | 3 mV | 1.66 mV | taps, ff_hot | met |
| start-up | 16 cycles | 3, 3, 3, 3 | startup, tt, ss_cold, ss_hot, ff_hot | met |
| threshold error | 45 mV | 16.75 mV at ss_cold, 16.25 mV at ss_hot (worst of 30 samples each, every sample passes) | search, ss_cold and ss_hot, 30 samples each | met |
| decision time, 5 mV | 2 us | 0.0285 us | comparator, ss_cold | met |
| power | 0.4 uW | 0.392 uW (references 0.032, comparators and latches 0.146, phase generator 0.214 uW). The references' share is the charge that each reference delivers, counted at 1.8 V, and the charge that VREFN absorbs from the string is not counted. | power, tt | met |
| model agreement | 8 mV | 3, 5, 5, 3 mV (model against the extracted quantizer's ramp) | model, tt, ss_cold, ss_hot, ff_hot | met |
| SQNR (model) | 85 dB | 89.81 dB worst (ss_hot sample 19), 91.67 dB best, every sample passes | search, ss_cold and ss_hot, 30 samples each | met |
| encoder bench, reset | 0 words, 0 bits | 0, 0 (RTL in Icarus) | encoder, once | met |
| encoder route, slack | 0 violations, 0 ns | 0; 23.19 ns slow, 28.13 ns fast, 5 % derate (routed on sky130hd) | flow, once | met |

Project rows, from the same run: the ramp with the encoder's RTL co-simulated gives 0 cycles
whose code is not the ones count of its word, at every corner. Power at ff_hot is 0.672 uW
(limit 1.0 uW, met), after the latches' and the phase generator's off PMOS were lengthened
against leakage (2.11 uW before). Power at tt against the project's margin row, 0.34 uW (15 %
under the specification's limit), is 0.392 uW: missed, pending after three recorded attempts. The input bench searches the thresholds with the input's
common mode 25 mV below and above VCM and with a 5 pF source a side, and the model's SQNR with
the worst of these is 88.57 dB at ss_cold (limit 85 dB, met); the outer thresholds move about
2.1 mV per mV of common mode. The same bench puts theta5 on the shared input 1.0 mV from the
one-eighth share at ss_cold (limit 3 mV, met); the model bench puts theta8 5.0 mV out (missed,
pending). The model's agreement at tt alone, which the model fault aims at, is 3 mV (limit
8 mV, met), and PH1 at tt alone, which the PH1 fault aims at, lasts 15.62 us. On the phase
generator (every corner, worst shown) STROBE falls 16.21 ns before PH2 ends (limit 10 ns), the
non-overlap times are 14.73 and 14.71 ns (limit 10 ns) and PH1 lasts 15.60 us (limit 1 us).

The specification's stretch rows gate nothing: threshold error within 30 mV is met (16.25 mV), and
power under 0.2 uW is missed (0.392 uW).

## Blocks

| block | file | what it is |
|---|---|---|
| csref | circuits/csref.spice (generated by scripts/gen_csref.py), drawn by layout/csref.py | 16 taps, each 8 cap_mim_m3_1 units with complementary low-threshold switches and half-size dummies, in a common-centroid array |
| cmp | circuits/cmp.spice | dynamic comparator: input and reference pairs on one tail under an inverter latch, the tail switched on over about 20 ns, gate capacitors that balance the kick, outputs reset low |
| srlatch | circuits/srlatch.spice | output latch, set only when one comparator output reads high and the other low; DEC flags a held decision |
| phasegen | circuits/phasegen.spice | non-overlapping PH1/PH2 with matched complement paths, STROBE ended by DONE (all eight DEC high), current-starved delays |
| quantizer | circuits/quantizer.spice | top level used by the whole-circuit benches; the phase generator has its own supply pin, VDDPG |
| encoder | rtl/encoder.sv | thermometer-to-binary encoder that counts ones, registered on the falling edge of CLK (doc/encoder.md); the ramp runs it in Icarus through d_cosim |
| model | model/quantizer.py, model/modulator.py, model/agreement.py | thresholds from tap error, offset and kick, comparator noise, the second-order modulator and its SQNR; measure/model.py takes every parameter from block runs at the corner and compares the model with a ramp of the whole quantizer |

Comparator k (k = 1..8) has threshold theta_k = -525, -375, -225, -75, +75, +225, +375, +525 mV,
and T[k] = 1 when VINP - VINN > theta_k. The code is the number of ones.

The quantizer's input is specified as 20 kOhm and 0.5 pF per side (the loop filter's output).
The comparators add 8 x 0.43 pF of gate capacitors per side, and their kick balance assumes that
source; a 5 pF source moves the thresholds by up to 39 mV. The input's common mode moves the
outer thresholds by about 2.1 mV per mV, and threshold error holds with the common mode within
VCM +- 10 mV (doc/datasheet.md, Input).

## Timing

The string is reset in PH1 and redistributes in PH2. STROBE rises at the rising edge of CLK, late
in PH2. Once all eight latches hold a decision, DONE ends STROBE, PH2 ends at least 10 ns later
and PH1 follows after the non-overlap time. At the falling edge of CLK, PH1 ends, PH2 starts
again, and the codes are read. A cycle without DONE keeps STROBE up until CLK falls and skips
its reset.

## Use

Two commands do all set-up on a fresh machine (they build a Python virtual environment from
requirements.txt in .venv, and draw the string into build/layout with the design machines'
Python, which has klayout.db):

- `make demo` runs the ramp on the whole quantizer at the typical corner and prints the codes.
  It takes about 15 minutes on one core and prints nothing until the ramp ends; it says so
  before it starts.
- `make check` runs the pytest cases and then `signoff run` whole on each configuration in
  signoff/.

Both first build the encoder's RTL into build/encoder (`make encoder`), which the ramp loads.

`make input-range` runs the search with mismatch, 30 samples at ss_cold, with the input's common
mode at VCM - 10 mV and at VCM + 10 mV, and prints each sample's threshold error. It takes about
an hour of CPU, two simulations at a time, and is not part of CI.

CI runs `.ci/run`, which calls `make check`, prints signoff/pending, its wall time with the
number of cores it had, and the CPU minutes of everything it ran. It must fit a design machine
of two cores, and today it does not. On a clean clone with an empty HOME and the machine
otherwise idle, .ci/run passed at 95dcbc0 pinned to two cores (`taskset -c 0,1 bash .ci/run`)
in 6352 s, 105.9 minutes, and 210.6 CPU-minutes, against the project's aim of 100 minutes and
170 CPU-minutes. Its figures equal those of the run at 65a6d25, the last commit that changes the design,
which passed on six cores in 2559 s and 235.7 CPU-minutes. On 8 cores, idle otherwise, .ci/run passed
at f383a15 (documents after 95dcbc0) in 2044 s and 239.2 CPU-minutes with the same figures,
against an aim of 30 minutes (doc/records.md, CI run).
The four ramps, the 60 search samples and the four model benches take most of the time, and
every whole-quantizer cycle costs what its 858 transistors cost.

The project needs `signoff`, the sign-off command installed on the design machines, as well as
ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the SKY130 PDK under $PDK_ROOT
and the OpenROAD flow scripts under $FLOW_HOME (the encoder's flow copies its sky130hd platform
into the run folder). signoff judges every row of
the specification at every corner; only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on signoff/pending, with its reason.

## Documents

- doc/datasheet.md: the datasheet, whose tables and plots `make datasheet` generates from the last whole run.
- doc/design_review.rst: the reviews of the plan, the first cut, the comparator's change and a
  leaner SR latch that was not built, each finding with the test or run that covers it.
- doc/design_notes.md: design failures met, with cause and fix.
- doc/records.md: runs made outside CI, with their commands and commits.
- doc/csref_layout.md and doc/csref_map.md: the drawn string and its unit map.
- doc/encoder.md: the encoder, its bubble rule, benches and flow.
