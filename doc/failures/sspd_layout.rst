.. ----------------------------------------------------------------------------
.. sspd_layout.rst   drawing failures of the sspd layout
.. ----------------------------------------------------------------------------

=============================
sspd layout drawing failures
=============================

The sspd is drawn by layout/sspd.tcl (``make layout``) on Magic's IHP device
generators and the kit's standard cells. Each entry names the check that
showed the failure, its cause and the change that was made. The checks are
``signoff run signoff/sspd.toml --only drc,lvs,pex`` (the kit's KLayout deck,
Magic extraction with netgen, capacitance only) and ``signoff extract
signoff/sspd.toml``. Every capacitance below comes from that extracted layout.

The track rows of every channel and the Metal4 column of every net that
reaches several channels are written as tables in the script. The columns
stay where they are when a device is resized, so a pin that moves onto one
makes DRC or LVS fail, and the column is then moved in the table.

1. Gate contacts of 0.13 um fingers closer than the Metal1 space
================================================================

The generator draws a 0.43 um Metal1 pad on every gate, and at the 0.51 um
finger pitch of a 0.13 um device two pads stand 0.08 um apart (M1.b). Runs of
fingers on one net are now joined by a Metal1 bar of the pad height. The
sampler dummy, the steering switches of both pumps and the window switches,
whose neighbouring fingers had different gates, are drawn as separate devices.

2. Substrate tie too close to the gate without the lower contact
================================================================

With the lower gate contact left off (``botc 0``), the generator moves the
guard ring up to 0.22 um from the gate, and pSD.i and pSD.j failed on every
transistor. Both gate contacts are drawn. The lower pads carry no wire, so
their Metal2 is lengthened downwards to the minimum area (M2.d) on devices
shorter than 0.6 um.

3. Metal2 and Metal3 below the minimum area at via stacks
=========================================================

A stack of 0.29 um vias leaves islands of 0.08 um2 in the middle metals, and
drain and source strips of fingers narrower than 0.86 um hold too little
Metal2 (M2.d, M3.d). Every stack now gets a 0.29 by 0.52 um patch in Metal2
and Metal3. A short strip gets a Metal2 arm along the middle of the finger,
outwards at either end of a device and otherwise across the next gate, below
its contacts and clear of the next strip's via.
An arm reaching both ways, 0.2 um wide, was too small for the 0.6 um fingers
of the pump B NMOS mirror at 0.3 um length, which for a while were drawn as
one 1.2 um finger a transistor. The one-sided arm, as tall as the strip, holds
0.155 um2 there, and that mirror is common-centroid like the one of pump A.

4. Off-grid wires from the centre of point labels
=================================================

The generator's port labels are 5 nm boxes, and their centres fall between
grid points. Stubs drawn on them gave slivers (M2.a, M4.a, M3.c1). Pins are
now taken at the lower left corner of the label, and every via centre is
snapped to the 5 nm grid.

5. NWell notch between the two logic groups
===========================================

The logic row was split at the centre line with a 1 um gap, and the wells of
the two groups, which overhang the cells by 0.24 um, stood 0.52 um apart
(NW.b). The two groups now abut at the centre line.

6. Pin vias of the nor3 cell and the resistor tie
=================================================

The via on pin B of sg13g2_nor3_1 came 0.165 um from its output (M1.b) and
its Metal2 0.19 um from the via on pin C (M2.b). The vias were moved to
x = 1.45 um and 1.95 um. The via that ties the guard ring of a poly resistor
stood 0.08 um from the resistor's end contact (M1.b) and was moved to the ring
corner.

7. TopMetal2 narrower than 2 um at the tank vias
================================================

The tankn bar ended at the centre of its TopVia2, whose own 1.9 um of
TopMetal2 overhung the bar (TM2.a). The bar now runs 1 um past each via.

8. Metal3 notch between two vias on a narrow track
==================================================

With 0.2 um tracks, two vias of one net 0.41 um apart on the same track left
a 0.12 um notch between their 0.29 um pads (M3.b). Tracks and spines are now
as wide as a via pad, 0.29 um, on a 0.5 um pitch.

9. Tank load unequal between the samplers
=========================================

In the first layout that passed DRC and LVS, the tank nets ran on Metal3
tracks in the common channel, with each net on its own track. The tracks of
samplers A and B lay at different heights, so tankp coupled 1.28 fF to xap
and 0.71 fF to xbp, and the hold nodes carried 34.3 fF (hold_ap), 30.2 fF
(hold_an), 28.5 fF (hold_bp) and 33.9 fF (hold_bn) of wiring. hold_ap also
coupled 5.7 fF to mirror_a on the neighbouring track. The following changes
were made:

- tankp is drawn in TopMetal1 between the two inner coupling caps and tankn
  in TopMetal2 between the two outer ones, as mirror images.
- the nets of samplers and pumps A and B share one track row, so their wiring
  is mirrored. The sampling and hold rows lie above a vss track and are
  parted by another, with an empty row beside each.
- the transistor rows hang from their top edge, so the gate stubs of the two
  input pairs are equally long although the pairs differ in width.
- the large caps moved to a row of their own, so no hold cap sits beside a
  cap of another net.

The sampling nodes now match to 1 aF, and the hold nodes differ by 0.31 fF
(p side) and 0.35 fF (n side). The difference is set by the input pairs of
pumps A and B (16.2 um and 12 um), whose fingers carry fringe capacitance in
proportion to their width.

10. Long wires to spines at the sides
=====================================

In the first layouts every net that reached more than one channel climbed on
a Metal4 spine at the left or right edge of the block, so its tracks ran out
to the edge in every channel. The extraction gave 2.12 pF of wiring, and the
mirror and load nodes of the pumps carried about 100 fF each. A net now climbs
on a column near the median of its pins, clear of every Metal4 stub and spine
in the rows and channels that it crosses, as given in the spine table of the
script. The wiring fell to
1.09 pF and the area from 19,600 um2 to 16,000 um2.

11. Spines across the samplers
==============================

With the spines moved inward, some of them crossed the sampler row and the
channel below it on one side only. The sampling nodes then differed by
0.36 fF (p side) and 0.69 fF (n side), through couplings such as xan to ramp
(0.77 fF) and xbp to vdda (0.75 fF) that had no twin. Spines are now kept out
of the sampler row and the channel below it over the whole width of the row.
A spine that ends on a pump gate track at the foot of that channel, below the
sampling and hold tracks, only keeps off the two input pairs. The sampling nodes match to
1 aF again, the wiring is 1.16 pF and the area 15,900 um2.

12. Feedthrough from the sampling node to the hold node
=======================================================

With the hold tracks below the sampling tracks in channel 3, the Metal4 stubs
of the two nodes ran side by side from the switch down to the hold tracks,
and xap coupled 7.97 fF to hold_ap and 1.63 fF to hold_an, against a hold
cap of about 60 fF. The hold tracks now lie nearest the samplers, above a vss
track and the sampling tracks, which brought the couplings to 7.33 fF and
0.25 fF. The drain and source strips of the switch itself coupled 0.83 fF for
each pair of 3 um strips (Magic extraction of the switch alone), because the
generator covers each strip with Metal2 over its whole length. The switch is
now drawn with vias on 40% of each strip, which gives 0.59 fF a pair, and
xap couples 6.36 fF to hold_ap.


13. Wiring load on the pulse, ramp and clock nets
=================================================

After pump B and the vcm divider were resized, the extraction still carried
1,152 fF of wiring, because every net ran along a channel track to its column
and the local nets of pump A's pulser were spread over the block. The ramp
and window transistors sat at the outer end of pump A's rows, the ramp and
window caps at the far end of the cap row on the B side, and the ref and refb
columns at the two edges of the block. Pump A's K_PD fell to 0.83 of the
schematic's and pulse A started 0.56 ns late. The following changes were made:

- the ramp and window transistors are placed beside pump A's steering
  switches, the ramp cap CR in the PMOS row beside MRP, and the window cap
  CW on pump A's side of the cap row. The pulse logic is ordered along its
  path (XSA, XWN, XWI, XNA, XIA, then the ramp inverters).
- the ref and refb columns climb through the sampler row under the two inner
  coupling caps, as mirror images, and a vss track parts their top tracks.
  Side by side those tracks had coupled 24.4 fF, which the reference buffer
  drives in antiphase.
- pulse_a and pulse_a_n no longer share neighbouring rows in channel 1.
- XSA, XNA and XIA are drawn as sg13g2_buf_4, sg13g2_nand2_2 and
  sg13g2_inv_4 in the schematic, so that the wiring of ref_d, pulse_a_n and
  pulse_a adds less delay to the start of pulse A.

The table below gives pump A's K_PD and pulse A at each step. Each figure is
from ``sampler_fits`` of the model bench at the loop's tt swing (0.4398 V),
vctrl 0.7296 V and 50 % duty, with the sspd netlist named in the first
column (schematic, or the extracted layout from ``signoff extract``).

.. list-table::
   :header-rows: 1

   * - sspd netlist
     - K_PD (uA/rad)
     - Pulse A start after ref (ns)
     - Pulse A width (ns)
   * - schematic, x1 pulse cells
     - 15.24
     - 0.432
     - 0.965
   * - extracted, before the changes
     - 12.71
     - 0.994
     - 1.236
   * - extracted, ramp and window moved
     - 13.12
     - 0.797
     - 1.211
   * - extracted, ref and refb columns moved
     - 15.61
     - 0.789
     - 1.216
   * - schematic, x4, x2 and x4 pulse cells
     - 16.29
     - 0.374
     - 1.008
   * - extracted, final layout
     - 16.39
     - 0.476
     - 1.292

These runs were made on a cell whose sampler common mode had been lowered to
0.15 V, a change that was later taken back (sspd failures, section 14). On the
committed cell, with the common mode at 0.30 V, the same fit gives 18.17 uA/rad
on the schematic and 18.65 uA/rad on the extraction, with pulse A starting at
0.374 and 0.475 ns and lasting 1.008 and 1.291 ns (hand runs at tt).
Those schematic runs drew pump A's tail as one 21.6 um finger against the
layout's four. With every device in the layout's fingers (sspd failures,
section 16) the schematic gives 21.10 uA/rad and the extraction 19.72 uA/rad,
so the extraction now loses 7% of the schematic's gain.

The wiring capacitance of the largest nets, coupling counted on both nets,
is given below (extraction before and after the changes).

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - vdda
     - 234.1
     - 215.0
   * - dump_a, dump_b
     - 116.5, 92.5
     - 90.4, 74.2
   * - vw
     - 98.0
     - 69.5
   * - pbias
     - 89.0
     - 78.6
   * - ramp
     - 83.2
     - 22.2
   * - ref, refb
     - 55.0, 82.5
     - 36.7, 44.6
   * - ref_d
     - 40.8
     - 15.5
   * - pulse_a_n, pulse_a
     - 34.2, 27.0
     - 13.7, 11.6
   * - pump_a, tail_a
     - 47.3, 34.8
     - 41.3, 43.3
   * - all wiring
     - 1,152
     - 997

The extracted K_PD is now 1.006 times the schematic's. Pulse A starts
0.101 ns after the schematic's, at the limit of the 0.1 ns wanted, and is
0.28 ns wider. The remaining delay is spread over the five gates from XSA to
XIA (16 to 24 ps each, a hand run of one sampler deck with the edges of the
intermediate nets measured), and the width follows the ramp and the width
servo, which were not changed further.

The sampling nodes still match (xap and xbp 16.59 fF, xan and xbn 14.54 fF),
and with the input pairs of both pumps now 16.2 um wide the hold nodes differ
by less than 0.05 fF (hold_ap and hold_bp 21.25 fF, hold_an 20.63 fF and
hold_bn 20.60 fF). The tank nets carry 3.23 fF (tankp) and 4.79 fF (tankn).
The tail node of pump A grew by 8.5 fF, because the enable switch moved out
beyond the window switches. The block measures 142.0 by 111.5 um (15,836 um2,
against 15,896 um2 before).

14. Spines struck by the redrawn tail and its bias
==================================================

Pump A's tail grew from four 1 um fingers to thirteen 0.5 um fingers, its
enable left the row, its bias (MPTR, MNT, MPEN) and the sixth unit pair of
MWU were added, and XL2 became a wider NOR. The devices beyond the tail moved
about 3.7 um outward, and DRC found Metal4 spacing errors where strip stubs
now stood beside the columns of dump_a, vw, bp_A and vss, with shorts that
LVS showed on vcp and vdda. The columns of pbias_a (new), pulse_a, vcp,
dump_a, bn_A, vw, bp_A and vss were moved, each to the nearest place 0.5 um
clear of every other net's stub and either on or 0.5 um clear of its own.
bn_A's channel 2 track moved to the row of vcp, beside which it fits. Fill
cells take the place of XENA, XWN and XWI, so the rest of the logic row keeps
its pins. ``signoff run signoff/sspd.toml --only drc,lvs`` then passed (DRC
clean, LVS match), and the layout fault still fails LVS. The block measures
153.3 by 112.5 um (17,211 um2 in the LVS report, 15,836 um2 before). The
samplers and pumps keep their mirror image, and the new devices sit at the
outer end of pump A's rows.
