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

## Capacitor string

- **Dummies on the A side only moved the fixed point by up to 8 mV a tap.** A reset switch
  takes its whole channel charge from the floating tap when it closes, but gives half of it to
  B when it opens, and PH2 then drains that half to the reference. The differential error
  reached 12.6 mV. Half-size dummies now sit on the B side of the reset switches as well as on
  A's side.
- **Regular-threshold reference switches beside low-threshold VCM switches left +-2.3 mV at the
  +-375 mV thresholds.** The B-node parasitics and injection then no longer scale with C1/C2.
  Every switch in the string is now low-threshold, for about 3 % more phase-line charge.
- **Trapezoidal ringing on the floating taps.** With 0.2 to 0.5 us steps the taps alternated by
  +-0.4 mV from step to step and settling read as 15 us. The taps bench uses
  `.option method=gear`.
- **Phase-line charge is over its budget.** The string's switches load PH1, PH1B, PH2 and PH2B
  with 193, 194, 153 and 156 fF, 1.25 pC a cycle or about 72 nW at tt, against 30 nW in the
  plan's budget. The sizes are at the minimum that leaves room for half-size dummies (0.84 um
  a unit), so the overrun is carried inside the 0.4 uW limit.

## Output latch and DONE

- **DONE came before the decisions.** The first latch raised DEC = S.Q + R.QB. When STROBE
  fires, both comparator outputs first rise together to about 0.6 V, and a latch that already
  held Q = 1 saw S.Q true at once. DONE then ended STROBE about 4 ns after it rose, the
  comparators were reset mid-decision, and the codes alternated from cycle to cycle. The latch
  is now set only when S reads high and R reads low (and reset the other way), through
  inverters on both inputs and two NAND requests, so a common-mode rise read either way does
  nothing, and DEC is an OAI22 of the requests and the latch outputs.

## Comparator

- **The output latch's load decided the comparator.** With OUTP and OUTN wired straight to the
  first NOR latch, whose input capacitance depends on its stored state, decisions alternated
  from strobe to strobe. Each latch node now drives only a two-inverter buffer inside the cell,
  whose first stage trips high.
- **The first cut had almost no input gain (attempt 1).** It was a Lewis-Gray style latch over
  four triode input devices, latch nodes reset low and a PMOS strobe switch above. The latch
  decided within 2 to 3 ns while X and Y were still below 0.1 V, so the input-to-(X - Y) gain
  was about 0.05 and the latch NMOS threshold mismatch, which adds straight to X - Y, set the
  offset. A scratch mismatch run gave about 220 mV sigma, and 75 mV of overdrive was not
  enough at tt in the whole quantizer. It also decided wrongly at ff_hot.
- **Latch reset high with NMOS strobe switches (attempt 2, scratch only).** X rose only 0.07 V
  and the offset was still about 80 mV sigma (later re-estimated near 400 mV with 6 samples).
- **Double-tail with integration nodes (attempt 3, now in use).** The four input devices keep
  their sources at VSS and discharge two precharged nodes (DX, DY) through long strobe
  switches. A kit MIM capacitor on each integration node lets X charge high enough that the
  input devices leave triode before the second stage fires. Without that capacitor X rose only
  0.15 V and the offset exceeded 80 mV. Minimum-length strobe switches nearly doubled the
  offset (13 mV against 8 mV), so they are L = 2 um. Scratch mismatch runs at tt (+75 mV,
  staircase of 2 mV steps) gave 4.1 mV sigma with 16 um2 second-stage PMOS (24 samples) and
  7.1 mV with 8 um2 (16 samples). The 16 um2 version drew about 600 fC a decision, which puts
  the whole quantizer over 0.4 uW, so the 8 um2 version is used (about 500 fC).
- **Integration charge.** Most of the charge per decision is the integration nodes and the
  input devices' channel on X and Y. A gate now opens the strobe switches as soon as an output
  rises, which saved under 5 %, because the second stage fires only after DX and DY have
  fallen well below VDD - |Vtp|.
- **Threshold at +-525 mV moves about 37 mV toward zero.** Seen in scratch runs at tt and
  ss_cold with no mismatch. The cause is not separated yet. It is not gain compression, because
  at the threshold the input and reference gates carry exactly the same voltages. The most
  likely cause is the unequal recovery of the kicked input (160 kOhm) and the floating tap.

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
- **Tap error against Eq. 13 at ff_hot rose from 0.6 to 2.7 mV** between the run before the
  DONE delay and trtol=1 and the run after them. Every tap moved about 2 mV the same way. The
  cause is not separated yet, and the row (3 mV) is still met.

## Threshold search

- **The search at ss_cold with no mismatch once stopped in its check strobes:** comparators 1
  and 7 did not follow +-10 mV about their found thresholds. That run was made before trtol=1
  applied to every simulation, and its cause was not separated. The same bench now gives
  28.25 mV and does not stop, and none of the 30 ss_cold samples in CI stopped. Whether
  trtol=1 cured it, or a design change made in the same hours, is not known.
