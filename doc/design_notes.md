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
