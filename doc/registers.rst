.. ----------------------------------------------------------------------------
.. registers.rst   control logic and register map
.. ----------------------------------------------------------------------------

==============================
Control logic and registers
==============================

1. Operation
============

The control logic (``rtl/``, top ``munsspll_logic``) runs on clk_ctrl, the 125 MHz halved
reference, so one cycle is 8 ns and every wait below is a count of these cycles. rst_n is
asserted asynchronously and released through a two-flip-flop synchroniser. comp_hi, comp_lo and
dll_eor pass through two-flip-flop synchronisers. fll_active and phase_far change once a
reference cycle, twice in a clk_ctrl cycle, so each is synchronised on both clk_ctrl edges and
every reference cycle is seen. Every analog control is a flip-flop output.

The sequencer steps through the states below after reset release. The state register
``state`` and the band register ``band`` are plain registers in ``munsspll_logic``. A
testbench can write either by hierarchical assignment, and a state written this way is
entered afresh on the next clock edge, with its timers cleared.

.. list-table::
   :header-rows: 1
   :widths: 14 8 48 30

   * - State
     - Code
     - Action
     - Wait (clk_ctrl cycles)
   * - BIAS
     - 0
     - vctrl_preset and dll_preset asserted, band 8
     - 38 (304 ns)
   * - SEARCH
     - 1
     - binary band search on the fast drive, vctrl held at its preset
     - 216 (1.728 us)
   * - ACQUIRE
     - 2
     - fll_en asserted until fll_active has been low, or high with phase_far low, for 180
       reference cycles
     - time-out 255 (2.04 us)
   * - HANDOVER
     - 3
     - ss_en asserted, fll_en kept for the first 16 cycles
     - 31 (248 ns)
   * - LOCKED
     - 4
     - harmonic check, then lock, dll_en and drift tracking; band_slow asserted
     - check 64 (512 ns)
   * - FAIL
     - 5
     - fail asserted, every pump off, band held
     - until reset or restart

The controls follow the state one cycle later, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Asserted
   * - vctrl_preset
     - in BIAS and SEARCH
   * - fll_en
     - in ACQUIRE, and in the first 16 cycles of HANDOVER
   * - ss_en
     - in HANDOVER and LOCKED
   * - band_slow
     - in LOCKED
   * - dll_en
     - in LOCKED once lock is asserted, except during an SSDLL re-preset
   * - dll_preset
     - whenever dll_en is low
   * - div_reset
     - in the first cycle of every entry to ACQUIRE
   * - lock
     - from the second good harmonic window until a loss of lock
   * - fail
     - from the cycle after FAIL is entered until reset or restart

2. Band search
==============

The search sets one band bit a step from the MSB, starting at 1000. Each step waits 5 cycles
for the band to settle and then counts both edges of fb over a window. The windows are 32 cycles
(256 ns) for bits 3 and 2 and 64 cycles (512 ns) for bits 1 and 0. One count is 62.5 MHz of
oscillator frequency over 256 ns and 31.25 MHz over 512 ns, so 8.0 GHz gives 128 and 256
counts. A bit is kept when the count is at most 128 over 256 ns or 257 over 512 ns. The search
therefore keeps a band whose frequency at the preset is below 8.031 GHz and drops one above
8.0625 GHz. This places the decision between two bands about 47 MHz above 8.0 GHz, half of
a typical band step (84 to 108 MHz), so the search ends in the band whose preset frequency is
nearest 8.0 GHz, within one count of the final window. With vctrl preset to the middle of the
control range, that band holds 8.0 GHz nearest the middle of its range.

The edge counters run in the fb domain, one on each edge of fb, and are Gray-coded. Both are
synchronised to clk_ctrl, decoded and added, and a window count is the difference of two sums.

3. Acquisition and handover
===========================

Every entry to ACQUIRE, from SEARCH, after a band correction, a loss of lock or the relock
bit, asserts div_reset for one cycle. A kit flip-flop on ref_in in the analog top holds the
PFD from the reference edge after div_reset rises until the reference edge after it falls,
and the CMOS divider half a reference period later on each side. fb then first rises one
reference period after that edge, late by the dividers' own delay plus the wait for the CML
divider's next rising edge (at most 2 ns), and the PFD starts from that small error. The flags of the hold and
of the releasing edge carry no comparison, so both runs below are held at zero until the
fourth cycle after div_reset falls.

ACQUIRE ends when fll_active has stayed low for 180 reference cycles in a row, or has stayed
high with phase_far low for 180 cycles in a row, which is where a well damped FLL comes to
rest at the edge of its dead zone. A comparator
held tripped for 13 cycles (104 ns) steps the band one cell toward it (comp_hi up, comp_lo
down) and restarts ACQUIRE, at most twice in one acquisition. The comparators are ignored for
63 cycles (504 ns) after every entry to ACQUIRE, because they lag vctrl through their RC. The
FLL's first cycles from an arbitrary fb phase can take vctrl to a rail, and a step after a
correction would otherwise be repeated on the same excursion. A comparator held tripped while the band is
already at that end sends the sequencer to FAIL.

A time-out, or a harmonic check that fails before lock is asserted, counts as a failed
acquisition, and the second one sends the sequencer to FAIL. After a first time-out the time-out
and the two corrections start again from the vctrl that the FLL has reached, and a running
count of either kind carries on, because a band that the FLL cannot reach pins a comparator
and is corrected without a time-out.
After a first failed harmonic check the sequencer searches again, because the loop has found
the wrong harmonic. The count of failed acquisitions is cleared when lock is asserted.

4. Lock and loss of lock
========================

In LOCKED the fb edges are counted over back-to-back windows of 32 cycles. A window is good
when it holds 127 to 129 counts. Lock is asserted after two good windows. A loss of lock is
either phase_far high for eight reference cycles in a row or a window outside 127 to 129. A
loss clears lock, adds one to the loss counter and sends the sequencer to ACQUIRE. A loss within
1250 cycles (10 us) of the one before sends it to SEARCH instead. fll_active plays no part in
LOCKED, so fb may rest at or beyond the edge of the dead zone.

A lasting shift of fb from its phase at LOCKED entry is a loss of lock as well. A shift of a
whole fb period (32 oscillator cycles, 4 ns) escapes both rules above, because the PFD then
sees fb on a reference edge again, and a shift that straddles two windows moves each count by
one only. The fb shift monitor counts the falling edges of fb alone. In lock the rising edges
of fb arrive with the clk_ctrl edge, so their count can be sampled one off, while the falling
edges arrive half an fb period (2 ns) away from it. On entry to LOCKED the monitor takes the
falling-edge count as its anchor and from then on expects two more counts a cycle. A count
that differs from the expected one in 32 cycles in a row (256 ns) means that fb has moved by
about half an fb period or more. Once lock is asserted this is handled as any other loss, and it
also sets the SHIFT bit of LOSSES. A count one off for fewer than 32 cycles, as from a
metastable sample or a slip that returns, is not flagged. The relock takes a new anchor, so a
shift is reported once.

The shift is counted as a loss because the output has then gained or lost whole reference
periods against the reference, as any slip that the ramp row of the specification counts.
phase_far flags fb between 1 and 3 ns from the reference edge, so with the monitor every
lasting shift that leaves fb more than 1 ns from the reference edge is flagged. The present
inputs give no finer resolution. fll_active cannot serve, because fb may rest at or beyond the
edge of the dead zone in a good lock. The anchor is not taken again after an SSDLL re-preset,
which moves only the falling edge of the reference, while fb follows its rising edge.

5. Drift tracking and SSDLL
===========================

Once lock is asserted, a comparator held tripped for 125 cycles (1 us) steps the band one
cell toward it in slow mode. The comparators are then ignored for the blanking time, a register
that defaults to 31250 cycles (250 us). With the band at the end in the direction asked for, no
step is made and the tracking limit flag is set.

dll_en is asserted only in LOCKED with lock asserted, and dll_preset is asserted whenever
dll_en is low. When dll_eor is seen while dll_en is high, dll_en is dropped and dll_preset
asserted for 16 cycles (128 ns), after which the SSDLL is enabled again.

6. Register map
===============

The registers are read and written through APB3. pready is always high, so every transfer
takes two cycles, and pslverr is not provided. Each register is 16 bits wide at a word
address, so paddr[1:0] is ignored. The register map is given in the table below. Unmapped
addresses read as zero and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 16 50

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - IDENT
     - R
     - 0x5301
     - identification
   * - 0x04
     - CONTROL
     - R/W
     - 0x0088
     - restart, relock, manual band, tracking enable
   * - 0x08
     - STATUS
     - R
     - 0x0800
     - state, lock, fail, band and failure cause
   * - 0x0C
     - LOSSES
     - R, write clears
     - 0x0000
     - loss of lock count and fb shift flag
   * - 0x10
     - BLANKING
     - R/W
     - 0x7A12
     - blanking time after a drift step, in clk_ctrl cycles
   * - 0x14
     - SEARCHED
     - R
     - 0x0000
     - result of the last band search
   * - 0x18
     - HARMONIC
     - R
     - 0x0000
     - fb edge count of the last 256 ns window in LOCKED
   * - 0x1C
     - EVENTS
     - R, write clears
     - 0x0000
     - drift steps and SSDLL re-presets
   * - 0x20
     - LOCK_TIME
     - R
     - 0x0000
     - clk_ctrl cycles from reset release or restart to the first lock
   * - 0x24
     - INPUTS
     - R
     - 0x0000
     - synchronised analog flags
   * - 0x28
     - ACQUIRE
     - R
     - 0x0000
     - band corrections and failed acquisitions

The fields of each register are given in the table below. Bits not listed read as zero.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Register
     - Bits
     - Field
     - Meaning
   * - CONTROL
     - 0
     - RESTART
     - writing 1 returns the sequencer to BIAS and clears fail, lock and the lock time;
       band_slow falls on the same edge and the band is set a cycle later, on the BIAS
       entry; reads 0
   * - CONTROL
     - 1
     - RELOCK
     - writing 1 in ACQUIRE, HANDOVER or LOCKED returns the sequencer to ACQUIRE without
       counting a loss; reads 0
   * - CONTROL
     - 2
     - BAND_OVERRIDE
     - 1 holds the band at BAND_MANUAL, skips the search and stops every automatic band step
   * - CONTROL
     - 3
     - TRACK_ENABLE
     - 1 enables drift tracking
   * - CONTROL
     - 7:4
     - BAND_MANUAL
     - band used while BAND_OVERRIDE is set
   * - STATUS
     - 2:0
     - STATE
     - sequencer state, coded as in section 1
   * - STATUS
     - 3
     - LOCK
     - lock output
   * - STATUS
     - 4
     - FAIL
     - fail output
   * - STATUS
     - 5
     - TRACK_LIMIT
     - drift tracking asked for a step beyond band 0 or 15
   * - STATUS
     - 6
     - BAND_SLOW
     - band_slow output
   * - STATUS
     - 7
     - DLL_ENABLE
     - dll_en output
   * - STATUS
     - 11:8
     - BAND
     - band output
   * - STATUS
     - 13:12
     - FAIL_CAUSE
     - 1 band at an end with its comparator tripped, 2 two failed acquisitions
   * - LOSSES
     - 7:0
     - LOSSES
     - losses of lock, saturating at 255
   * - LOSSES
     - 8
     - SHIFT
     - a loss of lock came from the fb shift monitor; kept until LOSSES is written
   * - BLANKING
     - 15:0
     - BLANKING
     - blanking time, 31250 (250 us) after reset
   * - SEARCHED
     - 3:0
     - BAND
     - band found by the last search
   * - SEARCHED
     - 13:4
     - COUNT
     - count of the last search window
   * - HARMONIC
     - 9:0
     - COUNT
     - count of the last LOCKED window, 128 at 8.0 GHz
   * - EVENTS
     - 7:0
     - DRIFT_STEPS
     - band steps made by drift tracking, saturating
   * - EVENTS
     - 15:8
     - DLL_PRESETS
     - SSDLL re-presets after an end-of-range trip, saturating
   * - LOCK_TIME
     - 15:0
     - CYCLES
     - counts from reset release or restart and stops at the first lock, saturating at
       65535
   * - INPUTS
     - 0
     - FLL_ACTIVE
     - fll_active after its synchroniser
   * - INPUTS
     - 1
     - PHASE_FAR
     - phase_far after its synchroniser
   * - INPUTS
     - 2
     - COMP_HI
     - comp_hi after its synchroniser
   * - INPUTS
     - 3
     - COMP_LO
     - comp_lo after its synchroniser
   * - INPUTS
     - 4
     - DLL_EOR
     - dll_eor after its synchroniser
   * - ACQUIRE
     - 1:0
     - CORRECTIONS
     - band corrections made in the current or last acquisition
   * - ACQUIRE
     - 3:2
     - FAILURES
     - failed acquisitions since the last lock

7. Verification
===============

The logic is checked by ``benches/logic/logic_bench.py``. It reads the RTL with Yosys
(read_slang, then ``check -assert``), where any warning or error counts as a failure. It then
runs the self-checking cases of ``benches/logic/logic_bench.sv`` in Icarus around the
real-number model with the typical parameter file ``tests/cases/model_typical.params`` or a
variant of it, and the reset test ``benches/logic/reset_test.sv``. The cases are listed in the
table below, with the parameter file each one uses.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Case
     - Parameters
     - Checks
   * - cold_start
     - typical
     - lock within 625 cycles of reset release; BIAS 38, SEARCH 216 and
       HANDOVER 31 cycles; ACQUIRE ends 90 to 93 cycles into the quiet or held run that ends it; band
       8; no slip in the next 250 cycles; controls and registers
   * - cold_start_phase
     - typical
     - as cold_start with fb started 2 ns (16 oscillator cycles) away from the reference;
       lock within 625 cycles in band 8 after one search and one acquisition
   * - boundary_low
     - typical
     - 8.0 GHz one count (31.25 MHz) above the midpoint of the preset frequencies of bands 7
       and 8; the search ends in band 7 and lock follows within 625 cycles
   * - boundary_high
     - typical
     - as boundary_low with 8.0 GHz one count below the midpoint; the search ends in band 8
   * - dead_zone_60mhz
     - dead zone 450 ps
     - the oscillator is set 60 MHz high when ACQUIRE starts; every handover starts within
       10 MHz; lock within 625 cycles; no slip in the next 250 cycles
   * - dead_zone_edge
     - dead zone 200 ps
     - fb moved from where it rests after lock to 230 ps late, 600 ps late and 600 ps
       early in LOCKED for 400 cycles each; fll_active high in at least 360 of them, no loss
       counted
   * - dead_zone_edge_slow
     - dead zone 450 ps
     - as dead_zone_edge with fb resting 480 ps late first
   * - forced_loss
     - typical
     - a kick of 10 oscillator cycles (1.25 ns) is detected within 12 cycles; relock
       within 375 cycles; a second kick within 10 us goes to SEARCH and relocks within 625
       cycles; a third kick after 10 us goes to ACQUIRE; loss counts 1, 2 and 3
   * - harmonic_loss
     - typical
     - fb delayed by 8 ns in LOCKED; the next window reads 124 and lock falls within 70
       cycles with phase_far high at no more than two clk_ctrl edges; one loss counted,
       relock within 375 cycles
   * - fb_shift
     - typical
     - fb moved one period early by kicks of 8 oscillator cycles at four reference edges,
       starting 3 cycles before a window ends; phase_far high for fewer than 8 reference
       cycles and every window 127 to 129, lock falls 32 to 42 cycles after the first kick,
       one loss with SHIFT set, relock within 375 cycles; the same one period late within
       10 us, two losses, relock within 625 cycles; a write clears LOSSES
   * - fb_shift_short
     - typical
     - fb moved one period early and back 24 cycles later, then 6 oscillator cycles toward
       the reference edge for 400 cycles; lock held, no loss, SHIFT clear
   * - drift
     - typical
     - from 27 C the die heats at 165 C/ms and the band steps up 125 to 131 cycles after
       comp_hi rises; cooling at the same rate from that step trips comp_lo inside the
       blanking time and the step down follows 31375 to 31381 cycles after the first step;
       lock held, no slip, no ACQUIRE entry, two drift steps counted
   * - ssdll_end
     - typical
     - vdll driven to each end of its range; dll_en falls within 5 cycles of dll_eor,
       dll_preset is asserted for 16 to 20 cycles, the re-preset count matches, lock held
   * - no_band
     - typical
     - every band 1 GHz low, then 1 GHz high after a restart; FAIL with band 15, then with
       band 0, within 625 cycles; pumps off in FAIL
   * - registers
     - typical
     - blanking register, unmapped address, manual band with two time-outs ending in FAIL,
       restart to lock within 625 cycles, relock bit without a loss counted

The bench prints ``failures`` (failed checks, cases that did not end and Yosys warnings and
errors), ``cases`` (cases that ran to their end), ``reset_unknowns`` (output bits seen as x
or z in reset, after release, after reads of every address and after a second reset asserted
between clock edges) and ``core_minutes``.

Three planted faults are kept in ``tests/faults/logic_*.patch`` and are applied with
``patch -p1`` to a copy of the tree. Each turns checks that pass on a clean tree into failures,
as the table below shows for a hand run of the bench on each patched copy.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Patch
     - Fault
     - Caught by
   * - logic_gray_shift
     - fb counters Gray-coded with a shift of two
     - every case, Yosys clean
   * - logic_quiet_count
     - ACQUIRE ends after 18 quiet or held reference cycles
     - cold_start (ACQUIRE ended 12 cycles into a held run)
   * - logic_band_reset
     - band register left out of reset
     - reset_unknowns 4, one Yosys warning

