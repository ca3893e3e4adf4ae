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

The table below gives the figures of the first closed loop. Every figure comes from the
schematic netlists (junction areas from the kit model's pre-layout estimate, estimated wire
loads); nothing is drawn or extracted yet, and no figure comes from the loop model, whose
block fits at the corners are not in the configuration yet. Each names the bench and run that
made it.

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

The SSDLL figure is taken at the ref 50% point after 80 cycles, while vdll was still moving, and
the sampler pair bench that judges dll_edge is not built yet. The spur figure comes from a run
that had not settled, so it holds the loop's own correction and is no spur estimate of a settled
loop. The loop starts 32.4 ps from the tank crossing at the ref 50% point, and the loop's lock
point lies 11.6 ps before that point, so the start error from the lock point is 20.8 ps rather
than 30 ps. The slow-corner loop does not run, because its operating point does not converge. At the fast
corner the settling run locks, but the late check run slips two oscillator cycles, so the loop
does not yet count as locked there. Both stand on the pending list.


The loop bench uses the two-run form of the plan at every corner. The whole loop on transistors
ran at about 55 s of one core per reference cycle at tt, so the 80 cycles of settling would take
about 73 minutes, over the 30 minutes allowed. The settling run therefore has the oscillator and
the dividers behavioural, fitted at that corner by the vco bench's own runs, and every other
block on transistors. The check run has every block on transistors for ten reference cycles,
started near lock with the reference 15 ps late and again 15 ps early. `loop.locked` is 1 only
when the settling run locks and the check runs count 32 oscillator cycles and one fb edge in each
reference cycle and close the phase gap between them. How the loop was closed, block by block,
and what broke on the way is in the loop integration notes under `doc/failures/`.

Until the logic exists, the loop's control pins (band, band_slow, fll_en, ss_en, dll_en and the
two presets) are driven with static levels through kit buffers (sg13g2_buf_1) on a bench supply.
The loop starts in HANDOVER with the FLL enabled, fb inside its dead zone, vdll at its preset and
vctrl at the value the vco bench finds for 8.0 GHz.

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
| `benches/loop/`    | loop testbench template, behavioural cells, loop bench           |
| `benches/blocks/`  | one short ngspice deck per block, run by `make blocks`           |
| `benches/logic/`   | self-checking logic bench, reset test and its command bench      |
| `rtl/`             | control logic and APB3 registers (SystemVerilog)                 |
| `model/`           | real-number model, its runner, the numpy loop and parameter file |
| `meas/`            | measurements used by the benches, tested by `make test`          |
| `signoff/`         | sign-off configuration, the locked limits and the pending list   |
| `doc/`             | design review, design failures and plots                         |

The plots in `doc/plots/` are generated by `doc/plots/plots.py` from the typical hand runs
(`python3 benches/vco/vco_bench.py`, then `python3 benches/loop/loop_bench.py`).

## 5. Logic and model

The control logic in `rtl/` holds the start-up sequencer, the binary band search with its
fb-domain Gray counter, ACQUIRE, handover, lock and loss-of-lock detection, drift tracking,
SSDLL control and an APB3 register block (`doc/registers.rst`). Its bench closes the loops
around the real-number model in `model/`, which reads the parameter file of
`doc/model_parameters.rst`. With the hand-written nominal file `tests/cases/model_typical.params`
the logic bench (`make logic`) runs 13 cases, of which the drift case is a listed miss, and finds
no unknown output after reset. The model locks in 4.07 us from reset release, worst over four
fb start phases, and holds lock with no slip over the -40 to 125 C ramp in 1 ms with one band
step. These are model figures from nominal parameters, not from block fits at a corner.

## 6. Not yet built

The model bench that fits the blocks at each corner, the noise budget, the loop's phase step and
model comparison, the sampler bench with mismatch, the layout of the sampler pair, the logic's
flow, the bring-up code, the circuit and layout faults, the crossings and the datasheet are not
built yet. Each stands in `signoff/pending`, with every row of the specification that is not
met.

![Tuning curves](doc/plots/tuning.png)
![Lock transient](doc/plots/lock_transient.png)
