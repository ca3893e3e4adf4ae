=====================================================
sspd.rst   design failures of the sampler pair and pumps
=====================================================

Each entry names the run that showed the failure, its cause and the change
that was made. All runs are transients at the typical corner (tt, 1.2 V,
27 C) of the sspd block testbench, with an 8 GHz tank sine of 0.8 V a side
and ref edges of 50 ps behind 100 Ohm.

1. Held common mode pulled down by the sampling switch
======================================================

The held voltages of both samplers fell about 0.16 V below the sampler
common mode at every sampling edge. The channel charge of the 12 um sampling
switch was dumped onto the 60 fF hold capacitor. A half-size dummy switch,
driven by the complementary clock, was added on every hold node. The held
common mode now sits about 0.05 V below vcm, and the two clocks still see the
same load.

2. Detector gain half of the design value
=========================================

The first phase sweep gave a pump A gain of about 7.5 uA/rad against
15 uA/rad. Two causes were found. The held slope was 0.16 V/rad while the
tracked slope was 0.22 V/rad, because the switch turns off over a finite part
of the gate edge and averages the 8 GHz signal. The pump mirrors (L 0.5 um)
were still settling from the tracking phase when the pulse began, with a time
constant of about 0.35 ns, so part of the pulse carried the wrong current.
The coupling capacitor was raised from 31 fF to 43 fF (held slope
0.27 V/rad), the input pair was widened from 6 um to 12 um and the mirror
length was cut to 0.3 um. The gain reached 14.7 uA/rad, and 15.1 uA/rad after
the change in section 5.

3. Pulse A ended late after ref_in falling
==========================================

With the enable taken into a three-input NAND, pulse A ended 87 ps after the
ref_in falling edge, which left 0.11 ns before the sampler A switch reopens at
the shortest DLL delay of 0.2 ns. The enable was moved into an AND gate on the
ref side and ref_in was put on the input of a two-input NAND next to its
output. The end delay is now 73 ps, and the guard at the 0.2 ns delay is
0.127 ns (0.102 ns at the slow corner). The 0.15 ns guard is met only when ref
falls at least 0.223 ns after ref_in at the typical corner, so this remains
open.

4. Pulse B ran into the next sampling phase at the slow corner
==============================================================

At the slow corner (ss, 1.14 V, 125 C) the three delay cells stretched pulse B
from 1.04 ns to 1.49 ns. At 50% and 55% input duty with a 0.6 ns DLL delay it
ended 0.14 ns and 0.20 ns after the next ref rising edge, so pump B saw the
tracking sampler. Pulse B is now formed by a three-input NOR that also takes
ref_in, so the ref_in rising edge ends it whenever the delay cells are slow.

5. Pulse start guards short at the fast corner
==============================================

At the fast corner (ff, 1.26 V, -40 C) both pulses started 0.135 ns to
0.14 ns after their sampling edges, short of the 0.15 ns guard. A buffer was
added after the enable gate of pulse A, and pulse B gained an inverter stage
in the NOR form above. The coupling capacitor was raised from 43 fF to 46 fF
to win back the 3% of pump A gain that the shorter pulse lost.

6. Detector gain spread over the corners
========================================

With an ideal 50 uA into ib_sspd, pump A gave 10.2 uA/rad at the slow corner,
15.1 uA/rad at the typical corner and 17.4 uA/rad at the fast corner, which
is -33% and +15% against a loop budget of 23% in root sum of squares. The
split between pump transconductance and held slope was not measured. The
constant-gm bias is meant to hold the transconductance, but the block has not
been run with the bias cell, so this remains open.

7. Testbench control script
===========================

Three faults of the testbench itself gave wrong results before they were
found. An alterparam given an indexed vector kept its old value, so every
phase point returned the same current, and the value is now copied to a
scalar first. Vectors created after a transient disappeared when the next
transient opened a new plot, so results are written by index into vectors
made before the first run. An alter placed before a reset was undone by the
reset, so the enables must be altered after it.

The entries below come from the reworked block testbench. The sampler pair is
driven at the loop's own tank swing (0.50 V a side at tt, 0.33 V at slow,
0.61 V at fast, from the loop bench fits of the first loop), ref and refb
come from the transistor ref_buffer and dll_delay with ref_in behind 50 Ohm
and 50 ps edges, and ib_sspd and ib_dll come from the bias cell. vcp and vdll
are held by sources at 0.6 V. Every figure is from the schematic.

8. Dumped charge returned to the loop
=====================================

The dump nodes had their only DC path through 200 kOhm into vcp and vdll, so
the current steered to the dump between the pulses reached the filter some
400 ns later and added to pump A's gain. The resistors were removed. Each
dump node is now held by a unity-gain buffer made of an NMOS-input and a
PMOS-input five-transistor amplifier whose outputs are tied, so that one half
works near each end of the 0.3 to 0.9 V window. The inputs are gates on vcp
and vdll, so no charge returns.

The sspd_dump testbench holds the tank 72 degrees from pump A's stable zero
(theta 150 at tt, 44 at slow, 214 at fast) and integrates the current into
vcp and vdll over five reference cycles, split into the time inside a pulse
(either switch gate past 5% of its swing) and the time between pulses.

.. table:: Charge per reference cycle (sspd_dump runs of the committed netlist)

   ======  ======  ===============  ================  ========  ===============
   Corner  Pump    in the pulse     between pulses    ratio     dump - output
   ======  ======  ===============  ================  ========  ===============
   tt      A       -61.3 fC         -0.59 fC          0.95%     -111 mV
   tt      B       -14.2 fC         -0.043 fC         0.30%     -17 mV
   slow    A       -42.6 fC         -0.37 fC          0.87%     -76 mV
   slow    B       -6.85 fC         +0.071 fC         1.04%     -4.5 mV
   fast    A       -63.5 fC         -0.62 fC          0.98%     -142 mV
   fast    B       +12.2 fC         +0.28 fC          2.28%     +34 mV
   ======  ======  ===============  ================  ========  ===============

The charge between pulses stays below 1% of the pulse's for pump A and below
2.3% for pump B. At this large error pump A's 100 uA tail outruns the
buffer's 6.25 uA tails, so dump_a sits up to 142 mV below vcp. It sat 37 mV
below with the first 25 uA tail. A four-unit dump_a buffer cut the offset to
49 mV at tt but raised the charge between pulses to 2.3% through its larger
input gates, while the total charge per cycle moved 1.2%, so it was not kept.
The first draft of the run read pump B on the node that also feeds dll_delay,
so the gate kickback of the delay counted as 5% of pump B's charge. The meter
now sits in the sspd's own vdll pin.

9. Pulse A charge followed the input duty
=========================================

Pulse A ended on the ref_in falling edge, so its width moved 12.5% over 45 to
55% input duty, and a width made of gate delays would spread 0.67 to 1.5
times over the corners. Pulse A now starts as before (ref rising, XRA and
XSA) and ends when a starved ramp stage (MRP, MRN, MRS, CR) crosses its
inverter threshold. A servo sets the ramp current through vw. It steers 25 uA
(MWU) into CW while pulse A is high and always sinks 6.25 uA (MWD), so it
settles where pulse A lasts a quarter of the reference period. The servo
switches (MWS1 to MWS4) are transmission gates like pump A's own output and
dump gates, and are driven by pulse_a and pulse_a_n themselves. ss_en
therefore acts only on the tail switch MPEA, so that the servo keeps running
while pump A is off. The bias mirrors were redrawn in whole units (MNB 8 x
0.5 um, MPB 2 x 1 um), so that the 4 to 1 ratio is exact in layout. ref_in
still ends pulse A, which only happens while vw settles.

Two earlier forms failed. The first steered the servo from a window taken
before XNA (50% width 0.93 ns at tt and 1.06 ns at slow), and the second from
a replica of XNA with single PMOS switches.
At slow the second form settled to a window of 1.174 ns against 1.016 ns at
tt. The 1 um PMOS switches were estimated to drop about 0.3 V at 25 uA, which
would take MWU out of saturation (the drop was not measured). Transmission
gates of 4 um and 2 um took the slow window to 1.053 ns.

The window in the table is the change of pump A's charge per cycle over the
change of its plateau current between the two phase points, which is the
width that the charge sees. The 50% width is read on pulse_a.

.. table:: Pulse A at 45/50/55% duty (sspd runs of the committed netlist)

   ======  ==================  ==================  ==============
   Corner  50% width (ns)      window (ns)         vw (V)
   ======  ==================  ==================  ==============
   tt      0.960               0.942/0.949/0.953   0.535
   slow    1.108/1.114/1.113   1.053/1.054/1.058   0.573
   fast    0.847               0.855/0.860/0.867   0.492
   ======  ==================  ==================  ==============

Over duty the window moves 1.1% at tt, 0.5% at slow and 1.4% at fast, so the
duty term is mended. Over the corners it runs from 0.855 to 1.058 ns, which
is +11% and -9% about tt and does not meet the 6% budget for pulse A's
charge. The servo balances the charge through its own gates exactly, so the
difference lies between the servo's switching and pump A's. The four-unit
dump_a buffer of section 8 left the tt window and K_PD unchanged within 0.4%.
Switch charge on vw is not the cause either. A servo at twice the current
with equal 3 um gates, run only for its 25 settling cycles, still gave 50%
widths of 0.90 ns at fast and 1.16 ns at slow (not fully settled). The width
grows with the edge time of pulse_a, which suggests that the servo's gates
pass charge only near the top of each edge while pump A's charge waits on its
output node and still reaches vcp. The cause is open. In the loop gain the
window's spread runs opposite to the pump's transconductance (section 10), so
the product of K_PD and oscillator gain holds within 2.2% over the corners at
50% duty. That cancellation is not by design, and this entry stays open until
pulse A's window is held on its own.

10. Detector gain spread at slow
================================

K_PD is the product of the pump's transconductance, the held slope and the
window over the period. At 45% duty the runs gave the split below.

.. table:: Split of K_PD at 45% duty (sspd runs, schematic)

   ======  =======  ===============  ==============  ==========  ========
   Corner  swing    held slope       per volt swing  gm          K_PD
   ======  =======  ===============  ==============  ==========  ========
   tt      0.50 V   0.2126 V/rad     0.425           368 uS      18.4
   slow    0.33 V   0.1378 V/rad     0.418           298 uS      10.8
   fast    0.61 V   0.2625 V/rad     0.430           440 uS      24.7
   ======  =======  ===============  ==============  ==========  ========

At a given swing the held slope at slow is only 1.8% below tt, so the
samplers are not the cause. The pump's transconductance is 19% below tt,
although the bias cell gives 59.3 uA at slow against 50.9 uA at tt. The PMOS
input pair of pump A is not the device type of the constant-gm core (NMOS),
so its gm follows the PMOS mobility at 125 C. The further third reported
before also held the old pulse A, which ended on ref_in but started later at
slow behind the slower gates. The gm loss is not yet mended at its cause. By
estimate an input pair in weak inversion would hold about 0.88 of tt from the
bias current and the temperature alone. It has not been tried.

11. Detector gain at the loop's own swing
=========================================

At the loop's own swing the first pump gave about 9.4 uA/rad at tt, which
left the loop at 0.64 of its design gain. The tail of pump A was raised from
25 uA to 100 uA (MPTA 16 um, MPEA 16 um), with the load and output mirrors
and the output gates scaled to match. The input pair was kept at 12 um so
that the hold nodes carry the same load. Pump B is unchanged.

.. table:: K_PD of pump A in uA/rad (sspd runs of the committed netlist)

   ======  =====  =====  =====  ==========  ==========
   Corner  45%    50%    55%    vcp 0.3 V   vcp 0.9 V
   ======  =====  =====  =====  ==========  ==========
   tt      18.41  18.85  19.26  20.71       18.98
   slow    10.80  11.05  11.24  12.86       11.50
   fast    24.66  24.65  25.17  25.71       23.96
   ======  =====  =====  =====  ==========  ==========

The duty term in K_PD (4.5% at tt) comes from the held slope, which rises
with duty, and not from pulse A. K_PD rises 4 to 16% at vcp 0.3 V. Only the
PMOS half of the dump buffer works there and pump A's NMOS output mirror has
little headroom, but the cause was not separated.

The guards hold at every corner and duty. Pulse A starts 0.43 ns (tt),
0.60 ns (slow) and 0.31 ns (fast) after the ref rising edge at the sampler
and ends at least 0.50 ns before sampler A reopens. Pulse B ends 0.10 ns
before the next sampling edge at slow at 50 and 55% duty.

12. Reference falling edge locked late
======================================

The SSDLL edge is the time from the tank's falling zero crossing to the 50%
point of ref at the sampler B gate, where pump B's charge per reference cycle
is zero. The dll_edge testbench measures it on the open SSDLL. The sspd,
dll_delay, ref_buffer and bias cell are on transistors, the tank is an ideal
8 GHz source at the loop bench's swing of CI run 3 (0.440, 0.356 and 0.535 V
a side at tt, slow and fast, with vcp at 0.730, 0.650 and 0.780 V), ref_in
comes through 50 Ohm with 50 ps edges at 50% duty, and vdll is held at 0.6 V.
The tank phase is swept over one tank period in eight steps, and a secant on
pump B's charge finds the stable zero.

.. table:: SSDLL edge of the committed netlist (dll_edge runs, schematic)

   ======  ==========  ======================
   Corner  edge (ps)   pump B gain (fC/ps)
   ======  ==========  ======================
   tt      +16.0       -0.87
   slow    +24.6       -0.79
   fast    +10.5       -1.25
   ======  ==========  ======================

The edge is more than twice the 6 to 7 ps that the review of the first
closed loop found, and every corner misses the 5 ps limit before mismatch.
At the tt zero the held difference during pulse B is within about 1 mV of
zero, so pump B's own offset is not the cause. Sampler B holds the tank
where ref is still near 0.85 V, while ref falls at about 16 mV/ps. The
switch is estimated to open once ref falls to vcm plus Vt, 0.7 to 0.75 V
with the coupled nodes near 0.23 V. The rest is taken to be the lag of the
hold node behind the switch's rising on-resistance, which was not separated.
A ref_buffer with every device doubled, run once at tt on a copied netlist,
moved the edge only from 16.0 to 14.8 ps, because ref's falling edge follows
the slow edge of ref_dly.

13. Offset in pump B
====================

Pump B's input pair was widened from 12 um to 16.2 um, the size of pump A's
pair. The hold nodes of both samplers then carry the same gate load, so the
tank sees the same load while either sampler tracks. MN3B was widened from
1.2 um to 1.8 um, so pump B sinks 1.5 times I1 and its zero moves to a
positive held difference, that is to an earlier ref edge. MN3B alone gave
11.5 ps at tt. With the wider pair it gave 15.9 ps at slow and 7.9 ps at
fast. The offset must be taken from a pair that is off balance, and at slow
the peak of pump B's charge fell from 14.8 to 9.4 fC per cycle, so a larger
ratio would leave slow without a stable zero.

14. Sampler common mode lowered, not kept
=========================================

With the offset of section 13, vcm was lowered so that the switches open at
a lower level of ref. RVB was cut from 13.5 um to 8.1 um (vcm 0.20 V), which
gave 6.7 ps at slow, and then to 5.8 um (vcm 0.15 V), which gave the figures
below. Both samplers share vcm, so the tank sees the same load in both
phases, and sampler A's hold moves later, which only shifts the lock phase.

.. table:: SSDLL edge with vcm at 0.15 V and the pump B offset (dll_edge runs, schematic)

   ======  ==========  ======================
   Corner  edge (ps)   pump B gain (fC/ps)
   ======  ==========  ======================
   tt      +2.26       -1.23
   slow    +1.19       -0.79
   fast    +0.61       -1.12
   ======  ==========  ======================

Single runs at the zero gave the operating margins below (schematic). The
coupled nodes dip below ground by up to 0.33 V at fast, which forward-biases
the switch junctions by that much at -40 C. Their current was not measured.

.. table:: Levels at the SSDLL zero with vcm at 0.15 V (single dll_edge runs)

   ======  ===========  ===============  ===============  ==============
   Corner  hold common  pump B pair Vsd  pump A pair Vsd  coupled node
           mode (V)     min (V)          min (V)          min (V)
   ======  ===========  ===============  ===============  ==============
   slow    0.10         0.17             0.29             -0.23
   fast    0.12         0.21             0.33             -0.33
   ======  ===========  ===============  ===============  ==============

The change costs pump A gain. The model bench at tt (signoff sim, schematic)
gave K_PD of 15.40 uA/rad at 50% duty and 0.446 V swing, against 17.0 uA/rad
at 0.440 V in CI run 3, and the lowest bandwidth over the window fell to
8.29 MHz, below the 9 MHz limit (9.33 MHz in CI run 3). Pulse A did not move
(start 431.9 ps, width 965.1 ps, against 431.1 and 964.8 ps in the typical
parameter case of the model tests). At its own 0.50 V swing the sspd
testbench at tt gave a held slope of 0.2035 V/rad and a pump gm of 449 uS at
50% duty. A pump A tail 15%
wider (MPTA and MPEA 24.8 um) lowered K_PD further to 15.02 uA/rad in the
model bench's sampler fit at tt, so the loss does not come from a lack of
pump current. The same fit of the cell before the change, at the same swing
and vcp, gave 17.22 uA/rad, so the loss comes from the lower common mode,
while the sspd testbench at 0.50 V swing shows K_PD 1.5% higher (21.23
against 20.90 uA/rad at 50% duty). The cause is open. RVB went back to
13.5 um.

15. Edge left with the pump B offset
====================================

The committed cell keeps the pump B pair and the mirror offset of section 13
at vcm 0.30 V. It leaves the edge below, which still misses the 5 ps limit.

.. table:: SSDLL edge of the committed cell (dll_edge runs, schematic)

   ======  ==========  ======================
   Corner  edge (ps)   pump B gain (fC/ps)
   ======  ==========  ======================
   tt      +11.7       -1.10
   slow    +15.9       -0.93
   fast    +7.9        -1.29
   ======  ==========  ======================

Pump A is unchanged. The model bench's sampler fit at tt (0.446 V swing,
vcp 0.737 V) gave K_PD 17.22 uA/rad before and after, pulse A starting at
431.2 and 431.3 ps and lasting 964.8 and 964.7 ps. The sspd testbench at tt
gave the figures below for the committed cell. No run of that bench was made
on the cell before the change.

.. table:: Pump A of the committed cell (sspd run at tt, 0.50 V swing, schematic)

   =========================  =======================
   Figure                     Value
   =========================  =======================
   K_PD at 45/50/55% duty     20.37/20.90/21.41 uA/rad
   K_PD at vcp 0.3/0.9 V      23.38/21.53 uA/rad
   Held slope at 50% duty     0.1987 V/rad
   Pump gm at 50% duty        450 uS
   Pulse A 50% width          0.961 ns
   Window at 45/50/55% duty   0.928/0.935/0.940 ns
   Servo level vw             0.535 V
   =========================  =======================

Closing the rest needs the switches to open at ref's 50% point. A lower vcm
does that, together with a pump A that gets its gain back at the lower hold
common mode. A steeper ref falling edge would also do it, but it must come
from the ref_dly edge, since a stronger ref_buffer alone gained only 1.2 ps.

16. Wide transistors drawn as one finger
========================================

The kit model's threshold rises with finger width above about 10 um, so a
wide device drawn as one finger carries less current than the same width in
fingers. Pump A's tail MPTA and its enable switch MPEA were single 21.6 um
fingers in the schematic and four 5.4 um fingers in the layout, and the
schematic's pump therefore had less gain than the drawn one. Every MOS of
sspd now carries the layout's finger count (ng), with the total widths
unchanged, and MR2 and MB4 of ref_buffer (12 um, not drawn) take two
fingers. LVS still matches (158 devices and 12 ports, ``signoff run
signoff/sspd.toml --only lvs``). The layout did not change, so DRC was not
run again. The fingers test reads every built netlist and fails on a MOS
finger wider than 10 um.

The table below gives pump A's detector fit before and after the change and
on the extraction. Each figure is a hand run of ``sampler_fits`` of the
model bench on branch fingers, with the netlists of commit cc5284c before
the change and of commit a960d25 after it and for the extraction, at tt, at
the loop's typical swing (0.440 V a side), vctrl 0.730 V and 50% duty. The
bandwidth and phase margin are those of the model at this lock point, with
the oscillator gain of CI run 4 (352 MHz/V) and the filter fitted at tt by
``window_fits`` on the same branch.

.. table:: Pump A at tt, first-cycle fit (hand runs on branch fingers)

   =====================  ===========  ==========  ==========  =========  =======
   sspd netlist           K_PD         Pulse A     Pulse A     Bandwidth  Margin
                          (uA/rad)     start (ns)  width (ns)  (MHz)      (deg)
   =====================  ===========  ==========  ==========  =========  =======
   schematic, cc5284c     18.42        0.373       1.008       12.84      73.7
   schematic, fingers     21.10        0.373       1.007       15.18      72.4
   extracted              19.72        0.474       1.290       14.28      72.2
   =====================  ===========  ==========  ==========  =========  =======

The fingers raised the schematic's K_PD by 14.5%, and the extraction now
gives 0.93 of the schematic's, with pulse A starting 0.10 ns later and
lasting 0.28 ns longer. The extraction is of the unchanged layout, with the
fingered ref_buffer beside it. On this fit the typical lock point stays
inside the lock point check's window (10.2 to 16 MHz, at least 60 deg), but
the fit takes the first cycle after the operating point, which section 17
shows to be low. With the tt gain of that section (23.26 uA/rad) the same
lock point gives 17.18 MHz and 71.3 deg, above the 16 MHz limit. Pump A was
not resized for this, because its gain is to be set against the measured
loop product.

The planted fault that draws MPTA at half its width (two fingers of 5.4 um)
gives 15.30 uA/rad and 10.30 MHz on the same first-cycle fit (hand run,
schematic). That is inside the lock point check's window by 0.1 MHz, so the
check would no longer catch it on this fit.

17. Detector gain taken from the first cycle after the operating point
======================================================================

At slow the sspd block testbench gave pump A about 14 uA/rad while the model
bench's sampler fit gave 10.8 uA/rad, at one swing (0.357 V a side), vctrl
(0.651 V) and duty (50%). Both decks were run by hand on one header (ss,
1.14 V, 125 C, res, cap and hbt wcs) and one netlist (the fingered schematic
of section 16), and again at fast (ff, 1.26 V, -40 C, bcs, with 0.534 V and
0.778 V), and the model bench's deck was then run over more cycles. Its lock
point and its secant, 3 ps either side, are those of the fit. The table
below gives K_PD in uA/rad, cycle by cycle from the first ref_in edge (hand
runs on branch fingers at commit a960d25).

.. table:: K_PD of pump A by reference cycle (hand runs, schematic)

   ====================================================  ===========  ============  =================================
   Run                                                   1st cycle    2nd and 3rd   later
   ====================================================  ===========  ============  =================================
   slow, ``sampler_fits``                                11.46        not run       not run
   slow, fit's deck from the operating point             11.46        15.91, 16.31  16.70 (8th), 16.89 (22nd to 32nd)
   slow, fit's deck from 24 cycles settled at lock       14.50        15.85, 16.10  not run
   slow, fit's deck with the block testbench's drive     10.96        15.40, 15.80  not run
   slow, block testbench (10 deg either side of zero)    14.00        15.21         not run
   tt, ``sampler_fits``                                  21.10        not run       not run
   tt, fit's deck from the operating point               21.09        22.37, 22.77  23.98 (8th)
   tt, fit's deck from 24 cycles settled at lock         21.61        23.06, 23.46  not run
   fast, ``sampler_fits``                                31.46        not run       not run
   fast, fit's deck from the operating point             31.45        29.43, 29.82  not run
   fast, block testbench (10 deg either side of zero)    27.65        29.23         not run
   ====================================================  ===========  ============  =================================

The sampler fit integrates pump A's charge over the first reference period
after the operating point, which gives 0.71 of the gain of the second and
third cycles at slow, 0.93 at tt and 1.06 at fast. In that cycle the hold
nodes start from the DC level and not from a sample, after one nanosecond of
tracking. Why the first cycle runs high at fast was not separated. Started
from a state settled at the lock point, the first cycle after the 3 ps step
still gives 0.90 (slow) and 0.92 (tt) of the third, so the detector carries
about one cycle of memory of the previous sample. A slower rise over about
20 cycles follows at a held phase error, while vcm and dump_a settle (vcm
from 0.264 to 0.282 V at slow). It is absent from the settled start over
three cycles, so it only raises the gain for phase errors held longer than
about 20 reference cycles. The zero of the settled runs lies 2.9 ps before
the fit's lock point at slow and 3.4 ps after it at tt.

Over the second and third cycles the two decks differ by 5.9% at slow (16.11
against 15.21 uA/rad) and 1.4% at fast (29.63 against 29.23). At slow the
block testbench's drive (25 Ohm and 4 fF a side on the tank, 3 fF on ref and
refb, diode receivers on the unused bias outputs) accounts for 3.2%, and the
rest is taken to be the secant, which the block testbench spans over 10 deg
either side of the zero of its second cycle. That last share was not
separated.

At tt the block testbench, at the loop's swing and vctrl on the fingered
schematic, gives the figures below (hand run at commit a960d25, 8.6
processor minutes). Its 22.42 uA/rad at 50% duty lies 0.7% below the fit's
deck over the same cycles (22.57 uA/rad).

.. table:: Pump A at tt, 0.440 V swing, vcp 0.730 V (sspd block testbench, schematic)

   =========================  =========================
   Figure                     Value
   =========================  =========================
   K_PD at 45/50/55% duty     21.87/22.42/23.06 uA/rad
   K_PD at vcp 0.3/0.9 V      24.38/23.34 uA/rad
   Held slope at 50% duty     0.1831 V/rad
   Pump gm at 50% duty        500 uS
   Pulse A 50% width          1.000 ns
   Window at 45/50/55% duty   0.973/0.980/0.984 ns
   Servo level vw             0.531 V
   =========================  =========================

The block testbench already leaves out the first cycle. It now drives the
samplers at the loop bench's swing and vctrl of CI run 4 (0.440 V and 0.730
V at tt) in place of the first loop's 0.50 V and 0.6 V. The model bench's
sampler fit still takes the first cycle, so its K_PD is 0.72 of the gain
that the loop sees at slow, 0.91 at tt and about 1.06 at fast, and every
loop figure that rests on it (bandwidth, phase margin, lock point) carries
that error. With the gain of the second and third cycles from the settled
start (15.97 and 23.26 uA/rad) the model's lock point gives 17.5 MHz and
69.0 deg at slow (oscillator gain 446 MHz/V) and 17.2 MHz and 71.3 deg at tt
(352 MHz/V), against 11.5 and 15.2 MHz on the first-cycle fit. At fast the
second and third cycles from the operating point (29.63 uA/rad) give 12.5
MHz against 13.4 MHz (245 MHz/V). Against tt, K_PD spans 0.54 to 1.49 on the
first-cycle fit and 0.71 to 1.31 over the second and third cycles from the
operating point, so the corner spread of the loop gain is smaller than the
loop model shows.

18. Half-width tail not caught by the loop's bandwidth
======================================================

The planted fault that draws MPTA at half its width was guarded by the lock
point check, which fits the typical loop and holds its bandwidth between
10.2 and 16 MHz. With pump A's gain taken over the second reference period,
as the loop sees it in lock, the clean typical loop sits near 17 MHz, above
that window, while the faulted loop gave 10.30 MHz on the first-cycle fit
of section 16. A lower tail moves the typical loop toward the middle of the
bandwidth window, so no bandwidth window can tell the fault from the clean
cell.

The tail check (``benches/blocks/tail_check.py`` with the ``sspd_tail``
testbench) now guards it. It runs at tt on the schematic netlists, averages
MPTA's drain current over the time pulse A is above half the supply in
reference cycles 2 to 4, and sets it against 10.8 times the current of MPB,
which carries a quarter of ib_sspd from the bias cell. The tail must carry
0.6 to 1.4 of that design. The ratio of 10.8 is a constant of the check and
is not read from the netlist, and a test holds it to the widths in the
schematic. The samplers are driven as at the typical lock of CI run 6.

.. table:: Drive of the sspd_tail testbench

   ===========================  ==========  ==========================================
   Input                        Value       Source
   ===========================  ==========  ==========================================
   Tank swing a side            0.428 V     loop fit at tt, CI run 6
   vcp                          0.584 V     vctrl of the same fit
   vdll                         0.563 V     check run in LOCKED at tt, CI run 6
   ref_in duty and edges        50%, 50 ps  loop deck, through 50 Ohm
   ib_sspd, ib_dll              bias cell   bias cell at tt
   Tank phase theta             84 deg      zero of pump A's charge at this drive
   ===========================  ==========  ==========================================

The tank phase came from single runs of the testbench with theta set to 60,
80, 84, 95 and 150 deg, which gave pump A a charge of +36.4, +6.57, +0.47,
-16.1 and -71.8 fC per cycle. The tail current moves little with the phase
(109.9 uA at 60 deg, 112.5 uA at 150 deg). The table below gives the check
on the clean cell and on a copy with the fault patch applied (tt, hand runs
of ``tail_check.py`` at commit 1f574d2 on branch pumpcheck, schematic).

.. table:: Pump A tail check at tt (schematic)

   ==========================  ==========  ==========
   Figure                      Clean       Half width
   ==========================  ==========  ==========
   Tail current in pulse A     110.5 uA    57.33 uA
   MPB current                 12.59 uA    12.56 uA
   ib_sspd                     50.84 uA    50.84 uA
   Tail over its design        0.813       0.423
   Pulse A high, per cycle     1.002 ns    1.001 ns
   Pump A charge per cycle     +0.47 fC    +1.90 fC
   Processor minutes           0.31        0.31
   Verdict                     passed      failed
   ==========================  ==========  ==========

The clean tail carries 0.81 of its design, 110 uA against 136 uA. MPTA and
MPB have thresholds within 3 mV of each other at the testbench's operating
point, but MPTA has 0.29 V across it there against MPB's 0.72 V, below its
saturation voltage of 0.31 V in the kit model. In a run of the testbench
that also averaged tail_a_sw, the node sat at 0.935 V during pulse A, which
leaves 0.27 V across MPTA. The tail current therefore follows the common
mode of pump A's input pair. This is left open, because pump A's gain is to
be set against the measured loop product.

The check then runs the model bench's sampler fit at the same swing and vcp
at 50% duty, on the schematic at tt, and prints pump A's gain over the
second reference period. It is printed and not judged, and it shows that the
fault moves the figure that the model's bandwidth row rests on. Hand runs of
the check on main after the merge (1.84 and 1.86 processor minutes, the fit
included) gave 22.95 uA/rad clean and 16.54 uA/rad with the half-width tail,
with the same tail figures as the table above. Those runs came before the
sampler deck moved ref_in in place of the tank (section 19); the clean check
after that change, with the deck helper shared by the block checks, gave
23.02 uA/rad and the same tail figures (hand run on main, 1.85 processor
minutes). The faulted copy was not run again.

19. Detector gain of the two benches on one header
==================================================

At slow the model bench's sampler fit gave pump A 15.0 uA/rad at 50% duty on
the extraction in CI run 6, and a hand run of the sspd bench (mismatch
sample 1, its own oscillator fit) gave 12.86 uA/rad. Both benches were run
again on one header and one netlist, those that `signoff sim` wrote for the
model bench at slow (ss, 1.14 V, 125 C, res, cap and hbt wcs, no mismatch,
sspd extracted by Magic), at the model bench's fitted swing (0.3745 V a
side) and lock vctrl (0.7559 V) and at 50% duty. In place of its own fit the
sspd bench's deck took a fitted oscillator of exactly 8.0 GHz at that vctrl
and swing, so both decks held vcp at the same level. Each side ran its
bench's own functions (``sampler_fits``, and ``settle_servo`` with
``lock_point``), and further pairs were run in the same decks. Two causes
were found, one in each bench.

The sspd bench took pump A's secant with the early lag at vdll 0.5 V and the
late lag at 0.7 V, so that the same two runs also gave the delay slope. At a
fixed lag pump A's charge moves with vdll. At the lock lag it was -0.62,
-0.56 and +0.52 fC at 0.5, 0.6 and 0.7 V, against 12.4 fC over the secant,
so the pair lost about 1.2 fC and K_PD 10%. vdll moves ref's falling edge
(739 ps/V), where sampler A starts to track. A record of the measured period
at 0.6 and 0.7 V (hand run, 0.3 processor minutes) shows sampler A's held
difference 1.9 mV lower at 0.7 V from the ref rising edge on, and the 1.1 fC
of difference building up at a constant rate while pulse A is high. The
later falling edge of the cycle before therefore changes what sampler A
holds. How it does so (vcm also starts 1.7 mV higher) was not traced. In
lock vdll is held, so that charge only moves the lock lag (0.35 ps from 0.6
to 0.7 V) and leaves the gain. ``lock_point`` now takes pump A's pair at the
sweep's vdll (the preset) and the delay slope from two runs at the sweep's
zero with vdll 0.1 V either side, run beside the pair. That costs two open
runs, about 0.3 processor minutes at slow and no wall time at two runs at
once. The delay slope moved from 739.25 to 739.10 ps/V.

The model's sampler deck moved the tank by the offset and kept ref_in, so
each run of its secant started from its own operating point, with the tank
and the held levels where that offset put them at t = 0. The second
reference period still remembers that start. In the sspd deck, whose two
runs share one operating point because ref moves and the tank does not,
moving the tank's start phase instead (ref fixed, 2 ps either side) gave
14.72 uA/rad against 15.37. At the model deck's start the tank's value moves
0.41 times as fast with the offset, which predicts 15.10 uA/rad against the
15.06 measured over the same span. The sampler deck now moves ref_in back by
the offset and keeps the tank, which crosses zero at t = 0 as in the sspd
deck, and the stop, the charge window and the edge search of each run move
with ref_in.

The table below gives K_PD at 50% duty. Every figure comes from the
extraction, in runs on branch kpd: the model bench of commit e0ab77e under
``signoff sim`` (19.7 processor minutes at slow, 17.5 at tt, whole bench),
the sampler fit and the sspd bench's ``lock_point`` by hand before (commit
e0ab77e) and after (sspd bench of commit 12252d4, model deck of commit
81b452e), and the further pairs by hand in the same decks. The tt column
takes the header and netlist of the model bench's tt run, its swing (0.4311
V a side) and its vctrl (0.5851 V).

.. table:: K_PD of pump A at 50% duty, one header, netlist, swing and vctrl (extraction)

   ==============================================================  ==========  ==========
   Run                                                             slow        tt
   ==============================================================  ==========  ==========
   model bench before, 3 ps either side of its lock                15.03       23.32
   model deck before, 2 and 6 ps either side                       15.06,      not run
                                                                   14.85
   sspd bench before, 2 ps either side at 0.5 and 0.7 V vdll       13.88       24.46
   sspd deck, 2 ps either side at 0.5, 0.6 and 0.7 V vdll          15.24,      not run
                                                                   15.40,
                                                                   15.45
   sspd deck at 0.6 V, 3 and 6 ps either side                      15.37,      not run
                                                                   15.19
   sspd deck, model deck's tolerances and 2.5 ps step              15.38       not run
   sspd deck, model deck's servo level (0.5494 against 0.5490 V)   15.40       not run
   sspd deck, tank's start moved and ref fixed, 2 ps either side   14.72       not run
   model bench after, 3 ps either side of its lock                 15.34       23.70
   model deck after, 2 ps either side                              15.37       23.76
   sspd bench after, 2 ps either side at the preset vdll           15.37       23.89
   ==============================================================  ==========  ==========

Before, the sspd bench gave 7.7% less than the model bench at slow and 4.9%
more at tt. After both changes it gives 0.2% more at slow and 0.8% more at
tt, and over equal spans the two decks agree within 0.1% at slow and 0.5% at
tt. The sspd bench's open runs took 3.2 processor minutes at slow before
(its servo and six further runs included), 2.1 after (servo level given),
and 2.2 and 2.1 at tt. The model's sampler fit alone took 2.3 processor
minutes at slow before and 2.1 at tt after, and 2.8 at slow after with one
further pair. The fast corner was not run again, so the agreement is shown
at slow and tt only.

In the same runs pulse A falls 171 to 172 ps after ref_in at every duty at
slow (2.973, 3.173 and 3.374 ns against ref_in's 2.802, 3.002 and 3.202 ns
in the model bench's first cycle), so ref_in and not the servo's window ends
it. Its width (1.125, 1.325 and 1.526 ns) and K_PD (12.43, 15.03 and 17.52
uA/rad at 45, 50 and 55% duty) follow the input duty in proportion, which
section 9 expected only while vw settles. At tt the pulse ends 112 ps before
ref_in falls at 50% duty. This was not pursued here.

20. Schematic joined by labels alone
====================================

The sspd schematic was a grid of its 105 devices joined by 354 net labels and
no wire, so neither the signal flow nor the pairing of the two halves could be
read from it. It was drawn again with wires. Signal flows from the tank inputs
on the left through the coupling capacitors, switches and hold capacitors to
the pump pairs, the steering gates and the dump buffers, with vcp and vdll on
the right. Sampler A and pump A lie above the bias row and their B twins below
it, in the same columns, with the order of the tank paths and of the pulsers
mirrored about that row. Every device stays upright with vdda above vss, so
the mirror is of the groups and not of the symbols, whereas the layout
mirrors the halves about a vertical centre line. Labels are kept for the
supplies, the bias lines, the clocks, pulses, enables and hold nodes between
groups, and every wired net carries its former name on a wire label.

The redraw changed no device, size or connection. It was checked at commit
ec2e1de as follows.

* ``make netlists``, and the new netlist's instance lines compared with those
  of the netlist before the redraw: the same 105 lines, net names included,
  in another order.
* ``netgen -batch lvs`` of the two netlists with the kit's setup file:
  "Circuits match uniquely", 105 devices on either side.
* ``signoff run signoff/sspd.toml --only lvs`` against the drawn layout: 2 of 2
  items passed.
* The two fault patches on the schematic were written again for the new
  drawing. Netlisted on copies, each gives the same instance lines as the
  former patch on the former schematic (the dump pair's outputs on vcp, and
  MPTA at 10.8 um in two fingers). Applied to a copy of the tree, each fails its check at tt: the
  dump check gives pump A 160% of its pulse's charge outside the pulse
  (bound 5%), and the tail check a tail of 0.423 of its design (0.6 to 1.4).
  On the redrawn schematic itself both checks pass, with 0.71% and 0.61%
  outside the pulses of pumps A and B and a tail of 0.813 of its design.

21. Block testbench without an operating point at slow and cold
================================================================

The sspd block testbench, run at mos_ss, res_wcs, 1.14 V and -40 C, found
no operating point (gmin and source stepping failed, with trouble reported
at the bias cell's nbias), and every later run read the empty first one.
The deck includes dll_delay, whose shunt capacitor node has no DC path
while its switch is off (dll_delay failures, section 5). The testbench now
sets rshunt to 1e12 Ohm like the dll_delay and ref_buffer testbenches, and
then runs at that crossing. The cell is unchanged.

22. Pulse A ended by ref_in on the extraction
=============================================

On the extraction at slow, pulse A started about 0.10 ns later than on the
schematic and lasted 0.28 ns longer, so ref_in ended it at every duty and
pump A's gain followed the duty (12.58, 14.99 and 17.49 uA/rad at 45, 50 and
55%). Six gates lay between the ramp crossing and pump A's switches, and six
between ref and the start, and each path now has four. XL2 is now a NOR with an inverted input
(sg13g2_nor2b_1) that passes late while ref_in is high, and XNA takes ref_d
on its fast input and that window on the other. XWN, XWI and XENA are gone,
and fill cells hold the rest of the logic row in place. ref_in now acts only
through XL2, as a guard. The width servo was set to a sixth of the period
(MWU of six units against MWD's one), because with a quarter the extracted
window would still have run into ref_in at slow.

The guard is the time from late rising to ref_in falling, both at XL2's
inputs. It is printed by the model bench's sampler fit and by the sspd bench
(pulse_a_guard_ps, least over the runs at lock). The table below gives hand
runs of ``sampler_fits`` on the extraction of commit c93230e at the swing and
vctrl of CI run 9's loop fits (0.428 V and 0.584 V at tt, 0.351 V and 0.487 V
at slow, 0.525 V and 0.638 V at fast), one corner at a time, 3.6 to 3.9
processor minutes each.

.. table:: Pulse A and pump A on the extraction (sampler fit, hand runs)

   ======  ==========  ==========  ===============  ====================  =================
   Corner  start (ns)  width (ns)  guard at 45%     K_PD at 45/50/55%     servo level vw
                                   duty (ns)        (uA/rad)              (V)
   ======  ==========  ==========  ===============  ====================  =================
   tt      0.348       0.934       0.620            18.67/19.34/19.93     0.594
   slow    0.497       1.010       0.429            13.06/13.36/13.59     0.669
   fast    0.253       0.803       0.814            25.34/25.37/26.32     0.545
   ======  ==========  ==========  ===============  ====================  =================

The start is taken from ref rising at the sampler, and the width between the
50% points of pulse_a. The guard grows by 0.2 ns for every 5% of duty, so
ref_in never ends the pulse, and K_PD now moves 4.0% over 45 to 55% duty at
slow, 6.5% at tt and 3.9% at fast, against 39% at slow before. The window is
not yet held over the corners: it runs from 0.86 to 1.08 times tt's, because
the servo still balances its own switches' charge (section 24). The earliest
start, 0.253 ns at fast, stays above the 0.15 ns guard of section 5.
``signoff sim signoff/munsspll.toml sspd --corner tt`` on commit 8c549ad
(five mismatch samples, extracted sspd, 8.7 to 9.2 processor minutes a
sample) printed pulse_a_guard_ps of 566 to 659 ps, K_PD of 18.1 to 21.5
uA/rad, a reference spur of -59.5 to -57.4 dBc and an SSDLL edge of 15.3 to
20.3 ps.

23. Pump A's tail in triode
===========================

MPTA carried 0.81 of its design at tt and 0.74 at slow, because it had
0.24 to 0.27 V across it against a Vdsat of 0.31 to 0.39 V. It was one
1 um long device on pbias, with the enable MPEA in its drain. MPTA is now
thirteen fingers of 4.5 um by 0.5 um, mirrored from a diode of one such
finger (MPTR) that MNT feeds with two units of MNB (12.5 uA). The tail is set
by one ratio, the finger count of MPTA, and carries 162.5 uA by design. MPEN
pulls the tail's gate to vdda while ss_en is low, so nothing of the enable
sits in the drain path, and pbias_a is a node of its own.

The tail check now holds the tail within 0.9 to 1.1 of 13 times MPB's current
(MNT and MPB carry the same two units) and prints MPTA's |Vds| and the kit
model's saturation voltage, both averaged while pulse A is high. The table
below gives the sspd_tail testbench (schematic, hand runs of commit c93230e,
swing and vcp of the loop fit at each corner).

.. table:: Pump A's tail while pulse A is high (sspd_tail, schematic)

   =============  ==========  ==========  ==============  ===================
   Corner         |Vds| (V)   Vdsat (V)   tail (uA)       of its design
   =============  ==========  ==========  ==============  ===================
   tt, 1.2 V      0.248       0.193       158.6           0.983
   tt, 1.14 V     0.227       0.190       151.1           0.979
   slow           0.211       0.242       173.0           0.981
   =============  ==========  ==========  ==============  ===================

The tail holds 0.98 of its mirror at all three, against 0.74 to 0.81 before,
but at slow |Vds| is 31 mV below the model's saturation voltage, so the
margin asked for at slow is not met. A 0.5 um finger at 12.5 uA gives 0.22 V
of Vdsat at 125 C however wide it is drawn (0.209 V at sixteen fingers), and
the larger current raised the pair's Vsg. The hold common mode is the
remaining lever, and it is lowered with pump B's copy. The whole tail check
at tt passed with 0.983 of the design and printed K_PD of 19.39 uA/rad at 50%
duty from its sampler fit (schematic, 2.04 processor minutes). The fault
that draws MPTA with six fingers gives 0.464 of the design (74.9 uA, its
deck alone on the patched netlist), which the check's bounds fail.

Where the plan asks for gm held by a constant-gm reference on the rppd of
R1, this bias only gives it in part. The tail current is a fixed multiple of
ib_sspd, which comes from the constant-gm bias cell, so it follows that cell's
current. Pump A's pair is a PMOS pair in moderate inversion and the bias
cell's core is NMOS, so the pair's gm does not track the cell's 1/R exactly,
and the spread of gm times R1 was not measured here.

24. Width servo not yet on pump A's switch
==========================================

The servo still steers MWU between vw and the diode MWK, near 0.55 to 0.67 V,
while pump A's switches sit at vcp. A replica of pump A's output switch with
its node held at vcp was tried on a copied netlist: MWU as a sink into the
replica switch, a Miller integrator on a complementary amplifier of the dump
buffer's sizes with CW from its input to vw, and the replica's dump side on
dump_a with a balancing source. At slow its summing node went to 0.79 V
against vcp 0.487 V and vw fell to 0.17 V, so the ramp never crossed. The
summing node has no DC path but current sources, so the operating point puts
it near a rail, and a servo started from vw alone (as every bench starts it)
must first drain that charge. A form whose held node has a DC path, such as
a conveyor through a cascode or a node held by its own buffer, was not
built. Until it is, the extracted window spans 0.803 to 1.010 ns over the
corners against a 3% aim.

25. Width servo on a held replica of pump A's switch, two forms not kept
=========================================================================

Two servos that sense a replica of pump A's output gate with its node (ws)
held at vcp were built on scratch copies of the schematic netlist. Neither is
in the cell. Both keep pulse A's logic, ramp and guard, and both steer a
six-unit NMOS sink (MWU) through gates of MTOA's and MTOPA's sizes, into ws
during pulse A and into a PMOS diode outside it. The runs below are hand
transients of the model bench's sampler deck with the tank still, 60
reference cycles from vw at 0.58 V (0.65 V at slow), 20 ps step, at the swing
and vcp of CI run 9's loop fits.

In the first form a copy of the dump_a buffer holds ws, a PMOS unit feeds ws
the reference current, and copies of the buffer's two mirror diodes carry
half its output current into vw. The operating point finds ws near vcp, but
the buffer then sinks the reference current, so ws starts 27 to 31 mV above
vcp against 2.5 to 3.6 mV once settled. The charge that ws's 1 pF gives up on
the way is about one pulse's worth, and half of it reaches vw in the first
cycles. In the sampler fit at fast (vw's capacitor at 0.25 pF) pulse A lasted
0.73 ns in the first reference period and 0.87 ns in the second, where K_PD
is taken. The error goes as the buffer's output resistance times ws's
capacitance over the period, and the copies each carry half a tail, so a
copy mismatch of a few percent of the tail is of the same order in the
servo's reference. This form was dropped.

In the second form a PMOS (MWH) feeds ws and a complementary OTA of the dump
buffer's devices drives its gate, so ws is held by an integrating loop and a
one-unit sink gives it a DC path. A copy of MWH carries the same current into
vw, where MWD sinks the reference. With the OTA's tails at one unit and a
Miller capacitor of 0.15 pF between the gate and ws, the two loops rang with
a period of about eight cycles, ws by up to 190 mV and vw between 0.28 and
0.98 V at fast. With tails of a quarter unit (4 um long), 0.6 pF and 0.5 pF on
ws, it settles with a decaying ring over about 40 cycles, against
about 4 for the servo in the cell. The table gives the settled levels (last
four cycles of each run).

.. table:: Second form, settled (hand runs, schematic)

   ======  ==========  ===========  ===================  ===================
   Corner  vw (V)      ws - vcp     ws at the end of     pulse A, 50% width
                       (mV)         the pulse (mV)       (ns)
   ======  ==========  ===========  ===================  ===================
   tt      0.602       -6.0         -26                  0.66
   slow    0.658       -19.0        -40                  0.76 to 0.78
   fast    0.534       -3 to +1     -20 to -24           0.63 to 0.64
   ======  ==========  ===========  ===================  ===================

The 50% width spans -4% to +18% about tt. It is read at the 20 ps step of
these runs, and pulse A's width is not the window that pump A's charge sees,
which was not measured on this form, so whether that window holds within 3%
is open. At slow vcp (0.487 V) lies below the range of the OTA's NMOS half,
and ws sits 19 mV low. The form was not run through the sampler fit, whose
settling allows four runs of 25 cycles. What is left: the window of section 27
read on this form, an inner loop fast enough that the servo settles in a
few cycles, and then the layout of the 14 devices and two capacitors.

26. Constant-gm reference for pump A, operating-point study
===========================================================

A PMOS constant-gm reference for pump A's tail was tried in an operating-point
deck at tt, slow and fast (hand runs, schematic devices), with pump A's pair
and loads, its hold nodes at vcm, and one R1 of the loop filter (rppd, 1 um
by 5.4 um) beside it. The reference diode is 2.5 um by 0.35 um, so at 13 tail
fingers it runs at the pair's length and current density, and its partner has
four such fingers on the resistor. An NMOS mirror makes the two branch
currents equal, a copy of it (MNT) feeds MPTR, and a start-up of the bias
cell's form pulls the diode's gate low. It sits inside sspd rather than in the
bias cell, because a new bias output would add a port to sspd, the analog top
and every deck that instantiates the pair, whereas inside it costs only
layout. None of it is in the cell yet.

.. table:: gm of pump A's pair times R1 (operating point, schematic)

   =========  ======================  =======================
   Reference  gm x R1 (tt/slow/fast)  tail current (uA)
   =========  ======================  =======================
   first      0.884/0.818/0.960       131.8/126.6/147.4
   second     0.943/0.900/0.991       147.6/150.0/155.6
   =========  ======================  =======================

The first reference has one rppd of 1 um by 40 um, its partner's bulk on vdda
and an NMOS mirror of 1 um length, with tail fingers of 4.5 um. The second has
seven units of R1 in series, its partner's bulk on its own source, a mirror of
3 um length and tail fingers of 7 um. With units of R1 the resistor ratio is
exact at every corner, so the second reference's span of 1.10 is its own. Its gm times its resistor reads 1.080, 1.036 and
1.132, because the diode sits in moderate inversion, between the square law's
1 and ln 4. gm times R1 is highest at fast, while the swing times the
oscillator gain of CI run 9 is lowest at slow (117, 157 and 134 V·MHz/V at
slow, tt and fast). With the window held flat the loop product at the 8 GHz
point would then span 1.40 over the corners alone, which leaves 1.10 of the
1.54 for the duties and the control window.

In the same deck MPTA at 13 fingers of 7 um (MPTR 7 um) had 0.227 V across it
against a Vdsat of 0.206 V at slow, at the hold common mode and not during
pulse A, so the tail's margin at slow is still short of the aim.

27. Pump A's window read by the sampler fit
===========================================

Pulse A's 50% width is not the window that pump A's charge sees, so the width
could not show whether a servo holds that window (section 25). The sampler
fit now also reads pump A's current through the vcp source and the held
difference hold_ap - hold_an, both averaged from 0.25 ns to 0.1 ns before the
last fall of pulse A in each charge run. From the two runs about the lock
point at each duty it returns the window as the change of charge over the
change of that current, and gm as the change of current over the change of
the held difference (``window_and_gm``, with tests). Both go into the fit's
extra output and none into the model's parameters. The table gives hand runs
of ``sampler_fits`` on the schematic of the cell as it stands, at the swing and
vcp of CI run 9's loop fits, 2.6 to 2.9 processor minutes each.

.. table:: Pump A on the schematic at 45/50/55% duty (sampler fit, hand runs)

   ======  ====================  ===================  ==========  ===============
   Corner  K_PD (uA/rad)         window (ns)          gm (mS)     50% width (ns)
   ======  ====================  ===================  ==========  ===============
   tt      18.79/19.39/19.74     0.718/0.723/0.724    0.574       0.734
   slow    14.30/14.57/14.74     0.858/0.860/0.860    0.474       0.826
   fast    24.27/24.38/25.01     0.628/0.633/0.637    0.703       0.634
   ======  ====================  ===================  ==========  ===============

The window moves less than 1.5% over duty at each corner and runs from 0.87 to
1.19 times tt's over the corners, opposite to gm (0.83 to 1.22 times tt's), so
gm times the window spans 1.09 over the corners. The same figures on the
extraction were not run.

28. No SSDLL lock at slow with pump B's offset
==============================================

CI run 11 on commit 72f1120 stopped the sspd bench at slow on mismatch samples 1 and 2: at 55%
duty pump B's charge stayed below zero at every vdll the secant tried (its highest, -0.73 fC
at sample 1 and -0.81 fC at sample 2, against a tolerance of 0.36 and 0.39 fC), so the SSDLL
had no lock point and dll_edge and the reference spur had no value there. Pump B's lobe lies
about an offset, and the offset of section 13 (MN3B sinking 1.5 times I1) had left slow's lobe
top only a little above zero; with pulse A's window on its own ramp (section 22) it fell
below zero at 55% duty on two samples.

Cause: the deliberate current offset of pump B, which moved the edge earlier, leaves no margin
for the lobe at slow. Fix: MN3B returned to two fingers of 0.6 um, one to one with MN1B, and the
third finger of its row is a dummy held off (MN3BD, gate and source at vss), so the layout keeps
its rows and its columns. DRC and LVS pass. ``signoff sim`` of bench sspd at slow with two
samples, on the extraction of this cell, locked both samples at every duty: dll_edge 37.66 and
36.14 ps, ref_spur -47.53 and -49.02 dBc, K_PD 13.97 and 12.62 uA/rad, 7.9 and 8.1 processor
minutes. The edge is later than with the offset (20.2 to 30.2 ps at slow in CI run 9), as
section 13 foresaw. tt and fast were not run by hand. The changed device list moved the load
step at fast over its row, which section 8 of the tank load notes mends.
