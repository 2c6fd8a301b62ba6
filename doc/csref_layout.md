# Capacitor-string layout

The string is drawn by layout/csref.py with klayout.db, and `make layout` writes
build/layout/csref.gds. Every device size, the tap list and the unit count come from
scripts/gen_csref.py, whose devices the script reads tap by tap, so a change of size there
reaches the layout when it is run again. doc/csref_map.md is the unit map it prints, and
doc/csref_layout.png is made from the GDS by `make layout-image`.

![csref](csref_layout.png)

## Floorplan

- The 128 units (cap_mim_m3_1, 5 x 5 um) form an array of 16 columns by 8 rows inside one
  ring of dummy units, at a pitch of 10.18 x 6.48 um. The dummies have both plates on VSS
  through a met3 ring around the array.
- The switches of the RP taps are placed above the array and those of the RN taps below it,
  one slice per tap. A slice is a column of NMOS devices and, in its own n-well, PMOS devices,
  each with a body tap at either end. Every device is drawn as one finger, so the extraction
  has the schematic's 288 devices, and the slice is as wide as the widest of them (5.88 um).
- The phase, reference and supply lines run along the outer edge of each bank on met3 and
  are joined on the left by met4. Every port is labelled on met3 in the top cell.

## Common centroid

Comparator k owns columns k - 1 and its mirror 16 - k. RPk has the even rows of the left
column and the odd rows of the right one, and RNk the rest, so RNk is the mirror image of RPk
about the vertical axis and the eight units of each tap are point-symmetric about the array
centre.

C1 and C2 hold an odd number of units (1, 3, 5 or 7), and an odd number of units cannot have
its centroid on the centre of an array with an even number of rows and columns. A single unit
cannot at all. We therefore pair the units of each tap through the centre, C1 with C1 and
C2 with C2, and the one pair left over has a C1 unit on one side and a C2 unit on the other,
in the two middle rows. The centroid of the tap is on the centre, and the C1 and C2 offsets
listed in doc/csref_map.md come only from that pair. Because the odd units of RPk and RNk
are mirror images, a linear gradient along x moves the shares of both taps by the same amount
in the same direction, and the threshold RPk - RNk is free of it to first order. A gradient
along y leaves half a row pitch.

## Routing

- Each column has its B1 and B2 tracks (met2) and the tap tracks (met4) in the channels on
  either side, and each unit reaches them by a met3 tab from its bottom plate and a met4 tab
  from its top plate. The B tracks never run under a tap track.
- The RP nets leave the array upwards and the RN nets downwards. On the bus, every B net has
  one line per unit and the tap one line, each between two VSS lines, and every line of a tap
  spans the whole tap. A VSS met4 line also runs between the two tap tracks that share a
  channel. A tap that couples to another comparator's nodes carries their reset level into its
  redistribution, which Eq. 13 does not count.
- The eight tap lines of a bank lie nearest the array, ahead of all B lines, so that the tap
  tracks (met4) leave the array without crossing another tap's B lines. With the tap lines
  after their own B lines, the track of the eighth tap crossed 56 foreign B lines, about
  0.07 fF each, and RN8 read 3.17 mV against Eq. 13 at ff_hot. Only the slice risers (met2)
  now cross the B lines, at about a fifth of that coupling each.
- In each slice a VSS line runs between the tap's line and B1, and another between the devices
  and the gate lines. Without the second one the gate line nearest the fingers (PH1) had
  0.25 fF more to the tap than PH1B, which at 1.98 V leaves an estimated 1 mV on a tap of
  about 540 fF when the reset ends. With it PH1 and PH1B are within 0.03 fF of each other on
  every tap (0.38 to 0.65 fF), and PH2 and PH2B within 0.004 fF (about 0.01 fF).
- The risers from the slices to the bus sit under the plate columns, clear of the array's
  met2 tracks.

## B-node parasitics

The fixed point is the ideal tap only when the B nodes' parasitics to everything outside the tap
are in the ratio n : (8 - n), and when the wiring between B and the tap adds to C1 and C2 in
that ratio too. The first cut gave each B net one bus line and one track whatever its units.
Its extraction had each single-unit B net at 23 to 57 fF against about 12 fF a unit on the
seven-unit nets, and B2 of RP1 had 18 fF to its own tap along the bus, so C1 : C2 read
350.9 : 64.9 fF on RP1 against 350.0 : 50.1 fF on RN1. At ff_hot the references of comparators
1, 4, 5 and 8 were 12 to 13 mV off just before the strobe (17.3 and -14.9 mV at the strobe
for comparators 1 and 8 with the earlier comparator).

With a bus line per unit, RPk and RNk extract alike, but the references of comparators 1, 4,
5 and 8 are still 5 to 7.5 mV off. The worst at each corner on the extracted string are:

| corner | worst reference error | comparator | tap error against Eq. 13 |
|---|---|---|---|
| tt | -6.68 mV | 4 | 0.79 mV |
| ss_cold | -6.00 mV | 4 | 0.70 mV |
| ff_hot | -7.47 mV | 4 | 1.02 mV |

What is left is the wiring that each B net has once per array track or once per net
whatever its units: the array track, its run from the array edge down to the net's bus lines,
the slice riser from those lines to the slice, and the slice line. A single-unit net has
13 to 16 fF more than a unit's share to the outside, so the share of B1 outside the tap is
0.16 to 0.17 on the one-unit taps against 0.125 and 0.83 to 0.84 on the seven-unit taps
against 0.875. The wiring to the own tap has the same fault on a smaller scale (4.6 fF from
a single-unit B1 against 1.8 fF a unit on B2 of RP4), and C1 : C2 of RP8 reads 331.6 : 49.8 fF
at ff_hot against 335.1 : 49.7 fF on RP1. Every one of these elements has to be drawn once
per unit, with all copies of a tap of equal length, to remove it. That means eight tracks a
channel in the array and a riser per unit in each slice, with a VSS line beside each.
We therefore trim the B nets. Beyond the VSS line of each bank every tap has a band of plain
metal plates (no device, so LVS is unchanged), with one row for each B net that needs it. A row
to the outside stacks the net on met1 and met3 between VSS plates on met2 and met4, and a row to
the own tap stacks it on met3 between tap plates on met2 and met4. The plate areas are listed
in TRIM in layout/csref.py and were calibrated on the extracted string, so that both B nets of
a tap have the same capacitance a unit to the outside and to their own tap. They must be
recalibrated whenever the wiring changes. Rows under 6 um2 are left out, because the fixed
part of a row is then larger than the trim. The trim was calibrated before the phase lines were
redrawn (c50477a) and has not been calibrated again since; on the string of c50477a at ff_hot
(`signoff sim signoff/quantizer.toml taps --corner ff_hot`, extracted string) the references
of comparators 1 to 8 read +0.95, +0.48, +1.15, -0.53, -0.05, +0.08, -0.47 and -1.39 mV, with
a tap error of 1.41 mV. The bands add about 19 um to each bank.

Drawing every device as one finger and merging the two tap-side dummies made the slices
2.88 um wider and about 8 um shorter (200.2 x 409.5 um in all). The B nets moved by up to
0.8 fF a unit to the outside and 0.13 fF a unit to their own tap, and the trim was left as it
was. At ff_hot the references of comparators 1 to 8 read +1.10, +0.93, +0.64, -0.49,
-0.10, +0.65, -0.84 and -1.53 mV, with a tap error of 1.68 mV (RP5).

## Checks

`signoff run signoff/csref.toml` judges the GDS in Magic DRC (full rules), the kit's KLayout
deck and netgen LVS, extracts it with capacitance only, and runs the taps bench at ff_hot on
the extracted string with the comparators, latches and phase generator from their schematics.
The planted fault tests/faults/csref_unit_on_wrong_tap.patch straps one top plate to the
neighbouring tap and must fail LVS.

## Phase-line charge

Each phase line swings 1.8 V every cycle, so its wiring is paid for in power. The first drawing
ran the gate lines of every slice side by side in the order PH1, PH1B, PH2, PH2B, and the global
lines in the port order, so each phase lay beside its complement, which swings the other way at
the same moment. Its extraction gave PH1, PH1B, PH2 and PH2B 313, 311, 287 and 271 fF of wiring,
about 110 fF of each to the complement, and the power bench at tt gave 0.526 uW.

The lines are now drawn in the order PH1, PH2, PH1B, PH2B (no line between two that switch at
the same moment), at twice the minimum pitch inside a slice (GATE_PITCH) and with 3 um of space
on either side of a global phase line and its connector (PHASE_SPACE). The extraction gives
193 to 235 fF a line, 9 to 14 fF of it to the complement, and the power bench at tt gives
0.433 uW (`signoff sim signoff/quantizer.toml power --corner tt`, extracted string). A trial with
8 um of space and a 2.4 um gate pitch, extracted but not kept, gave 212 to 259 fF: wider space
turns coupling to the neighbours into coupling to the substrate, and what is left is the length
of the lines and the gate feed of each finger. With every device drawn as one finger the
power bench gives 0.426 uW (CI run at 05fa35e). The power row stands on signoff/pending.
