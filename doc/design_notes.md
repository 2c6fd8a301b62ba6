# Design notes

Failures met while designing, with their cause and fix.

## Phase generator

- **L = 20 um devices gave NaN at ss.** The starving devices of the first delay cut were drawn
  at L = 20 um. At the ss corner the kit's BSIM4 parameters for that length evaluate to NaN
  (lintnoi), and the operating point failed at every step. The starving devices are now
  L = 15 um, four in series where more resistance is needed.
- **The current-starved delay did not delay.** With the starving stack below the switching
  device, the stack's channel capacitance, always charged, took most of the delay node's charge
  the moment the switch closed. At ff_hot the STROBE-to-PH2 margin was 0.1 ns and t_nov 4 ns
  (limit 10 ns). The delay node now carries a kit MIM capacitor large against the stack's
  channel (25 um2 on the request delay, 16 um2 on the non-overlap delays), and the second stage
  is starved by one L = 15 um device so that its slow input draws little crowbar current.
  At ff_hot the margin is now 15 ns and t_nov 15 ns (`signoff sim signoff/quantizer.toml
  phasegen --corner ff_hot`, schematic).
- **A full-supply operating point failed for the latches.** The phase generator's bench could
  not find an operating point at ss with the supply already up. Every bench now powers up from
  0 V in 1 us, which also matches how the quantizer starts in the chip.
- **`{vdd}` inside a .control block is the node vector, not the parameter.** ngspice read
  `{vdd}/2` as the waveform of node vdd. Control blocks now measure the supply with a
  `meas` and use that value.
- **Lengthening the logic PMOS as well made start-up fail at ss_cold.** A first version made
  every PMOS that is off through a quiet phase 0.18 um long: the logic and delay stages and the
  drivers. Its start-up bench at ss_cold read 18 cycles (limit 16, 3 before). From the second
  cycle on, every other strobe ended about 24 ns after CLK rose, with DONE still low and the
  DONE latch's E already set, so no comparator decided and the latches kept a wrong word
  (11100110 against 11111000). The logic and delay PMOS alone, or the drivers alone, each gave 3
  cycles, and XFP2 back at 0.15 um did not help. The same version moved thresholds 2, 3, 6 and 7
  at ff_hot inward by 1.0 to 1.5 mV. The cause of the race in the DONE latch was not found.
  Only the drivers changed in the end: their PMOS carry about 270 of the 386 nA, and with them
  alone start-up at ss_cold takes 3 cycles and every ff_hot threshold stays within 0.5 mV. The
  logic and delay PMOS leak about 110 nA in PH1 and 20 nA in PH2 at ff_hot, and stay as they
  were until the race is understood.
- **Lengthening the top device of a series pull-up left its leakage.** In the first version the
  STROBE NOR and the EB side of the DONE latch had the PMOS next to VDD lengthened (XSP1,
  XFP1), and each stage still leaked 21 nA in PH1 at ff_hot. There the upper device is on and
  the lower one (XSP2, gate ED, and XFP2, gate E) is the one off, which sets the current.

## Capacitor string

- **Dummies on the A side only moved the fixed point by up to 8 mV a tap.** A reset switch
  takes its whole channel charge from the floating tap when it closes, but gives half of it to
  B when it opens, and PH2 then drains that half to the reference. The differential error
  reached 12.6 mV. Half-size dummies now sit on the B side of the reset switches as well as on
  A's side.
- **Regular-threshold reference switches beside low-threshold VCM switches left +-2.3 mV at the
  +-375 mV thresholds.** The B-node parasitics and injection then no longer scale with C1/C2.
  Every switch in the string is now low-threshold, for about 3 % more phase-line charge.
- **The comparator's strobe edge moves every tap by 20 to 26 mV before the taps bench reads
  it.** The reference gates' neutralising devices (XDRP, XDRN, 4 x 2.2 um with source and drain
  on STROBE) are inverted while the tap sits above their threshold, so each tap has about 70 fF
  of channel to STROBE. The bench ends the hold where STROBE crosses 0.1 VDD, about 1.1 ns into
  its edge, and by then the tap has followed it. At ff_hot on the extracted string this gives
  tap_error_mv of 24.4 mV, and tap_settle_us reads 15.6 us because the last point of the hold
  is off the trend. Read 1.1 ns earlier, where STROBE has not moved, the same run gives 3.0 mV.
  The kick does not depend on the string's drawing. The neutralising devices were removed
  from the comparator (see Comparator), and the drawn string gave 1.41 mV at ff_hot
  (CI at 1d4631b, extracted string), 1.68 mV since its devices are drawn as one finger.
- **Trapezoidal ringing on the floating taps.** With 0.2 to 0.5 us steps the taps alternated by
  +-0.4 mV from step to step and settling read as 15 us. The taps bench uses
  `.option method=gear`.
- **PH1B rose 0.4 ns after PH1 fell, and the taps kept the NMOS reset charge.** At ff_hot
  every tap ended 1.6 to 2.7 mV below Eq. 13. The error was set at the fall of PH1. V_A1 holds
  within 1 uV over the last 200 ns of PH1, and from 1 us after PH2 rises until the strobe the
  error drifts by 0.07 mV at most, so neither the sampling of V_A1, leakage over the hold nor
  the comparators' load accounts for it. PH1B was PH1 inverted once more and lagged it by
  0.4 to 0.46 ns at ff_hot (0.53 ns at tt, 0.78 ns at ss_cold). In that time the PMOS half of each
  reset switch still tied B1 and B2 to the tap, so the channel charge of the NMOS half went
  mostly to the tap, whose C0 (434 fF) is large against the B-node parasitics, rather than
  half to each side against its half-size dummy. In scratch runs at ff_hot, PH1B driven as the
  exact complement of PH1 cut the error to 0.34 mV, while the same for PH2B left it at 2.60 mV.
  Both PH1 drivers now follow PH1B0 through two stages (circuits/phasegen.spice), with an
  always-on transmission gate in the PH1 path in place of the PH1B path's extra inverter.
  Because 0.4 ns of skew costs about 2 mV, PH1 and PH1B must be drawn with equal wire loads.
- **Matching PH1 alone broke start-up at ff_hot.** PH2B lagged PH2 by 0.3 to 0.45 ns in the
  same way, and at the end of redistribution it left positive charge on B1 and B2, which the
  next reset shares with the tap. The NMOS charge at the PH1 fall had cancelled most of it.
  Without that charge every fixed point at ff_hot sat 3.3 to 5.4 mV above the ideal tap, and
  the start-up bench, which wants every tap within 3 mV of it, never settled (21 of 20
  cycles). The PH2 drivers are now matched in the same way. Every skew at the PH1 and PH2
  falls is within 0.13 ns at the four corners and the three crossings in records/crossings.toml,
  against 0.33 to 0.78 ns before.
- **Tap figures with both pairs matched.** At ff_hot the tap error is 0.58 mV, every offset
  from the ideal tap is within 1.3 mV and start-up takes 8 cycles at tt, ss_cold and ff_hot.
  The phase generator draws about 3 nW more at tt, for 0.397 uW in all. The differential
  reference error now mostly moves each threshold toward zero, as the comparators do:
  2.10 mV for comparators 1 and 8 at ff_hot (0.45 mV before) and 1.78 mV for comparators 2
  and 7 at ss_cold (1.09 mV before). It stays
  within the 3 mV split of the tap budget everywhere that was run, the worst being 2.34 mV at
  ss, low res and cap, 1.62 V and 0 C.
- **Phase-line charge is over its budget.** The string's switches load PH1, PH1B, PH2 and PH2B
  with 193, 194, 153 and 156 fF, 1.25 pC a cycle or about 72 nW at tt, against 30 nW in the
  plan's budget. The sizes are at the minimum that leaves room for half-size dummies (0.84 um
  a unit), so the overrun is carried inside the 0.4 uW limit.
- **The drawn phase lines took the power over its limit.** On the extracted string the power
  bench at tt gave 0.526 uW against 0.350 uW on the schematic: each phase line carried 271 to
  313 fF of wiring, a third of it to its complement, which swings the other way at the same
  moment and so costs twice. The lines are now drawn apart from their complements (order PH1,
  PH2, PH1B, PH2B, 3 um of space beside each global phase line, twice the minimum pitch in a
  slice): 193 to 235 fF a line and 0.433 uW (references 0.032, VDD 0.178, phase generator
  0.222 uW). A third attempt with wider space gave 212 to 259 fF, so spacing has done what it
  can. Not fixed: what is left is the lines' length, the switches' gate charge (the PMOS at
  L = 0.35 um carry most of it) and the comparators' precharge, which need a circuit change.
  The power row stands on signoff/pending, at 0.426 uW since every device of the string is
  drawn as one finger.

- **The drawn string split its wide switches into fingers.** The drawing script split every
  device wider than 3 um into parallel fingers, so the extracted string held 384 transistors
  against 320 in its schematic, and each finger costs a whole device evaluation at every solver
  iteration of every quantizer bench. Every device is now drawn as one finger (each switch
  slice 2.88 um wider, each bank about 8 um shorter), and the two tap-side dummies of a tap,
  which share their gate and both terminals, are one device of 3.36 um: 288 transistors in the
  schematic and in the extraction. The TRIM plate areas were not calibrated again for the
  shorter slices, and the worst tap at ff_hot moved from 1.41 to 1.68 mV (doc/csref_layout.md).

## Output latch and DONE

- **DONE came before the decisions.** The first latch raised DEC = S.Q + R.QB. When STROBE
  fires, both comparator outputs first rise together to about 0.6 V, and a latch that already
  held Q = 1 saw S.Q true at once. DONE then ended STROBE about 4 ns after it rose, the
  comparators were reset mid-decision, and the codes alternated from cycle to cycle. The latch
  is now set only when S reads high and R reads low (and reset the other way), through
  inverters on both inputs and two NAND requests, so a common-mode rise read either way does
  nothing, and DEC is an OAI22 of the requests and the latch outputs.
- **The latches leaked 450 nA at ff_hot.** Every device of the latch had L = 0.15 um. While a
  decision is held (S = R = 0), the PMOS of the second inverters, the NAND latch's pull-ups and
  the two DEC pull-ups gated by the requests are off with the supply across them. At ff, 70 C a
  0.84/0.15 PMOS leaks 21 nA and a 0.42/0.15 one 2 nA, against under 0.03 nA for any NMOS, so
  the eight latches drew 0.89 uW of the 2.11 uW at ff_hot. Those eight PMOS now have
  L = 0.25 um, and the eight latches draw 0.9 nA. The DC sweeps made for the change also showed
  that with S = R at the first inverters' trip point, the second inverters, of the same size,
  sat at their own trip point, so each request gate had both inputs mid-rail and SETB fell to
  0.77 V at ss_cold. The longer second-inverter PMOS put their trip point 70 to 130 mV below
  the first ones', and SETB now stays above 90 % of the supply at every corner.

## Comparator

The comparator in use is the fourth design: an input pair and a reference pair on one tail
under an inverter latch, the tail switched on over about 20 ns through a starved stage, and
input gate capacitors (circuits/cmp.spice). The first three designs are kept below because
their failures shaped it.

- **The output latch's load decided the comparator.** With OUTP and OUTN wired straight to the
  first NOR latch, whose input capacitance depends on its stored state, decisions alternated
  from strobe to strobe. Each latch node still drives only an inverter inside the cell.
- **Attempt 1, Lewis-Gray latch over triode inputs.** The latch decided within 2 to 3 ns while
  X and Y were still below 0.1 V, so the input-to-(X - Y) gain was about 0.05 and the latch
  NMOS mismatch set the offset, about 220 mV sigma in a scratch run.
- **Attempt 2, latch reset high with NMOS strobe switches (scratch only).** X rose only 0.07 V
  and the offset stayed near 80 mV sigma.
- **Attempt 3, double-tail with integration nodes.** It met the offset (about 7 mV sigma) but
  drew about 500 fC a decision, and its kick was a gain error. Its four input devices sat in
  triode at zero drain voltage until the strobe, and gave up channel charge in proportion to
  their overdrive as their drains rose. The input's one-eighth share (62.5 fF through
  160 kOhm) is far softer than a tap, so at tt every threshold moved about 6.8 % toward zero
  (+-489 mV for +-525 mV) and threshold_error failed at ss_cold with 51.75 mV.
- **Separate tails put their mismatch into the gain ratio.** With the input pair and the
  reference pair each on its own tail switch, the two tails' current mismatch scales one pair's
  gain against the other, and a scratch mismatch run at ss_cold gave 25 to 29 mV sigma at
  +525 mV (7 mV with one shared tail). The four devices now share one tail. The review of the
  plan found the same, and also the latch NMOS at minimum size (24 mV sigma at L = 0.15 um,
  0.7 mV at the input per mV), so they are 4/1 um.
- **The floating tail node remembered the last input.** With the tail off, S rose to the highest
  gate voltage less a threshold and could not fall when that gate fell. A decision 150 mV the
  other way then moved the next threshold by 15 mV at +525 mV. S is now precharged high with
  A, B, X and Y.
- **Both outputs rose near balance.** The latch nodes sag together before the latch resolves,
  to 0.6 V at the metastable point at ss_cold. With plain output inverters the losing output
  crossed VDD/2 and the search saw both outputs fire. The output inverters now pair a
  low-threshold NMOS with a weak PMOS (trip point well under 0.6 V), and at the metastable
  point the outputs stay under 30 mV at every corner.
- **Equal gate capacitance did not cancel the kick in the string.** With the pairs' channels
  forming at the strobe, every gate drops by about 8 % of its overdrive. On a bench with ideal
  floating taps an input capacitor equal to the tap's capacitance cancelled this within 1 mV.
  In the real string it did not: at ss_cold the +-525 mV thresholds sat 52 mV in. Waveforms of
  the search show why. Within 1 ns of the strobe the tap's differential fell 41 mV and the
  input's 27 mV, because the tap's units hang on B nodes that follow the tap (B2 moved 32 mV)
  until the switches recharge them over a few ns, and on reference lines that dip by 6 mV.
  At the time scale of the kick the tap is softer than its capacitance says.
- **Neutralising devices cancelled the kick but cost power and moved the taps.** A device of the
  pair's width on each gate, with source and drain on STROBE, loses its channel at the strobe's
  edge and returns charge in proportion to the same overdrive. With L = 2.2 um and 16 um input
  capacitors the thresholds at ss_cold came within 7 mV, but 25 mV out at ff_hot, the quantizer
  drew 0.425 uW at tt (the STROBE line carried 32 of these devices), and on the drawn string
  each tap had about 70 fF of channel to STROBE, so the taps moved 20 to 26 mV before the
  taps bench's hold ended. They were removed.
- **A slow tail edge made the tap look like its capacitance.** With the tail's gate raised
  through a starved stage, the pairs' channels form over about 20 ns, and the switches and
  reference lines supply the tap's share of the charge as it is drawn. Three variants were run
  on the search with no mismatch (doc/records.md): a single L = 15 um starving device gave
  +-525 mV 14 to 22 mV in at the four corners with 15 um input capacitors; two in series, or one
  with a 9 um2 capacitor on TG, gave a slower edge, across which the solver then took 20 ns
  steps, and the latches flipped between two time points with no output pulse seen, so the
  search could not confirm its decisions. The single device is used. The input capacitor then
  had to shrink, because the tap was no longer softer than the input: 12 um put +-525 mV 11 mV
  out at ff_hot, 13.5 um 6 mV in at ss_cold, and 12.75 um put every threshold within 3.25 mV
  of ideal at tt, ss_cold, ss_hot and ff_hot.
- **The drawn string moved the thresholds out.** Its taps carry about 150 fF of C0 against 107 fF
  on the schematic, so they kick less than the input, and with 12.75 um input capacitors
  +-525 mV sat 8 mV out at ss_cold and 19 mV out at ff_hot. The input capacitors are now
  14.5 um, which gives 2.25 mV at tt and 3.25 mV at ss_cold with no mismatch on the extracted
  string.
- **TG dips below ground.** As the starving device's channel forms at the strobe's edge it draws
  its charge partly from TG, which dips to about -0.7 V before it rises. A capacitor on TG cut
  the dip but slowed the edge past what the solver handles (above), so the dip stays. The
  pull-down's drain junction passes a few fC then.
- **Charge a decision.** The comparators and latches drew 0.177 uW from VDD at tt in the power
  bench, about 380 fC a decision for each comparator with its latch, most of it the precharge
  of X, Y and S through the 4/1 latch NMOS channels.
- **The latch was sized for an offset it does not have.** The 4/1 um latch NMOS were chosen
  for 0.7 mV at the input per mV of their threshold. Measured on the string with a DC source in
  series with one gate (search at ss_cold), the NMOS reach the input at 0.2 to 0.4 mV per mV and
  the PMOS at under 0.05 mV per mV, while an input device reaches it at 2.1 mV per mV at the
  outer thresholds. The latch is now 2/1 um NMOS and 1/0.5 um PMOS, which takes about 50 fC a
  decision off (power at tt 0.416 to 0.392 uW in `signoff sim`) and adds an estimated 0.07 mV to
  the outer thresholds' sigma (doc/records.md, comparator charge a decision).

## Decision pulse

- **The comparator outputs stood for about 1 ns.** DONE ended STROBE within half a ns of the
  last decision, and the comparators reset at once. The latches caught it, but a transient
  with coarse steps could step over the whole pulse, and the search then read "no output
  fired". STROBE and the reset request now follow a delayed copy of the DONE latch (a starved
  stage with a 9 um2 MIM load), so the decisions stand for several ns.

## Simulation accuracy

- **Isolated wrong codes at ss_hot and ff_hot were a time-step artefact.** The first ramps at
  those corners gave 4 and 2 code faults, each a single cycle in which a comparator with
  30 to 300 mV of overdrive latched the wrong way. With ngspice's default trtol of 7 the solver
  took steps of about 1 ns across a whole decision. A 40-cycle ramp at ss_hot around 200 mV
  gave one such fault with the default and none with trtol=1, which now applies to every
  simulation, at about twice the run time.
- **The default trtol hid 2 mV of tap error.** The tap error against Eq. 13 at ff_hot read
  0.63 mV with ngspice's default trtol and 2.66 mV with trtol=1, on the same circuit. The DONE
  delay had no part in it (0.63 mV at the default trtol with and without it). With trtol=0.3,
  and with trtol=1 and reltol=1e-4, the figure is 2.67 mV, so the trtol=1 figure is the
  converged one. The default took too few points across the 0.5 ns fall of PH1, where the
  error arises (see Capacitor string).
- **A longer step limit gave a wrong code.** To shorten the ramp, its step limit was raised
  from 0.5 to 2 us (with device bypass). The ramp at tt then gave one code fault (comparator 1
  high at -565 mV) and transition 8 at ss_hot moved by 5 mV, so between the clock edges the
  state that the next decision starts from is not resolved with long steps. The limit stays at
  0.5 us. Device bypass, which left every ramp code and transition at tt as it was and every
  threshold within 0.5 mV of a finer-tolerance search, is used in the ramp, start-up and
  search benches, and not in the taps and power benches, whose figures it moved
  (doc/records.md, Run cost).

- **Device bypass let trapezoidal ringing flip an idle latch.** In a CI run at 05fa35e the
  search of ss_hot sample 11 stopped: comparator 4 decided high, its latch held Q = 1, and
  55 ns after STROBE fell, with both requests inactive, Q fell to 0 within one 3 ns step. The
  STROBE edge had left the latch's nodes ringing point to point by 0.2 to 0.3 mV, the
  trapezoidal rule's undamped mode on nodes far stiffer than the step. That is inside the
  bypass tolerance, so the latch's devices were not evaluated again, and when the step fell
  from 10.6 to 3.1 ns ahead of the next event the ringing grew and crossed the latch over. The
  same deck without bypass, or with xmu=0.45 (a little damping in the trapezoidal rule), keeps
  Q = 1, and the two give the same eight thresholds, with 3 % more time points than bypass
  alone; xmu=0.40 moved thresholds by 1 to 2 mV. The ramp, start-up and search benches now
  run bypass with xmu=0.45. With chgtol=1e-16 the solver would have rejected the step, at
  four times the points.

- **A threshold moved 1 mV with a change that should not move it.** After the output latch's
  PMOS were lengthened, threshold 7 at ff_hot moved by 1.0 mV in the search. Without bypass
  thresholds 6 and 7 moved the other way, and with reltol=1e-4 both designs gave the same
  eight thresholds, so the move was the solver's scatter. A shift of one or two search steps
  between two designs is read as the design's only after a finer-tolerance pair agrees.

## Threshold search

- **A search sample stopped on its own ERR node.** In a CI run at 13b6fd4, ss_hot sample 4
  stopped at its first step: comparator 8's ERR node stood at 0.49 mV before any step had
  moved it. Each ERR node hangs on 1 F and 1 TOhm alone, so the operating point leaves it
  wherever the solver's current tolerance allows, and the search's cross-check of ERR against
  its own bisection stopped the run. The search deck now starts every ERR node at zero with
  .ic; the same sample then gives 5.75 mV, and another (ss_hot sample 5) moved one threshold by
  0.5 mV.
- **The search at ss_cold with no mismatch once stopped in its check strobes:** comparators 1
  and 7 did not follow +-10 mV about their found thresholds. That run was made before trtol=1
  applied to every simulation, and its cause was not separated. The same bench now gives
  28.25 mV and does not stop, and none of the 30 ss_cold samples in CI stopped. Whether
  trtol=1 cured it, or a design change made in the same hours, is not known.
- **Three settle cycles moved four thresholds.** To shorten the search, its settle cycles were
  cut from four to three, since the start-up bench shows every tap within 0.1 mV of its fixed
  point by the fourth strobe at tt and ss_cold. At tt with no mismatch four thresholds then
  moved 0.5 mV inward (-375.25 to -374.75, -225.25 to -224.75, +225.25 to +224.75 and
  +523.25 to +522.75 mV), while five settle cycles gave the same thresholds as four. The taps
  saved in the model bench's search show why: from 0 V each differential tap is still 0.1 to
  0.2 mV from its later value at the fourth strobe (65, 6 and 1.4 mV off at the first three),
  enough to flip a last bisection step. The search now starts with its supplies up, every tap
  at its ideal value and every latch reset (.ic), and keeps two settle cycles: by the third
  strobe the taps are as close to their later values as the strobe-to-strobe kick of the
  decisions lets them be (0.1 to 0.2 mV). The worst samples of the 30 at ss_cold and ss_hot are
  unchanged (doc/records.md).
- **The shared-input benches ran their two searches one after the other.** Each ran the
  one-eighth-share search and then the shared one, about 3 minutes in all, and the pair was the
  last thing of the quantizer's rows in CI. The two searches now run side by side, one ngspice
  process each.
- **One settle cycle moved the thresholds that sit near their ideal values.** With the first
  decision at the second strobe, 14 of the 32 thresholds with no mismatch moved by 0.5 mV and
  comparators 3 and 6 at tt by 1.0 mV. Their thresholds lie within 0.25 mV of the ideal value
  where the first decision is made, and the taps at the second strobe still differ by 0.1 to
  0.2 mV from the third, enough to send an early step the wrong way, which the bisection never
  revisits. The search keeps two settle cycles (doc/records.md, CI time budget).

## Encoder flow

- **The copied flow found no extraction rules.** The flow runs from a copy in the run folder,
  and the sky130hd platform's rcx_patterns.rules is a relative link into the sky130hs platform,
  which is not copied. OpenRCX could not open it and the final report step crashed. The
  platform is now copied with its links followed.
- **The copied flow looked for its tools beside itself.** Outside a Nix shell the stock flow
  takes Yosys and OpenROAD from a tools folder next to FLOW_HOME, which the copy does not
  have, and synthesis stopped at once. flow/encoder/run.sh passes the tools on PATH.
- **The hot slow view was not the slowest.** The first slow corner was ss, 1.60 V, 100 C. On
  the same routed design ss, 1.60 V, -40 C gave 23.2 ns of setup slack against 23.9 ns, so
  the slow corner is now the cold view. The fast views at -40 C and 100 C differ by under 0.01 ns.

## Model

- **The comparator's noise read from a latch held at its metastable point was 10 to 100 times
  too high.** The first noise deck held each comparator with its strobe high and its input
  balanced, so the latch sat at its metastable point. There the tail current flows through
  the pairs with their drains (X, Y) at 25 mV, so the pairs are in triode, their gain is tiny,
  and the input-referred estimate came to 12 mV rms at tt and 92 mV rms at ss_cold. At ss_cold
  that alone took the model's SQNR with no mismatch down to 85.3 dB. The noise deck now holds
  the strobe at the DC level, just inside the tail drive's switching point, where the pairs'
  drains sit about 0.4 V below VDD, as they do while a decision starts. The estimate is then
  0.19 mV rms at tt and 0.33 mV at ss_cold. The reset devices are still partly on at that
  level, so their noise is counted too and the estimate errs high.
- **ngspice runs no noise analysis with KLU.** The configuration selects KLU for the
  transients, and the noise deck failed with "Noise simulation is not (yet) supported with
  'option KLU'". The noise deck selects the sparse solver for itself.
- **Eight comparators in one noise deck took 9 minutes.** A DC sweep of the strobe with 0.5 mV
  steps over all eight comparators, to find each one's bias point, took 9 minutes at tt, and
  the search runs the noise deck for each of its 60 samples. The deck now holds one comparator
  (the outermost, +525 mV), sweeps in 10 mV steps and then in 0.05 mV steps about the
  crossing, and takes 3 s with its decision transient.
- **The model built on the one-eighth share missed the ramp by 8.4 mV at tt and 8.12 mV at
  ss_cold.** In a first version of the model bench (not committed), the model's thresholds
  came from the search on the one-eighth share alone. The ramp of the whole quantizer put
  thresholds 1 and 8 about 7 mV further out, which is the kick of the other seven comparators
  on the shared input (S1 in doc/design_review.rst). The model now takes that kick from two
  searches on the shared input, at thresholds 1 and 8, and spreads it over the other
  thresholds by the number of comparators that decide each way. The model bench then gives
  3 mV at every corner, which is the 1 mV between its grid and the model plus one 2 mV step.
- **The comparator's offset on ideal taps ran off the search's span at ff_hot.** The offset was
  first searched with ideal taps and the one-eighth input share. With the taps held stiff,
  the kick on the input is no longer balanced by the kick on the taps, and the thresholds
  moved 16 to 58 mV outward at tt and ss_hot, past 64 mV at ff_hot. The offset search now holds
  the input from its source as well, and gives offsets of 0.25 mV at ff_hot.
- **With mismatch the noise deck failed in 44 of 60 search samples.** In the CI run at
  7bc9e4b the noise deck held comparator 8 of each sample at its ideal threshold. A mismatched
  comparator is not balanced there, so its drains parted (1.08 and 0.96 V at ss_cold sample 1)
  and the bias check stopped the search after its thresholds were found. Centring the mean of
  the drains instead gave 350 mV rms, because the unbalanced comparator's gain at that point
  is near zero. The noise is a figure of the corner, so the noise and decision decks now take
  the comparator without mismatch (MC_MM_SWITCH=0 after the corner's header), and give the
  corner's 0.329 mV at ss_cold in every sample.
- **The model bench made CI take 45 minutes.** In the same run the four model benches started
  only when the ramps ended, 16 minutes in, and took 10 minutes each. signoff then ran the
  model fault's four corners two at a time, 18.6 minutes more, and CI took 2727 s. The model
  bench now starts its four searches, the taps and the noise side by side, and runs its ramp in
  four pieces of two thresholds each, also side by side, each from power-up. Its window is
  +-7 mV, not +-9 mV: on a 2 mV grid at odd millivolts a transition more than 7 mV from the
  model reads 9 mV or more, past the 8 mV row, so the outer two levels could never change the
  verdict. The bench took 2.5 minutes at ss_cold (9.5 core-minutes) and gave the same 3 mV.
- **CI still took 30 to 31 minutes.** With the model bench in pieces, CI took 1788 s at
  1ac78aa. b730366 took the model's tap error from its own search on the string, which saves
  an 11-cycle taps transient in every model run, and CI still took 1859 s: the machine was busy
  throughout, the spec rows took 1495 s, with the four ramps at 15 to 16 minutes each and the
  60 search samples beside them, and the faults 344 s. The project row at threshold 8 on the
  shared input now reads the model bench, which makes the same two searches at every corner,
  in place of a bench of its own.

## CI time

- **CI did not fit a two-core machine.** At 5ac3510 a clean-clone CI took 296 CPU-minutes on 8
  cores, and pinned to two cores it had not finished its rows after 120 minutes. Three causes,
  measured one at a time:
  - The model fault reran the model bench at all four corners, about 40 CPU-minutes. It now
    fails a project row that holds the same figure at tt alone, so it reruns one model bench.
  - The model bench searched the comparators on ideal taps with the whole extracted string
    still in the deck, driving nothing. Without the string that search takes a third of the
    time. The model's ramp ran in four pieces, each from power-up; it now runs in two pieces,
    each from taps at their ideal values.
  - The extracted string is about 70 % of every whole-quantizer cycle. A search deck with the
    comparators on ideal taps took 23 s at tt, 79 s with the extracted string beside it and
    driving nothing, 47 s with the schematic string, and 43 s with the extracted string less
    its 1296 coupling capacitors. Numerical settings did not help: trtol=2 saved a third and
    moved thresholds by up to 2 mV, trtol=3 broke the check strobes, a 1 us step limit saved
    0 to 15 % and moved thresholds by 0.5 mV, and newtrunc, rshunt, gmin and vntol changed
    nothing that counts. Fewer cycles were the lever left, and the search and the model ramp now
    start from taps at their ideal values (Threshold search, above).
  Pinned to two cores CI now takes 98.3 minutes and 195.5 CPU-minutes (doc/records.md), inside
  the 100 minutes by 1.7 and over the 170 CPU-minutes aimed at. Not fixed: the cost of a cycle
  of the extracted string, which a drawing with fewer coupled pairs would cut.
- **CPU time on 8 cores reads high.** The same search deck run alone took 68 s of CPU; two
  side by side 61 to 67 s each, four 77 to 81 s, eight 104 to 111 s. With every core busy each
  simulation takes about 1.6 times the CPU time that it takes alone, so the CPU minutes that CI
  prints on 8 cores are about half as much again as on 2 cores for the same work.

