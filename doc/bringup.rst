.. ----------------------------------------------------------------------------
.. bringup.rst   C bring-up code run against the model
.. ----------------------------------------------------------------------------

=======================
Bring-up code
=======================

1. Design
=========

The bring-up code is plain C (``bringup/bringup.c``) that drives the logic's APB3 registers as
firmware would. It reads the register map from ``bringup/munsspll_regs.h``, which holds the
addresses and fields of the register map in the control logic document, and reaches the bus
only through the hardware-access layer declared in ``bringup/bringup_hal.h``. On the chip that
layer is the bus master and a cycle timer. Here it is supplied by a Verilator harness
(``bringup/main.cpp``) around ``bringup/bringup_top.sv``, which holds the logic
(``munsspll_logic``) and the real-number model (``munsspll_model``) exactly as they are used by
the logic bench. The model reads the nominal parameter file
``tests/cases/model_typical.params``, so every figure of this document comes from the model.

The files are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``bringup/bringup.c``
     - start-up sequence and the four scenarios, compiled as C99 by gcc
   * - ``bringup/munsspll_regs.h``
     - register addresses, reset values, fields and codes
   * - ``bringup/bringup_hal.h``
     - bus, timer and reset access, and the bench controls
   * - ``bringup/main.cpp``
     - Verilator harness that supplies the hardware-access layer
   * - ``bringup/bringup_top.sv``
     - logic and model with the APB3 port and the bench controls as ports
   * - ``benches/bringup/bringup_bench.py``
     - build, run and check of the program's output

2. Hardware access
==================

Every wait of the code is a count of clk_ctrl cycles (8 ns), and the code never reads a
signal of the chip other than through a register. The functions of the access layer are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Function
     - Action
   * - ``apb_write(address, data)``
     - one APB3 write, setup and access phase, two cycles
   * - ``apb_read(address)``
     - one APB3 read, two cycles, returns prdata
   * - ``wait_cycles(count)``
     - waits for count rising edges of clk_ctrl
   * - ``timer_cycles()``
     - rising edges of clk_ctrl since the program started
   * - ``pll_reset(asserted)``
     - drives rst_n of the logic

The bus inputs change just after a rising edge of clk_ctrl, as the flip-flops of a bus master
would. The harness stops with exit code 2 when pready is low in an access phase, when an
address does not fit the 6-bit bus, or when the simulation has nothing left to run.

The scenarios also need the die temperature and a disturbance that firmware cannot make. These
bench controls act on the model through ports of ``bringup_top``, as the table below shows.
They are kept apart from the access layer's bus functions and serve only the bench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Function and ports
     - Action on the model
   * - ``bench_temperature(millidegrees, ramp_cycles)``, ports temperature_go, temperature_mc,
       ramp_cycles
     - sets the die temperature at once for zero cycles, otherwise starts a linear ramp to it
       over that many reference cycles (4 ns each)
   * - ``bench_kick(oscillator_cycles)``, ports kick_go, kick_cycles
     - adds whole oscillator cycles to the phase at the next reference edge, as the logic
       bench's forced loss does
   * - ``bench_die_temperature()``, port die_temperature_mc
     - die temperature in millidegrees
   * - ``bench_slips()``, port slips
     - reference cycles with ss_en high in which the oscillator did not make exactly 32 cycles

3. Start-up sequence
====================

After power-up the code runs the register sequence below. Lock within 5 us of reset release
(625 cycles) is the specification's figure, and the code holds LOCK_TIME to it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Step
     - Access
     - Purpose
   * - 1
     - rst_n asserted for 8 cycles, then released
     - reset of the logic
   * - 2
     - wait 3 cycles
     - rst_n passes the logic's two-flip-flop synchroniser, so a register read any sooner
       returns zero
   * - 3
     - read IDENT, expect 0x5301
     - identification
   * - 4
     - read CONTROL, expect 0x0088
     - reset value, drift tracking enabled, band override off
   * - 5
     - poll STATUS until LOCK or FAIL, at most 625 cycles
     - the sequencer runs BIAS, SEARCH, ACQUIRE, HANDOVER and LOCKED on its own
   * - 6
     - read LOCK_TIME, SEARCHED
     - cycles to lock, band and count of the search
   * - 7
     - wait 250 cycles, read STATUS, HARMONIC, LOSSES
     - lock held with DLL_ENABLE and BAND_SLOW set, 127 to 129 counts, no loss

A write of CONTROL with RESTART or RELOCK reaches the sequencer two cycles after the write, so
the code waits two cycles before it reads STATUS again. A read at once still returns the
state before the write.

A restart may be written in any state. band_slow falls on the edge at which the restart
leaves LOCKED, and the band moves a cycle later, so the band change is made in fast mode.

4. Scenarios
============

4.1 Cold start
--------------

The start-up sequence of section 3 is run from reset release at 27 C. The scenario fails when
IDENT or CONTROL differs from its reset value, when lock does not come within 625 cycles, when
the locked band differs from the searched band, or when the checks of step 7 fail.

4.2 Band search with a forced band
----------------------------------

The band of the cold start is forced with BAND_OVERRIDE and BAND_MANUAL and the sequencer is
restarted. It must lock in that band within 625 cycles and sooner than the cold start, because
the search is skipped. A band four cells away, which cannot reach 8.0 GHz, is then forced and
restarted. The sequencer must reach FAIL within 700 cycles with FAIL_CAUSE 2 (two failed
acquisitions), two failures in the ACQUIRE register, that band held and lock low. The override
is then cleared and a restart must search again, end in the band of the cold start and lock
within 625 cycles.

4.3 Forced loss of lock and relock
----------------------------------

From lock, LOSSES is cleared and the model's phase is kicked by 14 oscillator cycles (1.75 ns),
beyond phase_far from either edge of the dead zone. Lock must fall within 14 cycles with the
sequencer in ACQUIRE, and lock must return within 375 cycles of the kick with LOSSES at 1. A
second kick 100 cycles later falls within 10 us of the first loss, so the sequencer must go to
SEARCH and lock must return within 625 cycles with LOSSES at 2. A write of RELOCK then returns
the sequencer to ACQUIRE without a loss counted, and lock must return within 375 cycles with
LOSSES still at 2.

4.4 Temperature ramp
--------------------

The die is set to -40 C and the sequencer restarted, and it must lock within 625 cycles.
LOSSES and EVENTS are cleared, and the die is ramped to 125 C over 250000 reference cycles
(1 ms). STATUS is polled every 64 cycles through the ramp and a further 1250 cycles (10 us). The
scenario fails when a poll shows lock low or a state other than LOCKED, when LOSSES is not zero,
when the model counts a slip, when no band step is seen in STATUS, when DRIFT_STEPS in EVENTS
differs from the band steps seen, or when TRACK_LIMIT is set. The die is set back to 27 C at
the end.

5. Running
==========

``make bringup`` builds and runs the program and fails unless every scenario passes. Sign-off
runs the same script as the command bench ``bringup`` without corners, with the rows
bringup_failures and bringup_scenarios. The script compiles ``bringup.c`` with
``gcc -std=c99 -O2 -Wall -Wextra -pedantic -Werror`` and the rest with
``verilator --cc --exe --build --timing`` on one job, into ``$SIGNOFF_DIR`` or
``build/bringup``. Verilator's INITIALDLY warning is an error, because a delayed non-blocking
assignment in an initial block runs as a blocking one and stalls the model.

The program prints one line ``scenario NAME pass|fail REASON`` for each scenario, then
``failures = N`` and ``scenarios = M``, and exits with 1 when a scenario failed. The script
prints the scenario lines, ``failures``, ``scenarios`` and ``core_minutes``. It stops with an
error when the build fails, when a scenario line is missing, repeated, unknown or garbled, when
a count line is missing or disagrees with the scenario lines, or when the exit code disagrees
with the failures.

6. Results
==========

The table below gives the figures of a hand run on branch bringup at commit 3f0b15f
(``signoff sim signoff/munsspll.toml bringup --corner tt``, a clean build), model only, with
the nominal parameter file. The search after the forced band 4 took 460 cycles in a hand run
of ``make bringup`` on the mended restart of commit dc0598d, with the other figures unchanged.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Scenario
     - Figure
     - Result
   * - cold_start
     - lock time (LOCK_TIME), band, last search count, harmonic count
     - 470 cycles (3.76 us), band 8, 258, 128, pass
   * - band_search
     - lock with band 8 forced, band 4 forced, search again
     - 280 cycles, FAIL on two time-outs, band 8 in 460 cycles, pass
   * - forced_loss
     - relock through ACQUIRE, through SEARCH, after RELOCK, in cycles from the kick or write
     - 228, 432, 192, two losses counted, pass
   * - temperature_ramp
     - band, drift steps, losses, slips over -40 to 125 C in 1 ms
     - band 8 to 9, 1 step, 0, 0, pass
   * - all
     - failures, scenarios
     - 0, 4
   * - all
     - processor minutes, build included
     - 0.65

The Icarus runs of the same logic and model agree with these figures. A hand run of the logic
bench on branch bringup at commit 95868c4 (model only) gave a LOCK_TIME of 469 cycles in
cold_start, relocks 226 and 431 cycles after the kicks of forced_loss, and a relock 187 cycles
after the relock bit in registers. The model bench's ramp scenario in Icarus, run by hand at
the same commit with the nominal file, gave 0 lock falls, 0 slips and 1 band step.

7. Model changes for Verilator
==============================

The model builds under Verilator with two changes that leave the Icarus runs as they were.
The reference loop is an always block rather than an initial block, because Verilator runs a
delayed non-blocking assignment in an initial block as a blocking one. Under Verilator alone
(``ifdef VERILATOR``), each fb edge is scheduled in a process of its own, because Verilator
keeps one pending value for each delayed non-blocking assignment and the two fb edges of a
reference cycle come from one statement. Hand runs of the logic bench and of the model
bench's lock (four start phases), step and ramp scenarios in Icarus at commit 95868c4, against
the same runs with the model of commit f765b11, gave identical case logs and figures.
