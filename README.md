# munsspll

munsspll is an 8.0 GHz integer-N sub-sampling PLL for IHP SG13G2, the hard clock source of an
8 GS/s ADC. A 250 MHz reference samples the LC oscillator directly at a ratio of 32, so the
phase detector and pump noise is not multiplied by N². Two identical samplers on complementary
reference phases keep the tank load constant, and each drives a current-steering pump with a
dump capacitor. A sub-sampling DLL (SSDLL) delays the reference falling edge until it lands on
an oscillator zero crossing. A frequency-locked helper (CML divide-by-16, CMOS divide-by-2,
three-state PFD and a pump whose dead zone measures 209 ps at tt, 386 ps at slow and 86 ps at
fast in the model bench's fit, CI run 12) brings the oscillator to the right harmonic before the
sampler loop takes over.

The datasheet, `doc/datasheet.rst`, gives the ports, registers, start-up, characteristics over
the corners, area, and what was and was not simulated.

The technique follows X. Gao, E. A. M. Klumperink, G. Socci, M. Bohsali and B. Nauta,
"Spur-Reduction Techniques for PLLs Using Sub-Sampling Phase Detection", IEEE ISSCC 2010,
paper 26.4.

## 1. Block diagram

```
 ref_in -+-> dll_delay --ref_dly--> ref_buffer -+- ref --> sampler A -> pump A --> loop_filter -+- vctrl -> vco
         |      ^ vdll                           +- refb -> sampler B -> pump B --+             +-> window_comp
         |      +---------------------------------------------------------------+
         +-> cmos_div2 -> clk_ctrl (125 MHz)
 coil + vco (tankp/tankn) -> sampler A and B, cml_buffer -> clk_out_p/n
                          -> cml_div16 -> cmos_div2 -> fb -> pfd (against ref_in) -> fll_pump -> vcp
 bias -> every block
```

Each analog block is an xschem leaf schematic in `cells/` on kit devices. The coil has no kit
model and is a hand-written pi model (0.55 nH, Q of 11 at 8 GHz). The analog top,
`cells/munsspll_analog.spice`, is hand-written SPICE.

## 2. Results

The table below gives the figures of this revision from CI run 12, a clean-clone run of
`.ci/run` on commit 5fd549e (munsspll SIGNOFF OPEN, sspd SIGNOFF PASS). Every bench simulates
Magic's extraction of sspd and the schematics of the other cells, pump A's gain is fitted over
the second reference period of each sampler run, and the loop's settling run has the oscillator
and dividers fitted. The sspd and load rows hold five mismatch samples (seeds 1 to 5) at each
corner. Phase noise and jitter are estimates of the model (`doc/noise_budget.rst`). The figures
of earlier revisions and of the hand runs made while the blocks were repaired are kept in
`doc/earlier_results.rst`.

| Figure | tt | slow | fast | Kind and run |
|---|---|---|---|---|
| VCO lowest and highest frequency at -40 / 125 C, GHz | 7.200 to 8.781 / 7.134 to 8.702 | 6.885 to 8.497 / 6.815 to 8.412 | 7.557 to 9.087 / 7.470 to 8.995 | vco bench, schematic oscillator with extracted sspd |
| Least band overlap at -40 / 125 C | 43.7 / 44.9 % | 52.2 / 48.8 % | 35.7 / 43.9 % | vco bench |
| Loop fit: band, vctrl, gain, one-side swing | 9, 0.584 V, 366 MHz/V, 0.428 V | 13, 0.487 V, 334 MHz/V, 0.351 V | 5, 0.638 V, 255 MHz/V, 0.526 V | loop bench |
| Oscillator fit: runs, processor minutes | 7, 3.9 | 7, 3.1 | 7, 5.6 | loop bench |
| K_PD of pump A at 50% duty, second reference period | 19.3 uA/rad | 13.4 uA/rad | 25.4 uA/rad | loop bench's sampler fit |
| Settling run, cycles 32 to 48: ratio error, phase spread | 5.98 ppm, 0.23 ps | 6.09 ppm, 0.23 ps | 7.11 ppm, 0.28 ps | loop bench, fitted oscillator and dividers |
| Check run in LOCKED: count right, correction, gap from lock start to end | 1, 1, -18.3 to 1.9 ps | 1, 1, -19.0 to -3.4 ps | 1, 1, -17.7 to -0.8 ps | loop bench, transistors |
| Check run: pulse B peak and pulses, vdll start and end | 1.23 V, 16; 0.5739 to 0.5732 V | 1.17 V, 16; 0.6182 to 0.6165 V | 1.29 V, 16; 0.5110 to 0.5089 V | loop bench, transistors |
| Supply power; output spur from an unsettled record | 19.7 mW; -59.8 dBc | 19.8 mW; -50.9 dBc | 20.8 mW; -69.5 dBc | loop bench, check run in LOCKED |
| Model step against the settling run | 7.5 % | 5.9 % | 7.8 % | loop bench |
| loop.locked | 1 | 1 | 1 | loop bench |
| Model K_PD at 45 / 50 / 55% duty | 18.8 / 19.4 / 20.0 uA/rad | 12.9 / 13.3 / 13.4 uA/rad | 25.4 / 25.4 / 26.4 uA/rad | model bench's sampler fit |
| Model bandwidth: 8 GHz point; lowest, highest | 13.64; 10.58, 14.90 MHz | 11.87; 8.18, 12.70 MHz | 10.75; 8.97, 11.94 MHz | model |
| Loop product over duty and window: lowest, highest, span | 0.868, 1.154, 1.33 | 0.702, 1.013, 1.44 | 0.740, 0.961, 1.30 | model bench |
| Model phase margin, worst | 72.7 deg | 72.4 deg | 75.5 deg | model |
| Model lock time, worst of four start phases | 3.95 us | 4.80 us | 3.95 us | model |
| fb's first edge after the divider release, earliest and latest | 719 and 2448 ps | 940 and 2668 ps | 533 and 2262 ps | model bench's release fit |
| Model FLL dead zone; fll_active threshold, fb late / early | 209; 330 / 366 ps | 386; 472 / 519 ps | 86; 238 / 265 ps | model bench's helper fit |
| Free-running oscillator at 1 / 10 MHz; flicker corner | -113.0 / -133.5 dBc/Hz; 127 kHz | -102.2 / -128.8 dBc/Hz; 4517 kHz | -99.3 / -130.0 dBc/Hz; 20660 kHz | model bench, estimate from ISF and .noise |
| Jitter, 10 kHz to 100 MHz: total; oscillator, samplers and pumps, reference input | 0.131; 0.026, 0.035, 0.122 ps | 0.141; 0.058, 0.054, 0.112 ps | 0.130; 0.060, 0.025, 0.112 ps | model, estimate |
| Model ramp: losses, band steps, slips | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | model |
| Reference spur, five samples | -55.6 to -53.8 dBc | -49.3 to -46.3 dBc | -61.6 to -59.4 dBc | sspd bench, extracted sspd, mismatch |
| SSDLL edge, five samples | 25.6 to 29.0 ps | 39.7 to 45.8 ps | 17.8 to 20.4 ps | sspd bench, extracted sspd, mismatch |
| Pulse A's own end before ref_in falls, least over duty and samples | 568 ps | 395 ps | 756 ps | sspd bench, extracted sspd, mismatch |
| Tank load step, five samples | 0.109 to 0.209 fF | 0.092 to 0.234 fF | 0.292 to 0.369 fF | load bench, extracted sspd, mismatch |
| Processor minutes a sample: sspd, load | 8.9 to 9.5, 3.2 to 3.4 | 8.7 to 9.7, 2.7 to 3.1 | 10.7 to 11.5, 4.3 to 4.5 | CI run |
| Processor minutes: vco at -40 / 125 C, model, loop | 13.7 / 12.0, 34.8, 43.3 | 10.6 / 11.1, 37.0, 39.5 | 15.5 / 13.1, 37.0, 54.7 | CI run |

The loop locks at every corner, and its check run starts in LOCKED with the SSDLL at its lock,
so pulse B fires and pump B loads sampler B's hold nodes as in the product. Two rows miss. The
bandwidth misses low at slow (8.18 MHz, 45% duty at the window's low threshold) and at fast
(8.97 MHz), and lies inside 9 to 16 MHz at tt; the loop product spans 1.44 at slow against the
1.54 that the window allows, but the corners' centres sit apart. The SSDLL edge misses its 5 ps
everywhere, worst at slow, because sampler B's switch opens well before ref's 50% point and
pump B's mirror is one to one again, since its offset left slow without an SSDLL lock on two
samples (sspd failure notes, section 28). The lock time is met at every corner, with 0.20 us
to spare at slow, since the dividers and the PFD are released on a reference edge at ACQUIRE
entry. ref_spur, load_step and jitter are met at every corner and sample, with the least margin
at slow for the spur (4.3 dB) and at fast for the load step (0.23 fF). The jitter estimate,
0.130 to 0.141 ps, is mostly the -150 dBc/Hz reference floor multiplied by 32².
The check run's records never settled within their 16 cycles at any corner, so its output
spur is printed as taken from an unsettled record.

### 2.1 Benches

The vco bench runs the loaded oscillator's sixteen bands at both ends of vctrl at -40 and
125 C. The model bench fits every block at the corner (band table, the 8 GHz band's nine-point
curve, pump A's gain and transfer curve, the helper, the window comparators, the loop filter and
the oscillator's noise), writes the parameter file and runs the numpy loop, the noise budget and
the real-number model's lock time and temperature ramp on it.

The loop bench makes two kinds of run at every corner. The settling run has the oscillator and
the dividers behavioural, fitted at that corner by the oscillator's own runs, and every other
block on transistors, with the logic acting through ngspice's d_cosim (Icarus) and each logic
output through a kit buffer. It starts in HANDOVER, judges lock over reference cycles 32 to 48,
steps the reference phase by 10 ps at cycle 48 and runs to cycle 72, and the model's linear loop
takes the same step with pump A, the filter and the oscillator fitted by the loop bench
(`loop.step_error_pct`). The check run has every block on transistors for 16 reference cycles,
and its gap, vdll and spur are taken only from cycles that have settled; a figure drawn from a
record that never settled is printed as unsettled.
It starts in LOCKED, with vdll at the SSDLL's lock from the sspd bench's open runs, at the vctrl
of 8.0 GHz on its own tank, and with the reference 15 ps after sampler A's lock point.
`loop.locked` is 1 only when the settling run locks and the check run counts 32 oscillator
cycles and one fb edge in every reference cycle, moves toward the lock point in its first cycle
and closes the distance to under half. How the loop was closed, block by block, is in the loop
integration notes under `doc/failures/`.

The sspd bench (`benches/sspd/sspd_bench.py`) closes samplers A and B, their pumps, the loop
filter, the reference buffer and the SSDLL delay on the oscillator fitted at the corner and
sample. Open runs find the lock of both samplers at 45, 50 and 55% duty, and one closed run of
16 reference cycles starts from them at the duty that injects most. The spur is the phase that
the tank pin currents inject over whole tank cycles, with the control ripple added. The load
bench (`benches/sspd/load_bench.py`) measures the tank load of each reference phase from the
tank pin currents, cycle by cycle, after two settling cycles at 50% duty and one cycle each at
45, 50 and 55%. It runs in `signoff/sspd.toml`, whose locked limits judge load_step at all three
corners. The oscillator fit and sampler A's lock-point search that these benches share are in
`benches/fits.py`.

The sspd is drawn by one Magic Tcl script, `layout/sspd.tcl`, from the kit's generated
transistors, resistors and MIM capacitors and its standard cells. Samplers A and B and their
pumps are mirror images about the centre line, and every bench of both configurations simulates
Magic's extraction of it (capacitance only).

### 2.2 Planted faults

`signoff run` plants three faults in the logic, each a patch in `tests/faults/` applied to a
copy, caught by the logic bench's cold start and by the reset test, and one in the sspd
schematic, where pump A's dump pair drives vcp in place of its dump node. The dump check
(`benches/blocks/dump_check.py`, tt at the loop's swing) catches it: the charge that reaches vcp
between pulses is 168% of the pulse's charge, against 0.78% on the clean cell and a bound of 5%.
The sspd configuration plants a layout fault, caught by LVS. The fourth fault draws pump A's
tail source (MPTA) in the sspd schematic with six of its thirteen fingers. A weaker pump A can
pull the typical loop toward the middle of its bandwidth window, so the bandwidth cannot be
trusted to tell it from the clean cell (sspd failure notes, section 18). The tail check
(`benches/blocks/tail_check.py`, tt at the drive of the typical lock) catches it: the tail
carries 0.464 of its design of 13 times MPB's current, against 0.983 on the clean cell and
bounds of 0.9 to 1.1 (hand runs of commit c93230e, schematic, 2.0 processor minutes with the
sampler fit; sspd failure notes, section 23). The fifth fault draws the loop filter's R1 at a tenth of its
length. The model row check (`benches/blocks/model_row_check.py`) fits the filter at tt, puts
the fitted values into the nominal parameter file and runs the model's lock time, which misses:
the logic asserts lock at 7.998 GHz with R1 at 209 Ohm. On the clean filter it locks in 4.23 us
(hand runs of the check, about 0.07 processor minutes each).

### 2.3 Logic flow, bring-up and crossings

`flow/flow.py` takes the logic in `rtl/` through the stock OpenROAD-flow-scripts of the
ihp-sg13g2 platform at the slow and fast Liberty corners, with a 5% derate and the crossing of
the fb counts bounded at 3.0 ns. A hand run of `make flow` on commit 38a44b9 closed timing at
both corners with no routing violation (`doc/flow.rst`, which gives its slacks, power and area).

The C bring-up code in `bringup/` drives the APB3 registers through a Verilator build of the
logic and the model at the nominal parameter file. A hand run of `make bringup` on commit
a555a34 passed all four scenarios: cold start with lock in 3.76 us, a forced band and a band
that cannot reach 8.0 GHz (FAIL after two time-outs, then a new search), forced losses of lock
with relock through ACQUIRE and SEARCH, and the -40 to 125 C ramp in 1 ms with one drift step
and no loss (`doc/bringup.rst`). The bring-up code found that a restart written in LOCKED moved
the band one cycle before band_slow fell, so the model took it as a slow step. The logic now
drops band_slow on the restart edge and sets the band on the BIAS entry.

The logic also flags a lasting shift of fb of half an fb period or more from its phase at
LOCKED entry, and counts it as a loss of lock (`doc/registers.rst`, section 4).

Each block's shortest bench was run once at four crossings of the specification's ranges
(ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, ss devices with bcs passives, ff devices with
wcs passives), by `make crossings` on branch crossings (`doc/crossings.rst`). Every block
worked at every crossing, and 8.0 GHz stays inside the oscillator's control range at each.
The window comparator's comp_hi lost its hysteresis at two crossings and was widened. Four
misses against the blocks' own design figures remain and are listed in `signoff/pending`.

### 2.4 Plots

The plots are drawn by `doc/plots/plots.py` from the files that the benches write in their run
folders: the tuning and phase noise plots from a model bench's folder (the band table and
nine-point curve of `model_CORNER.params`, and `phase_noise.csv`), and the lock transient from
a loop bench's folder (`settle_run.dat` of its settling run). The generator fails on a missing
or garbled file. The committed plots come from the tt run folders of CI run 12. `signoff run`
keeps each bench's run folder in
`build/signoff/munsspll/spec/BENCH/CORNER` (for example `model/tt` and `loop/tt`), and `signoff
sim` in `build/signoff/munsspll.sim.BENCH/spec/BENCH/CORNER`, so after a CI run

```
make plots MODEL=build/signoff/munsspll/spec/model/tt MODEL_LABEL="tt, CI run N" \
           LOOP=build/signoff/munsspll/spec/loop/tt LOOP_LABEL="tt, CI run N"
```

redraws them. `make plots` installs matplotlib into the venv first.

The tuning curves are from the model bench at tt in CI run 12 (schematic oscillator with the
extracted sspd, 27 C).

![Tuning curves](doc/plots/tuning.png)

The lock transient is the settling run of the loop bench at tt in CI run 12, with the
oscillator and dividers fitted and the extracted sspd. It locked (`locked = 1`), and the bench
took 43.3 processor minutes.

![Lock transient](doc/plots/lock_transient.png)

The phase noise by source is the model's estimate from the same model bench run.

![Phase noise](doc/plots/phase_noise.png)

The sspd layout is drawn by `doc/plots/layout_plot.py` from the GDS of `make layout` on commit
5fd549e (152.97 by 112.81 um, 17,257 um²).

![sspd layout](doc/plots/sspd_layout.png)

## 3. Running it

On a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, Icarus, Yosys,
Verilator, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`:

```
make test          # makes the venv, builds the netlists and passes the tests
make layout        # draws the sspd with Magic into build/layout/sspd.gds
make signoff       # runs both sign-off configurations
make logic         # runs the logic bench alone
make flow          # routes the logic through the stock OpenROAD flow at slow and fast
make bringup       # runs the C bring-up code in Verilator against the model, must show lock
make crossings     # runs each block's shortest bench at the crossings (about 50 processor minutes)
make plots MODEL=... LOOP=...   # draws the plots from a model and a loop bench's run folders
```

`make setup`, which `make test` runs first, makes a venv in `build/venv` with `python3 -m venv`
and installs numpy and pytest into it, because a distribution's own Python refuses pip installs
(PEP 668). On Debian the venv module is the python3-venv package. Every recipe of the Makefile
runs with the venv's bin first on PATH, and so does `.ci/run`, so the `python3` of signoff's
bench commands is the venv's. To run a bench or `signoff` by hand, put it first as well
(`export PATH=$PWD/build/venv/bin:$PATH`).

`signoff/munsspll.toml` judges the oscillator, the loop, its model and the logic, and
`signoff/sspd.toml` judges the drawn sampler pair alone. `signoff sim signoff/munsspll.toml
sspd --corner slow --samples 2` runs one bench at one corner as sign-off does.

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds the
netlists and the layout, runs `make test`, starts `signoff run` on both configurations in
`signoff/` at once, and fails unless each ends in `SIGNOFF PASS` or `SIGNOFF OPEN`.

The table below gives the processor minutes of each bench in CI run 12 (100 minutes of wall
time on 8 cores, 99 of them in sign-off), summed over its corners, temperatures and samples,
beside the plan's line. The faults took 238 s of wall time in the loop configuration and 6 s in
the sspd configuration. Two other work trees ran their own simulations on the same 8 cores
during this run (load average 12 to 21), so its processor minutes and wall time stand well
above those of an unloaded machine: CI run 9, on a quiet machine, took 56 minutes and 372.8
processor minutes with every bench inside its line. Processor minutes move by up to a half with
the load of the machine. In this run the sspd and load benches went over their lines, and
the loop bench's check run now takes 16 cycles (10 before).

| Bench | Runs | Processor minutes | Plan's line |
|---|---|---|---|
| vco | 3 corners at -40 and 125 C | 75.9 | 140 |
| model | 3 corners, with the noise budget | 108.8 | 110 |
| loop | 3 corners | 137.5 | 170 |
| sspd | 5 mismatch samples at 3 corners | 148.0 | 120 |
| load | 5 mismatch samples at 3 corners | 52.8 | 45 |
| logic, flow, bring-up | once | 11.0 | 15 |
| all benches | | 534.0 | 650 with faults and build |

## 4. Repository

| Path               | Contents                                                         |
|--------------------|------------------------------------------------------------------|
| `cells/`           | leaf schematics, the coil model and the analog top               |
| `benches/vco/`     | loaded VCO bench: band-end range and overlap at both temperature ends, and the shared 8 GHz search |
| `benches/loop/`    | loop testbench template, behavioural cells, logic wrapper, loop and model bench |
| `benches/model/`   | block fits at the corner for the loop model, the 8 GHz curve and the slow step |
| `benches/logic/`   | self-checking logic bench, reset test and its command bench      |
| `benches/sspd/`    | sampler pair closed on the fitted oscillator, tank load, pulling |
| `benches/fits.py`  | oscillator fit and sampler A's lock-point search, shared by the benches |
| `layout/`          | Magic Tcl script of the sspd layout                              |
| `rtl/`             | control logic and APB3 registers (SystemVerilog)                 |
| `model/`           | real-number model, its runner, the numpy loop and noise budget, and the parameter file |
| `benches/blocks/`  | one short ngspice deck per block, run by `make blocks`           |
| `meas/`            | measurements used by the benches, tested by `make test`          |
| `flow/`            | OpenROAD flow script of the logic, its configuration and SDC     |
| `bringup/`         | C bring-up code, its register header and the Verilator harness   |
| `benches/bringup/` | command bench that builds and runs the bring-up code             |
| `signoff/`         | sign-off configurations, the locked limits and the pending list  |
| `doc/`             | datasheet, design review, registers, model parameters, noise budget, flow, bring-up, crossings, earlier results, failures and plots |

The plots in `doc/plots/` are drawn by `doc/plots/plots.py` from bench run folders, as section
2.4 says, and the layout picture by `doc/plots/layout_plot.py` from the GDS of `make layout`.


## 5. Open items

Two rows of the specification are not met, and each stands in `signoff/pending` with its best
figure, its analysis and its attempts: the SSDLL edge, and the loop bandwidth over corners,
duties and the control window. The crossings of the specification's ranges left four misses
against the blocks' own design figures, listed at the foot of the pending list and in
`doc/crossings.rst`, section 5. Every part of the specification is built.

The processor minutes of section 3 come from a run on a loaded machine, where the sspd and load
benches went over their lines. They are to be taken again from a clean-clone CI run on a quiet
machine, and a bench that stays over its line is to be made cheaper.
