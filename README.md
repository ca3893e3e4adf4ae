# munsspll

munsspll is an 8.0 GHz integer-N sub-sampling PLL for IHP SG13G2, the hard clock source of an
8 GS/s ADC. A 250 MHz reference samples the LC oscillator directly at a ratio of 32, so the
phase detector and pump noise is not multiplied by N². Two identical samplers on complementary
reference phases keep the tank load constant, and each drives a current-steering pump with a
dump capacitor. A sub-sampling DLL (SSDLL) delays the reference falling edge until it lands on
an oscillator zero crossing. A frequency-locked helper (CML divide-by-16, CMOS divide-by-2,
three-state PFD and a pump whose dead zone measures 208 ps at tt, 384 ps at slow and 85 ps at
fast in the model bench's fit, CI run 9) brings the oscillator to the right harmonic before the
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

The table below gives the figures of this revision from CI run 9, a clean-clone run of
`.ci/run` on commit e74256a (munsspll SIGNOFF OPEN, sspd SIGNOFF PASS). Every bench simulates
Magic's extraction of sspd and the schematics of the other cells, pump A's gain is fitted over
the second reference period of each sampler run, and the loop's settling run has the oscillator
and dividers fitted. The sspd and load rows hold five mismatch samples (seeds 1 to 5) at each
corner. Phase noise and jitter are estimates of the model (`doc/noise_budget.rst`). CI run 10,
on commit fece235, changed no figure. The figures of earlier revisions and of the hand runs
made while the blocks were repaired are kept in `doc/earlier_results.rst`.

| Figure | tt | slow | fast | Kind and run |
|---|---|---|---|---|
| VCO lowest and highest frequency at -40 / 125 C, GHz | 7.200 to 8.781 / 7.134 to 8.702 | 6.885 to 8.497 / 6.815 to 8.412 | 7.557 to 9.088 / 7.470 to 8.995 | vco bench, schematic oscillator with extracted sspd |
| Least band overlap at -40 / 125 C | 43.8 / 44.9 % | 52.2 / 48.8 % | 36.2 / 43.9 % | vco bench |
| Loop fit: band, vctrl, gain, one-side swing | 9, 0.584 V, 366 MHz/V, 0.428 V | 13, 0.487 V, 334 MHz/V, 0.351 V | 5, 0.638 V, 256 MHz/V, 0.525 V | loop bench |
| Oscillator fit: runs, processor minutes | 7, 2.8 | 7, 2.1 | 7, 3.7 | loop bench |
| K_PD of pump A at 50% duty, second reference period | 23.6 uA/rad | 15.0 uA/rad | 30.9 uA/rad | loop bench's sampler fit |
| Settling run, cycles 32 to 48: ratio error, phase spread | 5.08 ppm, 0.20 ps | 5.90 ppm, 0.23 ps | 5.67 ppm, 0.22 ps | loop bench, fitted oscillator and dividers |
| Check run in LOCKED: count right, correction, gap from lock start to end | 1, 1, -17.7 to 3.7 ps | 1, 1, -18.7 to -3.3 ps | 1, 1, -16.8 to 4.4 ps | loop bench, transistors |
| Check run: pulse B peak and pulses, vdll start and end | 1.23 V, 10; 0.5641 to 0.5628 V | 1.17 V, 10; 0.5977 to 0.5960 V | 1.29 V, 10; 0.4985 to 0.4969 V | loop bench, transistors |
| Supply power, output spur | 19.5 mW, -62.4 dBc | 19.6 mW, -58.7 dBc | 20.7 mW, -57.7 dBc | loop bench, check run in LOCKED |
| Model step against the settling run | 8.8 % | 7.1 % | 8.4 % | loop bench |
| loop.locked | 1 | 1 | 1 | loop bench |
| Model K_PD at 45 / 50 / 55% duty | 22.9 / 23.7 / 24.3 uA/rad | 12.7 / 15.3 / 17.9 uA/rad | 30.9 / 31.0 / 32.0 uA/rad | model bench's sampler fit |
| Model bandwidth: 8 GHz point; lowest, highest | 18.11; 13.81, 19.78 MHz | 14.70; 8.14, 19.18 MHz | 13.79; 11.42, 15.30 MHz | model |
| Model phase margin, worst | 69.1 deg | 67.2 deg | 73.3 deg | model |
| Model lock time, worst of four start phases | 4.59 us | 4.72 us | 5.08 us | model |
| Model FLL dead zone; fll_active threshold, fb late / early | 208; 329 / 364 ps | 384; 471 / 517 ps | 85; 237 / 264 ps | model bench's helper fit |
| Free-running oscillator at 1 / 10 MHz; flicker corner | -113.0 / -133.5 dBc/Hz; 126 kHz | -102.2 / -128.8 dBc/Hz; 4505 kHz | -97.9 / -128.8 dBc/Hz; 25090 kHz | model bench, estimate from ISF and .noise |
| Jitter, 10 kHz to 100 MHz: total; oscillator, samplers and pumps, reference input | 0.144; 0.024, 0.032, 0.137 ps | 0.151; 0.049, 0.043, 0.132 ps | 0.140; 0.059, 0.023, 0.124 ps | model, estimate |
| Model ramp: losses, band steps, slips | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | model |
| Reference spur, five samples | -61.0 to -57.2 dBc | -50.9 to -47.7 dBc | -57.1 to -55.5 dBc | sspd bench, extracted sspd, mismatch |
| SSDLL edge, five samples | 15.4 to 20.9 ps | 20.2 to 30.2 ps | 11.3 to 15.1 ps | sspd bench, extracted sspd, mismatch |
| Tank load step, five samples | 0.282 to 0.400 fF | 0.070 to 0.261 fF | 0.460 to 0.554 fF | load bench, extracted sspd, mismatch |
| Processor minutes a sample: sspd, load | 6.4 to 7.1, 2.2 to 2.5 | 6.2 to 7.7, 2.1 to 2.2 | 7.5 to 8.1, 3.1 to 3.7 | CI run |
| Processor minutes: vco at -40 / 125 C, model, loop | 10.6 / 9.4, 25.4, 26.8 | 8.3 / 8.7, 26.9, 24.0 | 11.8 / 10.3, 26.6, 33.0 | CI run |

The loop locks at every corner, and its check run starts in LOCKED with the SSDLL at its lock,
so pulse B fires and pump B loads sampler B's hold nodes as in the product. Three rows miss.
The bandwidth misses on both sides: with pump A's gain taken over the cycles the loop sees in
lock, the typical loop lies above 16 MHz and the slow corner spans 8 to 19 MHz over duty and the
control window. The SSDLL edge misses its 5 ps everywhere, worst at slow. The lock time at fast
is 5.08 us, because the model now raises fll_active at its measured threshold, apart from the
pump's dead zone, and the FLL's phase transient at ACQUIRE entry rings for 1.3 us at the worst
start phase. ref_spur, load_step and jitter are met at every corner and sample, with the least
margin at slow for the spur (5.7 dB) and at fast for the load step (0.05 fF). The jitter
estimate, 0.140 to 0.151 ps, is almost all the -150 dBc/Hz reference floor multiplied by 32².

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
(`loop.step_error_pct`). The check run has every block on transistors for ten reference cycles.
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
tail source in the sspd schematic at half its width. It lowers the model's pump A gain at tt
from 22.95 to 16.54 uA/rad (the sampler fit over the second reference period, schematic, before
the sampler deck moved ref_in), but that pulls the typical loop toward the middle of its
bandwidth window, so the bandwidth cannot tell it from the clean cell (sspd failure notes,
section 18). The tail check (`benches/blocks/tail_check.py`, tt at the drive of the typical
lock) catches it: the tail carries 0.42 of its design of 10.8 times MPB's current, against 0.81
on the clean cell and bounds of 0.6 to 1.4 (hand runs of the check, schematic, 1.9 processor
minutes each with the sampler fit). The fifth fault draws the loop filter's R1 at a tenth of its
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
or garbled file. The committed plots come from hand runs at tt, named below, and are to be drawn
again from the latest CI run. `signoff run` keeps each bench's run folder in
`build/signoff/munsspll/spec/BENCH/CORNER` (for example `model/tt` and `loop/tt`), and `signoff
sim` in `build/signoff/munsspll.sim.BENCH/spec/BENCH/CORNER`, so after a CI run

```
make plots MODEL=build/signoff/munsspll/spec/model/tt MODEL_LABEL="tt, CI run N" \
           LOOP=build/signoff/munsspll/spec/loop/tt LOOP_LABEL="tt, CI run N"
```

redraws them. `make plots` installs matplotlib into the venv first.

The tuning curves are from `signoff sim signoff/munsspll.toml model --corner tt` on commit
1f686ee (schematic oscillator with the extracted sspd, 27 C).

![Tuning curves](doc/plots/tuning.png)

The lock transient is the settling run of a hand run of `benches/loop/loop_bench.py --jobs 1`
at tt on commit e827d17, on the schematic netlists of every cell with the oscillator and
dividers fitted. It locked (`locked = 1`) in 30.6 processor minutes.

![Lock transient](doc/plots/lock_transient.png)

The phase noise by source is the model's estimate from the same model bench run.

![Phase noise](doc/plots/phase_noise.png)

The sspd layout is drawn by `doc/plots/layout_plot.py` from the GDS of `make layout`.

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

The table below gives the processor minutes of each bench in CI run 9 (56 minutes of wall time
on 8 cores, 55 of them in sign-off), summed over its corners, temperatures and samples, beside
the plan's line. The faults took 216 s of wall time in the loop configuration and 5 s in the
sspd configuration. Processor minutes move by up to a half with the load of the machine.

| Bench | Runs | Processor minutes | Plan's line |
|---|---|---|---|
| vco | 3 corners at -40 and 125 C | 59.0 | 140 |
| model | 3 corners, with the noise budget | 78.9 | 110 |
| loop | 3 corners | 83.8 | 170 |
| sspd | 5 mismatch samples at 3 corners | 105.1 | 120 |
| load | 5 mismatch samples at 3 corners | 39.1 | 45 |
| logic, flow, bring-up | once | 6.9 | 15 |
| all benches | | 372.8 | 650 with faults and build |

CI run 10, a clean-clone run of `.ci/run` on commit fece235, which shares one raw-file reader
and one array check between the noise measurements but changes no figure, took 57 minutes of
wall time (56 in sign-off) and gave the same figures in both configurations' tables. Its
benches took 374.8 processor minutes: vco 58.3, model 81.0, loop 84.7, sspd 105.0, load 38.7,
flow 5.9, bring-up 0.7 and logic 0.5. Its faults took 230 s in the loop configuration.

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

Three rows of the specification are not met, and each stands in `signoff/pending` with its best
figure and its analysis: the SSDLL edge, the loop bandwidth over corners, duties and the control
window, and the lock time at fast, which the model now gives over 5 us because it takes the
measured fll_active threshold. The crossings of the specification's ranges left four misses
against the blocks' own design figures, listed at the foot of the pending list and in
`doc/crossings.rst`, section 5. Every part of the specification is built.

The results table holds CI run 9's figures and the plots come from hand runs at tt, so both
are to be taken again from the next clean-clone CI run (section 2.4).
