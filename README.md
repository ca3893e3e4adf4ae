# munsspll

munsspll is an 8.0 GHz integer-N sub-sampling PLL for IHP SG13G2, the hard clock source of an
8 GS/s ADC. A 250 MHz reference samples the LC oscillator directly at a ratio of 32, so the
phase detector and pump noise is not multiplied by N². Two identical samplers on complementary
reference phases keep the tank load constant, and each drives a current-steering pump with a
dump capacitor. A sub-sampling DLL (SSDLL) delays the reference falling edge until it lands on
an oscillator zero crossing. A frequency-locked helper (CML divide-by-16, CMOS divide-by-2,
three-state PFD and a pump with a 250 ps dead zone) brings the oscillator to the right harmonic
before the sampler loop takes over.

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

### 2.1 Sign-off figures

No sign-off figures are given for this revision. Its clean-clone run of `.ci/run` was stopped
after 55 minutes, on course to pass the 120-minute limit, before any loop or model bench run had
finished, so no loop, model or vco figure of the current cells comes from `signoff run` yet. The
run time and its causes are in the loop integration notes under `doc/failures/` (section 7).
The figures below come from hand runs and say so.

### 2.2 Block figures from hand runs

The table below gives the block figures measured while the blocks were repaired for this
landing. They come from hand runs of the block and model benches on the schematic netlists, one
corner at a time, and each names its bench. Some were taken on netlists that later changed, as
the last column says.

| Figure                                        | tt                | slow              | fast              | Kind and run |
|-----------------------------------------------|-------------------|-------------------|-------------------|--------------|
| VCO range, GHz (vco bench, settled envelope)   | 7.241 to 8.858 (-40 C) | 6.852 to 8.480 (125 C) | 7.603 to 9.169 (-40 C) | schematic, vco bench, before the 4 fF tank wire loads |
| Gain and swing at 8.0 GHz                      | 391 MHz/V, 0.424 V | 431 MHz/V, 0.353 V | 258 MHz/V, 0.527 V | schematic, vco bench, same runs |
| Swing times gain, spread over 0.3 to 0.9 V     | 62.8 %            | 54.3 %            | 57.9 %            | schematic, vco bench, same runs |
| Most forward HBT base-collector voltage        | 0.63 V            | 0.40 V            | 0.74 V            | schematic, vco bench, same runs (0.4 V taken as the edge of saturation) |
| K_PD of pump A at 50% duty, loop's own swing   | 18.85 uA/rad      | 11.05 uA/rad      | 24.65 uA/rad      | schematic, sspd block bench (swing 0.50, 0.33, 0.61 V) |
| Pulse A window over 45 to 55% duty             | 1.1 %             | 0.5 %             | 1.4 %             | schematic, sspd block bench |
| Pulse A window                                 | 0.949 ns          | 1.054 ns          | 0.860 ns          | schematic, sspd block bench |
| Dump charge outside the pulse, pump A / B      | 0.95 / 0.30 %     | 0.87 / 1.04 %     | 0.98 / 2.28 %     | schematic, sspd_dump block run |
| FLL dead zone, fb late / early                 | 313 / 360 ps      | 435 / 510 ps      | 234 / 266 ps      | schematic, fll_pump block bench |
| phase_far threshold, fb late / early           | 952 / 982 ps      | 1175 / 1064 ps    | 830 / 840 ps      | schematic, fll_pump block bench (1724 / 1734 ps at ss, 1.14 V, -40 C) |
| Bandwidth and margin at the 8 GHz point        | 13.2 MHz, 63.4 deg | 9.9 MHz, 64.4 deg | not run          | model from schematic fits, model bench, tt before the filter resize |
| Worst bandwidth and margin over the window     | 3.2 MHz, 45.9 deg | 3.0 MHz, 49.8 deg | not run           | model from schematic fits, model bench, same runs |
| Lock time from reset release                   | 4.81 us           | 5.59 us           | not run           | model from schematic fits, model bench, same runs, logic before the ACQUIRE repair |

The loop filter is now R1 1.47 kOhm, C1 60 pF, C2 1.64 pF, R3 1 kOhm and C3 0.5 pF, with pump A
at 100 uA. The CML divide-by-16 divides at 7.2 to 8.8 GHz with 31.5 uA from the bias cell at
ss, 1.14 V and -40 C (cml_div16 block bench). The logic bench, on the model with the hand-written
nominal parameter file, runs 13 cases with one listed miss (the drift case) and no unknown output
after reset, and the model's lock time there is 4.07 us, worst over four fb start phases.

### 2.3 First closed loop

The table below keeps the figures of the first closed loop, from its own landing, for
comparison. They were made on the first-cut cells, before the repairs above.

| Figure                                   | Value               | Corner            | Kind                          | Run                                   |
|------------------------------------------|---------------------|-------------------|-------------------------------|---------------------------------------|
| VCO lowest frequency (vco.fmin_ghz)      | 7.221 / 7.180 GHz   | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| VCO highest frequency (vco.fmax_ghz)     | 8.733 / 8.839 GHz   | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| Least band overlap (vco.overlap_pct)     | 35.9 / 50.3 %       | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| VCO range, slow and fast corners         | 6.85 to 9.23 GHz    | slow, fast, both temperatures | transistors, schematic | vco bench, `signoff run`          |
| Gain at 8.0 GHz                          | 235 / 420 MHz/V     | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| Slow band step, peak df/dt               | 6.5 / 10.1 MHz/us   | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| Slow band step, duration to 90%          | 107 / 57 us         | tt, -40 / 125 C   | transistors, schematic        | vco bench, `signoff run`              |
| Loop locked (loop.locked)                | 1                   | tt                | transistors, schematic        | loop bench, both runs                 |
| Ratio error, last 16 cycles              | 2.2 ppm             | tt                | schematic, fitted VCO and dividers | loop bench, settling run         |
| Phase spread, last 16 cycles             | 0.085 ps            | tt                | schematic, fitted VCO and dividers | loop bench, settling run         |
| Settling time to 2 ps                    | 138 ns              | tt                | schematic, fitted VCO and dividers | loop bench, settling run         |
| Start error from the lock point          | 20.8 ps (32.4 ps from the tank crossing) | tt | schematic, fitted VCO and dividers | loop bench, settling run |
| SSDLL edge error after 80 cycles         | 18.2 ps             | tt                | schematic, fitted VCO and dividers | loop bench, settling run         |
| Pulse guards at 55% duty (A start, A end, B start, B end) | 240, 379, 210, 290 ps | tt | transistors, schematic  | loop bench, guard run                 |
| Oscillator cycles per reference cycle    | 32 in all 18 cycles | tt                | transistors, schematic        | loop bench, check runs                |
| Phase gap of the check runs, start to end | 30.7 to 5.7 ps     | tt                | transistors, schematic        | loop bench, check runs                |
| Supply power (loop.power_mw)             | 19.2 mW             | tt                | transistors, schematic        | loop bench, late check run            |
| Output reference spur (loop.ref_spur_dbc) | -50.3 dBc          | tt                | transistors, schematic        | loop bench, late check run, last 8 cycles, not settled |
| Loop run time on one core                | 55 s a reference cycle | tt             | transistors, schematic        | whole-loop trial, 3 cycles            |
| Loop locked, fast corner                 | 0 (settling run locked at 0.39 ppm, check run slipped) | fast | transistors, schematic | loop bench, both runs      |
| CI wall time                             | 54 minutes          | all               |                               | `.ci/run` on a clean clone, 8 cores   |

The loop bench uses the two-run form of the plan at every corner. The whole loop on transistors
ran at about 55 s of one core per reference cycle at tt, so the 80 cycles of settling would take
about 73 minutes, over the 30 minutes allowed. The settling run therefore has the oscillator and
the dividers behavioural, fitted at that corner by the vco bench's own runs, and every other
block on transistors, with the logic acting through ngspice's d_cosim (Icarus) and each logic
output through a kit buffer. It starts in HANDOVER, judges lock over reference cycles 32 to 48,
steps the reference phase by 10 ps at cycle 48 and runs to cycle 80, and the model's linear loop
takes the same step with pump A, the filter and the oscillator fitted by the loop bench at that
corner (`loop.step_error_pct`). The settling run takes 5 ps steps on its ideal oscillator, and
the check runs keep the oscillator bench's 2.5 ps. The two
check runs have every block on transistors for ten reference cycles, started near lock with the
reference 15 ps late and again 15 ps early. `loop.locked` is 1 only when the settling run locks
and the check runs count 32 oscillator cycles and one fb edge in each reference cycle and close
the phase gap between them. How the loop was closed, block by block, and what broke on the way is
in the loop integration notes under `doc/failures/`.

## 3. Running it

On a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus, Yosys and
`signoff`:

```
make test       # installs the Python packages, builds the netlists and passes the tests
make signoff    # runs the sign-off check
make logic      # runs the logic bench alone
```

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds the
netlists, runs `make test` and `signoff run` on each configuration in `signoff/`, and fails on
`SIGNOFF FAIL`.

## 4. Repository

| Path               | Contents                                                         |
|--------------------|------------------------------------------------------------------|
| `cells/`           | leaf schematics, the coil model and the analog top               |
| `benches/vco/`     | loaded VCO bench: range, overlap, gain, 8 GHz point, slow step   |
| `benches/loop/`    | loop testbench template, behavioural cells, logic wrapper, loop and model bench |
| `benches/model/`   | block fits at the corner for the loop model                      |
| `benches/logic/`   | self-checking logic bench, reset test and its command bench      |
| `rtl/`             | control logic and APB3 registers (SystemVerilog)                 |
| `model/`           | real-number model, its runner, the numpy loop and parameter file |
| `benches/blocks/`  | one short ngspice deck per block, run by `make blocks`           |
| `meas/`            | measurements used by the benches, tested by `make test`          |
| `signoff/`         | sign-off configuration, the locked limits and the pending list   |
| `doc/`             | design review, registers, model parameters, failures and plots   |

The plots in `doc/plots/` are generated by `doc/plots/plots.py` from the typical hand runs
(`python3 benches/vco/vco_bench.py`, then `python3 benches/loop/loop_bench.py`).

## 5. Not yet built

The noise budget, the sampler bench with mismatch, the layout of the sampler pair, the logic's
flow, the bring-up code, the circuit and layout faults, the crossings and the datasheet are not
built yet. Each stands in `signoff/pending`, with every row of the specification that is not
met. The register map is in `doc/registers.rst` and the model's parameter file in
`doc/model_parameters.rst`.

![Tuning curves](doc/plots/tuning.png)
![Lock transient](doc/plots/lock_transient.png)
