# Recorded runs

Runs made outside CI, with the command that made each, and two figures of the CI run (the
sections headed CI and R9's wall time). All are on the schematic (no layout is
drawn yet), with no mismatch unless a line says otherwise.

## Ramp transitions against the search thresholds (R1)

Commands, at tt:

    signoff sim signoff/quantizer.toml ramp --corner tt
    signoff sim signoff/quantizer.toml search --corner tt --samples 0

Both were run again on 2026-12-25, with trtol=1 in every simulation; the table
holds those figures. The ramp gave 0 code faults and the search 35.75 mV. Each ramp transition
is the middle of its 5 mV bracket, so it is known to +-2.5 mV.

| comparator | theta (mV) | ramp transition (mV) | search threshold (mV) | ramp - search (mV) |
|---|---|---|---|---|
| 1 | -525 | -500.0 | -489.25 | -10.75 |
| 2 | -375 | -355.0 | -348.75 | -6.25 |
| 3 | -225 | -215.0 | -209.25 | -5.75 |
| 4 | -75 | -70.0 | -69.75 | -0.25 |
| 5 | +75 | +70.0 | +69.75 | +0.25 |
| 6 | +225 | +215.0 | +209.25 | +5.75 |
| 7 | +375 | +355.0 | +348.75 | +6.25 |
| 8 | +525 | +500.0 | +489.25 | +10.75 |

Only the +-75 mV thresholds agree within the bracket. The whole quantizer puts the others
further out than the one-eighth-share search, by about 6 mV at +-225 and +-375 mV and by
10.75 mV at +-525 mV, symmetrically. Case S1 below shows the cause.

## Shared-input search against the one-eighth share (S1)

The shared mode bisects threshold K on all eight comparators hung on one input (20 kOhm and
0.5 pF per side). It was run on 2026-12-25, in a folder of its own for each K, with the header and netlist that
the tt search above wrote:

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... .venv/bin/python -m measure.search --shared K

| K | theta (mV) | one-eighth share (mV) | shared input (mV) | shared - one-eighth (mV) |
|---|---|---|---|---|
| 5 | +75 | +69.75 | +71.25 | +1.50 |
| 8 | +525 | +489.25 | +497.75 | +8.50 |

At +525 mV the difference exceeds the 3 mV that the plan allows, so the case holds; at +75 mV
it is within. The shared result at +525 mV (+497.75 mV) lies within the ramp's bracket of 497.5
to 502.5 mV. The slow corners and ff_hot were not run in the shared mode.

## Search at ss_cold, no mismatch

    signoff sim signoff/quantizer.toml search --corner ss_cold --samples 0

Run on 2026-12-25: threshold_error_mv = 28.25, with thresholds at -496.75, -358.25, -216.75,
-72.75, +72.75, +216.75, +358.25 and +496.75 mV. An earlier run of this bench, made before
trtol=1, stopped in its check strobes (doc/design_notes.md); this one did not.

## Search with mismatch at ss_cold (CI)

    signoff run signoff/quantizer.toml    # bench search, corner ss_cold, 30 mismatch samples, schematic

26 of the 30 samples pass. Samples 1, 15, 17 and 23 miss; the worst is sample 23, whose
comparator 1 sits at -473.25 mV, 51.75 mV from its -525 mV threshold; sample 1's comparator 8
sits at +476.75 mV (48.25 mV off). As at tt, the misses are the +-525 mV thresholds pulled
toward zero. At ss_hot, in the same run, all 30 samples pass; the worst is sample 15 at
40.75 mV.

## Start-up at the other corners

    signoff sim signoff/quantizer.toml startup --corner ss_cold    # and ss_hot, ff_hot

startup_cycles is 7 at each of ss_cold, ss_hot and ff_hot (schematic); CI's run at tt also
gives 7.

## Taps at ss_cold (R3)

    signoff sim signoff/quantizer.toml taps --corner ss_cold

| figure | value |
|---|---|
| tap_error_mv (worst tap against Eq. 13) | 0.45 |
| worst differential reference error | 1.56 mV (comparators 2 and 7) |
| B2 excursion during the strobe, +-75 mV taps | 6.5 mV |

The B2 excursion misses the plan's 1 mV. With the first comparator it was 0.25 mV. The double-tail
comparator kicks its reference inputs much harder, and the VCM switch, although it settles B2
well within 1 us, does not hold it during the kick. This adds to the threshold error budget.

## Seconds per simulated cycle (R9)

The tt ramp above took 17 min 51 s of wall time for 250 clock cycles, about 4.3 s a cycle, on
one core while two to five other ngspice runs shared the machine. The plan assumed 1 to 3 s.
A whole-quantizer run spends about 12 s expanding subcircuits and parsing before its transient.

With trtol=1 (now in every simulation), the ss_hot and ff_hot ramps each took about 31 min of
wall time, run side by side with other simulations, about 7.5 s a cycle. Both gave 0 code
faults. The ss_cold ramp gave 0 code faults with the default trtol. In the CI run (trtol=1)
the ramps at tt, ss_cold, ss_hot and ff_hot each gave 0 code faults.

## CI wall time (R9)

    env HOME=<empty> ./.ci/run    # on a clean clone, 8 cores

2897 s in all, of which `signoff run signoff/quantizer.toml` spent 2671 s on the spec rows and
207 s on the planted fault. The aim of 30 minutes is missed.
