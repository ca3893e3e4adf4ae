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

