.. ----------------------------------------------------------------------------
.. bringup.rst   design failures of the bring-up code
.. ----------------------------------------------------------------------------

==========================
Bring-up failures
==========================

1. Design
=========

The bring-up code (``bringup/``) was built and run in Verilator 5.046 around the logic and the
real-number model with the nominal parameter file ``tests/cases/model_typical.params``. Every
figure below comes from the model, from hand runs on branch bringup.

2. Failures met and mended
==========================

Each failure met while the code and its harness were built is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - B-1
     - Verilator warned that each delayed non-blocking assignment of the model's
       reference loop would run as a blocking one, which would hold the loop at every
       fb edge, flag latch and comparator edge.
     - Verilator runs non-blocking assignments in an initial block as blocking ones. A
       four-line probe showed the process waiting out the delay.
     - The reference loop is an always block that never leaves its loop. The build makes
       that warning (INITIALDLY) an error.
   * - B-2
     - The first cold start was still in ACQUIRE, in band 13, after 625 cycles. fb rose
       about once in 10 to 20 reference cycles instead of once in each.
     - Verilator keeps one pending value for each delayed non-blocking assignment. The two
       fb edges of a reference cycle come from one statement, so the first was lost and the
       second took the last value. A probe with four assignments from one statement in a
       loop gave no change at all.
     - Under Verilator alone each fb edge is scheduled by an automatic task in a process of
       its own (fork and join_none). The Icarus runs are unchanged to the byte.
   * - B-3
     - IDENT read 0x0000 right after reset release.
     - rst_n reaches the registers through the logic's two-flip-flop synchroniser.
     - The code waits 3 cycles after the release.
   * - B-4
     - After a restart from FAIL, STATUS still read FAIL and the scenario stopped. After the
       relock bit, STATUS still read LOCKED.
     - A CONTROL pulse reaches the sequencer one cycle after the write, and a read samples
       STATUS in its setup phase.
     - The code waits two cycles after a write of RESTART or RELOCK.

3. Restart from LOCKED in slow mode
===================================

B-5. In the first run of band_search, band 8 was forced and locked, then band 4 was forced with
a restart written in LOCKED. The sequencer locked "in band 4" within 625 cycles, although band
4 ends at 7.72 GHz. A trace of the run showed the model's oscillator still at 7.966 GHz at the
preset, the frequency of band 8. The logic set the band on the edge at which RESTART left
LOCKED, while band_slow followed the state one cycle later, so the model took the change as a
slow step (2% of it in the first 43 us). The model also carries a slow step on after band_slow
falls. What the oscillator cell does when band_slow falls in the middle of a slow step was not
simulated.

The logic was mended. band_slow now falls on the edge at which RESTART or RELOCK leaves
LOCKED, and a restart no longer sets the band itself: the BIAS entry sets band 8 one cycle
later, and a manual band is applied from then on. The bring-up code writes a plain RESTART.
On the mended logic band_search passes (band 4 fails on two time-outs, the new search finds
band 8 and locks in 460 cycles). On the logic before the mend, the same code fails band_search
("band 4 forced: STATUS 0x04cc"). Both are hand runs of ``make bringup``, model.

4. A forced loss that fell inside phase_far
===========================================

With the dividers released on a reference edge, the forced_loss scenario's kick of 10
oscillator cycles left lock in place ("kick 1: lock held for 14 cycles"). fb's first edge after
the release now comes late, so the FLL settles fb near the late edge of its dead zone (0.24 ns
in the nominal file), from where the kick moves it about 1.0 ns early, at the nominal
phase_far of 1.002 ns. Before, fb came early and settled at the early edge. This was read from
the design, not from a trace. The kick is now 14 cycles (1.75 ns), so fb lands 1.3 to 2.2 ns
early from anywhere inside the widest dead zone. With it all four scenarios pass (hand run of
``make bringup`` on branch lock-time, model).
