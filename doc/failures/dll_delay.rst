.. ----------------------------------------------------------------------------
.. dll_delay.rst   design failures of the SSDLL delay
.. ----------------------------------------------------------------------------

===========================
dll_delay design failures
===========================

Each entry names the run that showed the failure, its cause and the change
that was made. The runs are transients of the dll_delay block testbench with
ref_in at 250 MHz behind a kit buffer and ref_dly loaded by ref_buffer.

1. No delay control at the low end of vdll
==========================================

In the first cut the switch of the starved stage sat between the starving
devices and the ramp node, and the ramp node carried only device
capacitance. At the typical corner the falling-edge delay moved by only 18 ps
over vdll 0.2 to 0.5 V, although the vdll starving current fell by more than
half. The starving devices' drain node sits at vdda while the switch is off,
and its charge was dumped onto the ramp node at the edge, which took the ramp
most of the way to the trip point of the next stage. A 20 fF cap_cmim was put
on the ramp node so that its charge swamps the dumped charge and the ramp
follows the starving current. The delay now moves by 50 ps over 0.2 to 0.5 V
and by 450 ps over the whole range.

2. Switch moved to the supply side made the stage slower
========================================================

Moving the switch to the supply side removed the charge dump but left a
second node that had to be recharged at every edge, and the starving devices
kept sourcing current into the ramp node while its reset transistor pulled it
low. The floor delay rose from 160 ps to 360 ps and the rising-edge delay to
210 ps. The switch went back beside the ramp node, with the ramp capacitor of
entry 1 as the fix for the charge dump.

3. Slow output chain
====================

With a symmetric chain of three inverters after the ramp node, the ramp
crossed 0.7 V 115 ps after the ref_in falling edge but ref_dly fell only
150 ps later, because the first inverter tripped late on the slow ramp and
was weak against its load. Skewing the chain for the falling edge of ref_dly
cut the floor delay at the typical corner from 263 ps to 192 ps.

4. Floor delay too long for pulse B
===================================

With the skewed three-inverter chain the floor delay was 214 ps at the
typical corner and 310 ps at the slow corner. At 55% input duty the low phase
of ref is the 1.8 ns low time of ref_in less the delay, and pulse B
(0.15 ns plus 1.0 ns after the ref falling edge) then had only 0.13 ns of
guard at the slow corner with vdll at the preset. The chain was replaced by
one skewed inverter (4 um NMOS, 1 um PMOS) that drives P1 of ref_buffer from
the ramp node, which gives the same polarity with two fewer stages. The floor
delay is now 170 ps at the typical corner and 240 ps at the slow corner. The
rising edge of ref_dly stays masked.

5. Operating point failed at the slow and cold crossing
=======================================================

At mos_ss, 1.14 V and -40 C with vdll at 0.2 V the operating point of the
testbench did not converge and every node went to NaN. The shunt capacitor
node has no DC path while its NMOS switch is off, and at cold its leakage is
too small to define it. The cell is unchanged, because the node is only
floating in the DC solution. The testbenches set rshunt to 1e12 Ohm.

6. Hold capacitor too small for 1 MHz at the preset
===================================================

The planned 11 pF assumed a delay slope of 375 ps/V (300 ps over 0.8 V). The
measured slope at the typical corner is 780 ps/V around the 0.6 V preset and
up to 1050 ps/V just above it, which gives 2.1 MHz with pump B at 15 uA/rad
and a quarter duty. The hold capacitor was raised to 22 pF. The preset went
from a transmission gate on the threshold ladder to its own switched
2.5 kOhm divider, so that vdll still reaches 0.5 V within 0.11 us at the slow
corner (65 ns at the typical corner) and the divider draws no current outside
the preset.
